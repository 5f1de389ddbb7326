* Hand-written tristate (clocked) inverter, one hd half-row: Z = !A when TE=1, TE_B = !TE given
.subckt einvp A TE TE_B Z VGND VNB VPB VPWR
XMN0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 Z TE n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 p1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP1 Z TE_B p1 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
