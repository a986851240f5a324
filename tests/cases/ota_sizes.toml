# Test input written for the layout tests of the OTA: the devices, nets and groups of the
# calibration OTA with the finger counts of its study, until `bados size calamp` writes build/sizes/ota.toml.

[cell]
name = "ota"
ports = ["vddh", "vss", "ibias", "vcm", "inp", "inm", "outp", "outm"]

[[device]]
name = "MP1"
model = "pfet_g5v0d10v5"
drain = "fm"
gate = "inp"
source = "tail"
body = "tail"
finger_width = 8.0
length = 2.5
fingers = 96
group = "pair"
role = "input, inp side"

[[device]]
name = "MP2"
model = "pfet_g5v0d10v5"
drain = "fp"
gate = "inm"
source = "tail"
body = "tail"
finger_width = 8.0
length = 2.5
fingers = 96
group = "pair"
role = "input, inm side"

[[device]]
name = "MN1"
model = "nfet_g5v0d10v5"
drain = "fp"
gate = "vbn"
source = "vss"
body = "vss"
finger_width = 8.0
length = 8.0
fingers = 18
group = "sink"
role = "folding sink, fp"

[[device]]
name = "MN2"
model = "nfet_g5v0d10v5"
drain = "fm"
gate = "vbn"
source = "vss"
body = "vss"
finger_width = 8.0
length = 8.0
fingers = 18
group = "sink"
role = "folding sink, fm"

[[device]]
name = "MNR"
model = "nfet_g5v0d10v5"
drain = "xr"
gate = "vbn"
source = "vss"
body = "vss"
finger_width = 8.0
length = 8.0
fingers = 3
group = "sink"
role = "replica sink"

[[device]]
name = "MC1"
model = "nfet_g5v0d10v5"
drain = "outp"
gate = "vbnc"
source = "fp"
body = "vss"
finger_width = 4.0
length = 1.0
fingers = 10
group = "ncascode"
role = "NMOS cascode of outp"

[[device]]
name = "MC2"
model = "nfet_g5v0d10v5"
drain = "outm"
gate = "vbnc"
source = "fm"
body = "vss"
finger_width = 4.0
length = 1.0
fingers = 10
group = "ncascode"
role = "NMOS cascode of outm"

[[device]]
name = "MCR"
model = "nfet_g5v0d10v5"
drain = "vbn"
gate = "vbnc"
source = "xr"
body = "vss"
finger_width = 4.0
length = 1.0
fingers = 2
group = "ncascode"
role = "replica cascode, sets vbn"

[[device]]
name = "MS1"
model = "pfet_g5v0d10v5"
drain = "sp"
gate = "vbp"
source = "vddh"
body = "vddh"
finger_width = 8.0
length = 8.0
fingers = 12
group = "source"
role = "PMOS source of outp"

[[device]]
name = "MS2"
model = "pfet_g5v0d10v5"
drain = "sm"
gate = "vbp"
source = "vddh"
body = "vddh"
finger_width = 8.0
length = 8.0
fingers = 12
group = "source"
role = "PMOS source of outm"

[[device]]
name = "MSR"
model = "pfet_g5v0d10v5"
drain = "yr"
gate = "vbp"
source = "vddh"
body = "vddh"
finger_width = 8.0
length = 8.0
fingers = 3
group = "source"
role = "replica source"

[[device]]
name = "MQ1"
model = "pfet_g5v0d10v5"
drain = "outp"
gate = "vbpc"
source = "sp"
body = "vddh"
finger_width = 4.0
length = 1.0
fingers = 9
group = "pcascode"
role = "PMOS cascode of outp"

[[device]]
name = "MQ2"
model = "pfet_g5v0d10v5"
drain = "outm"
gate = "vbpc"
source = "sm"
body = "vddh"
finger_width = 4.0
length = 1.0
fingers = 9
group = "pcascode"
role = "PMOS cascode of outm"

[[device]]
name = "MQR"
model = "pfet_g5v0d10v5"
drain = "vbp"
gate = "vbpc"
source = "yr"
body = "vddh"
finger_width = 4.0
length = 1.0
fingers = 2
group = "pcascode"
role = "replica cascode, sets vbp"

[[device]]
name = "MPT"
model = "pfet_g5v0d10v5"
drain = "tail"
gate = "vbt"
source = "vddh"
body = "vddh"
finger_width = 2.0
length = 2.0
fingers = 32
group = "tail"
role = "tail source"

[[device]]
name = "MPTR"
model = "pfet_g5v0d10v5"
drain = "vbt"
gate = "vbt"
source = "vddh"
body = "vddh"
finger_width = 2.0
length = 2.0
fingers = 8
group = "tail"
role = "tail reference diode"

[[device]]
name = "MPTA"
model = "pfet_g5v0d10v5"
drain = "ta"
gate = "vbt"
source = "vddh"
body = "vddh"
finger_width = 2.0
length = 2.0
fingers = 16
group = "tail"
role = "tail of sense pair a"

[[device]]
name = "MPTB"
model = "pfet_g5v0d10v5"
drain = "tb"
gate = "vbt"
source = "vddh"
body = "vddh"
finger_width = 2.0
length = 2.0
fingers = 16
group = "tail"
role = "tail of sense pair b"

[[device]]
name = "MPA"
model = "pfet_g5v0d10v5"
drain = "tail"
gate = "vcmp"
source = "vddh"
body = "vddh"
finger_width = 2.0
length = 1.0
fingers = 12
group = "cmfbp"
role = "CMFB current into the tail"

