* sbpass_1 -- switch-box pass gate: T0 and T1 joined while C = 1.
* Hand-written schematic (LVS reference).
*   CB = !C                       configuration inverter
*   T0 <-> T1 while C = 1         transmission gate (n: C, p: CB)
.SUBCKT sbpass_1 T0 T1 C VGND VNB VPB VPWR
* configuration inverter
XMN1 CB C VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 CB C VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* transmission gate
XMN2 T0 C T1 VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2 T0 CB T1 VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
.ENDS sbpass_1
