* su_nor2_1 speed at 0.1 ns and 10 fF
* ----------------------------------------------------------------------------
* su_nor2_1_speed.sp  A and B to Y delay, slew and input cap, 0.1 ns, 10 fF
* ----------------------------------------------------------------------------

.param supply = {vdd}
.param ramp = {0.1n / 0.6}
Vdd  vdd 0 {supply}

* A moves, B low
Va   a   0 pwl(0 0 1n 0 {1n + ramp} {supply} 3n {supply} {3n + ramp} 0)
X1   a 0 0 0 vdd vdd ya su_nor2_1
C1   ya  0 10f

* B moves, A low
Vb   b   0 pwl(0 0 1n 0 {1n + ramp} {supply} 3n {supply} {3n + ramp} 0)
X2   0 b 0 0 vdd vdd yb su_nor2_1
C2   yb  0 10f

.tran 1p 5n
.meas tran a_fall_s trig v(a) val={supply/2} rise=1 targ v(ya) val={supply/2} fall=1
.meas tran a_rise_s trig v(a) val={supply/2} fall=1 targ v(ya) val={supply/2} rise=1
.meas tran b_fall_s trig v(b) val={supply/2} rise=1 targ v(yb) val={supply/2} fall=1
.meas tran b_rise_s trig v(b) val={supply/2} fall=1 targ v(yb) val={supply/2} rise=1
.meas tran fall_slew_s trig v(ya) val={0.8*supply} fall=1 targ v(ya) val={0.2*supply} fall=1
.meas tran rise_slew_s trig v(ya) val={0.2*supply} rise=1 targ v(ya) val={0.8*supply} rise=1
.meas tran a_rise_q integ i(Va) from=0.9n to=2.9n
.meas tran a_fall_q integ i(Va) from=2.9n to=4.9n
.meas tran b_rise_q integ i(Vb) from=0.9n to=2.9n
.meas tran b_fall_q integ i(Vb) from=2.9n to=4.9n
.meas tran a_y_rise_ps param='a_rise_s*1e12'
.meas tran a_y_fall_ps param='a_fall_s*1e12'
.meas tran b_y_rise_ps param='b_rise_s*1e12'
.meas tran b_y_fall_ps param='b_fall_s*1e12'
.meas tran y_rise_slew_ps param='rise_slew_s*1e12'
.meas tran y_fall_slew_ps param='fall_slew_s*1e12'
.meas tran a_cap_ff param='(a_fall_q - a_rise_q)/2/supply*1e15'
.meas tran b_cap_ff param='(b_fall_q - b_rise_q)/2/supply*1e15'
.end
