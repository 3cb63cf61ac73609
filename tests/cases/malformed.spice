* Obtra test case: a subckt with a truncated device line and one with no .ends.
.subckt broken_inv A VGND VNB VPB VPWR Y
X0 VGND A Y
.ends
.subckt no_ends A Y
X0 Y A 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
