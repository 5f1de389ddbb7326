* tgff_1 -- transmission-gate master-slave D flip-flop, rising-edge (TG-MSFF,
* Fig. 1 of the soft-error study in shared/references).
* Hand-written schematic (LVS reference).
* Storage nodes: M, MB (master latch, transparent while CLK=0) and
*                S, SB (slave latch, transparent while CLK=1).
*   CKN = !CLK, CKP = !CKN                     local clock inverters
*   M   = D while CLK=0                        master transmission gate
*   MB  = !M ; M = !MB while CLK=1             master inverter + clocked feedback
*   S   = MB while CLK=1                       slave transmission gate
*   SB  = !S ; S = !SB while CLK=0             slave inverter + clocked feedback
*   Q   = !S                                   output inverter
.SUBCKT tgff_1 CLK D VGND VNB VPB VPWR Q
* clock inverters
XMN1 CKN CLK VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 CKN CLK VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN2 CKP CKN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2 CKP CKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* master transmission gate D -> M, on while CLK=0
XMN3 D CKN M VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3 D CKP M VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* master inverter M -> MB
XMN4 MB M VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4 MB M VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* master feedback MB -> M, on while CLK=1
XMN5A XM1 CKP VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN5B M MB XM1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5A XM2 CKN VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP5B M MB XM2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* slave transmission gate MB -> S, on while CLK=1
XMN6 MB CKP S VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP6 MB CKN S VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* slave inverter S -> SB
XMN7 SB S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP7 SB S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* slave feedback SB -> S, on while CLK=0
XMN8A XS1 CKN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN8B S SB XS1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP8A XS2 CKP VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP8B S SB XS2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* output inverter S -> Q
XMN9 Q S VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP9 Q S VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
.ENDS tgff_1
