* su_nand2_1 with the A pmos gated by B
* ----------------------------------------------------------------------------
* su_nand2_1_crossed.spice  Gate nets that differ within a column
* ----------------------------------------------------------------------------

.subckt su_nand2_1 A B VGND VNB VPB VPWR Y
XMN1 Y A x VNB sky130_fd_pr__nfet_01v8 w=1.01 l=0.15
XMN2 x B VGND VNB sky130_fd_pr__nfet_01v8 w=1.01 l=0.15
XMP1 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.255 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.255 l=0.15
.ends
