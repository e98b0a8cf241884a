* jotal_inv_8 with a device model that the kit does not have
.subckt jotal_inv_8 A Y VGND VNB VPB VPWR
X0 Y A VPWR VPB sky130_fd_pr__pfet_nokit w=2 l=0.15
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15
.ends jotal_inv_8
