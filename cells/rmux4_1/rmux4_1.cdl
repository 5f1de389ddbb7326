* rmux4_1 -- routing multiplexer: X = A[S1 S0], buffered output (drive 1).
* Hand-written schematic (draft: the layout does not route yet, see
* drafts/README.md).  Transmission-gate tree:
*   S0B = !S0, S1B = !S1                   select inverters
*   M0 = S0 ? A1 : A0,  M1 = S0 ? A3 : A2  first level (TGs)
*   Y  = S1 ? M1 : M0                      second level (TGs)
*   YB = !Y, X = !YB                       output buffer
.SUBCKT rmux4_1 A0 A1 A2 A3 S0 S1 VGND VNB VPB VPWR X
* select inverters
XMN1 S0B S0 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 S0B S0 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN2 S1B S1 VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2 S1B S1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* first level: A0/A1 -> M0
XMN3 A0 S0B M0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3 A0 S0 M0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN4 A1 S0 M0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4 A1 S0B M0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* first level: A2/A3 -> M1
XMN5 A2 S0B M1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5 A2 S0 M1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN6 A3 S0 M1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP6 A3 S0B M1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* second level: M0/M1 -> Y
XMN7 M0 S1B Y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP7 M0 S1 Y VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN8 M1 S1 Y VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP8 M1 S1B Y VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* output buffer
XMN9 YB Y VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP9 YB Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMN10 X YB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP10 X YB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
.ENDS rmux4_1
