<!-- ------------------------------------------------------------------------
     README.md  su130 latch and clock-gate cells for SKY130
     ------------------------------------------------------------------------ -->

# su130

su130 is a small SKY130 standard-cell library of latches, integrated clock gates and their support cells, drawn on the sky130_fd_sc_hs row template (site `unit`, 0.48 um by 3.33 um) so that its cells abut the kit's hs cells and are placed in hs rows. Every view is built from source by Python 3.11 and Make. Sign-off is the machine's `signoff` command.

## 1 Set-up

The project needs the tools below on the machine. None of them is installed by the project, except the Python packages.

| tool | use |
|---|---|
| `signoff` | the project's sign-off (DRC, abutment, LVS, extraction, LEF, originality, logic, Liberty, arcs, goals, faults) |
| Magic, Netgen, KLayout, ngspice | run by `signoff` |
| OpenROAD (`openroad`) | places and routes the block in hs rows |
| OpenSTA (`sta`) | times the routed die in each test mode, and each ring's loop in the ring study, on the su130 Liberty |
| Icarus Verilog (`iverilog`), Yosys (`yosys`) | run by the tests of the Verilog models |
| sky130A under `$PDK_ROOT` | device models, DRC decks, the layer table |
| OpenROAD-flow-scripts under `$FLOW_HOME` | the sky130hs platform (technology LEF, merged LEF, GDS, track, tap and PDN scripts, layer map) |
| Python 3.11 | the generators, in a virtual environment made by `make` |

The commands below cover normal use.

| command | result |
|---|---|
| `make` | makes `.venv`, then builds every cell's GDS (`build/gds`), its LEF (`build/lef`), the routed test die with its parasitics (`build/die`), the primitive test inverter (`build/primitives`), the extracted netlists (`build/extracted`), the Liberty at three corners (`build/lib`), the Verilog models (`build/verilog`) and the ring and chain descriptions with the die's routed wires (`build/rings`, `build/chains`) |
| `make check` | builds, writes the kit comparison again under `build/kit_comparison` and holds `doc/kit_comparison.rst` to it, checks one routed net's capacitance against its length (`make wire-check`), routes the die a second time (`make route-check`), times the routed die at every corner (`make die-timing`), runs pytest, then `signoff run` on `signoff/primitives.toml` and `signoff/su130.toml`, then the ring study (`make ring-study`) and the check of the bench pages (`make bench-check`) on that run's bench output, and prints `signoff/pending`; each stage's time is printed |
| `make kit-comparison` | writes `doc/kit_comparison.rst` from the rebuilt cells, to be committed after a cell or bench change |
| `make bench-pages` | writes the bench pages of the die and its structures under `doc/bench/` from the last sign-off run and the last `make die-timing`, to be committed after a change to a structure or to the die's timing |

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, and the library is not signed off while any row remains there. After a layout or characterisation change, `make views` copies the rebuilt LEF, Liberty and Verilog into `lef/`, `lib/` and `verilog/`, and the ring and chain descriptions into `rings/` and `chains/`, which sign-off compares with the rebuilt views.

The Python packages are pinned in `pyproject.toml` and come from PyPI: PDKMaster, c4m-flexcell, c4m-pdk-sky130, klayout, numpy and pytest.

## 2 Cells

The cells built so far are listed below. Widths are from `signoff run signoff/su130.toml` (figure `CELL.area_um2` over the 3.33 um height), beside the hs cell of the same function in the platform LEF.

| cell | function | ports | width (sites) | goal (sites) | hs cell (sites) |
|---|---|---|---|---|---|
| su_inv_1 | Y = !A | A, Y | 2 | 2 | sky130_fd_sc_hs__inv_1 (3) |
| su_dlxtp_1 | Q follows D while GATE is high | D, GATE, Q | 13 | 13 | sky130_fd_sc_hs__dlxtp_1 (16) |
| su_dlclkp_1 | GCLK = CLK and GATE, with GATE latched while CLK is low | CLK, GATE, GCLK | 14 | 14 | sky130_fd_sc_hs__dlclkp_1 (14) |
| su_dlclkp_2 | as su_dlclkp_1, with twice the output drive | CLK, GATE, GCLK | 15 | 15 | sky130_fd_sc_hs__dlclkp_2 (16) |
| su_sdlclkp_1 | GCLK = CLK and (GATE or SCE), latched while CLK is low | CLK, GATE, SCE, GCLK | 14 | 14 | sky130_fd_sc_hs__sdlclkp_1 (16) |
| su_dlxtn_1 | Q follows D while GATE_N is low | D, GATE_N, Q | 13 | 13 | sky130_fd_sc_hs__dlxtn_1 (14) |
| su_dlrtp_1 | as su_dlxtp_1, Q and the stored state low while RESET_B is low | D, GATE, RESET_B, Q | 15 | 14 | sky130_fd_sc_hs__dlrtp_1 (14) |
| su_inv_2 | Y = !A, twice the drive | A, Y | 3 | 3 | sky130_fd_sc_hs__inv_2 (3) |
| su_clkbuf_4 | X = A, clock buffer | A, X | 6 | 6 | sky130_fd_sc_hs__clkbuf_4 (6) |
| su_conb_1 | HI = 1, LO = 0 | HI, LO | 3 | 3 | sky130_fd_sc_hs__conb_1 (3) |
| su_nand2_1 | Y = !(A & B) | A, B, Y | 3 | 3 | sky130_fd_sc_hs__nand2_1 (3) |
| su_nor2_1 | Y = !(A \| B) | A, B, Y | 3 | 3 | sky130_fd_sc_hs__nor2_1 (3) |
| su_mux2_1 | X = S ? A1 : A0 | A0, A1, S, X | 8 | 8 | sky130_fd_sc_hs__mux2_1 (9) |

Every cell also has VPWR, VGND, VPB and VNB. The cells are tapless, as the hs cells are, so VPB is the n-well and VNB the substrate, and both are tied to the rails by the platform's `sky130_fd_sc_hs__tapvpwrvgnd_1` in every row. The LEF abstracts carry no VPB or VNB pin, because the platform's technology LEF has no well layer.

The latch uses a data inverter, a transmission gate, a storage inverter with a clocked keeper, and an output inverter. GATE is buffered twice inside the cell, so the transmission gate and the keeper see two locally generated phases, and Q never drives the storage node. The transmission gate and the keeper share the storage node's contact column and take the phases in opposite halves, so the phases cross there. One phase crosses in poly, and four short met1 straps (both phases, the storage node and its complement) run inside the cell under met1 obstructions in the LEF.

su_dlxtn_1 is the same latch with the phases the other way round. The first inverter's output, high while GATE_N is low, drives the pass gate's nmos and the keeper's pmos. su_dlrtp_1 buffers D twice, so that the storage node equals D, and replaces the storage inverter with a NAND of the storage node and RESET_B, whose output drives the keeper and the output inverter. A low RESET_B therefore clears the stored state through the keeper and forces Q low whatever GATE does.

The combinational cells serve the test die's dividers, decoders, scan path and output selection, so that the die needs no kit cell other than tap and fill. su_inv_2 is su_inv_1 in two fingers around one output column. su_clkbuf_4 is an input inverter and a four-finger output inverter in one diffusion strip. su_nand2_1 and su_nor2_1 put the input whose series device is next to Y (A in the NAND, B in the NOR) on the inner gate. su_mux2_1 is two tristate inverters that share an internal node, selected by S and its complement from a small S inverter, followed by an output inverter, so that X is buffered. Each tristate has its data transistors next to the rail and its select transistors next to the shared node.

