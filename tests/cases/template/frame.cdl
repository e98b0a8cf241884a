* template_case, frame only
.SUBCKT template_case VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
.ENDS template_case
