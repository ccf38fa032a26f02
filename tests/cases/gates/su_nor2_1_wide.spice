* su_nor2_1 one grid step past the pmos room
* ----------------------------------------------------------------------------
* su_nor2_1_wide.spice  pmos 1.26 um over the n-well edge
* ----------------------------------------------------------------------------

.subckt su_nor2_1 A B VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.01 l=0.15
XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=1.01 l=0.15
XMP1 x A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
XMP2 Y B x VPB sky130_fd_pr__pfet_01v8 w=1.255 l=0.15
.ends
