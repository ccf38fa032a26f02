* su_conb_1 levels after power-up, four cell inputs on each tie
* ----------------------------------------------------------------------------
* su_conb_1_levels.sp  HI and LO levels under their die loads
* ----------------------------------------------------------------------------

.param supply = {vdd}
Vdd  vdd 0 pwl(0 0 1u {supply})

* tie under test
X1   0 0 vdd vdd hi lo su_conb_1

* HI holds latches open and clock gates enabled
X2   0 hi 0 0 vdd vdd q2 su_dlxtp_1
X3   0 hi 0 0 vdd vdd g3 su_dlclkp_1
X4   0 hi lo 0 0 vdd vdd g4 su_sdlclkp_1
X5   0 0 hi 0 0 vdd vdd q5 su_dlrtp_1

* LO holds an inverted gate and inputs low
X6   0 lo 0 0 vdd vdd q6 su_dlxtn_1
X7   lo 0 0 vdd vdd y7 su_inv_1
X8   lo 0 0 vdd vdd y8 su_inv_2

.tran 1n 3u
.meas tran hi_v find v(hi) at=3u
.meas tran lo_v find v(lo) at=3u
.meas tran supply_v find v(vdd) at=3u
.meas tran hi_level_pct param='100 * hi_v / supply_v'
.meas tran lo_level_pct param='100 * lo_v / supply_v'
.end
