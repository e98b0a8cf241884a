* template_case with a FET of three nets
.SUBCKT template_case VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
XN1 N1 N2 VGND sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ENDS template_case
