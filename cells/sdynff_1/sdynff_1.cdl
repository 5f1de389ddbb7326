* sdynff_1 -- semi-dynamic pulsed D flip-flop (Klass SD-FF, Fig. 3 of the
* soft-error study in shared/references), rising edge.
* Hand-written schematic (LVS reference).
* CLK (CK) low: X is precharged high, the output node QI holds (keeper).
* CLK rises: for a short window (until the delayed clock CD has risen and
* the NAND has turned S off when X stayed high) the stack CLK-D-S may
* discharge X.  X low pulls QI high; X high with CLK high pulls QI low.
* The conditional shut-off (S = !(X & CD)) closes the window only when X
* stayed high, so a late falling D cannot disturb a discharged X.
* Clock buffer: CLK -> CKN -> CK (two inverters, the second with two
* fingers: CK drives every clocked device and must rise fast at ss).  Every clocked device and
* the pulse chain take the buffered CK, whose edge is sharp whatever the
* input slew: with CLK itself on the chain a slow (1.5 ns) clock edge let the
* pulse window close before the evaluation stack turned on.
* Evaluation (two parallel CK-D-S stacks), QI pull-up (two fingers) and the
* output inverter (two fingers) are doubled: with single devices X fell over
* ~1 ns after extraction at ss_100C_1v60 and Q rose only after the clock fell.
* Storage nodes: X (held by the keeper through XB), XB,
* QI (output node, held by its keeper), QB.  Q = !QB = QI.
.SUBCKT sdynff_1 CLK D VGND VNB VPB VPWR Q
XMN0A CKN CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP0A CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN0B CK CKN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP0B CK CKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN0C CK CKN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP0C CK CKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* delayed clock CD = CK through four inverters (sets the transparency window)
XMN1 CB CK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 CB CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN1B CC CB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1B CC CB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN1C CE CC VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1C CE CC VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN2 CD CE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2 CD CE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* conditional shut-off S = NAND(X, CD)
XMP3 S X VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP4 S CD VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN3 S X XS VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4 XS CD VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* precharge and evaluation of X
XMP5 X CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN5 X CK XE1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN6 XE1 D XE2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN7 XE2 S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* second evaluation stack in parallel (X must fall well inside the window at ss)
XMN5B X CK XE3 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN6B XE3 D XE4 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN7B XE4 S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* keeper on X: inverter X -> XB, a weak stacked pull-up XB -> X and a
* pull-down XB -> X that only holds while CK is high, so it never fights the
* precharge
XMN8 XB X VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP8 XB X VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP9A X XB XK1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP9B XK1 XB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN9A X XB XK2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN9B XK2 CK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* output stage: QI = 1 when X falls, QI = 0 when X stays high with CK high
XMP10 QI X VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP10B QI X VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN10A QI CK XO VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN10B XO X VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* keeper on QI: inverter QI -> QB and a feedback QB -> QI whose pull-up is
* cut while CK is high and whose pull-down is cut while X is low, so the
* output stage never fights it
XMN11 QB QI VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP11 QB QI VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP12A QI QB XQ1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP12B XQ1 CK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN12A QI QB XQ2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN12B XQ2 X VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* output inverter, two fingers (9 fF load at ss)
XMN13 Q QB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP13 Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN13B Q QB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP13B Q QB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
.ENDS sdynff_1