su_conb_1 ties HI and LO through a transistor each, with the gates crossed: the pmos, gated by LO, pulls HI up, and the nmos, gated by HI, pulls LO down, so no gate is tied straight to a rail. It has no input, so sign-off's logic and arcs checks cannot judge it. The bench `benches/su_conb_1_levels.sp` stands in. It ramps the supply from 0 in 1 us with each tie driving four cell inputs of the die, and two specification rows require HI within 1 % of VPWR and LO within 1 % of VGND 2 us later, at every corner. Its Liberty gives its leakage and the pin functions `1` and `0`.

The clock gates hold the same latch, transparent while CLK is low, and drive GCLK from a NAND of CLK and the stored enable followed by an output inverter. CLK is inverted twice inside the cell for the latch phases. In su_sdlclkp_1 the data inverter is a NOR of GATE and SCE. The phases and the stored enable run on met1 inside the cells. In su_dlclkp_1 the NAND's CLK transistor is the one next to VGND, so that the NAND and the clock inverter share a rail column with the CLK pad on it. su_sdlclkp_1 keeps the CLK transistor next to the NAND output.

### 2.1 Layout base

Every cell but su_sdlclkp_1 is generated with c4m-flexcell, as the statement of work asks. Each is a class of flexcell active columns (transistor columns, shared diffusion, gate columns, poly rows, li rows and columns) on an hs canvas, and `src/su130/finish.py` then adds the template's met1 and li rails, n-well, implants, npc band, areaid.standardc, boundary and pin labels. The transistors and nets are taken by name from the hand-written schematic in `cells/`, and the generator stops when a device's source and drain, which flexcell derives from the column order, differ from the schematic.

The canvas (`src/su130/flexcell.py`) is built from the row template table. Height, placement grid and well edge are the template's. The other settings are listed below.

| setting | value | reason |
|---|---|---|
| rail width | 0.525 um | flexcell places the source contacts by its rail width, so the least width that keeps gate poly half a poly space inside the row (poly.2 across a shared rail) puts the nmos active at 0.235 um. The finish cuts flexcell's wide li rail back to the template's li strip with a strap over each rail contact. |
| frame | no taps | The hs cells are tapless, and flexcell's own frame always draws both taps. |
| row centre | 1.465 um, or set by the cell | flexcell centres its rows 0.08 um under the well edge. One row of pads sits licon.9 clear of the template's psdm edge. su_dlxtp_1 and the two flexcell clock gates have three rows and put the lowest just over one contact row of their narrowest nmos (1.48 um). su_inv_2, su_nand2_1 and su_nor2_1 raise their one row until the pmos keeps exactly its n-well enclosure (1.52 um), which gives the nmos 1.01 um. Their pad contacts then end 0.055 um under the psdm edge and keep 0.235 um from p diffusion, which Magic and the kit's KLayout deck pass. |
| width | the columns' own, or set by the cell | su_conb_1's columns fit 2 sites, but its pads then sit at the cell sides, where npc islands off the template's band would meet a neighbour's. The generator centres the columns in 3 sites. |
| pmos clearance | 0.045 um | flexcell keeps a poly contact licon.14 from diffusion, while licon.9 with psdm.5a asks 0.235 um from p diffusion. |
| met1 straps | su_dlxtp_1, su_dlclkp_1, su_dlclkp_2, su_clkbuf_4 and su_mux2_1 | flexcell's active-column cells route in poly and li only. The latch's crossing nets run on met1 between mcon landings. The flexcell clock gates also run nets on met1 tracks 0.5 um from each rail centre line and one wire pitch under the upper one. su_clkbuf_4 runs its internal node on the upper track, and su_mux2_1 runs the S complement, S and the shared node on met1. |
| pin access | every cell | Each signal pin keeps room on its li for an mcon and its met1 landing one metal space from every met1 wire of the cell (`tests/test_pin_access.py`), because OpenROAD stops on a pin it cannot reach. Where a pin's net also runs on met1, as S of su_mux2_1 does, that met1 is drawn as part of the pin and the LEF gives the pin on li1 and met1. |
| diffusion jog | su_dlclkp_1, su_dlclkp_2, su_clkbuf_4 and su_mux2_1 | flexcell jogs the diffusion only between its own minimum and filling widths. A column between transistors of different schematic widths is set 0.275 um from the narrower gate, so that its poly keeps 0.075 um from the wider diffusion (poly.4). Beside the uncontacted stack nodes of su_mux2_1, whose diffusion is wider than a contacted column's, the jog is 0.285 um. |

su_dlclkp_2 is a subclass of the su_dlclkp_1 generator that draws the output inverter and the NAND differently and keeps the clock inverter and the latch. A rail column at the cell edge holds the nb pad, the two output fingers share the GCLK column, and the NAND shares the other output rail column with its mb nmos. The CLK poly row runs from the NAND's CLK gate across the nb contact column and a diffusion gap to the CLK pad on the clock inverter's rail column. nb runs on met1 from both NAND contacts to the edge pad, and mb lands on a pad on the NAND's own mb gate.

The canvas reaches into flexcell's private row and constraint classes, so it checks that PDKMaster 0.12.1, c4m-flexcell 0.4.7 and c4m-pdk-sky130 0.2.7 are installed. Earlier su130 cells were drawn by the project's strip builder in klayout.db (`src/su130/layout.py`), because a probe with a 0.17 um rail width and flexcell's default frame gave gate poly over in-cell taps. That reason came from those two settings, not from flexcell. su_sdlclkp_1 is still drawn by the strip builder at 14 sites. On the flexcell canvas its eleven gates need 27 columns in three diffusion strips, 6.29 um before any pad spacing, and the two arrangements tried reached 15 sites (7.16 um at best). The row `layout:flexcell` in `signoff/pending` records this.

The technology of c4m-pdk-sky130 holds licon.9 as a 0.11 um space from a poly contact to psdm. su_inv_1 keeps it. In su_dlxtp_1 the middle row's pads end 0.095 um under the template's psdm edge and the upper row's pads sit inside psdm (as do the upper pads of the strip-builder cells), all 0.235 um or more from p diffusion. Magic and the kit's KLayout deck pass them, and no implant notch is drawn around them.

### 2.2 Sizing

Every cell but su_conb_1 is sized for speed at tt, an input slew of 0.1 ns and a 10 fF load, against the hs Liberty at the same point, within their width goals. Each main arc is a bench in `benches/` (`CELL_speed.sp`), run by `signoff run` on the extracted netlist, and its figure has a goal in `signoff/su130.limits.toml`. The device widths that set these arcs are listed below.

| cell | devices and widths (um) |
|---|---|
| su_inv_1 | nmos 0.955, pmos 1.255, the widest that the 2-site row takes |
| su_dlxtp_1 | GATE inverter 0.955 / 1.0, phase inverter 0.55 / 1.255, data inverter 0.42 / 0.75, pass gate 0.42 / 0.75, output 0.9 / 1.255 |
| su_dlxtn_1 | as su_dlxtp_1 |
| su_dlrtp_1 | as su_dlxtp_1, second data inverter 0.42 / 0.64, NAND 0.42 / 0.64 |
| su_dlclkp_1 | NAND nmos 0.955 each, NAND pmos 1.255 (CLK) and 0.64 (mb), output 0.74 / 1.255, latch at 0.42 / 0.64 |
| su_dlclkp_2 | NAND nmos 0.97 each, NAND pmos 1.255 (CLK) and 0.42 (mb), output two fingers of 0.74 / 1.255, latch at 0.42 / 0.64 |
| su_sdlclkp_1 | as drawn by the strip builder, NAND and output at 0.64 / 1.0, latch at 0.42 / 0.64 |
| su_inv_2 | two fingers of 1.01 / 1.255 |
| su_clkbuf_4 | input 0.74 / 1.255, four output fingers of 0.74 / 0.8 |
| su_conb_1 | 0.42 / 0.42 |
| su_nand2_1 | nmos 1.01 each in series, pmos 1.255 each |
| su_nor2_1 | nmos 1.01 each, pmos 1.255 each in series |
| su_mux2_1 | S inverter 0.64 / 1.255, data devices 0.97 / 1.255, select devices 0.42 / 0.75, output 0.97 / 1.255 |

