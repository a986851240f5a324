# The first pump, switched at the mirror drains, for layout tests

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
role = "UP source into outp"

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
role = "DN source into outm"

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
name = "MPSWR"
model = "pfet_01v8"
drain = "pxr"
gate = "vss"
source = "par"
body = "vdd"
finger_width = 4.0
length = 0.15
fingers = 2
group = "pswitch"
role = "reference replica of the UP and DN switches, always on"

[[device]]
name = "MPSWC"
model = "pfet_01v8"
drain = "pxc"
gate = "vss"
source = "pac"
body = "vdd"
finger_width = 4.0
length = 0.15
fingers = 20
group = "pswitch"
role = "copy replica of the switches, always on"

[[device]]
name = "MPSWP"
model = "pfet_01v8"
drain = "pxp"
gate = "upb"
source = "pap"
body = "vdd"
finger_width = 4.0
length = 0.15
fingers = 20
group = "pswitch"
role = "UP switch of the outp source"

[[device]]
name = "MPSWM"
model = "pfet_01v8"
drain = "pxm"
gate = "dnb"
source = "pam"
body = "vdd"
finger_width = 4.0
length = 0.15
fingers = 20
group = "pswitch"
role = "DN switch of the outm source"

[[device]]
name = "MPCASR"
model = "pfet_01v8"
drain = "ibias"
gate = "vbpc"
source = "pxr"
body = "vdd"
finger_width = 8.0
length = 0.5
fingers = 2
group = "pcascode"
role = "reference cascode"

[[device]]
name = "MPCASC"
model = "pfet_01v8"
drain = "vbn"
gate = "vbpc"
source = "pxc"
body = "vdd"
finger_width = 8.0
length = 0.5
fingers = 20
group = "pcascode"
role = "copy cascode"

[[device]]
name = "MPCASP"
model = "pfet_01v8"
drain = "outp"
gate = "vbpc"
source = "pxp"
body = "vdd"
finger_width = 8.0
length = 0.5
fingers = 20
group = "pcascode"
role = "outp source cascode"

[[device]]
name = "MPCASM"
model = "pfet_01v8"
drain = "outm"
gate = "vbpc"
source = "pxm"
body = "vdd"
finger_width = 8.0
length = 0.5
fingers = 20
group = "pcascode"
role = "outm source cascode"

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
role = "reference diode fed by MPCOPY"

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
role = "DN sink from outp"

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
role = "UP sink from outm"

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
name = "MNSWR"
model = "nfet_01v8"
drain = "nxr"
gate = "vdd"
source = "nar"
body = "vss"
finger_width = 4.0
length = 0.15
fingers = 3
group = "nswitch"
role = "reference replica of the UP and DN switches, always on"

[[device]]
name = "MNSWP"
model = "nfet_01v8"
drain = "nxp"
gate = "dn"
source = "nap"
body = "vss"
finger_width = 4.0
length = 0.15
fingers = 3
group = "nswitch"
role = "DN switch of the outp sink"

[[device]]
name = "MNSWM"
model = "nfet_01v8"
drain = "nxm"
gate = "up"
source = "nam"
body = "vss"
finger_width = 4.0
length = 0.15
fingers = 3
group = "nswitch"
role = "UP switch of the outm sink"

[[device]]
name = "MNCASR"
model = "nfet_01v8"
drain = "vbn"
gate = "vbnc"
source = "nxr"
body = "vss"
finger_width = 4.0
length = 0.5
fingers = 14
group = "ncascode"
role = "reference cascode"

[[device]]
name = "MNCASP"
model = "nfet_01v8"
drain = "outp"
gate = "vbnc"
source = "nxp"
body = "vss"
finger_width = 4.0
length = 0.5
fingers = 14
group = "ncascode"
role = "outp sink cascode"

[[device]]
name = "MNCASM"
model = "nfet_01v8"
drain = "outm"
gate = "vbnc"
source = "nxm"
body = "vss"
finger_width = 4.0
length = 0.5
fingers = 14
group = "ncascode"
role = "outm sink cascode"

[[device]]
name = "MPCLP"
model = "pfet_01v8"
drain = "nxp"
gate = "dn"
source = "vcm"
body = "vdd"
finger_width = 1.0
length = 0.15
fingers = 1
group = ""
role = "clamp of the outp sink"

[[device]]
name = "MPCLM"
model = "pfet_01v8"
drain = "nxm"
gate = "up"
source = "vcm"
body = "vdd"
finger_width = 1.0
length = 0.15
fingers = 1
group = ""
role = "clamp of the outm sink"

[[device]]
name = "MNCLP"
model = "nfet_01v8"
drain = "pxp"
gate = "upb"
source = "vcm"
body = "vss"
finger_width = 1.0
length = 0.15
fingers = 1
group = ""
role = "clamp of the outp source"

[[device]]
name = "MNCLM"
model = "nfet_01v8"
drain = "pxm"
gate = "dnb"
source = "vcm"
body = "vss"
finger_width = 1.0
length = 0.15
fingers = 1
group = ""
role = "clamp of the outm source"

[[device]]
name = "MNCB"
model = "nfet_01v8"
drain = "vbnc"
gate = "vbnc"
source = "vss"
body = "vss"
finger_width = 1.0
length = 2.05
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
length = 0.6
fingers = 1
group = ""
role = "PMOS cascode bias diode"

[[device]]
name = "MNVCM"
model = "nfet_01v8"
drain = "vcm"
gate = "vcm"
source = "vss"
body = "vss"
finger_width = 1.0
length = 0.5
fingers = 1
group = ""
role = "self-biased inverter for vcm"

[[device]]
name = "MPVCM"
model = "pfet_01v8"
drain = "vcm"
gate = "vcm"
source = "vdd"
body = "vdd"
finger_width = 1.0
length = 0.5
fingers = 12
group = ""
role = "self-biased inverter for vcm"
