.. ----------------------------------------------------------------------------
.. characterisation.rst  Liberty grids, judges and the timed run
.. ----------------------------------------------------------------------------

=========================
su130 characterisation
=========================

The Liberty files in ``lib/`` and the Verilog models in ``verilog/`` are
written by ``src/su130/char`` from ngspice runs on ``build/extracted/CELL.spice``,
the netlist that ``signoff extract signoff/su130.toml`` writes. Each corner uses
the section of the kit's combined models (``libs.tech/combined/sky130.lib.spice``)
named by its process, read for its parameters and its parameter, global and
fet model files. Its bipolar, diode, resistor, capacitor and legacy files are
left out, because the extracted cells hold only 1.8 V fets and plain
capacitors, and they took about 6 s of each load. The Liberty written with the
whole section and with these files was the same to the byte. One ngspice
process in pipe mode (``set num_threads=1``)
serves each cell and corner, loads the models once and runs every table of
the cell through one command loop, and a process pool runs as many of these as
``nproc`` reports. The runs use no random source, so a rebuild gives the same
tables.

Each process first takes the ``set`` lines of the kit's ngspice start-up file
(``libs.tech/ngspice/spinit``), as sign-off's own runs do. Its
``ngbehavior=hsa`` changes how the models read some device widths. In the ff
section, pfet_01v8 at W = 1.0 um and L = 0.15 um draws 217 uA at Vgs = Vds =
-1.95 V with it and 205 uA without, while the other pmos widths of the
library and the tt section are unchanged. The characteriser stops when the
file is missing or sets no ``ngbehavior``.


1 Corners
=========

The corners are those of ``signoff/su130.limits.toml``, as listed below.

.. list-table::
   :header-rows: 1

   * - corner
     - model section
     - supply (V)
     - temperature (C)
   * - tt_025C_1v80
     - tt
     - 1.80
     - 25
   * - ss_100C_1v60
     - ss
     - 1.60
     - 100
   * - ff_n40C_1v95
     - ff
     - 1.95
     - -40

The res and cap corners of the specification change only the kit's resistor,
MiM and interconnect capacitor models, which the C-only extracted netlists do
not use, so the process sections above are used as they are.


2 Simulation settings
=====================

Inputs are straight ramps, whose 20 to 80 % time is the table's slew, so the
full ramp lasts the slew over 0.6. Delays are taken at 50 % of the supply, and
slews from 20 % to 80 %. The settings that set accuracy and run time are
listed below.

.. list-table::
   :header-rows: 1

   * - setting
     - value
   * - integration
     - gear, reltol 1e-4, trtol 0.15
   * - integration, pulse runs
     - gear, reltol 1e-3, trtol 0.15
   * - largest step, delay, energy and constraint runs
     - 10 ps
   * - largest step, pulse runs
     - 20 ps
   * - output settling time after an edge
     - 0.6 ns plus 40 ns for each pF of load, checked to 2 % of the rail
   * - leakage
     - each input state held 10 us, mean current over the last 1 us, gmin 1 fS
   * - pin capacitance
     - charge from the input source over each edge at 0.1 ns and 5 fF
   * - input energy
     - supply energy of each edge where no output moves, over the slew axis