The figures of `signoff run signoff/su130.toml` are listed below, rise and fall of the output, beside the hs Liberty's.

| cell | arc | su130 (ps) | hs (ps) | met |
|---|---|---|---|---|
| su_inv_1 | A to Y | 96.6 / 64.2 | 90 / 66 | fall only |
| su_dlxtp_1 | D to Q | 207.5 / 226.7 | 274 / 230 | both |
| su_dlxtp_1 | GATE to Q | 232.6 / 234.6 | 235 / 241 | both |
| su_dlxtn_1 | D to Q | 207.6 / 226.8 | 253 / 218 | rise only |
| su_dlrtp_1 | D to Q | 365.4 / 301.7 | 268 / 230 | neither |
| su_dlclkp_1 | CLK to GCLK | 127.3 / 131.4 | 119 / 136 | fall only |
| su_dlclkp_2 | CLK to GCLK | 114.8 / 122.4 | 111 / 133 | fall only |
| su_sdlclkp_1 | CLK to GCLK | 146.4 / 125.7 | 124 / 144 | fall only |
| su_inv_2 | A to Y | 70.9 / 44.4 | 69 / 44 | neither |
| su_clkbuf_4 | A to X | 119.7 / 128.2 | 124 / 130 | both |
| su_nand2_1 | A to Y | 99.0 / 80.1 | 95 / 82 | fall only |
| su_nand2_1 | B to Y | 107.7 / 80.2 | 100 / 82 | fall only |
| su_nor2_1 | A to Y | 167.1 / 68.8 | 151 / 71 | fall only |
| su_nor2_1 | B to Y | 155.9 / 64.4 | 142 / 66 | fall only |
| su_mux2_1 | A0 to X | 156.9 / 192.6 | 141 / 180 | neither |
| su_mux2_1 | A1 to X | 156.3 / 194.5 | 146 / 176 | neither |
| su_mux2_1 | S to X, slower of S rising and falling | 199.5 / 209.3 | 198 / 224 | fall only |

The unmet goals stand in `signoff/pending` with their figures, and so does the width of su_dlrtp_1 (15 sites against 14). Every rise that misses in su_inv_2, su_nand2_1 and su_nor2_1 has its pmos at 1.255 um, the most that the n-well edge leaves in the hs row, and the 3-site width leaves no room for more fingers. In su_mux2_1 the select devices of each tristate sit under the low and high poly rows at 0.42 and 0.75 um. su_clkbuf_4 meets both goals with output fingers of 0.74 and 0.8 um, because its input pmos, already at 1.255 um, sets how fast the output gates rise. Its rise and fall transitions are therefore unequal at large loads, 262 and 105 ps at 100 fF in the tt Liberty ("su130 characterisation", section 5). In the latch and su_dlclkp_1 the pass gate and the data inverter's nmos sit under flexcell's low poly row and the pass gate's pmos beside its high row, so they stay at 0.42 um and 0.75 um. Both NAND nmos of su_dlclkp_2 sit under middle-row poly, which holds them at 0.97 um. Its mb nmos would reach the well-edge limit of 1.085 um only with its pad on the high row, and both of its neighbouring columns carry pmos diffusion that is too tall for a high-row pad. The canvas checks each device against the rows of its own column only, so a data inverter nmos of 0.46 um is generated and then fails licon.14 against the pass gate's low pad in the next column; sign-off's DRC finds it. Setup and hold against the hs Liberty are given in "su130 characterisation", and the ones more than 10% worse also stand in `signoff/pending`.

## 3 Characterisation

`make char` runs `signoff extract signoff/su130.toml`, then `python -m su130.char`, which characterises every cell at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 in ngspice on the extracted netlist, and writes one Liberty library per corner (`build/lib/su130__CORNER.lib`). One ngspice process serves each cell and corner, on as many cores as `nproc` reports, and it starts with the `set` lines of the kit's ngspice start-up file (`ngbehavior=hsa`), as sign-off's runs do. `make verilog` writes one Verilog model per cell from the tt Liberty, with path delays, setup and hold taken at an input slew of 0.1 ns and a load of four su_inv_1 inputs. `make liberty` writes both again from the last characterisation without simulating. The grids, the constraint judges, the timed 2-core run and the figures at tt are given in "su130 characterisation", in `doc/`.

The Liberty files follow the hs Liberty's units and thresholds (50 % delay, 20 % and 80 % slew). Latches carry a `latch` group, setup and hold of D to the closing edge (falling GATE, or rising GATE_N for su_dlxtn_1) and the least enable pulse. su_dlrtp_1 adds `clear`, a clear arc from RESET_B to Q, recovery and removal of RESET_B to the falling GATE edge and the least RESET_B low pulse. The clock gates carry `clock_gating_integrated_cell` (`latch_posedge`, or `latch_posedge_precontrol` for su_sdlclkp_1), a `latch` group transparent while CLK is low, the clock-gate pin attributes, and setup and hold of GATE (and SCE) to the rising CLK edge.

### 3.1 Kit comparison

`src/su130/studies/kit_comparison.py` sets every su130 cell beside the nearest hs and hd cell (same function, nearest drive) and writes the datasheet page "su130 beside the kit's cells" (`doc/kit_comparison.rst`). At 0.1 ns input slew and 10 fF it gives width and area, delay and output transition of each arc, switching energy per output edge, input capacitance, leakage, setup and hold, and the area-delay product. su130 cells are measured by the characteriser's own benches on `build/extracted`. The hd cells are extracted by `signoff extract signoff/kit_hd.toml` (a configuration used only for this extraction, from the kit's hd GDS and SPICE) and measured by the same benches, with the hd Liberty printed beside each figure. There is no hs transistor netlist on the machine, so hs figures are read from the platform's tt Liberty at the same point. The page covers tt against both kits and ss_100C_1v60 and ff_n40C_1v95 against hd, whose Liberty exists at those corners. It also counts the output edges that meet the library's goals at tt (delay no worse than hs, energy at most 80 % of hs) and lists those that miss, which stand in `signoff/pending`.

