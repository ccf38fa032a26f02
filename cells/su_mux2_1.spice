* su_mux2_1 schematic
* ----------------------------------------------------------------------------
* su_mux2_1.spice  Two-input multiplexer, buffered output
* ----------------------------------------------------------------------------

.subckt su_mux2_1 A0 A1 S VGND VNB VPB VPWR X

* select complement
XMN1 sb S VGND VNB sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
XMP1 sb S VPWR VPB sky130_fd_pr__pfet_01v8 w=1.255 l=0.15

* A0 tristate inverter, on while S is low
XMN2 n0 A0 VGND VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
XMN3 xb sb n0 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMP2 p0 A0 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.255 l=0.15
XMP3 xb S p0 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15

* A1 tristate inverter, on while S is high
XMN4 xb S n1 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XMN5 n1 A1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
XMP4 xb sb p1 VPB sky130_fd_pr__pfet_01v8 w=0.75 l=0.15
XMP5 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=1.255 l=0.15

* output
XMN6 X xb VGND VNB sky130_fd_pr__nfet_01v8 w=0.97 l=0.15
XMP6 X xb VPWR VPB sky130_fd_pr__pfet_01v8 w=1.255 l=0.15
.ends
