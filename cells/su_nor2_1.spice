* su_nor2_1 schematic
* ----------------------------------------------------------------------------
* su_nor2_1.spice  Two-input NOR, single drive
* ----------------------------------------------------------------------------

.subckt su_nor2_1 A B VGND VNB VPB VPWR Y

* parallel pull-down
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.01 l=0.15
XMN2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=1.01 l=0.15

* series pull-up, B next to Y
XMP1 x A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.255 l=0.15
XMP2 Y B x VPB sky130_fd_pr__pfet_01v8 w=1.255 l=0.15
.ends
