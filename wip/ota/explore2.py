# Pair candidates
import numpy as np
from bados.lut import load_table
from bados.pelgrom import read_grid

LUT = "/work/main/build/lut"
p = load_table("pfet_g5v0d10v5", "tt", LUT)
grid = read_grid(LUT + "/pelgrom.json", "pfet_g5v0d10v5")
gm_target = 480e-6
for L in (1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 8.0, 10.0):
    for area in (1200, 1600):
        W = round(area / L / 8) * 8
        if W > 512 or W < 8:
            continue
        # current for the target gm
        vgs, gmw = p.curve("gm_w", L, VDS=1.4, finger_width=8)
        ok = np.isfinite(gmw)
        v = np.interp(gm_target / W, gmw[ok], vgs[ok])
        idw = p.lookup("id_w", L, VGS=v, VDS=1.4, finger_width=8)
        cgg = p.lookup("cgg_w", L, VGS=v, VDS=1.4, finger_width=8) * W
        cdd = p.lookup("cdd_w", L, VGS=v, VDS=1.4, finger_width=8) * W
        cgd = p.lookup("cgd_w", L, VGS=v, VDS=1.4, finger_width=8) * W
        print(f"L {L:4} W {W:4} area {W*L:5.0f} sigma {grid.sigma_vt_mv(W, L):.3f} mV  VSG {v:.3f} ID {idw*W*1e6:5.1f} uA gm/ID {gm_target/(idw*W):5.1f}"
              f" cgg {cgg*1e15:6.0f} fF cdd {cdd*1e15:5.0f} fF cgd {cgd*1e15:4.0f}")