At ff, with a 10 ps step and the default trtol, the 20 to 80 % slew of a
fast output came out 2.5 ps long against a 0.5 ps step. trtol 0.15 brings
delay within 0.1 ps and slew within 0.4 ps of the fine run at the same cost.
Each ramp's corners are breakpoints of its PWL source, so ngspice steps
finely there whatever the largest step. The largest step was a tenth of the
fastest input ramp before the thirteen cells were characterised together.
A 10 ps step throughout moved no delay of su_dlrtp_1 at tt, or of su_inv_1
and su_mux2_1 at ff, by more than 0.25 ps, and no transition by more than
0.4 ps, and it takes about a third less time.
The setup and hold judges compare a delay with a reference delay or read a
small disturbance against 10 % of the rail, so they run at the delay runs'
step and reltol. With a 20 ps step and reltol 1e-3, su_dlxtp_1's hold of D
rising at tt with both slews at 1.0 ns came out 0.8 ps, where the same judge
at a 2 ps step and reltol 1e-4 finds 3.5 ps. A pulse run judges only the
level that the output ends at, so the pulse runs keep the longer step and
the looser reltol.
With trapezoidal integration the supply current rang after the sharpest
edges, which upset the leakage taken off each energy window, so every run is
integrated with gear.
ngspice's default gmin of 1 pS across each junction passed a few pA at the
supply, about 1 % of su_inv_1's leakage at tt and most of an hd cell's in
the kit comparison, so the leakage run takes 1 fS, which left the su_inv_1
figures within 2 % of an operating point with the same gmin. Every other
run keeps 1 pS.


3 Grids
=======

Delay, transition and energy tables start at 7 by 7. The slew axis is 0.01,
0.025, 0.05, 0.1, 0.2, 0.5 and 1.0 ns for every input, and 1.0 ns is the
pins' ``max_transition``. The load axis runs in equal ratios from 0.5 fF to
0.15 pF for each um of p device width that drives the output, and its end is
the output's ``max_capacitance``. The ends of the load axis are listed below.

.. list-table::
   :header-rows: 1

   * - output
     - p width (um)
     - largest load (pF)
   * - su_inv_1 Y
     - 1.255
     - 0.188
   * - su_dlxtp_1 Q
     - 1.255
     - 0.188
   * - su_dlclkp_1 GCLK
     - 1.255
     - 0.188
   * - su_dlxtn_1 Q
     - 1.255
     - 0.188
   * - su_dlrtp_1 Q
     - 1.255
     - 0.188
   * - su_dlclkp_2 GCLK
     - 2.51
     - 0.377
   * - su_sdlclkp_1 GCLK
     - 1.00
     - 0.150
   * - su_inv_2 Y
     - 2.51
     - 0.377
   * - su_clkbuf_4 X
     - 3.20
     - 0.480
   * - su_nand2_1 Y
     - 2.51
     - 0.377
   * - su_nor2_1 Y
     - 1.255
     - 0.188
   * - su_mux2_1 X
     - 1.255
     - 0.188

The outputs of su_conb_1 have no timing, so they have no load axis and no
``max_capacitance``, as on the hs cell. The series pmos of su_nor2_1 counts
once, because only the device next to Y has Y as a terminal.

A table bends sharply where a point lies more than 15 % of its value off the
straight line through its two neighbours along either axis. A point is then
added in the middle of both intervals beside it (the geometric middle), up to
two on each axis, and the table is simulated there. The tables that gain
points are listed below, and every other table is 7 by 7.

.. list-table::
   :header-rows: 1

   * - corner
     - tables of 9 by 7
     - tables of 9 by 9
   * - tt_025C_1v80
     - su_inv_1, su_nor2_1 B to Y
     - su_inv_2
   * - ss_100C_1v60
     - su_mux2_1 S to X
     - none
   * - ff_n40C_1v95
     - none
     - su_inv_1, su_inv_2, su_nand2_1 and su_nor2_1 (both inputs)

Where an arc has several side states, each state is simulated, and every
entry is the state with the longest delay, with its own slew and energy.
CLK to GCLK of su_sdlclkp_1 is run with GATE, SCE or both high. A0 and A1 of
su_mux2_1 are run with the other data input at both levels, and S with the
data inputs apart, so its arc is ``non_unate``. Each S edge starts from S
settled at its old level. X is slower from there than one settling time
after the opposite S edge (123.7 against 117.3 ps rising at tt, 0.01 ns and
0.5 fF), because the stack node of the tristate that S disabled has drifted
to its DC level. Each
input of su_nand2_1 and su_nor2_1 is run with the other at its
non-controlling level.

