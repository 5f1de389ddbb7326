* lut4_1 -- 4-input look-up table: X = C[{A3,A2,A1,A0}], A0 the LSB.
* The 16 configuration bits C0..C15 are input pins (driven by configuration
* latches outside the cell).  Hand-written schematic (LVS reference), the
* tree written out level by level from the function (not from the layout):
*   level 1 (A0): C(2i), C(2i+1) -> M(i)   i = 0..7
*   level 2 (A1): M(2j), M(2j+1) -> N(j)    j = 0..3
*   level 3 (A2): N(2k), N(2k+1) -> P(k)    k = 0..1
*   level 4 (A3): P0, P1 -> Y
* each a transmission gate (nfet W=0.42, pfet W=0.64); the even input of a
* pair passes while its select is 0.  Then Y -> YB -> X (two inverters, drive 1).
* The cell taps its own wells (ptap to VGND, ntap to VPWR, two columns in
* each row): device bodies are VGND and VPWR, no VNB/VPB pins.
.SUBCKT lut4_1 C0 C1 C2 C3 C4 C5 C6 C7 C8 C9 C10 C11 C12 C13 C14 C15 A0 A1 A2 A3 VGND VPWR X
* select complements
XMNI0 A0B A0 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPI0 A0B A0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMNI1 A1B A1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPI1 A1B A1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMNI2 A2B A2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPI2 A2B A2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMNI3 A3B A3 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPI3 A3B A3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* level 1 (A0)
XMN1_0 C0 A0B M0 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1_0 C0 A0 M0 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN1_1 C1 A0 M0 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1_1 C1 A0B M0 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN1_2 C2 A0B M1 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1_2 C2 A0 M1 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN1_3 C3 A0 M1 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1_3 C3 A0B M1 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN1_4 C4 A0B M2 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1_4 C4 A0 M2 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN1_5 C5 A0 M2 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1_5 C5 A0B M2 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN1_6 C6 A0B M3 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1_6 C6 A0 M3 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN1_7 C7 A0 M3 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1_7 C7 A0B M3 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN1_8 C8 A0B M4 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1_8 C8 A0 M4 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN1_9 C9 A0 M4 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1_9 C9 A0B M4 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN1_10 C10 A0B M5 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1_10 C10 A0 M5 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN1_11 C11 A0 M5 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1_11 C11 A0B M5 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN1_12 C12 A0B M6 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1_12 C12 A0 M6 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN1_13 C13 A0 M6 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1_13 C13 A0B M6 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN1_14 C14 A0B M7 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1_14 C14 A0 M7 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN1_15 C15 A0 M7 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1_15 C15 A0B M7 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* level 2 (A1)
XMN2_0 M0 A1B N0 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2_0 M0 A1 N0 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN2_1 M1 A1 N0 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2_1 M1 A1B N0 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN2_2 M2 A1B N1 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2_2 M2 A1 N1 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN2_3 M3 A1 N1 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2_3 M3 A1B N1 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN2_4 M4 A1B N2 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2_4 M4 A1 N2 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN2_5 M5 A1 N2 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2_5 M5 A1B N2 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN2_6 M6 A1B N3 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2_6 M6 A1 N3 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN2_7 M7 A1 N3 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2_7 M7 A1B N3 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* level 3 (A2)
XMN3_0 N0 A2B P0 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3_0 N0 A2 P0 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN3_1 N1 A2 P0 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3_1 N1 A2B P0 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN3_2 N2 A2B P1 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3_2 N2 A2 P1 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN3_3 N3 A2 P1 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3_3 N3 A2B P1 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* level 4 (A3)
XMN4_0 P0 A3B Y VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4_0 P0 A3 Y VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN4_1 P1 A3 Y VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4_1 P1 A3B Y VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* output buffer
XMNB YB Y VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPB YB Y VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMNX X YB VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMPX X YB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
.ENDS lut4_1
