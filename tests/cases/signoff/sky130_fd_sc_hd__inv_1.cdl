* Hand-written X-card schematic of the kit inverter (test input for LVS).
* Written from the kit's published sizes: nfet W=0.65, pfet (hvt) W=1.0, L=0.15.
.SUBCKT sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1.0 l=0.15
.ENDS sky130_fd_sc_hd__inv_1