Constraint tables are 3 by 3, with both slews at 0.01, 0.1 and 1.0 ns and a
10 fF load. Every least pulse width (a latch's enable, and RESET_B low of
su_dlrtp_1) is found with 0.01 ns edges and holds for those edges only. With
0.1 ns edges, RESET_B and GATE_N low pulses of the listed width fail to clear
su_dlrtp_1 or to load su_dlxtn_1.


4 Constraints
=============

A constraint is judged on the output waveform. A latch passes setup when Q
ends within 10 % of the new value's rail and its delay from the D edge has
grown by less than 10 % over a D edge 1.5 ns before the closing edge. It
passes hold when Q stays within 10 % of the old value's rail from the start
of the run to its end. A clock gate passes when GCLK stays within 10 % of its
rail through the whole CLK phase. Where the stored enable is 1, the phase
starts at the reference delay to 90 % of the rail plus 10 %, and it ends at
the falling CLK edge. Where it is 0, GCLK must stay low from the start of the
rising CLK edge to 0.2 ns after the falling one.

Each constraint is found by bisection to 10 % of its value with a 0.05 ps
floor, and the working end of the last interval is reported. The first point
of a table starts at 50 ps. Later points start from the plane through the
points already found, or from the neighbour with a first step that grows with
the change in ramp length. SCE of su_sdlclkp_1 starts every point from the
GATE table's entry, because the two paths differ only in the NOR input. The
CLK high phase is 1 ns plus the CLK ramp. With 0.5 ns, su_dlclkp_2's hold of
GATE falling at ss came out 20 ps early, because near the boundary the stored
enable resolves after the end of a short phase, and sign-off's arcs check
found the cell failing there.

su_dlrtp_1's RESET_B has recovery and removal to the falling GATE edge, with D
high. Recovery is judged as a setup of RESET_B's release (Q must rise to the
rail with less than 10 % push-out), and removal as its hold (Q must stay
low). The least RESET_B low pulse must clear a stored 1, and the least enable
pulse of a latch must load both data values.

Sign-off's arcs check simulates one grid point of each constraint table, and
in its run at commit c30b2cb none of the entries within 5 ps of zero was among
them. Those entries are listed below. ``tests/test_char_resimulation.py``
simulates the first of them again (section 7), and no other test of the
project does.

.. list-table::
   :header-rows: 1

   * - corner
     - cell and table
     - data / clock slew (ns)
     - value (ps)
   * - tt_025C_1v80
     - su_dlxtp_1, hold of D rising
     - 1.0 / 1.0
     - 3.3
   * - tt_025C_1v80
     - su_dlrtp_1, recovery of RESET_B
     - 0.1 / 0.01
     - 4.1
   * - tt_025C_1v80
     - su_dlclkp_1, hold of GATE rising
     - 0.01 / 1.0
     - 4.5
   * - tt_025C_1v80
     - su_sdlclkp_1, hold of GATE rising
     - 0.01 / 1.0
     - -3.2
   * - ss_100C_1v60
     - su_sdlclkp_1, hold of SCE rising
     - 0.1 / 1.0
     - -3.2
   * - ff_n40C_1v95
     - su_dlxtp_1, hold of D rising
     - 0.01 / 0.01
     - 0.8
   * - ff_n40C_1v95
     - su_dlrtp_1, setup of D rising
     - 0.1 / 1.0
     - 1.5
   * - ff_n40C_1v95
     - su_dlrtp_1, hold of D rising
     - 1.0 / 1.0
     - -3.8
   * - ff_n40C_1v95
     - su_dlrtp_1, recovery of RESET_B
     - 0.1 / 0.01
     - -4.0
   * - ff_n40C_1v95
     - su_dlclkp_1, hold of GATE falling
     - 0.01 / 1.0
     - 0.7
   * - ff_n40C_1v95
     - su_dlclkp_2, hold of GATE falling
     - 0.01 / 1.0
     - -0.0


