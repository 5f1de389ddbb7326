* cfglat_1 -- configuration latch, transparent while GATE is high.
* Hand-written schematic (LVS reference).  Storage nodes: L (follows D) and
* LB (its complement), a cross-coupled inverter pair.
*   DB  = !D                            data inverter
*   L   = D,  LB = DB while GATE=1      two write nfets: the side written to 0
*                                       overpowers the pair's pfet and flips it
*   L   = !LB, LB = !L                  cross-coupled inverters (hold)
*   Q   = !LB                           output inverter
* GATE drives the two write nfets only (no enable inverter): its pin
* capacitance stays below the kit's dlxtp_1 GATE.
.SUBCKT cfglat_1 D GATE VGND VNB VPB VPWR Q
* data inverter
XMN1 DB D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* write nfets
XMN2 D GATE L VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN3 DB GATE LB VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
* cross-coupled pair
XMN4 LB L VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP4 LB L VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN5 L LB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5 L LB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* output inverter LB -> Q
XMN6 Q LB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP6 Q LB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ENDS cfglat_1
