* guard_pair
.SUBCKT guard_pair D1 G1 D2 G2 S VSUB
*.PININFO D1:B G1:I D2:B G2:I S:B VSUB:B
XM1 D1 G1 S VSUB sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 m=2
XM2 D2 G2 S VSUB sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 m=2
.ENDS guard_pair
