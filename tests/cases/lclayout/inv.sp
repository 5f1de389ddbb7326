* Hand-written inverter, one hd half-row: nfet 0.65 um, pfet 1.00 um, L 0.15 um
.subckt inv A Y VGND VNB VPB VPWR
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
