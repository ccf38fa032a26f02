* su_nand2_1 one grid step past the nmos room
* ----------------------------------------------------------------------------
* su_nand2_1_wide.spice  nmos 1.015 um under the middle row
* ----------------------------------------------------------------------------

.subckt su_nand2_1 A B VGND VNB VPB VPWR Y
XMN1 Y A x VNB sky130_fd_pr__nfet_01v8 w=1.015 l=0.15
XMN2 x B VGND VNB sky130_fd_pr__nfet_01v8 w=1.01 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.255 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.255 l=0.15
.ends
