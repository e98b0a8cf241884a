* jotal_inv_8 with a port that the layout lacks
.SUBCKT jotal_inv_8 A B Y VGND VNB VPB VPWR
*.PININFO A:I B:I Y:O VGND:I VNB:I VPB:I VPWR:I
.ENDS jotal_inv_8