The run that wrote the committed page took 217 s on 2 cores (`taskset -c 0,1 make kit-comparison`, as the page's last section records). `make check` runs it again into `build/kit_comparison` and fails when a table entry of the committed page differs from the new one by more than 3 % or two steps of its last digit, so that the page cannot fall behind the cells.

## 4 Row template

The template is one table in `src/su130/template.py`, read from the platform's technology LEF, merged LEF, track script, tap script and configuration, from the kit's KLayout layer table, and, for the n-well, implant and npc edges that no LEF holds, read-only from hs inv_1 and the tap cell in the platform GDS. `python -m su130.template` prints every entry with its source.

## 5 Test die

The test die su_testdie is one block on the sky130hs platform that holds the nine ring oscillators of section 6, the 64-stage latch chain chain64 of section 7 and the addressable array array8x8 of section 8, with a decode that enables one ring or the chain's loop at a time and a multiplexer that brings that structure's divided output to one pin. Its structural Verilog is written by `src/su130/structures/die.py` from the structure generators' netlists, with each structure's instances and inner nets prefixed by the structure's name (`ring_su_inv_1_stage3`, `ring_su_inv_1_ring3`, `array8x8_scan5_master`), so that no synthesis maps anything inside the structures. Every transistor on the die is in an su130 cell, and the generator stops with an error when a row cell of the library has no place on the die or when the die has more than 24 signal pins.

The die's signal pins are listed below with their use in each mode: a ring running, chain64 in its delay, shift and loop modes, and array8x8 (section 8) while a cell is written, captured or shifted out. Supplies are VDD and VSS on the met5 straps of the platform's power grid.

| pin | direction | ring | chain delay | chain shift | chain loop | array |
|---|---|---|---|---|---|---|
| ring_enable | input | high runs the selected ring, low holds every ring at rest | low | low | low while the chain settles, then high | low |
| ring_select0 to ring_select3 | input | the ring's code, ring_select0 the low bit | any code but 9 | any code but 9 | code 9 | address bits 0 to 3 while writing, else any |
| chain_in | input | not used | the edge to pass | the data bit | not used | not used |
| chain_phase1 | input | not used | high | pulsed first for each bit | high | not used |
| chain_phase2 | input | not used | high | pulsed second for each bit | high | not used |
| array_address4, array_address5 | input | not used | not used | not used | not used | address bits 4 and 5 while writing |
| array_data | input | not used | not used | not used | not used | the bit to write |
| array_write | input | low | low | low | low | high while writing, low to capture and shift |
| array_clock | input | high | high | high | high | low for the write itself, else high |
| array_reset_b | input | high | high | high | high | high, low clears every su_dlrtp_1 of the array |
| array_sce | input | low | low | low | low | low, high makes every su_sdlclkp_1 written latch 1 |
| scan_enable | input | not used | not used | not used | not used | low to capture, high to shift |
| scan_clock | input | low | low | low | low | one rising edge to capture, one for each bit shifted |
| scan_in | input | not used | not used | not used | not used | the bit that enters behind address 63 |
| ring_out | output | the ring's frequency over 256, driven by an su_clkbuf_4 | as the code gives | as the code gives | the loop frequency over 256 | as the code gives |
| chain_out | output | not used | chain_in after 64 stages, driven by an su_clkbuf_4 | the bit set 31 steps before the last | the loop | not used |
| scan_out | output | not used | not used | not used | not used | address 0 after a capture, the next address after each shift, driven by an su_clkbuf_4 |

The select codes are listed below. Codes 10 to 15 enable nothing. ring_out then holds the level at which the divider of ring_su_dlclkp_2 rests for the even codes, and that of chain64 for the odd ones.

| code | structure | code | structure |
|---|---|---|---|
| 0 | ring_su_inv_1 | 5 | ring_su_dlrtp_1 |
| 1 | ring_su_inv_2 | 6 | ring_su_dlclkp_1 |
| 2 | ring_su_clkbuf_4 | 7 | ring_su_sdlclkp_1 |
| 3 | ring_su_dlxtp_1 | 8 | ring_su_dlclkp_2 |
| 4 | ring_su_dlxtn_1 | 9 | chain64 loop |

ring_select is predecoded in two pairs of bits by su_nor2_1 gates on the select bits and their su_inv_1 complements. Each structure's enable is an su_nand2_1 of its two lines followed by an su_nor2_1 with the inverted ring_enable, so it drives RESET_B of a ring's enable stage high only for its own code while ring_enable is high. chain64 also takes its loop mode from code 9 alone (the su_nand2_1 output inverted), so that with ring_enable low the loop's input is held low. The output multiplexer is a tree of nine su_mux2_1 on ring_select, with the high bit at the root. The generator evaluates the decode and the tree for all 16 codes and refuses a die in which a code of the table enables another structure or none, brings another structure's output to ring_out, sets the loop mode at another code, or in which an unused code or a low ring_enable enables a structure. It also refuses a select table in which a code is out of range or names no structure of the die, two codes reach one structure, or a structure has no code. The netlist writer refuses a name that is both an instance and a net, which Verilog does not allow.

The die is placed and routed by OpenROAD with `flow/route.tcl` on the sky130hs platform, using the platform's technology LEF, track, tap and PDN scripts, and its tap and fill cells only. The floorplan is in `flow/su_testdie.mk`, a 160 um by 160 um die with a 150 um by 150 um core at a placement density of 0.6. OpenROAD runs on 2 threads on every machine, because its placement and routing can change with the thread count and the ring and chain descriptions taken from the route are committed. `make route-check`, which `make check` runs, routes the same netlist a second time into `build/die_repeat` and fails unless it writes the same ring and chain descriptions. Placement is driven by wirelength only, and the die is timed after the route (section 5.1). After routing, the script writes the routed netlist without tap and fill cells (`build/die/su_testdie_routed.v`), extracts the wires with OpenROAD's `extract_parasitics` and the platform's `rcx_patterns.rules`, and writes `build/die/su_testdie.spef`.

The routed die holds 2,456 instances: 866 su130 cells (12,167 um2, 54 % of the core), 230 `sky130_fd_sc_hs__tapvpwrvgnd_1` and 1,360 fill cells. It has 21 signal pins of the 24 allowed.

The GDS is streamed by `src/su130/stream.py` in klayout.db from the routed DEF, the su130 GDS and the platform GDS. Only the layer map is taken from the platform's KLayout technology file, because this KLayout does not read its purpose suffixes and its LEF paths count from the DEF's folder. The LEF files are given by whole path, the top-level pins are copied from the pin purpose to the drawing purpose, and any reader warning, empty cell or missing via ends the stream with an error. `signoff run` judges the die in its routed check (DRC in Magic and KLayout, and LVS against the generator's netlist).

`make wire-check` (`python -m su130.structures.wires`) compares the extracted capacitance of the ring net with the longest route with a hand figure, its routed length on each layer from the DEF times the platform's capacitance per um for that layer (`setRC.tcl`). It fails when the two differ by more than a factor of 1.5 either way, so a factor of 2 in the extraction or in the reading of its units is caught, unless `signoff/pending` lists the net as `wire:NET`, and it also fails on such a row whose net is not out of range. With the rings alone (commit ab5d90a) the net was ring_su_sdlclkp_1_hi (22.84 um of met1 and 20.68 um of met2), with 6.755 fF by hand and 6.175 fF extracted, a ratio of 0.914. With chain64 on the die (commit eb947d3) it is the decode net ring_su_sdlclkp_1_enable, 42.24 of its 46.91 um on met3, with 9.778 fF by hand and 5.601 fF extracted, a ratio of 0.573. That was a listed miss, because setRC.tcl gives met3 0.215 fF/um, a correlation over whole designs and the highest of its layers. With array8x8 on the die as well (commit 3403479) the net is ring_su_sdlclkp_1_hi again, 18.36 um of met1, 24.82 um of met2 and 6.24 um of met3, with 7.887 fF by hand and 6.645 fF extracted, a ratio of 0.842, so `signoff/pending` no longer lists a wire. The hand figure still has no value of its own for a lone met3 wire.

### 5.1 Timing

`make die-timing` (`python -m su130.structures.timing --all`) times the routed die in OpenSTA at tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95, on the rebuilt su130 Liberty of each corner, the routed netlist and the SPEF of OpenROAD's extraction. Each synchronous test mode has one SDC, which the module writes from its table of modes (`--sdc MODE` prints it). Clocks are propagated through the die's own buffers, and OpenSTA's inferred clock-gating checks are on, so the array's row and column gates are checked where the address meets the write strobe. The modes are listed below, each at the bench clock of 10 MHz.

| mode | clocks (period, high) | inputs held | inputs changed | outputs read |
|---|---|---|---|---|
| scan (shift and capture) | scan_clock (100 ns, 0 to 50 ns) | ring_enable, array_write and array_sce low, array_clock and array_reset_b high | scan_enable and scan_in, as scan_clock falls | scan_out, as scan_clock falls |
| write (array write) | array_clock (100 ns, 0 to 50 ns) | ring_enable and scan_clock low, array_reset_b high | ring_select0 to ring_select3, array_address4, array_address5, array_data, array_write and array_sce, as array_clock rises | none |
| chain (chain64 shift) | chain_phase1 (100 ns, 0 to 25 ns), chain_phase2 (100 ns, 50 to 75 ns) | ring_enable, array_write and scan_clock low, array_clock high, and chain64's input multiplexer on chain_in | chain_in, as chain_phase2 falls | chain_out, as chain_phase1 rises |

A scan input is used at the rise of scan_clock and changes as scan_clock falls, half a bench cycle earlier. A write input is used at the fall of array_clock and changes as array_clock rises, the earliest moment that a bench could change it, where the array page asks for 25 ns later. chain64's page gave no shift rate, so the chain mode's step of 100 ns is stated on it now. Inputs are driven with 0.9 ns edges, so that the slew at each input cell stays inside the 1 ns range of the Liberty tables after the wire from the pin, and outputs drive 0.48 pF, the largest load of su_clkbuf_4's tables. The other inputs are left free. Every chain64 select code but the loop's holds the chain's input multiplexer on chain_in, so the chain mode holds that multiplexer's select pin low in place of a code.

For each mode a run reports the worst setup slack (with recovery and clock-gating setup), the worst hold slack (with removal and clock-gating hold), the worst minimum pulse width slack and the most time borrowed at a latch, and leaves the report of every endpoint's worst path in `build/timing/CORNER/`. A path into an open latch borrows time and has a setup slack of zero. OpenSTA keeps times in single precision, so such a zero comes back a few femtoseconds either side of it, and slacks are reported to 1 ps. A run fails on:

- any OpenSTA warning or error, and a missing Liberty, netlist, SPEF or OpenSTA;
- a SPEF that names a net that the netlist lacks, or a driven net that the SPEF does not annotate, as in a SPEF of another route;
- a mode whose clocks reach a latch or clock gate other than its own (the 128 scan latches, the 64 array cells or the 64 chain stages), or fewer of them;
- an endpoint of the mode or an output that it reads that OpenSTA leaves unconstrained, and an input that the mode changes from which no timed path leaves;
- an input that the mode leaves free but that reaches one of the mode's endpoints, found by timing the free inputs against a virtual clock after every figure is taken.

The figures are listed below in ns, from `make die-timing` at commit d03de36.

| mode | check | tt_025C_1v80 | ss_100C_1v60 | ff_n40C_1v95 |
|---|---|---|---|---|
| scan | setup slack | 0.000 | 0.000 | 0.007 |
| scan | hold slack | 0.217 | 0.364 | 0.150 |
| scan | pulse width slack | 49.842 | 49.665 | 49.829 |
| scan | time borrowed | 0.007 | 0.086 | 0.000 |
| write | setup slack | 50.010 | 50.053 | 49.986 |
| write | hold slack | -0.336 | -0.510 | -0.279 |
| write | pulse width slack | 49.515 | 49.362 | 49.562 |
| write | time borrowed | 0.000 | 0.000 | 0.000 |
| chain | setup slack | 25.144 | 25.277 | 25.047 |
| chain | hold slack | 25.228 | 25.484 | 25.080 |
| chain | pulse width slack | 24.841 | 24.678 | 24.944 |
| chain | time borrowed | 0.000 | 0.000 | 0.000 |

The write-mode hold fails at every corner, at all 64 cells of the array. It is the case of R4-1 in "Design review of the architecture" (section 5). With array_data changing as array_clock rises, the new level reaches a clock gate's GATE 0.28 ns after the rise at tt, while its CLK rises 0.68 ns after it, so the gate can take the next write's data, and the latches' D holds fail the same way. `signoff/pending` lists `su130:spec:die_write_hold` with the figures. The array page therefore asks a bench to change the write inputs only 25 ns after array_clock rises, in the middle of its high phase, while the write mode still times the change at the rise. The scan-mode hold is least at ff (0.150 ns), between the master and slave of one flip-flop, as the review found with its own OpenSTA run in scan-shift mode (R4-4).

The specification rows `die_MODE_CHECK` of `signoff/su130.limits.toml` hold every slack at or above 0 at every corner, and the bench `die_timing` of `signoff/su130.toml` runs the same module once for each corner. Sign-off does not run it, because a command bench must read `$SIGNOFF_NETLIST` and the timing run has no SPICE netlist to read, so the rows stay unmeasured under the `tool:` row `su130:spec:die_*` of `signoff/pending`. `make die-timing`, which `make check` runs after characterisation, stands in. It fails when a slack is below 0 without a row of its own in `signoff/pending`, and when such a row names a check that holds at every corner.

The fault `scan_clock_late` (`tests/faults/scan_clock_late.patch`) is built by `make scan-clock-late`, which the patch adds. It puts sixteen su_inv_2 between the scan clock buffer of the array's row 3 and that row's flip-flops in the copy's routed database with OpenROAD, on free sites so that no other cell moves, routes only the changed nets again and writes a new SPEF and routed netlist. 884 of the die's 886 routed nets keep their wires, and the router moves only the row clock net and the scan clock root, whose wire passes the new stages. The stand-in then reports a scan hold slack of -0.120 ns at ff (-0.088 ns at tt and -0.036 ns at ss), at the flip-flop of address 31, which takes its data from address 32 in row 4. The fault's build took 44 s and the stand-in 5 s on 2 cores (taskset on this machine). The patched netlist with the old SPEF is refused, because 17 of its driven nets have no parasitics, as `tests/test_die_timing.py` shows on a SPEF that lacks one routed net.

A test holds the worst scan hold path at tt to a hand sum: each cell arc from the Liberty table at the reported input slew and at the net's own load (SPEF wire capacitance plus the load pins' capacitance), each wire by Elmore delay on the SPEF's resistors, and the hold time from the slave's hold table. Each arc agrees within 1.5 %, the row clock buffer's the least (its net has the most wire), each wire within 0.03 ps, and the slack within 0.01 ps (0.216641 ns by hand against 0.216634 ns). The test's limits are 2 % an arc and 3 ps on the slack, and the rise and fall tables differ by 8.5 % or more on every arc of the path, so a swapped edge or a missing arc is caught.

## 6 Ring oscillators

`src/su130/structures/ring.py` builds one ring oscillator for each of the nine cells with a signal path. Each loop holds copies of the cell under test and is closed through an su_dlrtp_1 enable stage, whose RESET_B is the ring's `enable` input and whose GATE is tied high, so that a disabled ring rests with every loop net at a known level. An su_conb_1 holds the latches under test transparent and the clock gates enabled (GATE high, GATE_N and SCE low). A loop of cells that do not invert holds one su_inv_1, placed right before D of the enable stage, so that every clock gate sees CLK low while the ring is disabled and its latch loads GATE. The enable stage's output is buffered by an su_inv_1, which clocks a ripple counter of eight stages. Each stage is an su_dlxtn_1 and su_dlxtp_1 pair fed back through an su_inv_1, and the last one drives the ring's `divided` output at the ring frequency over 256.

`make rings` writes each ring's description (`build/rings/ring_CELL.toml`) from the die's extraction. The description lists the loop stages from the enable stage round to its D input, with the routed capacitance of each stage's output net, then that of the buffer's output net and the largest of the divider's nets, which the bench puts on every divider net that it simulates. The descriptions are committed under `rings/`, and sign-off holds them to the rebuilt ones. The writer stops when a stage's net has no routed capacitance, and the SPEF reader (`src/su130/structures/spef.py`) stops on any line that it cannot place. The routed loop nets carry 0.06 to 3.23 fF on the die with chain64 and array8x8 (commit 3403479). The inverter rings average 0.60 and 0.87 fF a net, against the 0.67 fF that every net was given before the die was routed, and the latch rings, whose cells are wider, 1.48 and 1.36 fF.

Each ring has a command bench in `signoff/su130.toml` (`python -m su130.structures.ring_bench`), which sign-off runs at every corner on its own extracted cell netlists. The bench simulates the loop and the buffer for 24 ns after the enable and judges the last 16 ns. It prints the swing of the least-swinging loop net in percent of the supply, the period between rising mid-rail crossings of the enable stage's output, and the divided frequency, which is the ring frequency over 256 by construction. For ring_su_dlrtp_1, the fastest ring at ff, the bench is given `--divider` and also simulates the first two divider stages (the second as the first's load) for 48 ns, judging the last 32 ns, and prints the first stage's frequency over the ring's. A ring that stops prints its swing alone. A ring that holds clock gates is run twice, with their latches set to 0 (`start0_`) and to 1 (`start1_`) before the enable. The specification rows ask for a swing of at least 80 % at every corner, a tt period between 1 and 3 ns, a divided frequency under 25 MHz at ff, and the first divider stage at half the ring frequency of ring_su_dlrtp_1 at ff.

