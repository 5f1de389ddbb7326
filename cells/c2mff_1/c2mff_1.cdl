* c2mff_1 -- modified clocked-CMOS (C2MOS) master-slave D flip-flop, rising
* edge (M-C2MOS-MSFF, Fig. 2 of the soft-error study in shared/references).
* Hand-written schematic (LVS reference).
* Each latch is a C2MOS stage (data transistor outside, clock transistor
* next to the storage node) kept static by an inverter and a clocked
* feedback inverter.  Only CLK and one local CKN = !CLK are used.
* Storage nodes: M, MB (master, transparent while CLK=0), S, SB (slave,
* transparent while CLK=1).
*   M  = !D   while CLK=0 ; MB = !M ; M = !MB while CLK=1
*   S  = !M   while CLK=1 ; SB = !S ; S = !SB while CLK=0
*   Q  = !SB
.SUBCKT c2mff_1 CLK D VGND VNB VPB VPWR Q
* output inverter and local clock inverter
XMN1 Q SB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 Q SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN2 CKN CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2 CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* master C2MOS stage D -> M, on while CLK=0
XMN3A XM1 D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN3B M CKN XM1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3A XM2 D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP3B M CLK XM2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* master keeper: clocked inverter MB -> M on while CLK=1, inverter M -> MB
XMN4A M CLK XM3 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4B XM3 MB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4A M CKN XM4 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP4B XM4 MB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN5 MB M VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5 MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* slave C2MOS stage M -> S, on while CLK=1
XMN6A XS1 M VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN6B S CLK XS1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP6A XS2 M VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP6B S CKN XS2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* slave keeper: clocked inverter SB -> S on while CLK=0, inverter S -> SB
XMN7A S CKN XS3 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN7B XS3 SB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP7A S CLK XS4 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP7B XS4 SB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN8 SB S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP8 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
.ENDS c2mff_1
