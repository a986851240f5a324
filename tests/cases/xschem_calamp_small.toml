# Thick PMOS pair on a thick NMOS mirror load, with two MIM capacitors; mir is internal.
[cell]
name = "calamp_small"
ports = ["vss", "out", "vddh", "inm", "inp", "tail"]

[[device]]
name = "MPINP"
model = "pfet_g5v0d10v5"
drain = "mir"
gate = "inp"
source = "tail"
body = "vddh"
finger_width = 8.0
length = 1.2
fingers = 4
group = "pair"
role = "input, plus side"

[[device]]
name = "MPINM"
model = "pfet_g5v0d10v5"
drain = "out"
gate = "inm"
source = "tail"
body = "vddh"
finger_width = 8.0
length = 1.2
fingers = 4
group = "pair"
role = "input, minus side"

[[device]]
name = "MNDIODE"
model = "nfet_g5v0d10v5"
drain = "mir"
gate = "mir"
source = "vss"
body = "vss"
finger_width = 4.0
length = 2.0
fingers = 2
group = "load"
role = "mirror diode"

[[device]]
name = "MNCOPY"
model = "nfet_g5v0d10v5"
drain = "out"
gate = "mir"
source = "vss"
body = "vss"
finger_width = 4.0
length = 2.0
fingers = 2
group = "load"
role = "mirror copy"

[[capacitor]]
name = "CLOAD"
model = "cap_mim_m3_1"
top = "out"
bottom = "vss"
width = 10.0
length = 10.0
count = 2
group = "caps"
role = "output load"

[[capacitor]]
name = "CMIR"
model = "cap_mim_m3_1"
top = "mir"
bottom = "vss"
width = 12.5
length = 8.0
count = 1
group = "caps"
role = "mirror pole"