The rings and their figures are listed below, from the bench output of each ring and corner in `signoff run signoff/su130.toml` at commit 3403479, on the routed wires of su_testdie with chain64 and array8x8 on it. The clock-gate rows are those of latches set to 0.

| ring | loop after the enable stage | period tt / ss / ff (ns) | divided tt / ss / ff (MHz) | least swing (% of VPWR) |
|---|---|---|---|---|
| ring_su_inv_1 | 19 su_inv_1 | 1.94 / 2.90 / 1.45 | 2.01 / 1.35 / 2.69 | 103.4 |
| ring_su_inv_2 | 23 su_inv_2 | 2.00 / 2.99 / 1.51 | 1.95 / 1.31 / 2.58 | 103.0 |
| ring_su_clkbuf_4 | 7 su_clkbuf_4, su_inv_1 | 1.90 / 2.84 / 1.40 | 2.06 / 1.37 / 2.78 | 103.3 |
| ring_su_dlxtp_1 | 4 su_dlxtp_1, su_inv_1 | 2.04 / 3.22 / 1.43 | 1.92 / 1.21 / 2.72 | 103.1 |
| ring_su_dlxtn_1 | 4 su_dlxtn_1, su_inv_1 | 2.02 / 3.21 / 1.42 | 1.93 / 1.22 / 2.74 | 103.3 |
| ring_su_dlrtp_1 | 2 su_dlrtp_1, su_inv_1 | 1.81 / 2.88 / 1.27 | 2.16 / 1.36 / 3.08 | 103.6 |
| ring_su_dlclkp_1 | 7 su_dlclkp_1, su_inv_1 | 2.01 / 3.03 / 1.49 | 1.94 / 1.29 / 2.62 | 103.1 |
| ring_su_sdlclkp_1 | 7 su_sdlclkp_1, su_inv_1 | 2.14 / 3.24 / 1.58 | 1.83 / 1.21 / 2.47 | 103.1 |
| ring_su_dlclkp_2 | 7 su_dlclkp_2, su_inv_1 | 1.91 / 2.88 / 1.41 | 2.05 / 1.35 / 2.77 | 103.2 |

