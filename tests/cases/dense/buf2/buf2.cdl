* buf2 -- a dense-path test case: two inverters in three sites, the inner
* node X crossing from the right strip to the left gate
.SUBCKT buf2 A VGND VNB VPB VPWR Y
XMN1 X A VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP1 X A VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
XMN2 Y X VGND VNB sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
XMP2 Y X VPWR VPB sky130_fd_pr__pfet_01v8_hvt W=0.42 L=0.15
.ENDS buf2
