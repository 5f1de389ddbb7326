* rtbuf_2 -- tri-state routing driver, drive 2: Z = A while TE = 1, else Z floats.
* Hand-written schematic (LVS reference).
*   TEB = !TE                       enable inverter
*   AB  = !A                        input inverter
*   Z   = !AB while TE = 1          two parallel tri-state inverter fingers
*                                   (n: Z-AB-N-TE-VGND, p: Z-AB-P-TEB-VPWR)
.SUBCKT rtbuf_2 A TE VGND VNB VPB VPWR Z
* enable inverter
XMN1 TEB TE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 TEB TE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* input inverter
XMN2 AB A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* tri-state output, finger 1
XMN3A N1 TE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN3B Z AB N1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3A P1 TEB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP3B Z AB P1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* tri-state output, finger 2
XMN4A N2 TE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4B Z AB N2 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4A P2 TEB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP4B Z AB P2 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
.ENDS rtbuf_2
