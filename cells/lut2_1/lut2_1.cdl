* lut2_1 -- 2-input LUT: X = C[B A], the configuration bits C0..C3 on input pins, buffered output.
* Hand-written schematic (draft: the layout does not route yet, see
* drafts/README.md).  Transmission-gate tree:
*   AB = !A, BB = !B                   select inverters
*   M0 = A ? C1 : C0,  M1 = A ? C3 : C2  first level (TGs)
*   Y  = B ? M1 : M0                      second level (TGs)
*   YB = !Y, X = !YB                       output buffer
.SUBCKT lut2_1 C0 C1 C2 C3 A B VGND VNB VPB VPWR X
* select inverters
XMN1 AB A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 AB A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN2 BB B VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2 BB B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* first level: C0/C1 -> M0
XMN3 C0 AB M0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3 C0 A M0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN4 C1 A M0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4 C1 AB M0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* first level: C2/C3 -> M1
XMN5 C2 AB M1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5 C2 A M1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN6 C3 A M1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP6 C3 AB M1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* second level: M0/M1 -> Y
XMN7 M0 BB Y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP7 M0 B Y VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN8 M1 B Y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP8 M1 BB Y VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* output buffer
XMN9 YB Y VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP9 YB Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN10 X YB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP10 X YB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
.ENDS lut2_1
