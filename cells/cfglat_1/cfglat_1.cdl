* cfglat_1 -- configuration latch, transparent while GATE is high.
* LVS reference, written as source (not derived from the layout).
* Storage nodes: L (follows D) and LB (its complement), a cross-coupled pair
* with minimum pfets.  D and GATE drive gates only: a write is an nfet stack
* pulling one side of the pair low against that side's minimum pfet, so the
* driver on D only charges gates and never carries the write current
* (SPEC.md sections 3 and 5).  LB's pull-down XMN4 is as wide as the output
* nfet beside it in the layout (no diffusion jog beside a gate).
*   DB  = !D                              data inverter
*   LB  -> 0 while GATE & D               stack XS1A (D) over XS1B (GATE)
*   L   -> 0 while GATE & DB              stack XS2A (DB) over XS2B (GATE)
*   L   = !LB, LB = !L                    cross-coupled pair (hold)
*   Q   = !LB                             output inverter, at the widths of
*                                         sky130_fd_sc_hd__dlxtp_1's
.SUBCKT cfglat_1 D GATE VGND VNB VPB VPWR Q
* data inverter
XMN1 DB D VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 DB D VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* write stacks
XS1A LB D X VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
XS1B X GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
XS2A L DB Y VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
XS2B Y GATE VGND VNB sky130_fd_pr__nfet_01v8 W=0.55 L=0.15
* cross-coupled pair
XMN4 LB L VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMP4 LB L VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN5 L LB VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP5 L LB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
* output inverter LB -> Q
XMN6 Q LB VGND VNB sky130_fd_pr__nfet_01v8 W=0.65 L=0.15
XMP6 Q LB VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=1.0 L=0.15
.ENDS cfglat_1
