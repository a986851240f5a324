# Three devices in two groups, ports neither in alphabetical order nor in order of first use.
[cell]
name = "small"
ports = ["vss", "out", "vdd", "inp", "bias"]

[[device]]
name = "MNREF"
model = "nfet_01v8"
drain = "bias"
gate = "bias"
source = "vss"
body = "vss"
finger_width = 2.0
length = 2.0
fingers = 2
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
length = 2.0
fingers = 4
group = "mirror"
role = "copy"

[[device]]
name = "MPLOAD"
model = "pfet_01v8"
drain = "out"
gate = "inp"
source = "vdd"
body = "vdd"
finger_width = 1.5
length = 0.5
fingers = 3
group = "load"
role = "input device"
