* jotal_inv_8
.SUBCKT jotal_inv_8 A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:I VNB:I VPB:I VPWR:I
XN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 m=4
XP Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=2.0 l=0.15 m=4
.ENDS jotal_inv_8
