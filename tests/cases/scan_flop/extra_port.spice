* scan_flop schematic
* ----------------------------------------------------------------------------
* extra_port.spice  Scan flop with a reset port that the pair leaves open
* ----------------------------------------------------------------------------

.subckt scan_flop D SCD SCE CLK RESET_B VGND VNB VPB VPWR Q

* input select
Xselect D SCD SCE VGND VNB VPB VPWR dsel su_mux2_1

* master, open while CLK is low
Xmaster dsel CLK VGND VNB VPB VPWR m su_dlxtn_1

* slave, open while CLK is high
Xslave m CLK VGND VNB VPB VPWR Q su_dlxtp_1
.ends