5 Figures at the stated point
=============================

The Verilog models take their path delays, setup and hold from the tt Liberty
at an input slew of 0.1 ns and a load of four su_inv_1 inputs (14.2 fF). The
main arcs at tt, 0.1 ns and 10 fF are listed below beside the platform's hs
Liberty at the same point, with the output transitions and the internal
energy of one rise and one fall.

.. list-table::
   :header-rows: 1

   * - cell
     - arc
     - su130 delay rise / fall (ps)
     - hs delay rise / fall (ps)
     - su130 transition rise / fall (ps)
     - hs transition rise / fall (ps)
     - su130 / hs energy (fJ)
   * - su_inv_1
     - A to Y
     - 96.6 / 64.1
     - 90.0 / 65.5
     - 81.0 / 44.5
     - 76.4 / 50.5
     - 7.6 / 13.4
   * - su_dlxtp_1
     - D to Q
     - 207.3 / 226.2
     - 273.9 / 230.2
     - 91.5 / 72.3
     - 77.4 / 48.3
     - 50.2 / 80.7
   * - su_dlxtp_1
     - GATE to Q
     - 232.5 / 234.1
     - 235.4 / 240.6
     - 91.5 / 72.1
     - 77.7 / 48.4
     - 71.1 / 85.4
   * - su_dlxtn_1
     - D to Q
     - 207.4 / 226.2
     - 252.7 / 218.2
     - 91.6 / 72.4
     - 70.4 / 46.3
     - 50.2 / 71.4
   * - su_dlxtn_1
     - GATE_N to Q
     - 270.3 / 287.4
     - 290.6 / 228.6
     - 91.8 / 72.1
     - 70.5 / 46.5
     - 91.2 / 95.4
   * - su_dlrtp_1
     - D to Q
     - 365.2 / 301.6
     - 267.9 / 230.3
     - 89.1 / 50.5
     - 80.7 / 48.4
     - 67.3 / 71.2
   * - su_dlrtp_1
     - GATE to Q
     - 336.7 / 273.9
     - 246.0 / 240.1
     - 89.1 / 50.7
     - 80.9 / 48.5
     - 75.8 / 77.7
   * - su_dlrtp_1
     - RESET_B to Q
     - 192.8 / 173.2
     - 129.2 / 140.1
     - 87.8 / 52.4
     - 80.4 / 48.4
     - 43.9 / 31.9
   * - su_dlclkp_2
     - CLK to GCLK
     - 114.2 / 121.7
     - 110.6 / 132.9
     - 45.3 / 31.8
     - 48.8 / 32.9
     - 69.7 / 118.9
   * - su_dlclkp_1
     - CLK to GCLK
     - 127.3 / 131.3
     - 119.3 / 135.6
     - 77.2 / 47.2
     - 77.4 / 46.9
     - 61.0 / 103.1
   * - su_sdlclkp_1
     - CLK to GCLK
     - 146.3 / 125.5
     - 123.7 / 144.0
     - 95.4 / 53.3
     - 82.0 / 49.0
     - 50.6 / 57.8
   * - su_inv_2
     - A to Y
     - 69.6 / 43.4
     - 68.8 / 44.4
     - 52.8 / 31.4
     - 52.5 / 36.0
     - 11.3 / 20.1
   * - su_clkbuf_4
     - A to X
     - 119.2 / 127.4
     - 124.1 / 130.3
     - 40.0 / 27.2
     - 38.0 / 32.8
     - 57.1 / 49.6
   * - su_nand2_1
     - A to Y
     - 98.6 / 78.6
     - 95.0 / 82.5
     - 84.2 / 60.3
     - 80.0 / 70.0
     - 9.3 / 14.1
   * - su_nand2_1
     - B to Y
     - 107.7 / 79.4
     - 100.2 / 81.6
     - 89.8 / 56.8
     - 84.6 / 67.7
     - 13.4 / 16.8
   * - su_nor2_1
     - A to Y
     - 166.9 / 68.6
     - 151.2 / 70.9
     - 164.6 / 45.6
     - 148.9 / 53.5
     - 14.3 / 23.6
   * - su_nor2_1
     - B to Y
     - 155.9 / 64.2
     - 141.8 / 66.0
     - 164.5 / 43.7
     - 149.1 / 50.5
     - 10.1 / 12.9
   * - su_mux2_1
     - A0 to X
     - 157.0 / 192.3
     - 140.7 / 196.1
     - 82.5 / 52.5
     - 87.3 / 69.9
     - 34.2 / 35.9
   * - su_mux2_1
     - A1 to X
     - 156.4 / 194.3
     - 145.5 / 182.5
     - 82.3 / 52.5
     - 87.0 / 68.1
     - 34.3 / 34.4
   * - su_mux2_1
     - S to X
     - 205.0 / 209.1
     - 198.2 / 223.7
     - 82.5 / 52.5
     - 86.6 / 60.8
     - 48.6 / 59.5

