* prim_inverter switching threshold
* ----------------------------------------------------------------------------
* prim_inverter_dc.sp  Switching threshold of the primitive inverter
* ----------------------------------------------------------------------------

.param supply = {vdd}
Vdd  vdd 0 {supply}
Vss  vss 0 0
Vin  a   0 0
X1   a y vdd vss prim_inverter

.dc Vin 0 {supply} 0.001
.meas dc threshold when v(y)=v(a)
.meas dc threshold_ratio param='threshold/supply'
.meas dc output_high find v(y) at=0
.meas dc output_high_ratio param='output_high/supply'
.end
