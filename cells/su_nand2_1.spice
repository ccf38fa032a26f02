* su_nand2_1 schematic
* ----------------------------------------------------------------------------
* su_nand2_1.spice  Two-input NAND, single drive
* ----------------------------------------------------------------------------

.subckt su_nand2_1 A B VGND VNB VPB VPWR Y

* series pull-down, A next to Y
XMN1 Y A x VNB sky130_fd_pr__nfet_01v8 w=1.01 l=0.15
XMN2 x B VGND VNB sky130_fd_pr__nfet_01v8 w=1.01 l=0.15

* parallel pull-up
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.255 l=0.15
XMP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=1.255 l=0.15
.ends
