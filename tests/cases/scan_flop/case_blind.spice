* scan_flop schematic
* ----------------------------------------------------------------------------
* case_blind.spice  Deliberate test bug: mux output d, SPICE's port D
* ----------------------------------------------------------------------------

* The mux output is named d, which a SPICE reader takes for the port D, so
* the master takes D whatever SCE says.
.subckt scan_flop D SCD SCE CLK VGND VNB VPB VPWR Q

* input select
Xselect D SCD SCE VGND VNB VPB VPWR d su_mux2_1

* master, open while CLK is low
Xmaster d CLK VGND VNB VPB VPWR m su_dlxtn_1

* slave, open while CLK is high
Xslave m CLK VGND VNB VPB VPWR Q su_dlxtp_1
.ends
