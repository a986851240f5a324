# Subcell of stage.toml: one inverter, its ports neither in alphabetical order nor in order of first use.
[cell]
name = "inverter"
ports = ["vss", "out", "vdd", "in"]

[[device]]
name = "MN"
model = "nfet_01v8"
drain = "out"
gate = "in"
source = "vss"
body = "vss"
finger_width = 1.0
length = 0.15
fingers = 2
group = "inverter"
role = "pull-down"

[[device]]
name = "MP"
model = "pfet_01v8"
drain = "out"
gate = "in"
source = "vdd"
body = "vdd"
finger_width = 2.0
length = 0.15
fingers = 2
group = "inverter"
role = "pull-up"
