* cfgbank8_1 -- eight configuration bits (latches transparent while GATE is
* high) sharing one enable buffer.  Hand-written schematic (LVS reference).
*   GN  = !GATE, GI = !GN               shared enable buffer, three fingers per
*                                       stage: each of GN and GI drives 16 gates
*                                       (with one finger a 0 took over 1 ns to
*                                       write at ss_100C_1v60)
* per bit i (0..7), the cfglat_1 latch clocked by GI/GN:
*   Li  = Di while GATE=1               transmission gate (n: GI, p: GN)
*   LBi = !Li                           storage inverter
*   Li  = !LBi while GATE=0             clocked feedback inverter (n: GN, p: GI)
*   Qi  = !LBi                          output inverter
* Storage nodes: L0..L7, LB0..LB7.
* The cell taps its own wells (ptap to VGND, ntap to VPWR, one column in each
* row): device bodies are VGND and VPWR, no VNB/VPB pins.
.SUBCKT cfgbank8_1 D0 D1 D2 D3 D4 D5 D6 D7 GATE VGND VPWR Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7
* enable buffer
XMNB1A GN GATE VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPB1A GN GATE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMNB1B GN GATE VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPB1B GN GATE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMNB1C GN GATE VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPB1C GN GATE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMNB2A GI GN VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPB2A GI GN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMNB2B GI GN VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPB2B GI GN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMNB2C GI GN VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPB2C GI GN VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* bit 0
XMN2_0 D0 GI L0 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2_0 D0 GN L0 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN3_0 LB0 L0 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3_0 LB0 L0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN4A_0 XN0 GN VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4B_0 L0 LB0 XN0 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4A_0 XP0 GI VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP4B_0 L0 LB0 XP0 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN5_0 Q0 LB0 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5_0 Q0 LB0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* bit 1
XMN2_1 D1 GI L1 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2_1 D1 GN L1 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN3_1 LB1 L1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3_1 LB1 L1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN4A_1 XN1 GN VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4B_1 L1 LB1 XN1 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4A_1 XP1 GI VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP4B_1 L1 LB1 XP1 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN5_1 Q1 LB1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5_1 Q1 LB1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* bit 2
XMN2_2 D2 GI L2 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2_2 D2 GN L2 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN3_2 LB2 L2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3_2 LB2 L2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN4A_2 XN2 GN VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4B_2 L2 LB2 XN2 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4A_2 XP2 GI VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP4B_2 L2 LB2 XP2 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN5_2 Q2 LB2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5_2 Q2 LB2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* bit 3
XMN2_3 D3 GI L3 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2_3 D3 GN L3 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN3_3 LB3 L3 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3_3 LB3 L3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN4A_3 XN3 GN VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4B_3 L3 LB3 XN3 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4A_3 XP3 GI VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP4B_3 L3 LB3 XP3 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN5_3 Q3 LB3 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5_3 Q3 LB3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* bit 4
XMN2_4 D4 GI L4 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2_4 D4 GN L4 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN3_4 LB4 L4 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3_4 LB4 L4 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN4A_4 XN4 GN VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4B_4 L4 LB4 XN4 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4A_4 XP4 GI VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP4B_4 L4 LB4 XP4 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN5_4 Q4 LB4 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5_4 Q4 LB4 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* bit 5
XMN2_5 D5 GI L5 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2_5 D5 GN L5 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN3_5 LB5 L5 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3_5 LB5 L5 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN4A_5 XN5 GN VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4B_5 L5 LB5 XN5 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4A_5 XP5 GI VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP4B_5 L5 LB5 XP5 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN5_5 Q5 LB5 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5_5 Q5 LB5 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* bit 6
XMN2_6 D6 GI L6 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2_6 D6 GN L6 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN3_6 LB6 L6 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3_6 LB6 L6 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN4A_6 XN6 GN VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4B_6 L6 LB6 XN6 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4A_6 XP6 GI VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP4B_6 L6 LB6 XP6 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN5_6 Q6 LB6 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5_6 Q6 LB6 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* bit 7
XMN2_7 D7 GI L7 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2_7 D7 GN L7 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN3_7 LB7 L7 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3_7 LB7 L7 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN4A_7 XN7 GN VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4B_7 L7 LB7 XN7 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4A_7 XP7 GI VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP4B_7 L7 LB7 XP7 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN5_7 Q7 LB7 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5_7 Q7 LB7 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
.ENDS cfgbank8_1
