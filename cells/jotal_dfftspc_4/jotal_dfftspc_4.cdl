* jotal_dfftspc_4: true single-phase clock flip-flop, Q at rising CLK, drive-4 output
* CLK is buffered by two inverters (ckb, ck). The p-latch drives x = !D while ck is low,
* the precharged stage y evaluates !x while ck is high, the n-latch drives qb = !y while
* ck is high, and the output inverter drives Q = !qb. Every node that floats in either
* clock phase (x, y, qb) has a keeper of long-L devices that holds both of its levels.
* The evaluate stack is drawn as two parallel halves, written as two series pairs.
.SUBCKT jotal_dfftspc_4 CLK D Q VGND VNB VPB VPWR
*.PININFO CLK:I D:I Q:O VGND:I VNB:I VPB:I VPWR:I
*.ROLES XKXN:keeper XKXP:keeper XKXU1:keeper XKXU2:keeper XKXD1:keeper XKXD2:keeper XKYBN:keeper XKYBP:keeper XKYP:keeper XKYN:keeper XKYF:keeper XKQN:keeper XKQP:keeper
* CLOCK BUFFER
XCBN ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XCBP ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.6 l=0.15
XCKN ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.62 l=0.15
XCKP ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.6 l=0.15
* P-LATCH
XP1 s1 D VPWR VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XP2 x ck s1 VPB sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
XN1 x D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
* PRECHARGED STAGE
XP3 y ck VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XN2A y x s2a VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN3A s2a ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN2B y x s2b VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN3B s2b ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
* N-LATCH
XP4 qb y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=3
XN5 qb y s3 VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
XN4 s3 ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.63 l=0.15
* OUTPUT
XON Q qb VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 m=2
XOP Q qb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=2
* KEEPER OF X
* xb = !x. x floats only while ck is high, so the pull-down from xb has a clocked foot,
* and the pull-up from xb passes through a pFET gated by D, so that neither fights
* the p-latch while it drives x. Both gates follow x itself, so nothing races at the edge.
XKXN xb x VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XKXP xb x VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XKXU1 su D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XKXU2 x xb su VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XKXD1 x xb s5 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XKXD2 s5 ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
* KEEPER OF Y
* yb = !y and an inverter back. y floats high while ck is high and D is 1, and low while
* ck is high after x falls, so the pull-down from yb has a clocked foot: it never fights
* the precharge while ck is low. The pull-up is long, so that the evaluate stack
* overrides it while y falls.
XKYBN yb y VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XKYBP yb y VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XKYP y yb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XKYN y yb s6 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XKYF s6 ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
* KEEPER OF QB
XKQN qb Q VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XKQP qb Q VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
.ENDS jotal_dfftspc_4
