# Sink, source and cascode survey
import numpy as np
from bados.lut import load_table
from bados.pelgrom import read_grid

LUT = "/work/main/build/lut"
n = load_table("nfet_g5v0d10v5", "tt", LUT)
p = load_table("pfet_g5v0d10v5", "tt", LUT)
for vds in (0.3, 0.4, 0.5):
    for gm_id in (6, 7, 8):
        for L in (2, 4, 8):
            v = n.vgs_for("gm_id", gm_id, L, VDS=vds, finger_width=8)
            print(f"sink vds {vds} gm/ID {gm_id} L {L}: vdsat {n.lookup('vdsat', L, VGS=v, VDS=vds, finger_width=8):.3f} gm/gds {n.lookup('gm_gds', L, VGS=v, VDS=vds, finger_width=8):.0f} id_w {n.lookup('id_w', L, VGS=v, VDS=vds, finger_width=8)*1e6:.3f}")
for gm_id in (10, 12, 15):
    for L in (0.5, 1, 2):
        v = n.vgs_for("gm_id", gm_id, L, VDS=0.5, VSB=0.35, finger_width=8)
        print(f"ncasc gm/ID {gm_id} L {L}: VGS {v:.3f} vdsat {n.lookup('vdsat', L, VGS=v, VDS=0.5, VSB=0.35, finger_width=8):.3f} gm/gds {n.lookup('gm_gds', L, VGS=v, VDS=0.5, VSB=0.35, finger_width=8):.0f}")
for gm_id in (8, 10, 12):
    for L in (0.5, 1, 2):
        v = p.vgs_for("gm_id", gm_id, L, VDS=1.5, VSB=0.6, finger_width=8)
        print(f"pcasc gm/ID {gm_id} L {L}: VGS {v:.3f} vdsat {p.lookup('vdsat', L, VGS=v, VDS=1.5, VSB=0.6, finger_width=8):.3f} gm/gds {p.lookup('gm_gds', L, VGS=v, VDS=1.5, VSB=0.6, finger_width=8):.0f}")
for gm_id in (4, 5, 6):
    for L in (2, 4, 8):
        v = p.vgs_for("gm_id", gm_id, L, VDS=0.6, finger_width=8)
        print(f"source gm/ID {gm_id} L {L}: VGS {v:.3f} vdsat {p.lookup('vdsat', L, VGS=v, VDS=0.6, finger_width=8):.3f} gm/gds {p.lookup('gm_gds', L, VGS=v, VDS=0.6, finger_width=8):.0f} id_w {p.lookup('id_w', L, VGS=v, VDS=0.6, finger_width=8)*1e6:.3f}")
