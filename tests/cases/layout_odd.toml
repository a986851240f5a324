# Three mirrored devices with odd finger counts and one with an even count, for layout tests
[cell]
name = "odd"
ports = ["vdd", "vss", "bias", "out", "in"]

[[device]]
name = "MNREF"
model = "nfet_01v8"
drain = "bias"
gate = "bias"
source = "vss"
body = "vss"
finger_width = 2.0
length = 1.0
fingers = 3
group = "mirror"
role = "reference diode"

[[device]]
name = "MNA"
model = "nfet_01v8"
drain = "out"
gate = "bias"
source = "vss"
body = "vss"
finger_width = 2.0
length = 1.0
fingers = 5
group = "mirror"
role = "copy"

[[device]]
name = "MNB"
model = "nfet_01v8"
drain = "in"
gate = "bias"
source = "vss"
body = "vss"
finger_width = 2.0
length = 1.0
fingers = 7
group = "mirror"
role = "copy"

[[device]]
name = "MNC"
model = "nfet_01v8"
drain = "vdd"
gate = "bias"
source = "vss"
body = "vss"
finger_width = 2.0
length = 1.0
fingers = 6
group = "mirror"
role = "copy"