[[device]]
name = "MPD"
model = "pfet_g5v0d10v5"
drain = "vcmp"
gate = "vcmp"
source = "vddh"
body = "vddh"
finger_width = 2.0
length = 1.0
fingers = 6
group = "cmfbp"
role = "CMFB diode"

[[device]]
name = "MDA1"
model = "pfet_g5v0d10v5"
drain = "x"
gate = "outp"
source = "ta"
body = "ta"
finger_width = 2.0
length = 1.0
fingers = 1
group = "sensea"
role = "sense of outp"

[[device]]
name = "MDA2"
model = "pfet_g5v0d10v5"
drain = "y"
gate = "vcm"
source = "ta"
body = "ta"
finger_width = 2.0
length = 1.0
fingers = 1
group = "sensea"
role = "sense reference a"

[[device]]
name = "MDB1"
model = "pfet_g5v0d10v5"
drain = "x"
gate = "outm"
source = "tb"
body = "tb"
finger_width = 2.0
length = 1.0
fingers = 1
group = "senseb"
role = "sense of outm"

[[device]]
name = "MDB2"
model = "pfet_g5v0d10v5"
drain = "y"
gate = "vcm"
source = "tb"
body = "tb"
finger_width = 2.0
length = 1.0
fingers = 1
group = "senseb"
role = "sense reference b"

[[device]]
name = "MX"
model = "nfet_g5v0d10v5"
drain = "x"
gate = "x"
source = "vss"
body = "vss"
finger_width = 2.0
length = 1.0
fingers = 3
group = "cmfbn"
role = "sense load diode x"

[[device]]
name = "MY"
model = "nfet_g5v0d10v5"
drain = "y"
gate = "y"
source = "vss"
body = "vss"
finger_width = 2.0
length = 1.0
fingers = 3
group = "cmfbn"
role = "sense load diode y"

[[device]]
name = "MXM"
model = "nfet_g5v0d10v5"
drain = "vcmp"
gate = "x"
source = "vss"
body = "vss"
finger_width = 2.0
length = 1.0
fingers = 3
group = "cmfbn"
role = "mirror of x into vcmp"

[[device]]
name = "MNB"
model = "nfet_g5v0d10v5"
drain = "ibias"
gate = "ibias"
source = "vss"
body = "vss"
finger_width = 2.0
length = 4.0
fingers = 4
group = "biasn"
role = "bias diode on the ibias pin"

[[device]]
name = "MNBT"
model = "nfet_g5v0d10v5"
drain = "vbt"
gate = "ibias"
source = "vss"
body = "vss"
finger_width = 2.0
length = 4.0
fingers = 3
group = "biasn"
role = "bias of the tails"

[[device]]
name = "MNBP"
model = "nfet_g5v0d10v5"
drain = "vbp"
gate = "ibias"
source = "vss"
body = "vss"
finger_width = 2.0
length = 4.0
fingers = 3
group = "biasn"
role = "bias of the PMOS sources"

[[device]]
name = "MNBC"
model = "nfet_g5v0d10v5"
drain = "vbpc"
gate = "ibias"
source = "vss"
body = "vss"
finger_width = 2.0
length = 4.0
fingers = 2
group = "biasn"
role = "bias of the PMOS cascodes"

[[device]]
name = "MNBM"
model = "nfet_g5v0d10v5"
drain = "pb"
gate = "ibias"
source = "vss"
body = "vss"
finger_width = 2.0
length = 4.0
fingers = 4
group = "biasn"
role = "bias of the PMOS mirror"

[[device]]
name = "MPB"
model = "pfet_g5v0d10v5"
drain = "pb"
gate = "pb"
source = "vddh"
body = "vddh"
finger_width = 2.0
length = 4.0
fingers = 4
group = "biasp"
role = "PMOS bias diode"

[[device]]
name = "MPBN"
model = "pfet_g5v0d10v5"
drain = "vbn"
gate = "pb"
source = "vddh"
body = "vddh"
finger_width = 2.0
length = 4.0
fingers = 4
group = "biasp"
role = "bias of the NMOS sinks"

[[device]]
name = "MPBC"
model = "pfet_g5v0d10v5"
drain = "vbnc"
gate = "pb"
source = "vddh"
body = "vddh"
finger_width = 2.0
length = 4.0
fingers = 2
group = "biasp"
role = "bias of the NMOS cascodes"

[[device]]
name = "MBN"
model = "nfet_g5v0d10v5"
drain = "vbnc"
gate = "vbnc"
source = "vss"
body = "vss"
finger_width = 1.0
length = 4.0
fingers = 1
group = "cascbias"
role = "NMOS cascode bias diode"

[[device]]
name = "MBP"
model = "pfet_g5v0d10v5"
drain = "vbpc"
gate = "vbpc"
source = "vddh"
body = "vddh"
finger_width = 1.0
length = 4.0
fingers = 1
group = "cascbias"
role = "PMOS cascode bias diode"

[[capacitor]]
name = "CO1"
model = "cap_mim_m3_1"
top = "outp"
bottom = "vss"
width = 17.2
length = 17.2
count = 1
group = "co"
role = "load of outp"

[[capacitor]]
name = "CO2"
model = "cap_mim_m3_1"
top = "outm"
bottom = "vss"
width = 17.2
length = 17.2
count = 1
group = "co"
role = "load of outm"
