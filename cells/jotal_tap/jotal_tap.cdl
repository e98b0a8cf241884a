* jotal_tap
.SUBCKT jotal_tap VGND VPWR
*.PININFO VGND:I VPWR:I
.ENDS jotal_tap
