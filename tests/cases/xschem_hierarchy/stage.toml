# One inverter instance driving one NMOS; vdd reaches the instance only, and the pins are not in port order.
[cell]
name = "stage"
ports = ["vdd", "in", "out", "vss"]

[[device]]
name = "MNLOAD"
model = "nfet_01v8"
drain = "out"
gate = "mid"
source = "vss"
body = "vss"
finger_width = 3.0
length = 0.5
fingers = 4
group = "load"
role = "open drain"

[[instance]]
name = "XINV"
cell = "inverter"
pins = {in = "in", vdd = "vdd", out = "mid", vss = "vss"}
role = "driver"
