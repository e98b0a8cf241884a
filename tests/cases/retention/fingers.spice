.subckt latch CLK D Q VGND VNB VPB VPWR
XP1 s1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XP2 x CLK s1 VPB sky130_fd_pr__pfet_01v8 w=1 l=0.15
XN1 VGND D x VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XIN xb x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 m=2
XIP VPWR x xb VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XKS VPWR D su VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XKU su xb x VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XKD x xb s5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XKF s5 CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XQN Q xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XQP Q xb VPWR VPB sky130_fd_pr__pfet_01v8
+ w=0.84 l=0.15
C1 x VGND 1f
C2 x xb 5e-16
C3 xb VGND 0.2f
.ends latch
