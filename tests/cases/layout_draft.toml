# Draft sizes of the steered pump, for layout tests

[cell]
name = "chargepump"
ports = ["vdd", "vss", "ibias", "up", "upb", "dn", "dnb", "outp", "outm"]

[[device]]
name = "MPREF"
model = "pfet_01v8"
drain = "par"
gate = "ibias"
source = "vdd"
body = "vdd"
finger_width = 8.0
length = 6.0
fingers = 4
group = "pmirror"
role = "reference diode on the ibias pin"

[[device]]
name = "MPCOPY"
model = "pfet_01v8"
drain = "pac"
gate = "ibias"
source = "vdd"
body = "vdd"
finger_width = 8.0
length = 6.0
fingers = 40
group = "pmirror"
role = "copy that feeds the NMOS reference"

[[device]]
name = "MPOUTP"
model = "pfet_01v8"
drain = "pap"
gate = "ibias"
source = "vdd"
body = "vdd"
finger_width = 8.0
length = 6.0
fingers = 40
group = "pmirror"
role = "source of outp, steered by UP"

[[device]]
name = "MPOUTM"
model = "pfet_01v8"
drain = "pam"
gate = "ibias"
source = "vdd"
body = "vdd"
finger_width = 8.0
length = 6.0
fingers = 40
group = "pmirror"
role = "source of outm, steered by DN"

[[device]]
name = "MPBIAS"
model = "pfet_01v8"
drain = "vbnc"
gate = "ibias"
source = "vdd"
body = "vdd"
finger_width = 8.0
length = 6.0
fingers = 4
group = "pmirror"
role = "current of the NMOS cascode bias"

[[device]]
name = "MPCASR"
model = "pfet_01v8"
drain = "ibias"
gate = "vbpc"
source = "par"
body = "vdd"
finger_width = 8.0
length = 0.5
fingers = 1
group = "pcascode"
role = "reference cascode"

[[device]]
name = "MPCASC"
model = "pfet_01v8"
drain = "vbn"
gate = "vbpc"
source = "pac"
body = "vdd"
finger_width = 8.0
length = 0.5
fingers = 10
group = "pcascode"
role = "copy cascode"

[[device]]
name = "MPCASP"
model = "pfet_01v8"
drain = "pxp"
gate = "vbpc"
source = "pap"
body = "vdd"
finger_width = 8.0
length = 0.5
fingers = 10
group = "pcascode"
role = "outp source cascode"

[[device]]
name = "MPCASM"
model = "pfet_01v8"
drain = "pxm"
gate = "vbpc"
source = "pam"
body = "vdd"
finger_width = 8.0
length = 0.5
fingers = 10
group = "pcascode"
role = "outm source cascode"

[[device]]
name = "MPSWP"
model = "pfet_01v8"
drain = "outp"
gate = "gsp"
source = "pxp"
body = "vdd"
finger_width = 4.0
length = 0.15
fingers = 12
group = "psteer"
role = "outp source into outp during UP"

[[device]]
name = "MPDMP"
model = "pfet_01v8"
drain = "dmp"
gate = "gdp"
source = "pxp"
body = "vdd"
finger_width = 4.0
length = 0.15
fingers = 12
group = "psteer"
role = "outp source into dmp while UP is low"

[[device]]
name = "MPSWM"
model = "pfet_01v8"
drain = "outm"
gate = "gsm"
source = "pxm"
body = "vdd"
finger_width = 4.0
length = 0.15
fingers = 12
group = "psteer"
role = "outm source into outm during DN"

[[device]]
name = "MPDMM"
model = "pfet_01v8"
drain = "dmm"
gate = "gdm"
source = "pxm"
body = "vdd"
finger_width = 4.0
length = 0.15
fingers = 12
group = "psteer"
role = "outm source into dmm while DN is low"

[[device]]
name = "MNREF"
model = "nfet_01v8"
drain = "nar"
gate = "vbn"
source = "vss"
body = "vss"
finger_width = 8.0
length = 6.0
fingers = 10
group = "nmirror"
role = "reference fed by MPCOPY"

[[device]]
name = "MNOUTP"
model = "nfet_01v8"
drain = "nap"
gate = "vbn"
source = "vss"
body = "vss"
finger_width = 8.0
length = 6.0
fingers = 10
group = "nmirror"
role = "sink of outp, steered by DN"

[[device]]
name = "MNOUTM"
model = "nfet_01v8"
drain = "nam"
gate = "vbn"
source = "vss"
body = "vss"
finger_width = 8.0
length = 6.0
fingers = 10
group = "nmirror"
role = "sink of outm, steered by UP"

[[device]]
name = "MNBIAS"
model = "nfet_01v8"
drain = "vbpc"
gate = "vbn"
source = "vss"
body = "vss"
finger_width = 8.0
length = 6.0
fingers = 1
group = "nmirror"
role = "current of the PMOS cascode bias"

[[device]]
name = "MNTAILP"
model = "nfet_01v8"
drain = "btp"
gate = "vbn"
source = "vss"
body = "vss"
finger_width = 8.0
length = 6.0
fingers = 1
group = "nmirror"
role = "tail of the outp dump buffer"

