* inv -- a dense-path test case: Y = !A
.SUBCKT inv A VGND VNB VPB VPWR Y
XMN Y A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ENDS inv
