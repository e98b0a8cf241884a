* template_case with one input pin
.SUBCKT template_case A VGND VNB VPB VPWR
*.PININFO A:I VGND:I VNB:I VPB:I VPWR:I
.ENDS template_case
