* template_case with a device line continued
.SUBCKT template_case VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
*.ROLES XK1:keeper
XK1 N1 N2 VGND VNB sky130_fd_pr__nfet_01v8
+ w=0.42 l=0.15
.ENDS template_case
