* scan_flop schematic
* ----------------------------------------------------------------------------
* too_few_nets.spice  Scan flop whose select lacks its output net
* ----------------------------------------------------------------------------

* D is captured while SCE is low and SCD shifted in while it is high, on the
* rising edge of CLK. Each instance lists its nets in the port order of the
* cell's own schematic.
.subckt scan_flop D SCD SCE CLK VGND VNB VPB VPWR Q

* input select
Xselect D SCD SCE VGND VNB VPB VPWR su_mux2_1

* master, open while CLK is low
Xmaster dsel CLK VGND VNB VPB VPWR m su_dlxtn_1

* slave, open while CLK is high
Xslave m CLK VGND VNB VPB VPWR Q su_dlxtp_1
.ends
