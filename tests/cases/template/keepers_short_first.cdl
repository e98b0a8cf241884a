* template_case with two keepers, the short one first
.SUBCKT template_case VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
*.ROLES XK1:keeper XK2:keeper
XK1 N2 N1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XK2 N1 N2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
.ENDS template_case
