* su_clkbuf_4 speed at 0.1 ns and 10 fF
* ----------------------------------------------------------------------------
* su_clkbuf_4_speed.sp  A to X delay and slew, 0.1 ns, 10 fF
* ----------------------------------------------------------------------------

.param supply = {vdd}
.param ramp = {0.1n / 0.6}
Vdd  vdd 0 {supply}
Va   a   0 pwl(0 0 1n 0 {1n + ramp} {supply} 3n {supply} {3n + ramp} 0)
X1   a 0 0 vdd vdd x su_clkbuf_4
Cx   x   0 10f

.tran 1p 5n
.meas tran rise_s trig v(a) val={supply/2} rise=1 targ v(x) val={supply/2} rise=1
.meas tran fall_s trig v(a) val={supply/2} fall=1 targ v(x) val={supply/2} fall=1
.meas tran rise_slew_s trig v(x) val={0.2*supply} rise=1 targ v(x) val={0.8*supply} rise=1
.meas tran fall_slew_s trig v(x) val={0.8*supply} fall=1 targ v(x) val={0.2*supply} fall=1
.meas tran a_x_rise_ps param='rise_s*1e12'
.meas tran a_x_fall_ps param='fall_s*1e12'
.meas tran x_rise_slew_ps param='rise_slew_s*1e12'
.meas tran x_fall_slew_ps param='fall_slew_s*1e12'
.end
