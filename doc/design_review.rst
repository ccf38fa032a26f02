.. ----------------------------------------------------------------------------
.. design_review.rst  Findings of the plan's design reviews
.. ----------------------------------------------------------------------------

===================
su130 design review
===================

The su130 plan has been through three design reviews. The first, made before
design work, worked concrete cases through revision 1 of the architecture with
figures from this machine (timed ngspice runs, the platform files, the kit's
models), and revision 2 of "su130 latch and clock-gate library and test
structures" carries every fix. The second read the plan and the statement of
work and simulated nothing. The third read revision 5 with the issues filed
for the remaining structures and timed a bare 64-stage latch loop in ngspice.
A case whose part is not built yet stands in that part's row of
``signoff/pending`` until the part and its test exist.

At the time of writing the device primitives, the row template, the thirteen
cells of the library (every one on c4m-flexcell but su_sdlclkp_1, which is
drawn by the project's strip builder), a routed block of these cells, and
their characterisation with Liberty at three corners and Verilog models are
built, and so is the comparison of every cell with the kit's hs and hd cells.
The nine rings, chain64 and array8x8 are routed on the test die su_testdie
with their select decode and output multiplexer. The rings and chain64 are
simulated at every corner with the die's routed wire capacitance, and each
ring's period is compared with the sum of its Liberty arcs. The array's scan
flip-flop is simulated at every corner, and the array is written and scanned
out at gate level, and the routed die is timed in OpenSTA in each of its
synchronous test modes at every corner. Some faults and the second extractor
are not built, and each of them stands in ``signoff/pending`` until it is.
A row whose test belongs to one of these parts names the part that will carry
it.


1 Findings of the first review
==============================

The findings of "Design review of the architecture, revision 1" (section 1,
Findings) are listed below with the fix taken into revision 2.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 31 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-01
     - The die's dividers, decoders and scan flip-flops were kit hs cells, but
       this machine has no hs transistor netlist (the platform ships LEF, GDS
       and tt Liberty only). LVS of the routed die stops at the first hs logic
       cell, and the ring benches cannot simulate the divider.
     - high
     - The die infrastructure is built from su130 cells, with hs tap and fill
       only. su_nand2_1, su_nor2_1 and su_mux2_1 are added, and a flip-flop is
       an su_dlxtn_1 and su_dlxtp_1 pair.
     - Sign-off's routed check on su_testdie, whose only kit cells are the
       platform's tap and fill. In ``signoff run signoff/su130.toml`` at
       commit ab5d90a the die's 3,710 devices matched in LVS and DRC found
       nothing in Magic or KLayout. With chain64 and array8x8 on the die,
       whose scan flip-flops are su_mux2_1 and latch pairs, the routed check
       passed in ``.ci/run`` at commit 78cca3b. The ring benches simulate
       the divider's first two stages at every corner.
   * - DR-02
     - One ngspice process per table paid about 6 s of model load about 69
       times per corner, and 7 by 7 constraint tables needed about 50,000
       transients. Characterisation took 29 to 95 min against a 15 min budget.
     - high
     - One process per cell and corner runs every table. Constraint tables are
       3 by 3 with warm-started bisection, and grids and time step are sized
       from a measured 2-core run.
     - The timed 2-core run in "su130 characterisation" (section 6, Timed
       run): the thirteen cells at three corners in 498 s on 2 cores, one
       ngspice process for each cell and corner.
   * - DR-03
     - The halved-setup fault halved one Liberty entry. Sign-off simulates one
       grid point of each constraint table and accepts a setup within 3% of
       the clock-to-output delay, so the fault would pass.
     - high
     - Every entry of both GATE setup tables of su_dlclkp_1 is halved at every
       corner, in the built files that ``[[corner]].lib`` names, and the fault
       names the arcs item. A tt run must first show that half the setup loses
       GCLK, or the case is listed as a miss.
     - The ``[[fault]]`` entry ``dlclkp_setup_halved``, which sign-off's
       faults check catches through the GATE fall setup table, and the tt runs
       in ``tests/test_char_figures.py``. At half the GATE fall setup a whole
       GCLK pulse gets through. At half the GATE rise setup GCLK is whole but
       about 100 ps late, neither lost nor a runt, so that test is a listed
       miss and the row ``fault:dlclkp_setup_halved`` stands in
       ``signoff/pending``.
   * - DR-04
     - The implant edges were to be measured on the platform tap cell, whose
       psdm (0.19 to 1.275 um) and nsdm (2.04 to 3.14 um) are the reverse of a
       logic cell's. Every NMOS would sit in psdm and fail LVS, and the
       template test would confirm the wrong numbers.
     - medium
     - The implant split (y = 1.66 um) is taken from hs inv_1, and only the
       n-well from the tap cell.
     - ``tests/test_template.py`` against stated numbers, and sign-off's LVS of
       su_inv_1.
   * - DR-05
     - The even-ring fault patched the ring generator. Seven of the nine rings
       and the su_dlrtp_1 enable do not invert, so a removed stage need not
       stop the ring. A stopped ring left the period measure without an edge,
       and a re-route in the fault's copy costs 12 min.
     - high
     - The die flow writes a ring description (stage list and routed
       capacitance of each stage). The patch removes one su_inv_1 from
       ring_su_inv_1's list and reuses the neighbouring capacitance. The bench
       always prints the swing, period and frequency are under may_fail, and
       the oscillation row is judged on the swing.
     - The ``[[fault]]`` entry ``ring_even_stages``, whose patch takes one
       su_inv_1 out of ``rings/ring_su_inv_1.toml``. In the faults check of
       the sign-off run in ``.ci/run`` at commit 1e0ec70 the patched ring
       swung 0 % at all three corners and failed its oscillation row. The
       descriptions now carry the routed capacitance of su_testdie's nets,
       written by the die flow from its extraction, and the patch keeps the
       routed value of the stage before the removed one.
   * - DR-06
     - The pin-less GDS test removed met1 pin 68/16, but su130 signal pins are
       li1 (67/16) and the texts on 67/5 and 68/5 survive. The counts do not
       change and the extractor exits 0.
     - high
     - A port exists only where its text lies on a pin shape of the same
       metal, and each schematic port needs one. Removing 68/16, 67/16 or
       both must each exit 1.
     - Three pytest cases of the second extractor. The second extractor is not
       built yet and is listed in ``signoff/pending``.
   * - DR-07
     - Constraints were judged by a 10% push-out of the clock-to-output delay.
       For GATE hold after the rising CLK edge, GCLK has already risen and the
       bisection converges on the metastable point. Kit clock-gate entries lie
       between -4 ps and 2 ps, where a 1 ps step is wider than sign-off's 30%
       disturbance window.
     - medium
     - Constraints are judged on the output waveform (GCLK or Q within 10% of
       its rail, plus a 10% push-out for latches). Bisection runs to 10% of
       the value with a 0.05 ps floor and reports the working end. Points near
       zero go through ``signoff run --only arcs`` before the axes are frozen,
       and a failing one is listed.
     - Sign-off's arcs check, run on the built Liberty before the axes were
       frozen. On the first characterised cells it simulated one entry near
       zero (su_dlxtp_1's tt setup of D rising, -4.1 ps), which passed. For
       the sized cells it simulated none, and the entries within 5 ps of zero
       are listed in "su130 characterisation" (section 4, Constraints) as not
       simulated. The bisection limits are tested in ``tests/test_char.py``.
   * - DR-08
     - The PDKMaster technology and the DRC deck allow W = 0.36 um inside
       areaid.sc, but the combined models start at 0.42 um. A 0.40 um device
       passes the primitive and DRC, then ngspice stops with "could not find a
       valid modelname".
     - medium
     - The minimum is the largest over all sources of the kit, W = 0.42 um for
       both devices and L = 0.15 um.
     - ``tests/test_primitives.py``, in which W = 0.419 um and L = 0.149 um
       must raise.
   * - DR-09
     - The clock-gate width goals (12 and 13 sites) lay below a DRC bound of
       about 5.72 um for 20 transistors with two diffusion breaks (licon.11,
       licon.5a, difftap.3, poly.2 and flexcell's 0.43 um contacted pitch).
     - medium
     - Goals of 14 sites for su_dlclkp_1 and 15 sites for su_dlclkp_2.
     - Sign-off goals su_dlclkp_1.area_um2 and su_sdlclkp_1.area_um2 (14
       sites each). The goal of su_dlclkp_2 comes with that cell, which is
       listed in ``signoff/pending``.
   * - DR-10
     - Each ring loaded an hs divider flip-flop, and the ring study ran
       OpenSTA on the whole die. There is no hs Liberty at ss_100C_1v60 and no
       hs SPICE, so the 10% check at ss could not be computed.
     - high
     - Each loop contains su130 cells only, its output is buffered by an su130
       stage, and OpenSTA times each ring's own netlist.
     - The ring netlists, whose loops hold su130 cells only and whose enable
       stage output is buffered by an su_inv_1 (``tests/test_ring.py``), and
       the ring study (``make ring-study``), which times each ring's own
       netlist in OpenSTA on the su130 Liberty at tt and ss.
   * - DR-11
     - Simulating the divide-by-256 counter costs about 11 min for each ring
       and corner, about 5 CPU-hours in all.
     - medium
     - The divided frequency is the ring frequency over 256 by construction,
       and only the first divider stage is simulated toggling at ff.
     - The row ``first_divider_ff``. The bench of ring_su_dlrtp_1, the
       fastest ring at ff, simulates the first two divider stages, and in the
       sign-off run in ``.ci/run`` at commit 1e0ec70 the first stage toggled
       at 0.500 of the ring frequency at ff. The other rings print the
       divided frequency as the ring frequency over 256 and simulate no
       divider.
   * - DR-12
     - With a clock placed on a latch's D input, the OpenSTA loop sum left out
       that latch's D to Q delay of 0.18 ns.
     - low
     - The OpenSTA sum is checked once against a hand sum of the Liberty table
       values.
     - ``test_opensta_sum_matches_a_hand_sum`` in
       ``tests/test_ring_vs_liberty.py``, which holds each of the four parts
       of the OpenSTA sum of ring_su_dlxtp_1 at tt to a hand sum of the
       table values within 1 %. The study also refuses a path that does not
       pass every loop pin in order.
   * - DR-13
     - The kit comparison was to measure hs cells by the same bench, but
       ``signoff extract`` needs a schematic and there is none for hs.
     - medium
     - hs figures are read from the platform's tt Liberty at the same slew and
       load, hd cells are measured by the same extracted bench, and the
       comparison page marks which is which.
     - Hand checks of an hs and an hd table lookup at an off-grid point in
       ``tests/test_kit_comparison.py``. The page is "su130 beside the
       kit's cells".


2 Cases of the second review
============================

The cases of the second review are listed below. The fixes of R2-1 and R2-2
are built with the rings and chain64, and the gate-level half of R2-3 with
chain64 and the array.
R2-4 comes from the probe of
c4m-flexcell that the second review records, and its fix is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 31 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R2-1
     - The clock gates and su_dlrtp_1 do not invert, so a clock-gate ring has
       one su_inv_1. In the order su_dlrtp_1, su_inv_1, clock gates, Q = 0 at
       power-up and the first clock gate sees CLK = 1 with its latch closed,
       possibly holding 0. GCLK, every later stage and D of su_dlrtp_1 stay 0,
       so raising the enable never starts the ring.
     - high
     - The only inversion is placed directly before D of su_dlrtp_1, so each
       clock gate sees CLK low while the ring is disabled. The ring
       description carries this order as a rule.
     - The oscillation rows of ring_su_dlclkp_1, ring_su_sdlclkp_1 and
       ring_su_dlclkp_2 from latches set to 0 and to 1 before the enable
       (``_start0`` and ``_start1``), which passed at every corner in the
       sign-off run in ``.ci/run`` at commit 1e0ec70. ``tests/test_ring.py``
       checks the inverter's place from the Liberty functions, and runs a
       case with the inverter right after the enable stage, which stops
       (swing 0 %) from latches at 0.
   * - R2-2
     - su_dlxtp_1 and su_mux2_1 do not invert, so the loop of chain64 only
       holds its state. With one inverter and no reset the chain can hold
       22 zeros, 20 ones and 22 zeros, whose three edges never merge, and the
       divided output reads three times the frequency. A simulation from a
       uniform chain hides this.
     - high
     - One inversion is added, with a loop enable that forces the chain input
       low. Every latch is held open for longer than the ss chain delay before
       the loop is enabled.
     - The chain64 loop rows of ``signoff/su130.limits.toml``: swing, edges
       in flight (least and most, each exactly 1) and divided frequency, from
       a start with an alternating pattern stored in the latches (R3-2),
       which passed at every corner in the sign-off run in ``.ci/run`` at
       commit 4dbe8ad. A pytest case closes the loop on that pattern without
       the settling time and must count more than one edge in flight.
   * - R2-3
     - DRC and LVS only show that the die matches the generator's netlist.
       A scan clock that reaches stage n+1 0.5 ns after stage n, against
       0.3 ns of clock-to-output plus su_mux2_1 at ff, loses a bit at any scan
       frequency, and a generator that swaps two decoder lines still passes
       LVS.
     - high
     - OpenSTA setup and hold on the routed die with parasitics at every
       corner, and a gate-level test that writes and scans out each array
       cell and shifts chain64. Either failure fails CI.
     - The gate-level test of chain64 on the die (``tests/test_die_logic.py``),
       which shifts a word and its inverse through the chain, passes an edge
       in delay mode and runs the loop, and fails on a copy whose stages 31
       and 32 swap their phase lines. The gate-level test of the array
       (``tests/test_array_logic.py``), which writes a checkerboard, its
       inverse and a walking one into every cell and scans each out, and
       fails on a copy of the netlist whose row 2 and row 5 decoders swap
       their outputs (``tests/faults/array_row_swap.patch``) and on one whose
       scan flip-flop of address 5 has its select tied high. Both passed, and
       both faults were caught, in the pytest stage of ``.ci/run`` at commit
       78cca3b. The die's timing run (``make die-timing``) times scan shift
       and capture, array write and chain64 shift with the routed die's SPEF
       at every corner, and its fault is R3-3. Its write-mode hold is
       negative and listed in ``signoff/pending`` (the case of R4-1 in the
       review of the landed die).
   * - R2-4
     - The reason first given for drawing the cells without c4m-flexcell (its
       cells on a 3.33 um canvas carry in-cell taps with gate poly over a tap
       contact) did not hold. It came from a flexcell rail width of 0.17 um,
       which puts the nmos active at -0.12 um, and from flexcell's default
       frame, which always draws both taps. With a rail width of 0.525 um and
       a frame without taps, flexcell's inverter passed drc, lvs and
       abutment on the hs template.
     - medium
     - An hs canvas for flexcell built from the row template table, with the
       least rail width that keeps gate poly half a poly space inside the
       row, a tapless frame, the row centre set per cell, and the pmos kept
       0.045 um further from poly contacts (licon.9 with psdm.5a).
       su_inv_1 and su_dlxtp_1 are generated on it.
     - ``tests/test_flexcell.py`` (canvas numbers equal the template's, no
       tap is drawn, a rail width one grid under the limit is refused), and
       sign-off's drc, lvs, abutment, lef and rebuilt checks of su_inv_1 and
       su_dlxtp_1.


3 Cases of the review of revision 5
===================================

The review of revision 5 ("Design review of the architecture", section 4)
found the cases below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 31 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R3-1
     - All 32 clock gates of array8x8 take CLK from one test clock, and a
       clock gate keeps its enable only while CLK is high. Writing one gate
       lowers that clock and opens all 32 latches, which reload from the data
       line or a decoded 0, so at least 15 of 32 bits of a checkerboard read
       back wrong.
     - high
     - Each clock gate's CLK is an su_nand2_1 of its true row and column
       selects, and the row selects carry the write strobe and the inverted
       test clock, so CLK is the test clock ORed with the gate's inverted
       write select. The address changes only while the test clock is high.
     - The rewrite case of the gate-level array test
       (``tests/test_array_logic.py``), which writes a checkerboard, rewrites
       one clock gate of each type and scans out all 64 cells, the other 63
       unchanged, in the pytest stage of ``.ci/run`` at commit 78cca3b. The
       generator's decode check refuses an array in which any cell opens
       with the test clock high.
   * - R3-2
     - ngspice starts the chain64 loop bench from its operating point, which
       with the loop enable low is already the settled chain. The chain delay
       is near 10 ns at tt and 16.5 ns at ss, so a page with 12 ns of
       settling would pass at ss in simulation while a real bench closes the
       loop with edges still in the chain.
     - high
     - The bench starts every corner from an alternating pattern stored by
       ``.ic`` and applies the bench page's own settling time (25 ns).
     - The edges-in-flight rows of the chain64 loop at every corner, 1 at
       every sample in the sign-off run in ``.ci/run`` at commit 4dbe8ad,
       and the pytest case that closes the loop without settling.
   * - R3-3
     - The late-scan-clock fault adds stages to a copy of the die, but the
       copy keeps the unpatched SPEF, which names pins now on new nets. The
       timing run refuses the mismatch and exits with an error, which
       sign-off counts as a crash, not a catch.
     - medium
     - The fault's build (``make scan-clock-late``, added by
       ``tests/faults/scan_clock_late.patch``) inserts sixteen su_inv_2
       after the row 3 scan clock buffer in the routed database with
       OpenROAD, on free sites, routes only the changed nets again and
       extracts a new SPEF.
     - The fault ``scan_clock_late`` of ``signoff/su130.toml``, whose
       stand-in ``make die-timing`` reports a scan hold slack of -0.120 ns
       at ff (-0.088 ns at tt, -0.036 ns at ss) on the copy. A test feeds
       the timing run a SPEF that lacks one routed net and one that names a
       net the netlist lacks, and both are refused. The fault's build took
       44 s on 2 cores, and ``signoff run signoff/su130.toml`` caught the
       fault in its whole run on the tree of commit 20767c2.
   * - R3-4
     - The ring and chain descriptions carry routed capacitance and are held
       by ``[[rebuilt]]``. OpenROAD's results can change with its thread
       count, so a die routed with ``nproc`` threads could fail ``rebuilt``
       on another machine.
     - medium
     - The die flow runs on a fixed 2 threads, and CI routes the die a second
       time and compares the descriptions.
     - ``make route-check``, run by ``make check``, which routes the same
       netlist into ``build/die_repeat`` and requires equal ring and chain
       descriptions. In ``.ci/run`` at commit 4dbe8ad (2 cores) both routes
       wrote the same descriptions, which also equal those committed from a
       route on an 8-core machine, and so did both routes of the die with
       array8x8 on it in ``.ci/run`` at commit 78cca3b.
   * - R3-5
     - At about 3 s of CPU per simulated ns, the three loop corners with the
       delay-mode bench, the R2-2 case and the larger routed check were
       estimated to take CI past its 60 minutes on 2 cores.
     - medium
     - The loop runs for the fewest periods that show the edge count and the
       period (25 ns of settling and 64 ns after the enable), every bench
       runs in its own process, the R2-2 case runs 2 ns, and the README keeps
       a measured CI time on 2 cores for each stage.
     - The README's CI time table (section 10), from ``.ci/run`` at commit
       5e6ebd1, 2893 s on 2 cores with array8x8 on the die, the die's
       timing run and its late-scan-clock fault.


4 Cases found within budget
===========================

The first review also worked the cases below (its section 2, Checked and
found within budget) and found no fault in them.

.. list-table::
   :header-rows: 1
   :widths: 24 42 34

   * - case
     - result
     - covered by
   * - kit widths in the cell table
     - equal to the platform LEF
     - "su130 beside the kit's cells" (section 2), which reads each width
       from the platform LEF.
   * - width of su_inv_1
     - closes in 0.95 um of its 0.96 um (2 sites)
     - Sign-off's drc and abutment checks of su_inv_1.
   * - ring stage counts with the su_dlrtp_1 enable
     - 7 to 29 inverters or 2 to 5 latches give a 1 to 3 ns period
     - The period rows of the rings. With 19 su_inv_1, 23 su_inv_2, 7
       su_clkbuf_4, 4 latches, 2 su_dlrtp_1 or 7 clock gates the tt periods
       are 1.80 to 2.03 ns in the sign-off run in ``.ci/run`` at commit
       1e0ec70.
   * - divided ring frequency
     - a 1 ns ring stays under 10 MHz at ff with a 2.5 times speed-up, and a
       3 ns ring gives about 0.65 MHz at ss
     - The divided-frequency rows of the rings and the ff row of the first
       divider stage. The divided outputs lie between 2.60 and 3.10 MHz at ff
       and between 1.25 and 1.38 MHz at ss in the same run.
   * - die pins
     - 21 of 24 signal pins, with select lines common to the structures
     - The die netlist, which refuses more than 24 signal pins. With the
       rings, chain64 and array8x8 the die has 21.
   * - port-swap faults and psdm fault
     - caught as wired (logic:su_dlxtp_1, logic:su_dlclkp_1, lvs:su_inv_1)
     - The ``[[fault]]`` entries of ``signoff/su130.toml``, which sign-off
       runs whole in CI.


5 Faults found after landing
============================

Faults found in the landed library are listed below with their fix.

.. list-table::
   :header-rows: 1
   :widths: 6 44 28 22

   * - id
     - failing case
     - fix
     - covered by
   * - L-1
     - Liberty entries lay beyond 5 % or 2 ps of a re-simulation: ngspice
       lacked the kit's ngbehavior, su_mux2_1's S rise followed a recent S
       edge, and constraint judges stepped 20 ps.
     - Kit start-up lines, settled S states, 10 ps judges.
     - ``tests/test_char_resimulation.py``
   * - L-2
     - The scan flip-flop schematic named its mux output ``d``. SPICE ignores
       case, so that net was the port D, and both shifts failed in ngspice.
     - Net renamed ``dsel``, and the file itself simulated.
     - The row ``scan_flop_file_errors``
   * - L-3
     - The array page let write inputs change as array_clock rises, failing
       hold by up to 0.510 ns, and the report hid that least pulse widths
       hold for 0.01 ns edges only.
     - Page asks 25 ns later, edges stated.
     - The die's timing run
