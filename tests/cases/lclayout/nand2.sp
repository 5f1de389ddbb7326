* Hand-written 2-input NAND, one hd half-row
.subckt nand2 A B Y VGND VNB VPB VPWR
XMN0 Y A n1 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMN1 n1 B VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
XMP0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
