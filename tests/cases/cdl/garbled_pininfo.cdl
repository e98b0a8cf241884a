* garbled_pininfo
.SUBCKT garbled_pininfo A Y
*.PININFO A:X Y:O
.ENDS garbled_pininfo