With the estimate of 0.67 fF on every net (`signoff run signoff/su130.toml --only spec` at commit 4198cca), the tt period of ring_su_inv_1 was 1.96 ns, and on the route of the rings alone (commit ab5d90a) 1.87 ns.

The swing exceeds the supply because the loop nets overshoot both rails by a few percent (-0.08 V and 1.92 V at tt in ring_su_inv_1). Each stage's input edge couples into its output through the gate-drain capacitance before the output turns. The clock-gate rings gave the same figures from both latch states, within 0.1 ps. The first divider stage of ring_su_dlrtp_1 toggled at 0.500 of the ring frequency at every corner. With the inverter of ring_su_dlclkp_1 moved to right after the enable stage, the ring never starts from latches at 0 (swing 0 %), which a pytest case keeps.

### 6.1 Periods against the Liberty

`make ring-study` (`python -m su130.studies.ring_vs_liberty`) compares each ring's period at tt and ss with the sum of its Liberty arcs round the loop. OpenSTA reads the ring's own netlist and the rebuilt su130 Liberty of the corner, and puts each net's routed wire capacitance from the ring description on it as a load. The loop is opened at D to Q of the enable stage, whose Q is made a startpoint. The sum is the arrival at the enable stage's D of the path that leaves its Q rising, plus that of the path that leaves it falling, plus the two delays of the opened arc, which OpenSTA's delay calculator gives at the slews that reach D. Every stage is so counted once on each edge, which makes one period. The extracted period is the one that the ring's bench printed in the last `signoff run signoff/su130.toml` (its output under `build/signoff/su130/spec/`). For a ring run from both latch states, the one further from the sum is taken.

A ring agrees when its sum lies within 10 % of its extracted period. A ring that misses at tt or ss is listed in `signoff/pending` as `study:ring_vs_liberty:RING`, with both figures. The study does not fail for a miss, but it fails when that list and its result disagree either way, and when a ring cannot be timed: a missing OpenSTA, Liberty, cell or bench output, any OpenSTA error or warning, a path that does not pass every loop pin in order, or a ring whose bench printed no period. A clock placed on a latch's D input can drop that latch's D to Q delay from an OpenSTA path, so a test holds the OpenSTA sum of ring_su_dlxtp_1 at tt to a hand sum of the Liberty table values, with each stage's slew carried round the loop until it settles. Each of the four parts of the two sums agrees within 0.02 %, against the test's limit of 1 %.

The figures are listed below, from `make ring-study` after `signoff run signoff/su130.toml` at commit c30b2cb. Every ring agrees at both corners, so `signoff/pending` holds no row of the study. The Liberty sum lies below the extracted period in every case, by 0.2 to 3.5 %, and the rings of su_sdlclkp_1 and su_dlclkp_2 differ most (3.4 and 3.5 %).

| ring | tt period (ns) | tt Liberty sum (ns) | tt difference | ss period (ns) | ss Liberty sum (ns) | ss difference |
|---|---|---|---|---|---|---|
| ring_su_inv_1 | 1.940 | 1.916 | -1.2 % | 2.900 | 2.812 | -3.0 % |
| ring_su_inv_2 | 2.004 | 1.986 | -0.9 % | 2.986 | 2.905 | -2.7 % |
| ring_su_clkbuf_4 | 1.896 | 1.863 | -1.8 % | 2.844 | 2.784 | -2.1 % |
| ring_su_dlxtp_1 | 2.036 | 2.025 | -0.5 % | 3.223 | 3.204 | -0.6 % |
| ring_su_dlxtn_1 | 2.024 | 2.013 | -0.6 % | 3.206 | 3.186 | -0.6 % |
| ring_su_dlrtp_1 | 1.811 | 1.807 | -0.2 % | 2.878 | 2.871 | -0.2 % |
| ring_su_dlclkp_1 | 2.013 (start1) | 1.990 | -1.1 % | 3.033 (start0) | 3.003 | -1.0 % |
| ring_su_sdlclkp_1 | 2.138 (start0) | 2.065 | -3.4 % | 3.235 (start0) | 3.121 | -3.5 % |
| ring_su_dlclkp_2 | 1.908 (start1) | 1.841 | -3.5 % | 2.884 (start0) | 2.787 | -3.4 % |

Where a period names a start state, it is that of the clock gates' latches set to 0 (start0) or to 1 (start1) before the enable.

### 6.2 Bench pages

Each ring has a bench page in `doc/bench/` (`ring_CELL.rst`), which gives its die pins and their levels, the power-up sequence and the expected frequency at ring_out at every corner. `make bench-pages` (`python -m su130.structures.bench_page`) writes them from the ring bench output of the last sign-off run and names that run's commit. `make bench-check`, which `make check` runs, writes them again from the sign-off run of the same build and fails where any figure differs. The pages make no promise about silicon. The die as a whole has its own page, `doc/bench/su_testdie.rst`, which gives every pin's level in every mode, the supplies, power-up with every input low, the order in which a bench brings the structures up with a link to each structure's page, and the test modes with the timing figures of `make die-timing` (section 5.1).

## 7 chain64

