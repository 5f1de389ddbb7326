* rmux8_2 -- routing multiplexer, 8 data inputs, drive 2.
* Hand-written schematic (LVS reference).
* X = A[{S2,S1,S0}]  (S0 is the LSB).
* A transmission-gate tree (three levels) with the select complements made
* in the cell, then two inverters (the second with two fingers) restore the
* level and drive the output.
*   level 1 (S0): Ai -> M01, M23, M45, M67
*   level 2 (S1): M01/M23 -> N03, M45/M67 -> N47
*   level 3 (S2): N03/N47 -> Y
.SUBCKT rmux8_2 A0 A1 A2 A3 A4 A5 A6 A7 S0 S1 S2 VGND VNB VPB VPWR X
* select complements
XMNI0 S0B S0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPI0 S0B S0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMNI1 S1B S1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPI1 S1B S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMNI2 S2B S2 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPI2 S2B S2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* level 1: even inputs pass while S0=0, odd inputs while S0=1
XMN0 A0 S0B M01 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP0 A0 S0 M01 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN1 A1 S0 M01 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 A1 S0B M01 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN2 A2 S0B M23 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2 A2 S0 M23 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN3 A3 S0 M23 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3 A3 S0B M23 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN4 A4 S0B M45 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4 A4 S0 M45 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN5 A5 S0 M45 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5 A5 S0B M45 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN6 A6 S0B M67 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP6 A6 S0 M67 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN7 A7 S0 M67 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP7 A7 S0B M67 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* level 2
XMN10 M01 S1B N03 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP10 M01 S1 N03 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN11 M23 S1 N03 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP11 M23 S1B N03 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN12 M45 S1B N47 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP12 M45 S1 N47 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN13 M67 S1 N47 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP13 M67 S1B N47 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* level 3
XMN20 N03 S2B Y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP20 N03 S2 Y VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN21 N47 S2 Y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP21 N47 S2B Y VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* output: Y -> YB -> X, the last inverter in two fingers (drive 2)
XMNB YB Y VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPB YB Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMNXA X YB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPXA X YB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMNXB X YB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPXB X YB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
.ENDS rmux8_2
