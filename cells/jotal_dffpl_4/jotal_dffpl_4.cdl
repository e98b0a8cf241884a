* jotal_dffpl_4: pulsed latch, Q at rising CLK, drive-4 output
* CLK is buffered by two inverters (ckb, ck). Three long-L inverters delay ck to ckd, and
* pb = !(ck & ckd) with p = !pb make a pulse after each rising edge. While p is high the
* transmission gate passes dd, D delayed by two long-L inverters, onto the storage node m.
* mb = !m drives the output inverter (Q = !mb) and a keeper back onto m that is off
* during the pulse.
.SUBCKT jotal_dffpl_4 CLK D Q VGND VNB VPB VPWR
*.PININFO CLK:I D:I Q:O VGND:I VNB:I VPB:I VPWR:I
*.ROLES XC1N:pulse XC1P:pulse XC2N:pulse XC2P:pulse XC3N:pulse XC3P:pulse XNA:pulse XNB:pulse XPA:pulse XPB:pulse XPN:pulse XPP:pulse XDAN:pulse XDAP:pulse XDBN:pulse XDBP:pulse XKP1:keeper XKP2:keeper XKN1:keeper XKN2:keeper
* CLOCK BUFFER
XCBN ckb CLK VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XCBP ckb CLK VPWR VPB sky130_fd_pr__pfet_01v8 w=1.04 l=0.15
XCKN ck ckb VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15
XCKP ck ckb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.04 l=0.15
* PULSE CHAIN
XC1N c1 ck VGND VNB sky130_fd_pr__nfet_01v8 w=0.81 l=0.22
XC1P c1 ck VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.22
XC2N c2 c1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.81 l=0.22
XC2P c2 c1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.22
XC3N ckd c2 VGND VNB sky130_fd_pr__nfet_01v8 w=0.81 l=0.22
XC3P ckd c2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.22
* PULSE GATE
XNA pb ck s1 VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.18
XNB s1 ckd VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.18
XPA pb ck VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XPB pb ckd VPWR VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.18
XPN p pb VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.18
XPP p pb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.18
* D DELAY
XDAN da D VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.18
XDAP da D VPWR VPB sky130_fd_pr__pfet_01v8 w=0.86 l=0.18
XDBN dd da VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.18
XDBP dd da VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.18
* TRANSMISSION GATE
XTN m p dd VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XTP m pb dd VPB sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* LATCH
XMN mb m VGND VNB sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XMP mb m VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XKP1 s2 mb VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XKP2 m p s2 VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.18
XKN2 m pb s3 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
XKN1 s3 mb VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.18
* OUTPUT
XON Q mb VGND VNB sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 m=2
XOP Q mb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 m=2
.ENDS jotal_dffpl_4
