# Sizes file cut off in the middle of a device, for the layout generator's error path
[cell]
name = "chargepump"
ports = ["vdd", "vss", "ibias"

[[device]]
name = "MNREF
model = nfet_01v8
