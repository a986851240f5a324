# Device survey
import numpy as np
from bados.lut import load_table

LUT = "/work/main/build/lut"
for corner in ("tt", "ss_hot", "ff_cold"):
    p = load_table("pfet_g5v0d10v5", corner, LUT)
    n = load_table("nfet_g5v0d10v5", corner, LUT)
    print("corner", corner)
    for L in (2.0, 4.0, 6.0, 8.0):
        vgs, gmid = p.curve("gm_id", L, VDS=1.4, finger_width=8)
        vgs, idw = p.curve("id_w", L, VDS=1.4, finger_width=8)
        print(f" pfet L={L} max gm/ID {np.nanmax(gmid):.1f}; VGS at id_w=0.1uA/um {np.interp(1e-7, idw, vgs):.3f}  gmid there {np.interp(1e-7, idw, gmid):.1f}")
    for L in (2.0, 4.0, 8.0):
        for gm_id in (5, 8, 12, 15):
            vgs = n.vgs_for("gm_id", gm_id, L, VDS=0.3, finger_width=8)
            print(f"  nfet L={L} gm/ID {gm_id}: VGS {vgs:.3f} vdsat {n.lookup('vdsat', L, VGS=vgs, VDS=0.3, finger_width=8):.3f} "
                  f"id_w {n.lookup('id_w', L, VGS=vgs, VDS=0.3, finger_width=8)*1e6:.3f} uA/um gm/gds {n.lookup('gm_gds', L, VGS=vgs, VDS=0.3, finger_width=8):.0f}"
                  f" fT {n.lookup('gm_w', L, VGS=vgs, VDS=0.3, finger_width=8)/n.lookup('cgg_w', L, VGS=vgs, VDS=0.3, finger_width=8)/2/np.pi/1e6:.0f} MHz")
