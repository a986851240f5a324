# Pair candidates, wide
import numpy as np
from bados.lut import load_table
from bados.pelgrom import read_grid

LUT = "/work/main/build/lut"
grid = read_grid(LUT + "/pelgrom.json", "pfet_g5v0d10v5")
gm_target = 480e-6
def sigma(W, L):
    if W <= 512:
        return grid.sigma_vt_mv(W, L)
    return grid.sigma_vt_mv(512, L) * np.sqrt(512 / W)
for corner in ("tt", "ss_hot", "ff_cold"):
    p = load_table("pfet_g5v0d10v5", corner, LUT)
    print(corner)
    for L in (0.8, 1.0, 1.2, 1.6, 2.0, 2.5, 3.0):
        for area in (1400,):
            W = round(area / L / 8) * 8
            vgs, gmw = p.curve("gm_w", L, VDS=1.4, finger_width=8)
            ok = np.isfinite(gmw)
            v = np.interp(gm_target / W, gmw[ok], vgs[ok])
            idw = p.lookup("id_w", L, VGS=v, VDS=1.4, finger_width=8)
            cgg = p.lookup("cgg_w", L, VGS=v, VDS=1.4, finger_width=8) * W
            cdd = p.lookup("cdd_w", L, VGS=v, VDS=1.4, finger_width=8) * W
            gds = p.lookup("gds_w", L, VGS=v, VDS=1.4, finger_width=8) * W
            print(f"L {L:4} W {W:5} area {W*L:5.0f} sigma {sigma(W, L):.3f} mV  VSG {v:.3f} ID {idw*W*1e6:5.1f} uA gm/ID {gm_target/(idw*W):5.1f}"
                  f" cgg {cgg*1e15:6.0f} fF cdd {cdd*1e15:5.0f} fF gds {gds*1e6:.2f} uS")
