* su_conb_1 schematic
* ----------------------------------------------------------------------------
* su_conb_1.spice  Tie cell, HI and LO through a device each
* ----------------------------------------------------------------------------

.subckt su_conb_1 VGND VNB VPB VPWR HI LO
XMN1 LO HI VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP1 HI LO VPWR VPB sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends
