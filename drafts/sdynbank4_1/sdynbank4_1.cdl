* sdynbank4_1 -- four semi-dynamic pulsed D flip-flops (the sdynff_1 circuit,
* Klass SD-FF) sharing one pulse generator, rising edge.
* Hand-written schematic (LVS reference).
* Pulse generator: CLK is first sharpened by an inverter pair (CKB, then CK,
* two fingers: CK drives the four flops), so a slow clock edge reaches the
* flops and the delay chain as one fast edge; the delay chain CK -> CB -> CC
* -> CE -> CD (four inverters) sets the transparency window that CK opens
* and the NANDs close.
* Per bit i: X_i precharged while CK is low, evaluated through CK-D_i-S_i,
* S_i = NAND(X_i, CD), keeper on X_i (XB_i), output node QI_i with its
* keeper (QB_i), Q_i = !QB_i.  Storage nodes: X0..X3, XB0..XB3, QI0..QI3,
* QB0..QB3.
* The cell taps its own wells (two tap columns in each row): device bodies
* are VGND and VPWR, no VNB/VPB pins.
.SUBCKT sdynbank4_1 CLK D0 D1 D2 D3 VGND VPWR Q0 Q1 Q2 Q3
* clock sharpening: CKB = !CLK, CK = !CKB (two fingers)
XMC1N CKB CLK VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMC1P CKB CLK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMC2NA CK CKB VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMC2PA CK CKB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMC2NB CK CKB VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMC2PB CK CKB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* delay chain CD = CK through four inverters
XMD1N CB CK VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMD1P CB CK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMD2N CC CB VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMD2P CC CB VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMD3N CE CC VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMD3P CE CC VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMD4N CD CE VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMD4P CD CE VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* bit 0
XMP3_0 S0 X0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP4_0 S0 CD VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN3_0 S0 X0 XS0 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4_0 XS0 CD VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5_0 X0 CK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN5_0 X0 CK XE10 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN6_0 XE10 D0 XE20 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN7_0 XE20 S0 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN8_0 XB0 X0 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP8_0 XB0 X0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP9A_0 X0 XB0 XK10 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP9B_0 XK10 XB0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN9A_0 X0 XB0 XK20 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN9B_0 XK20 CK VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP10_0 QI0 X0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN10A_0 QI0 CK XO0 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN10B_0 XO0 X0 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN11_0 QB0 QI0 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP11_0 QB0 QI0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP12A_0 QI0 QB0 XQ10 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP12B_0 XQ10 CK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN12A_0 QI0 QB0 XQ20 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN12B_0 XQ20 X0 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN13_0 Q0 QB0 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP13_0 Q0 QB0 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* bit 1
XMP3_1 S1 X1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP4_1 S1 CD VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN3_1 S1 X1 XS1 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4_1 XS1 CD VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5_1 X1 CK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN5_1 X1 CK XE11 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN6_1 XE11 D1 XE21 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN7_1 XE21 S1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN8_1 XB1 X1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP8_1 XB1 X1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP9A_1 X1 XB1 XK11 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP9B_1 XK11 XB1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN9A_1 X1 XB1 XK21 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN9B_1 XK21 CK VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP10_1 QI1 X1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN10A_1 QI1 CK XO1 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN10B_1 XO1 X1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN11_1 QB1 QI1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP11_1 QB1 QI1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP12A_1 QI1 QB1 XQ11 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP12B_1 XQ11 CK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN12A_1 QI1 QB1 XQ21 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN12B_1 XQ21 X1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN13_1 Q1 QB1 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP13_1 Q1 QB1 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* bit 2
XMP3_2 S2 X2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP4_2 S2 CD VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN3_2 S2 X2 XS2 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4_2 XS2 CD VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5_2 X2 CK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN5_2 X2 CK XE12 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN6_2 XE12 D2 XE22 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN7_2 XE22 S2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN8_2 XB2 X2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP8_2 XB2 X2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP9A_2 X2 XB2 XK12 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP9B_2 XK12 XB2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN9A_2 X2 XB2 XK22 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN9B_2 XK22 CK VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP10_2 QI2 X2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN10A_2 QI2 CK XO2 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN10B_2 XO2 X2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN11_2 QB2 QI2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP11_2 QB2 QI2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP12A_2 QI2 QB2 XQ12 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP12B_2 XQ12 CK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN12A_2 QI2 QB2 XQ22 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN12B_2 XQ22 X2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN13_2 Q2 QB2 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP13_2 Q2 QB2 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* bit 3
XMP3_3 S3 X3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP4_3 S3 CD VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN3_3 S3 X3 XS3 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4_3 XS3 CD VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5_3 X3 CK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN5_3 X3 CK XE13 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN6_3 XE13 D3 XE23 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN7_3 XE23 S3 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN8_3 XB3 X3 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP8_3 XB3 X3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP9A_3 X3 XB3 XK13 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP9B_3 XK13 XB3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN9A_3 X3 XB3 XK23 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN9B_3 XK23 CK VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP10_3 QI3 X3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN10A_3 QI3 CK XO3 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN10B_3 XO3 X3 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN11_3 QB3 QI3 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP11_3 QB3 QI3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP12A_3 QI3 QB3 XQ13 VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP12B_3 XQ13 CK VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN12A_3 QI3 QB3 XQ23 VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN12B_3 XQ23 X3 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN13_3 Q3 QB3 VGND VGND sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP13_3 Q3 QB3 VPWR VPWR sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
.ENDS sdynbank4_1
