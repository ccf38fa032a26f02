* su_clkbuf_4 with a garbled finger line
* ----------------------------------------------------------------------------
* su_clkbuf_4_garbled.spice  XMP3 cut short before its model
* ----------------------------------------------------------------------------

.subckt su_clkbuf_4 A VGND VNB VPB VPWR X
XMN1 ab A VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP1 ab A VPWR VPB sky130_fd_pr__pfet_01v8 w=1.255 l=0.15
XMN2 X ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP2 X ab VPWR VPB sky130_fd_pr__pfet_01v8 w=0.8 l=0.15
XMN3 X ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP3 X ab VPWR VPB
XMN4 X ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP4 X ab VPWR VPB sky130_fd_pr__pfet_01v8 w=0.8 l=0.15
XMN5 X ab VGND VNB sky130_fd_pr__nfet_01v8 w=0.74 l=0.15
XMP5 X ab VPWR VPB sky130_fd_pr__pfet_01v8 w=0.8 l=0.15
.ends
