* sbpass_1 -- switch-box pass gate: T0 and T1 joined while C = 1.
* Hand-written schematic (LVS reference).
*   CB = !C                       configuration inverter
*   T0 <-> T1 while C = 1         8 transmission-gate fingers in parallel
*                                 (n: C, p: CB), alternating T0/T1 contacts
.SUBCKT sbpass_1 T0 T1 C VGND VNB VPB VPWR
* configuration inverter
XMN1 CB C VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 CB C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.73 L=0.15
* transmission-gate fingers
XMN2 T0 C T1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2 T0 CB T1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.73 L=0.15
XMN3 T1 C T0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3 T1 CB T0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.73 L=0.15
XMN4 T0 C T1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4 T0 CB T1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.73 L=0.15
XMN5 T1 C T0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5 T1 CB T0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.73 L=0.15
XMN6 T0 C T1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP6 T0 CB T1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.73 L=0.15
XMN7 T1 C T0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP7 T1 CB T0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.73 L=0.15
XMN8 T0 C T1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP8 T0 CB T1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.73 L=0.15
XMN9 T1 C T0 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP9 T1 CB T0 VPB sky130_fd_pr__pfet_01v8_hvt W=0.73 L=0.15
.ENDS sbpass_1
