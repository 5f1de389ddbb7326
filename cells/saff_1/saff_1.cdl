* saff_1 -- sense-amplifier based D flip-flop with a NAND SR latch, rising
* edge (SA-FF, Fig. 4 of the soft-error study in shared/references).
* Hand-written schematic (LVS reference).
* While CLK=0 both S and R are precharged high and the SR latch holds.
* At the rising edge the differential pair (D, DB) discharges S (D=1) or
* R (D=0); the cross-coupled pair keeps the decision while CLK=1, and the
* always-on MN6 between the two sides keeps it static if D changes.
* Storage nodes: S, R (sense amplifier, active low), Q and QN (SR latch).
.SUBCKT saff_1 CLK D VGND VNB VPB VPWR Q
* input inverter
XMN1 DB D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* sense amplifier: precharge and cross-coupled pfets
XMP2 S CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP3 S R VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP4 R S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP5 R CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* cross-coupled nfets, input pair, clocked tail, always-on equaliser
XMN2 S R N1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN3 R S N2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4 N1 D C VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN5 N2 DB C VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN6 N1 VPWR N2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN7 C CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* NAND SR latch: Q = !(S & QN), QN = !(R & Q)
XMP8 Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP9 Q QN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN8 Q S XA VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN9 XA QN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP10 QN R VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP11 QN Q VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN10 QN R XB VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN11 XB Q VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
.ENDS saff_1