[[device]]
name = "MNTAILM"
model = "nfet_01v8"
drain = "btm"
gate = "vbn"
source = "vss"
body = "vss"
finger_width = 8.0
length = 6.0
fingers = 1
group = "nmirror"
role = "tail of the outm dump buffer"

[[device]]
name = "MNCASR"
model = "nfet_01v8"
drain = "vbn"
gate = "vbnc"
source = "nar"
body = "vss"
finger_width = 4.0
length = 0.5
fingers = 8
group = "ncascode"
role = "reference cascode"

[[device]]
name = "MNCASP"
model = "nfet_01v8"
drain = "nxp"
gate = "vbnc"
source = "nap"
body = "vss"
finger_width = 4.0
length = 0.5
fingers = 8
group = "ncascode"
role = "outp sink cascode"

[[device]]
name = "MNCASM"
model = "nfet_01v8"
drain = "nxm"
gate = "vbnc"
source = "nam"
body = "vss"
finger_width = 4.0
length = 0.5
fingers = 8
group = "ncascode"
role = "outm sink cascode"

[[device]]
name = "MNSWP"
model = "nfet_01v8"
drain = "outp"
gate = "hsp"
source = "nxp"
body = "vss"
finger_width = 4.0
length = 0.15
fingers = 4
group = "nsteer"
role = "outp sink from outp during DN"

[[device]]
name = "MNDMP"
model = "nfet_01v8"
drain = "dmp"
gate = "hdp"
source = "nxp"
body = "vss"
finger_width = 4.0
length = 0.15
fingers = 4
group = "nsteer"
role = "outp sink from dmp while DN is low"

[[device]]
name = "MNSWM"
model = "nfet_01v8"
drain = "outm"
gate = "hsm"
source = "nxm"
body = "vss"
finger_width = 4.0
length = 0.15
fingers = 4
group = "nsteer"
role = "outm sink from outm during UP"

[[device]]
name = "MNDMM"
model = "nfet_01v8"
drain = "dmm"
gate = "hdm"
source = "nxm"
body = "vss"
finger_width = 4.0
length = 0.15
fingers = 4
group = "nsteer"
role = "outm sink from dmm while UP is low"

[[device]]
name = "MNDRVSP"
model = "nfet_01v8"
drain = "gsp"
gate = "up"
source = "vss"
body = "vss"
finger_width = 8.0
length = 0.15
fingers = 2
group = ""
role = "driver of gsp"

[[device]]
name = "MPDRVSP"
model = "pfet_01v8"
drain = "gsp"
gate = "up"
source = "vdd"
body = "vdd"
finger_width = 8.0
length = 0.15
fingers = 4
group = ""
role = "driver of gsp"

[[device]]
name = "MNDRVDP"
model = "nfet_01v8"
drain = "gdp"
gate = "upb"
source = "vss"
body = "vss"
finger_width = 8.0
length = 0.15
fingers = 2
group = ""
role = "driver of gdp"

[[device]]
name = "MPDRVDP"
model = "pfet_01v8"
drain = "gdp"
gate = "upb"
source = "vdd"
body = "vdd"
finger_width = 8.0
length = 0.15
fingers = 4
group = ""
role = "driver of gdp"

[[device]]
name = "MNDRVSM"
model = "nfet_01v8"
drain = "gsm"
gate = "dn"
source = "vss"
body = "vss"
finger_width = 8.0
length = 0.15
fingers = 2
group = ""
role = "driver of gsm"

[[device]]
name = "MPDRVSM"
model = "pfet_01v8"
drain = "gsm"
gate = "dn"
source = "vdd"
body = "vdd"
finger_width = 8.0
length = 0.15
fingers = 4
group = ""
role = "driver of gsm"

[[device]]
name = "MNDRVDM"
model = "nfet_01v8"
drain = "gdm"
gate = "dnb"
source = "vss"
body = "vss"
finger_width = 8.0
length = 0.15
fingers = 2
group = ""
role = "driver of gdm"

[[device]]
name = "MPDRVDM"
model = "pfet_01v8"
drain = "gdm"
gate = "dnb"
source = "vdd"
body = "vdd"
finger_width = 8.0
length = 0.15
fingers = 4
group = ""
role = "driver of gdm"

[[device]]
name = "MNDRVHSP"
model = "nfet_01v8"
drain = "hsp"
gate = "dnb"
source = "vss"
body = "vss"
finger_width = 8.0
length = 0.15
fingers = 1
group = ""
role = "driver of hsp"

[[device]]
name = "MPDRVHSP"
model = "pfet_01v8"
drain = "hsp"
gate = "dnb"
source = "vdd"
body = "vdd"
finger_width = 8.0
length = 0.15
fingers = 2
group = ""
role = "driver of hsp"

[[device]]
name = "MNDRVHDP"
model = "nfet_01v8"
drain = "hdp"
gate = "dn"
source = "vss"
body = "vss"
finger_width = 8.0
length = 0.15
fingers = 1
group = ""
role = "driver of hdp"