Where the hs Liberty gives an arc for several side states (``when``), the
slowest state is listed, as the su130 tables take it. The su_inv_2 row is the
table's, which reads about 1 ps under the speed bench at 10 fF (section 7).

The input capacitances are listed below in fF, beside the hs cells'.

.. list-table::
   :header-rows: 1

   * - cell
     - su130
     - hs
   * - su_inv_1
     - A 3.54
     - A 2.95
   * - su_dlxtp_1
     - D 2.38, GATE 3.33
     - D 2.10, GATE 2.57
   * - su_dlxtn_1
     - D 2.38, GATE_N 3.33
     - D 2.25, GATE_N 2.64
   * - su_dlrtp_1
     - D 2.40, GATE 3.40, RESET_B 1.98
     - D 2.34, GATE 2.54, RESET_B 2.82
   * - su_dlclkp_1
     - CLK 4.96, GATE 2.28
     - CLK 12.60, GATE 2.61
   * - su_dlclkp_2
     - CLK 4.54, GATE 2.28
     - CLK 12.61, GATE 2.60
   * - su_sdlclkp_1
     - CLK 4.18, GATE 2.08, SCE 2.09
     - CLK 12.88, GATE 2.31, SCE 2.30
   * - su_inv_2
     - A 6.79
     - A 5.41
   * - su_clkbuf_4
     - A 3.28
     - A 2.62
   * - su_nand2_1
     - A 3.56, B 3.56
     - A 2.86, B 2.77
   * - su_nor2_1
     - A 3.60, B 3.51
     - A 3.03, B 2.90
   * - su_mux2_1
     - A0 3.33, A1 3.38, S 5.87
     - A0 3.06, A1 2.71, S 5.14

su_clkbuf_4 meets its delays at 10 fF with output fingers of 0.74 um nmos
and 0.8 um pmos, because its input pmos (1.255 um, at the n-well edge) sets
how fast the output gates rise. Its edges are therefore unequal at large
loads. At 0.1 ns and 100 fF its table gives 273.8 / 204.2 ps delay and
262.4 / 104.9 ps transition (rise / fall), where hs clkbuf_4 gives 247.9 /
242.7 ps and 208.9 / 163.4 ps. In a trial build with output fingers of
0.5 um nmos and 1.255 um pmos, the speed bench (``signoff sim``, tt) gave
transitions of 169.3 / 154.4 ps at 100 fF, but a fall delay of 145.6 ps at
10 fF, 16 ps over the goal.

The constraints at tt with both slews at 0.1 ns are listed below, as rise and
fall of the constrained pin, beside the hs Liberty's.

