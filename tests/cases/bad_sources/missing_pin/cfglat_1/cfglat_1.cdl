* cfglat_1 -- configuration latch, transparent while GATE is high.
* Hand-written schematic (LVS reference).  Storage nodes: L (latch node,
* follows D) and LB (its complement, drives the output inverter).
*   GN  = !GATE                        gate inverter
*   L   = D while GATE=1               transmission gate (n: GATE, p: GN)
*   LB  = !L                           storage inverter
*   L   = !LB while GATE=0             clocked feedback inverter
*   Q   = !LB                          output inverter
.SUBCKT cfglat_1 D VGND VNB VPB VPWR Q
* gate inverter
XMN1 GN GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 GN GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* input transmission gate
XMN2 D GATE L VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2 D GN L VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* storage inverter L -> LB
XMN3 LB L VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP3 LB L VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* feedback clocked inverter LB -> L, on while GATE=0
XMN4A XN GN VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN4B L LB XN VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4A XP GATE VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
XMP4B L LB XP VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
* output inverter LB -> Q
XMN5 Q LB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5 Q LB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.64 L=0.15
.ENDS cfglat_1
