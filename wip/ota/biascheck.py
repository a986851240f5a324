# Cascode gate diode tracking over corners
import numpy as np
from bados.lut import load_table

LUT = "/work/main/build/lut"
corners = ("tt", "ss_hot", "ff_cold", "sf", "fs")
tables = {c: load_table("nfet_g5v0d10v5", c, LUT) for c in corners}
ic, wc, lc = 28.6e-6, 36.0, 1.0

def vgs_at(t, L, current, width, vds, vsb, fw):
    vg, d = t.curve("id_w", L, VDS=vds, VSB=vsb, finger_width=fw)
    ok = np.isfinite(d) & (d > 0)
    return float(np.interp(np.log(current / width), np.log(d[ok]), vg[ok]))

for L, W in ((4.0, 1.0), (2.0, 1.0), (1.0, 1.0), (8.0, 1.0), (10.0, 1.0)):
    t = tables["tt"]
    target = 0.45 + vgs_at(t, lc, ic, wc, 0.45, 0.45, 4)
    current = t.lookup("id_w", L, VGS=target, VDS=target, finger_width=1) * W
    row = []
    for c in corners:
        t = tables[c]
        vb = vgs_at(t, L, current, W, 1.5, 0.0, 1)
        fold = 0.45
        for _ in range(5):
            fold = vb - vgs_at(t, lc, ic, wc, 0.9 - fold, fold, 4)
        row.append(f"{c} {fold:.3f}")
    print(f"diode L {L} W {W} at {current*1e6:.1f} uA: fold " + ", ".join(row))