.. list-table::
   :header-rows: 1

   * - cell
     - constraint
     - su130 rise / fall (ps)
     - hs rise / fall (ps)
   * - su_dlxtp_1
     - setup of D to falling GATE
     - 42.6 / 136.2
     - 177.4 / 80.1
   * - su_dlxtp_1
     - hold of D to falling GATE
     - -10.7 / -85.6
     - -65.8 / 31.5
   * - su_dlxtn_1
     - setup of D to rising GATE_N
     - 127.2 / 126.5
     - 142.9 / 149.8
   * - su_dlxtn_1
     - hold of D to rising GATE_N
     - -88.2 / -87.9
     - -31.4 / -38.3
   * - su_dlxtn_1
     - least GATE_N low pulse
     - 170
     - 122
   * - su_dlrtp_1
     - setup of D to falling GATE
     - 156.4 / 78.4
     - 158.7 / 71.3
   * - su_dlrtp_1
     - hold of D to falling GATE
     - -143.5 / -62.5
     - -47.2 / 40.7
   * - su_dlrtp_1
     - recovery / removal of RESET_B rising
     - -28.7 / 51.1
     - -18.5 / 130.0
   * - su_dlrtp_1
     - least GATE high and RESET_B low pulse
     - 120 / 120
     - 84 / none
   * - su_dlclkp_2
     - setup of GATE to rising CLK
     - 171.5 / 136.2
     - 99.9 / 121.8
   * - su_dlclkp_2
     - hold of GATE to rising CLK
     - -67.6 / -60.3
     - 11.6 / -10.3
   * - su_dlxtp_1
     - least GATE high pulse
     - 120
     - 87
   * - su_dlclkp_1
     - setup of GATE to rising CLK
     - 171.9 / 113.6
     - 98.8 / 121.8
   * - su_dlclkp_1
     - hold of GATE to rising CLK
     - -65.0 / -56.3
     - 12.7 / -10.3
   * - su_sdlclkp_1
     - setup of GATE to rising CLK
     - 162.9 / 205.7
     - 117.0 / 181.5
   * - su_sdlclkp_1
     - hold of GATE to rising CLK
     - -69.9 / -143.1
     - -5.5 / -69.9
   * - su_sdlclkp_1
     - setup of SCE to rising CLK
     - 162.9 / 224.2
     - 124.2 / 191.4
   * - su_sdlclkp_1
     - hold of SCE to rising CLK
     - -76.2 / -156.0
     - -12.6 / -79.9

The latch's window of setup plus hold is narrower than hs's for both edges
of D, but it lies later, so its setup of D falling and its hold of D rising are
worse than hs's. The pmos pass device turns off one inverter before the nmos
one. The clock gates need GATE earlier than hs's, because their pass gates
and data inverters stay at 0.42 and 0.64 um.


6 Timed run
===========

The run below was made with ``taskset -c 0,1 make char`` on the sources of
commit d03de36, on an 8-core machine held to 2 cores, so the pool had 2
workers. The thirteen cells at
three corners took 595 s of wall time, against the budget of 10 minutes.
The runs and seconds of each job are listed below.

.. list-table::
   :header-rows: 1

   * - cell
     - tt runs / s
     - ss runs / s
     - ff runs / s
   * - su_sdlclkp_1
     - 493 / 95.1
     - 498 / 89.6
     - 471 / 97.8
   * - su_dlrtp_1
     - 530 / 82.2
     - 530 / 68.5
     - 559 / 83.3
   * - su_dlclkp_2
     - 252 / 42.4
     - 258 / 43.9
     - 253 / 49.2
   * - su_dlclkp_1
     - 256 / 44.2
     - 264 / 42.8
     - 254 / 47.0
   * - su_mux2_1
     - 396 / 40.5
     - 452 / 36.6
     - 396 / 34.9
   * - su_dlxtn_1
     - 315 / 33.4
     - 321 / 34.8
     - 301 / 35.2
   * - su_dlxtp_1
     - 329 / 35.8
     - 323 / 33.0
     - 346 / 39.6
   * - su_nand2_1
     - 101 / 6.2
     - 101 / 6.0
     - 165 / 9.9
   * - su_nor2_1
     - 115 / 5.2
     - 101 / 6.2
     - 165 / 7.8
   * - su_clkbuf_4
     - 51 / 5.9
     - 51 / 6.1
     - 51 / 6.1
   * - su_inv_2
     - 83 / 4.0
     - 51 / 2.8
     - 83 / 4.0
   * - su_inv_1
     - 65 / 2.2
     - 51 / 1.6
     - 83 / 2.7
   * - su_conb_1
     - 1 / 0.2
     - 1 / 0.1
     - 1 / 0.1

