* template_case with an nFET just under the least length
.SUBCKT template_case VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
MN1 N1 N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.145
XP1 N1 N2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ENDS template_case
