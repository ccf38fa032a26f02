* su_mux2_1 speed at 0.1 ns and 10 fF
* ----------------------------------------------------------------------------
* su_mux2_1_speed.sp  A0, A1 and S to X, 0.1 ns, 10 fF
* ----------------------------------------------------------------------------

.param supply = {vdd}
.param ramp = {0.1n / 0.6}
Vdd  vdd 0 {supply}
Vs   s   0 pwl(0 0 1n 0 {1n + ramp} {supply} 3n {supply} {3n + ramp} 0)
Va   a   0 pwl(0 0 1n 0 {1n + ramp} {supply} 3n {supply} {3n + ramp} 0)

* A0 selected, A1 low
X1   a 0 0 0 0 vdd vdd x1 su_mux2_1
C1   x1  0 10f

* A1 selected, A0 low
X2   0 a vdd 0 0 vdd vdd x2 su_mux2_1
C2   x2  0 10f

* S moves, A0 low and A1 high
X3   0 vdd s 0 0 vdd vdd x3 su_mux2_1
C3   x3  0 10f

* S moves, A0 high and A1 low
X4   vdd 0 s 0 0 vdd vdd x4 su_mux2_1
C4   x4  0 10f

.tran 1p 5n
.meas tran a0_rise_s trig v(a) val={supply/2} rise=1 targ v(x1) val={supply/2} rise=1
.meas tran a0_fall_s trig v(a) val={supply/2} fall=1 targ v(x1) val={supply/2} fall=1
.meas tran a1_rise_s trig v(a) val={supply/2} rise=1 targ v(x2) val={supply/2} rise=1
.meas tran a1_fall_s trig v(a) val={supply/2} fall=1 targ v(x2) val={supply/2} fall=1
.meas tran s_up_rise_s trig v(s) val={supply/2} rise=1 targ v(x3) val={supply/2} rise=1
.meas tran s_down_fall_s trig v(s) val={supply/2} fall=1 targ v(x3) val={supply/2} fall=1
.meas tran s_up_fall_s trig v(s) val={supply/2} rise=1 targ v(x4) val={supply/2} fall=1
.meas tran s_down_rise_s trig v(s) val={supply/2} fall=1 targ v(x4) val={supply/2} rise=1
.meas tran rise_slew_s trig v(x1) val={0.2*supply} rise=1 targ v(x1) val={0.8*supply} rise=1
.meas tran fall_slew_s trig v(x1) val={0.8*supply} fall=1 targ v(x1) val={0.2*supply} fall=1
.meas tran a0_x_rise_ps param='a0_rise_s*1e12'
.meas tran a0_x_fall_ps param='a0_fall_s*1e12'
.meas tran a1_x_rise_ps param='a1_rise_s*1e12'
.meas tran a1_x_fall_ps param='a1_fall_s*1e12'
.meas tran s_x_rise_ps param='max(s_up_rise_s, s_down_rise_s)*1e12'
.meas tran s_x_fall_ps param='max(s_up_fall_s, s_down_fall_s)*1e12'
.meas tran x_rise_slew_ps param='rise_slew_s*1e12'
.meas tran x_fall_slew_ps param='fall_slew_s*1e12'
.end
