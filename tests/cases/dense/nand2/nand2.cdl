* nand2 -- a dense-path test case: Y = !(A & B), nfets stacked on shared
* uncontacted diffusion
.SUBCKT nand2 A B VGND VNB VPB VPWR Y
XMN1 X A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMN2 Y B X VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ENDS nand2
