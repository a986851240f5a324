* A Magic extraction with a device line that has lost its parameters' values, written for tests/test_layout_thick.py
.subckt thick_nmos vss d g
X0 vss g d vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.28 pd=2.28 as=0.28 ps=2.28 w= l=1 M=2
.ends