`src/su130/structures/chain.py` builds chain64, 64 su_dlxtp_1 in series. The odd stages take their GATE from phase line 1 and the even stages from phase line 2, each line driven by an su_clkbuf_4 from its die pin (chain_phase1, chain_phase2). A line carries 32 GATE pins and 29 to 31 fF of routed wire, 134 to 136 fF in all at ss, and the su130 Liberty gives its rise slew at ss as 0.46 ns (at a 0.1 ns input slew), inside the 1 ns grid of the latch's tables. With both lines high the chain is a transparent delay line, and with two non-overlapping phases it shifts as a 32-bit register, each odd and even pair one bit. The bench shifts one bit in a step of 100 ns, chain_phase1 high for the first 25 ns and chain_phase2 from 50 to 75 ns, as `chain.STEP_NS` and `chain.PULSE_NS` give and the die's timing run times (section 5.1). Stage 1's D comes from an su_mux2_1, which takes chain_in, or at select code 9 (the loop mode) the output of an su_nor2_1 on stage 64's Q and the inverted loop enable. The loop so holds exactly one inversion, and while the loop enable (ring_enable at code 9) is low, the chain's input is held low. Stage 64 drives chain_out through an su_clkbuf_4, and through an su_inv_1 a ripple counter of eight stages like the rings', whose output reaches ring_out at code 9.

`make chains` writes the chain's description (`build/chains/chain64.toml`) from the die's extraction: the phase line and routed wire of each stage, the wires of both phase lines, of the input, feedback, buffer and counter nets, and the loop's inversion count. It is committed under `chains/`, and sign-off holds it to the rebuilt one. The reader refuses an even inversion count, a missing phase line, a stage on the wrong line or without its wire, and any garbled entry.

