* no_direction
.SUBCKT no_direction A Y VGND VPWR
*.PININFO A:I Y:O VGND:I
.ENDS no_direction