[[device]]
name = "MPDRVHDP"
model = "pfet_01v8"
drain = "hdp"
gate = "dn"
source = "vdd"
body = "vdd"
finger_width = 8.0
length = 0.15
fingers = 2
group = ""
role = "driver of hdp"

[[device]]
name = "MNDRVHSM"
model = "nfet_01v8"
drain = "hsm"
gate = "upb"
source = "vss"
body = "vss"
finger_width = 8.0
length = 0.15
fingers = 1
group = ""
role = "driver of hsm"

[[device]]
name = "MPDRVHSM"
model = "pfet_01v8"
drain = "hsm"
gate = "upb"
source = "vdd"
body = "vdd"
finger_width = 8.0
length = 0.15
fingers = 2
group = ""
role = "driver of hsm"

[[device]]
name = "MNDRVHDM"
model = "nfet_01v8"
drain = "hdm"
gate = "up"
source = "vss"
body = "vss"
finger_width = 8.0
length = 0.15
fingers = 1
group = ""
role = "driver of hdm"

[[device]]
name = "MPDRVHDM"
model = "pfet_01v8"
drain = "hdm"
gate = "up"
source = "vdd"
body = "vdd"
finger_width = 8.0
length = 0.15
fingers = 2
group = ""
role = "driver of hdm"

[[device]]
name = "MNBINP"
model = "nfet_01v8"
drain = "bxp"
gate = "outp"
source = "btp"
body = "vss"
finger_width = 4.0
length = 0.5
fingers = 2
group = ""
role = "input of the outp dump buffer"

[[device]]
name = "MNBFBP"
model = "nfet_01v8"
drain = "dmp"
gate = "dmp"
source = "btp"
body = "vss"
finger_width = 4.0
length = 0.5
fingers = 2
group = ""
role = "feedback input of the outp dump buffer"

[[device]]
name = "MPBLDP"
model = "pfet_01v8"
drain = "bxp"
gate = "bxp"
source = "vdd"
body = "vdd"
finger_width = 4.0
length = 0.5
fingers = 1
group = ""
role = "load diode of the outp dump buffer"

[[device]]
name = "MPBLOP"
model = "pfet_01v8"
drain = "dmp"
gate = "bxp"
source = "vdd"
body = "vdd"
finger_width = 4.0
length = 0.5
fingers = 1
group = ""
role = "load of the outp dump buffer"

[[device]]
name = "MNCDP"
model = "nfet_01v8"
drain = "vss"
gate = "dmp"
source = "vss"
body = "vss"
finger_width = 8.0
length = 4.0
fingers = 68
group = ""
role = "decoupling of dmp"

[[device]]
name = "MNBINM"
model = "nfet_01v8"
drain = "bxm"
gate = "outm"
source = "btm"
body = "vss"
finger_width = 4.0
length = 0.5
fingers = 2
group = ""
role = "input of the outm dump buffer"

[[device]]
name = "MNBFBM"
model = "nfet_01v8"
drain = "dmm"
gate = "dmm"
source = "btm"
body = "vss"
finger_width = 4.0
length = 0.5
fingers = 2
group = ""
role = "feedback input of the outm dump buffer"

[[device]]
name = "MPBLDM"
model = "pfet_01v8"
drain = "bxm"
gate = "bxm"
source = "vdd"
body = "vdd"
finger_width = 4.0
length = 0.5
fingers = 1
group = ""
role = "load diode of the outm dump buffer"

[[device]]
name = "MPBLOM"
model = "pfet_01v8"
drain = "dmm"
gate = "bxm"
source = "vdd"
body = "vdd"
finger_width = 4.0
length = 0.5
fingers = 1
group = ""
role = "load of the outm dump buffer"

[[device]]
name = "MNCDM"
model = "nfet_01v8"
drain = "vss"
gate = "dmm"
source = "vss"
body = "vss"
finger_width = 8.0
length = 4.0
fingers = 68
group = ""
role = "decoupling of dmm"

[[device]]
name = "MNCB"
model = "nfet_01v8"
drain = "vbnc"
gate = "vbnc"
source = "vss"
body = "vss"
finger_width = 1.0
length = 1.7
fingers = 1
group = ""
role = "NMOS cascode bias diode"

[[device]]
name = "MPCB"
model = "pfet_01v8"
drain = "vbpc"
gate = "vbpc"
source = "vdd"
body = "vdd"
finger_width = 1.0
length = 0.55
fingers = 1
group = ""
role = "PMOS cascode bias diode"

[[device]]
name = "MNCBC"
model = "nfet_01v8"
drain = "vss"
gate = "vbnc"
source = "vss"
body = "vss"
finger_width = 8.0
length = 4.0
fingers = 9
group = ""
role = "decoupling of vbnc"

[[device]]
name = "MPCBC"
model = "pfet_01v8"
drain = "vdd"
gate = "vbpc"
source = "vdd"
body = "vdd"
finger_width = 8.0
length = 4.0
fingers = 9
group = ""
role = "decoupling of vbpc"
