# Two mirrored NMOS devices with an odd finger count and one ungrouped PMOS, for layout tests
[cell]
name = "small"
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
name = "MNOUT"
model = "nfet_01v8"
drain = "out"
gate = "bias"
source = "vss"
body = "vss"
finger_width = 2.0
length = 1.0
fingers = 6
group = "mirror"
role = "copy"

[[device]]
name = "MPIN"
model = "pfet_01v8"
drain = "out"
gate = "in"
source = "vdd"
body = "vdd"
finger_width = 1.0
length = 0.15
fingers = 1
group = ""
role = "pull-up"
