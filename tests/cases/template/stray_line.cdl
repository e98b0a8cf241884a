* template_case with an element the check does not read
.SUBCKT template_case VGND VNB VPB VPWR
*.PININFO VGND:I VNB:I VPB:I VPWR:I
C1 VGND VPWR 1f
.ENDS template_case