The combinational cells have no constraints.


7 Checks and misses
===================

``signoff run signoff/su130.toml`` simulates every table again at one grid
point, the capacitances, energies and leakage states, and each setup, hold
and delay. The tests in ``tests/test_char.py`` cover the bisection limits,
the worst picks, the bend rule and bad inputs, and
``tests/test_char_figures.py`` compares one Verilog delay with the Liberty
table, one off-grid point of su_inv_1 with a second ngspice deck, the
leakage of both su_inv_1 states with an operating point, and the
switching energy of su_inv_1 with a hand C V^2 from its extracted netlist.
Sign-off does not simulate the least pulse width, so a second deck there
checks that su_dlxtp_1 loads both values with a GATE pulse of the Liberty
width and misses at least one with half of it. The pulse widths of
su_dlxtn_1 (GATE_N low) and su_dlrtp_1 (GATE high, RESET_B low) have no such
check.

``tests/test_char_resimulation.py`` runs the characteriser's own benches
again at points that sign-off's one grid point of each table does not reach,
and holds each table entry within 5 % or 2 ps of the new run. The points are
CLK to GCLK rise of su_sdlclkp_1 at ff, 1.0 ns and 150 fF, S to X rise of
su_mux2_1 from S settled high at tt and ss, 0.01 ns and 0.5 fF, and four
constraint entries, found again by the characteriser's judges at a 2 ps step
and reltol 1e-4 and bisected to 0.1 ps. These are su_dlxtp_1's hold of D
rising at tt (both slews 1.0 ns) and setup of D rising at ff (both 0.1 ns),
and su_dlrtp_1's setup of D falling at ff (both 1.0 ns) and recovery of
RESET_B at ff (1.0 ns on RESET_B, 0.01 ns on GATE). Those runs, and every
second deck of ``tests/test_char_figures.py``, give ngspice the kit's
start-up file through its own search path, so they do not rest on the
setting that the characteriser sends.

On the first characterised cells, sign-off's arcs check reported GATE to Q
rise of su_dlxtp_1 at ff, 50 ps and 150 fF as 906 ps against the table's
953.6 ps, while its own deck for that point gave 955 ps when run again. That
item passes since the latch was sized, and a second deck in
``tests/test_char_figures.py`` still compares the point with the table. The
halved-setup fault is caught through the GATE fall table, where half the
setup lets a whole GCLK pulse through. At half the GATE rise setup, GCLK is
whole but about 80 ps late at tt, so that case shows neither a lost pulse
nor a runt.

su_conb_1 has no input, so sign-off's logic and arcs checks do not simulate
it. Its levels are judged by the bench ``benches/su_conb_1_levels.sp`` at
every corner instead, and its Liberty holds only the leakage of its one state
and the pin functions. ``tests/test_char_figures.py`` runs each speed bench
again outside sign-off and compares every printed delay with the tt table at
0.1 ns and 10 fF within 2 %. Two cells miss there, and each case is kept
as a listed miss. The su_inv_2 table reads 43.4 ps for Y falling where the
bench gives 44.4 ps, because 10 fF lies between load points at 4.5 and
13.7 fF and the delay bends between them by less than the bend rule catches.
The su_mux2_1 table reads 205.0 ps for X rising from S where the bench gives
199.6 ps, because the bench lowers S 2 ns after raising it and the table
takes each S edge from a settled S (section 3).