Two command benches in `signoff/su130.toml` (`python -m su130.structures.chain_bench`) run at every corner on the extracted cells and the routed wires. The loop bench stores an alternating pattern in the latches by `.ic`, raises both phase lines with the loop mode set and the loop enable low, waits 25 ns (the bench page's settling time, above the ss chain delay of about 17 ns), raises the loop enable and runs for 64 ns. It prints the least swing of the 64 stage outputs over the last 24 ns, the loop period from stage 64's rising edges, the divided frequency (the loop frequency over 256), and the least and most edges in flight over every sample after the enable. An edge in flight is a stage whose output differs from what a settled chain would give it, the first stage against the inverted last. The delay bench passes a rising and then a falling edge from stage 1's D to stage 64's Q with both lines high, and prints each delay beside the sum of the 64 D to Q delays of the su130 Liberty at the same corner, each stage at its own load and at the slew of the stage before it. The specification rows ask for a swing of at least 80 %, exactly one edge in flight at every corner, and a divided frequency under 25 MHz at ff. The delay figures are stretch rows that gate nothing.

The figures are listed below, from `signoff run signoff/su130.toml` at commit c30b2cb. Delays are in ns.

| corner | loop period (ns) | ring_out (MHz) | edges in flight | least swing (% of VPWR) | rise delay / Liberty sum | fall delay / Liberty sum |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 21.55 | 0.1812 | 1 to 1 | 102.1 | 10.10 / 9.80 | 10.98 / 11.03 |
| ss_100C_1v60 | 34.18 | 0.1143 | 1 to 1 | 100.7 | 16.61 / 16.26 | 16.86 / 16.88 |
| ff_n40C_1v95 | 15.03 | 0.2599 | 1 to 1 | 102.0 | 7.05 / 6.83 | 7.65 / 7.75 |

A pytest case closes the loop at tt on the same pattern without the settling time, and the bench counts more than one edge in flight, so a start from the settled operating point would have hidden a short settling time. A gate-level test (`tests/test_die_logic.py`, Icarus Verilog on the committed Verilog models and the die's netlist) shifts a 32-bit word and its inverse through the chain, passes an edge in delay mode, runs the loop and finds ring_out at the loop frequency over 256. It fails on a copy of the project with the deliberate test bug `tests/faults/chain_phase_swap.patch`, which swaps the phase lines of stages 31 and 32. `doc/bench/chain64.rst` is the chain's bench page, written and checked as the rings' pages are.

## 8 array8x8

`src/su130/structures/array.py` builds array8x8, 32 latches and 32 clock gates in 8 rows and 8 columns, from its cell map `src/su130/structures/array8x8.toml`. The latches sit where row and column add to an even number and the clock gates where they add to an odd one, each kind taking its three types in turn, so su_dlxtp_1, su_dlxtn_1, su_dlclkp_1 and su_dlclkp_2 are each at 11 addresses and su_dlrtp_1 and su_sdlclkp_1 at 10. A cell's address is 8 times its row plus its column. The map and the page `doc/bench/array8x8.rst` give the type at each address.

A cell is written from the shared data line (array_data, buffered by an su_clkbuf_4 for each row) while array_write is high, array_clock is low and the address selects it. The write strobe is an su_nand2_1 of array_write and the inverted array_clock. The row decoder predecodes address bits 3 and 4 into four lines and bit 5 with the strobe into two, all by su_nor2_1 on the bits and their su_inv_1 complements, and an su_nand2_1 of one line of each gives each row's select, low while the row is written, and an su_inv_1 its true level. The column decoder does the same for bits 0 and 1 with bit 2 at the su_nand2_1. Each cell then has one gate of its own. A cell written on a high pin (GATE of su_dlxtp_1 and su_dlrtp_1) takes an su_nor2_1 of the two low selects, and one written on a low pin (GATE_N of su_dlxtn_1, CLK of a clock gate) an su_nand2_1 of the two true selects. A clock gate's CLK is therefore array_clock ORed with its own inverted write select. It stays high, and the gate holds its enable, while any other cell is written, because a clock gate's latch is open whenever CLK is low. The address changes only while array_clock is high. A clock gate's state is its GCLK, which equals its latched enable while CLK is high. RESET_B of every su_dlrtp_1 is array_reset_b and SCE of every su_sdlclkp_1 is array_sce, each through an su_clkbuf_4. Address bits 0 to 3 are the ring select pins, because no ring runs while ring_enable is low, and the die has 21 signal pins in all.

Each cell's output is captured by a scan flip-flop of its own, built from su130 cells only. Its schematic, `cells/composite/scan_flop.spice` (`scan_flop`, with the kit's scan pin names D, SCD, SCE and CLK), is an su_mux2_1 that takes D while scan_enable is low and the flip-flop before it (SCD) while it is high, and an su_dlxtn_1 master and su_dlxtp_1 slave that take data on the rising edge of scan_clock. `src/su130/structures/scan_flop.py` reads the schematic, and the array places one copy for each address. The chain runs from scan_in through address 63 down to address 0, whose output drives scan_out through an su_clkbuf_4, so after a capture scan_out shows address 0 and each further rising edge of scan_clock the next address. scan_clock reaches the flip-flops through an su_clkbuf_4 and a second su_clkbuf_4 for each row, and scan_enable through one su_clkbuf_4 for each row.

The generator refuses a cell map with an address outside 0 to 63, an address given twice or left empty, a cell that is not a latch or clock gate of su130, a kind with other than 32 cells, or a type at fewer than four addresses. It then evaluates the decode for all 64 addresses, and refuses an array in which an address opens any cell but its own, or any cell opens with array_write low or array_clock high. It follows the scan chain back from scan_out and refuses one whose flip-flops do not capture addresses 0 to 63 in that order or that does not start at scan_in. `tests/test_array.py` holds the map cases, a type at three and at four addresses, and decoders whose column bits, row bits or row and column fields are wired in the reverse order, or whose row 2 and row 5 outputs are swapped.

The scan flip-flop has a command bench of its own, `scan_flop` (`python -m su130.structures.scan_flop_bench`), which sign-off runs at every corner on the extracted cells. It simulates two flip-flops in series, with 0.1 ns input ramps and 2 fF on every net that a flip-flop drives, that capture a 1 and a 0 and then shift a 1 and a 0, and reads each outcome 1.5 ns after its clock edge as a 1 at 90 % of VPWR or above and a 0 at 10 % or below. It prints the count of wrong or undecided outcomes, which a specification row holds at 0 at every corner, and the CLK to Q delays of a capture. A second deck includes the schematic file itself, as any SPICE reader takes it, builds the same pair and load from two `scan_flop` instances and prints its own count of wrong or undecided outcomes (`file_errors`), which a second row holds at 0 at every corner. The reader in `scan_flop.py` keeps the case of net names and SPICE does not, so only this deck would show a net named like a port (`d` beside `D`), which makes the mux output the D port itself. The mux output is therefore `dsel`. `tests/test_scan_flop.py` runs the deck at tt on a copy of the schematic with the net named `d` (`tests/cases/scan_flop/case_blind.spice`), where both flip-flops take D at both shifts, and requires those 4 errors. Its hold margin is the largest delay of the second flip-flop's clock behind the first's at which a shift still holds, found by ten runs bisecting between 0 and 2 ns. It is a stretch row, because the die's own clock skew is judged by the die's timing run. The figures are listed below, from `signoff run signoff/su130.toml` at commit 3403479. The hold margin is least at ff, 0.295 ns, where the CLK to Q delay is least.

| corner | errors | CLK to Q rise (ns) | CLK to Q fall (ns) | hold margin (ns) |
|---|---|---|---|---|
| tt_025C_1v80 | 0 | 0.194 | 0.198 | 0.412 |
| ss_100C_1v60 | 0 | 0.294 | 0.296 | 0.668 |
| ff_n40C_1v95 | 0 | 0.144 | 0.141 | 0.295 |

A gate-level test (`tests/test_array_logic.py`, Icarus Verilog on the committed Verilog models and the die's netlist) runs the bench page's sequences at 10 MHz. It shifts a 64-bit word from scan_in to scan_out, then writes a checkerboard (1 where row and column add to an odd number), its inverse and a walking one (64 passes) into every cell, and captures and scans out each, bit by bit against what was written. The checkerboard follows the map of kinds, so it writes 1 into every clock gate and 0 into every latch, and the walking one is the pattern that sets one cell apart from its own kind. For each clock-gate type it writes the checkerboard, rewrites the gate of that type at the lowest address, and requires the other 63 cells unchanged. It writes ones and pulses array_reset_b low, after which every su_dlrtp_1 and no other cell must read 0, and writes zeros with array_sce high, after which every su_sdlclkp_1 and no other cell must read 1. Two deliberate test bugs are applied to a copy of the generated netlist, where the generator's own decode check cannot refuse them, and the test must fail on each. `tests/faults/array_row_swap.patch` swaps the outputs of the row 2 and row 5 decoders, and `tests/faults/scan_select_tied.patch` ties the select of the scan flip-flop of address 5 to a constant high. Icarus Verilog does not enforce the models' setup and hold checks, so the test shows the logic with the models' path delays, and the die's timing is left to its own run.

`doc/bench/array8x8.rst` is the array's bench page, with its pins in each mode, the power-up, write, capture and scan-out sequences at a 10 MHz bench clock, the cell map and the scan flip-flop's figures. It is written and checked as the rings' pages are.

## 9 Device primitives

`src/su130/primitives.py` holds the nfet, pfet, tap and pin primitives of the reference document "KLayout LVS Setup with Sky130 PDK" (sections NMosfet, PMosfet, Tap and Pin), as PDKMaster objects on c4m-pdk-sky130. The least W is 0.42 um for both devices, because the combined ngspice models start there although the DRC deck takes 0.36 um, and the least L is 0.15 um. The document's CMOS inverter, built from the primitives alone, is signed off by `signoff/primitives.toml` with a switching-threshold bench (`benches/prim_inverter_dc.sp`).

## 10 CI time

CI (`.ci/run`) makes a fresh virtual environment and runs `make check`, which prints the time of each stage. The stages and their times are listed below, from `.ci/run` on a fresh clone at commit 85c485a, held to 2 cores with taskset and with an empty HOME. The limit is 60 minutes.

| stage | contents | time (s) |
|---|---|---|
| install | virtual environment and the pinned Python packages | 52 |
| gds, lef | the 13 cells and their LEF | 15 |
| die | the die's Verilog, the OpenROAD route on 2 threads, the extraction and the GDS stream (rings and chains then take under 1 s of their own) | 118 |
| primitives | the primitive test inverter | 9 |
| char | `signoff extract` and the characterisation of 13 cells at 3 corners | 622 |
| kit-check | the kit's hd cells extracted and the kit comparison page written again | 276 |
| wire-check | the routed wire hand check | 0 |
| route-check | the second route and the description comparison | 138 |
| die-timing | OpenSTA on the routed die, three modes at three corners | 4 |
| test | pytest, 979 passed and 3 listed misses | 256 |
| signoff | `signoff run` on both configurations, whole, with the fault runs | 1078 |
| ring-study, bench-check | the ring study and the bench page check | 3 |
| total | | 2572 |

Within the sign-off stage, the spec check (the speed, ring, chain and scan flip-flop benches at every corner) took 901 s and the arcs check 897 s, side by side on the 2 cores, the routed check of the die 90 s and the fault runs 168 s. The same checks took 1495 s of sign-off and 2893 s in all in `.ci/run` at commit 5e6ebd1, so the margin to the limit can be smaller than this run shows. The three chain64 loop runs are the longest benches: `signoff sim signoff/su130.toml chain64_loop` at commit eb947d3 took 20 CPU-minutes for the three corners, the ss run the longest. The scan flip-flop bench takes about 37 s a corner on one core (`signoff sim signoff/su130.toml scan_flop` at commit 3403479).

## 11 Repository

The folders follow the flow. The table gives the layout of the repository.

| path | contents |
|---|---|
| `src/su130/` | template, primitives, flexcell canvas, strip builder, finish, LEF writer, GDS streaming, build entry |
| `src/su130/cells/` | one generator module for each cell family |
| `src/su130/char/` | ngspice characteriser, Liberty writer, Liberty reader and Verilog writer |
| `src/su130/structures/` | the die, ring, chain and array generators with the array's cell map, the scan flip-flop reader, the ring, chain and scan flip-flop benches, the die's timing run with its test modes, the bench page writer, the SPEF reader and the routed wire check |
| `src/su130/studies/` | the kit comparison and its page writer, and the ring study |
| `flow/` | OpenROAD place, route and extraction script and the die's floorplan |
| `cells/` | hand-written schematics (`su_*.spice`), never derived from the layout, read by the flexcell generators, and the scan flip-flop's schematic of su130 cells (`composite/scan_flop.spice`) |
| `lef/` | committed LEF abstracts, generated by `src/su130/lef.py` |
| `lib/` | committed Liberty libraries, generated by `src/su130/char` |
| `verilog/` | committed Verilog models, generated by `src/su130/char/verilog.py` |
| `rings/` | committed ring descriptions, generated by `src/su130/structures/ring.py` from the routed die |
| `chains/` | the committed chain64 description, generated by `src/su130/structures/chain.py` from the routed die |
| `benches/` | ngspice decks of the specification rows |
| `signoff/` | sign-off configurations, the specification part and the pending list |
| `tests/` | pytest tests, `tests/cases/` (own inputs), `tests/fixtures/` (taken from elsewhere), `tests/faults/` (deliberate test bugs) |
| `doc/` | the design review table, the characterisation report, the kit comparison page (generated) and the bench pages of the die, the rings, chain64 and array8x8 (`doc/bench/`, generated) |

GDS, DEF, SPEF, ODB, extracted netlists, waveforms and logs are never committed.
