* Made-up subcircuits for the mismatch terms in tests/test_pelgrom.py

* VT drawn on a continuation line, and a mobility term beside it
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b mult=1
.param l = 1 w = 1 nf = 1
Mmain d g s b nhv_model l = {l} w = {w} nf = {nf}
+ delvto = {sw_vth0+sw_mm_vth0*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ mulu0 = {1+sw_mm_u0*mc_mm_switch*agauss(0,1.0,1)/sqrt(l*w*mult)}
.model nhv_model.1 nmos level = 54
.ends

* The mismatch term commented out
.subckt sky130_fd_pr__pfet_g5v0d10v5 d g s b mult=1
.param l = 1 w = 1 nf = 1
Mmain d g s b phv_model l = {l} w = {w} nf = {nf}
* + delvto = {sw_mm_vth0*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
+ delvto = {sw_vth0}
.model phv_model.1 pmos level = 54
.ends

* A process draw that no mismatch switch controls
.subckt sky130_fd_pr__nfet_01v8_lvt d g s b mult=1
.param l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0+0.01*AGAUSS(0,1.0,1)}
Mmain d g s b nlowvt_model l = {l} w = {w} nf = {nf} delvto = {swx_vth}
.model nlowvt_model.1 nmos level = 54
.ends
