* su_inv_2 schematic
* ----------------------------------------------------------------------------
* su_inv_2.spice  Inverter, double drive in two fingers
* ----------------------------------------------------------------------------

.subckt su_inv_2 A VGND VNB VPB VPWR Y
XMN1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.01 l=0.15
XMP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.255 l=0.15
XMN2 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1.01 l=0.15
XMP2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.255 l=0.15
.ends
