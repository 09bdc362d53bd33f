# AGOLA datasheet

AGOLA stores 64 words of 4 bits in a 16 x 16 array of 6T cells with 4:1 column interleave.
Bit b lives on physical columns 4b to 4b+3, so A[1:0] picks the column inside each group and
A[5:2] picks the row. One access touches one row: 4 cells are selected and the other 12 are row
half-selected. During a write the 15 other cells of each written column are column
half-selected, with one bitline at the negative-bitline level.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 0.76 to 0.84 V, the only rail |
| CLK | in | 16 MHz; inputs are latched at the rising edge; may run or stop in power-down |
| RST_N | in | asynchronous reset of control and start-up logic; its release starts a calibration |
| A[5:0] | in | address: A[5:2] row, A[1:0] column in each group |
| D[3:0] | in | write data |
| RD, WR | in | read and write strobes, latched at the rising CLK; both high is a write (no sensing, Q kept); ignored until a clock after READY rises |
| PD | in | power-down, asynchronous: periphery, monitor and logic off, array kept |
| Q[3:0] | out | read data, held until the next read; 0 from PD until READY |
| READY | out | high once the codes are set; low during reset, calibration and power-down |
| VDDP | supply out | the periphery's switched rail, off in power-down; supplies the start-up logic |
| RSTL_N | out | reset of the start-up logic, low until VDDP is good after RST_N or a wake |
| RO_N, RO_P | out | the NMOS- and PMOS-weighted rings, to the logic's counters |
| RO_EN | in | ring enable, from the logic |
| NBL_C[1:0], BST_C[1:0] | in | NBL and boost depth codes, from the logic |
| READYI | in | calibration done, from the logic; the macro gives it out as READY |

## Operation

An access starts at the rising CLK when a strobe was latched and READY was already high at the
falling CLK before it. READY is latched like the strobes, so a strobe held across the edge where
READY rises waits for the next edge. Its phases come
from a self-timed chain of 16 long-channel stages, so the access does not depend on the clock's
duty cycle, but CLK must stay high until it ends. The input latches are open while CLK is low,
so A, D, RD and WR must be stable from the falling edge before the access to the rising edge.
Every chain stage is reset by the access signal itself, so the chain clears at once when the
access ends.

The table gives each phase in ns after the rising CLK, from the control bench (schematic,
`signoff sim signoff/agola.toml control`, with 15 fF on the wordline, 40 fF on PRE_N and bit 0's
column group with a cell on each column). A write with RD high has the same phases as a write.

| Phase | tt, 0.76 V | ss_cold, 0.76 V | ff_hot, 0.84 V |
|---|---|---|---|
| read: wordline rises | 5.14 | 7.80 | 2.96 |
| read: sense amplifier fires (chain tap 6) | 8.49 | 11.91 | 5.51 |
| read: wordline falls | 9.48 | 13.57 | 5.99 |
| write: wordline rises | 5.11 | 7.73 | 2.96 |
| write: NBL fires, WE2 (tap 6) | 8.18 | 11.42 | 5.34 |
| write: wordline falls (tap 12) | 14.09 | 19.44 | 9.49 |
| write: boost ends | 16.86 | 23.09 | 11.51 |
| write: step 1 ends, access over (tap 16) | 17.84 | 24.76 | 11.98 |

Precharge and the boost switch open as the access starts, and the boost plates rise before
the wordline. Write step 1 (the low bitline to the clamped NBL line, the high bitline to VDD)
runs for the whole write. At the end the NBL line is clamped, the boost ends, and precharge
returns one stage later.

## Assist codes

Each code sets a 2-bit depth. The NBL code selects units of a 1x and a 2x cmim bank that
couple the low bitline below VSS when WE2 fires; code 0 keeps the clamp on. The boost code
selects units of the boost bank that lift the array supply VDDA above VDD while any wordline
is high; code 0 keeps the switch on. The boost is on for every access, so a write runs on the
boosted VDDA, which falls below its code's level once the written cells flip.

The block benches that measure an assist level take their edges from the control's own phases
at their corner, supply and temperature. The phases bench (benches/phases.py) runs the control
with its decoders, a wordline driver and bit 0's column group through a write and a read, and
`make code-table` gathers it at the five corners, 0.70 to 0.84 V and 0, 27 and 85 C into
model/data/phases.csv, which the sampled benches read. The model bench runs the control
itself at each of its supplies. BST_EN leads the write wordline by 2.8 ns (ff_hot) to 5.6 ns
(ss_cold) at 0.76 V, so the boost has settled before any cell opens, and WE2 follows the
wordline by 2.5 to 4.6 ns (phase table of 2026-12-24, with the wire loads of the macro's
long nets).

The NBL level is taken from a write of four bits on one line with the extracted generator and
write drivers. The coupled pulse reaches its deepest point about a nanosecond after WE2 and
then decays as the written columns pull on the line (tt, 0.8 V, code 3: from -197 mV to -45 mV
within a nanosecond), so the level that counts is the one the line still holds a cell's flip
time after its deepest point. The boost step is the lowest VDDA while the wordline is high, with
the whole array (256 cells, its n-well and wire) on VDDA and no cell written (the open row's
bitlines at VDD). The levels hold for a read; in a write that flips its cells VDDA falls lower.
The table gives both at 0.76 V from the margin model's runs (`make code-table`, 2026-12-24,
model bench at 0 and 85 C).

| Code | NBL, tt 0 C | NBL, sf_cold | NBL, ss_cold | Boost, tt 85 C | Boost, ff_hot | Boost, fs_hot | Boost, ss_cold |
|---|---|---|---|---|---|---|---|
| 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| 1 | -47 mV | -40 mV | -46 mV | +37 mV | +30 mV | +33 mV | +40 mV |
| 2 | -95 mV | -75 mV | -87 mV | +84 mV | +73 mV | +76 mV | +90 mV |
| 3 | -139 mV | -116 mV | -127 mV | +127 mV | +112 mV | +116 mV | +137 mV |

Code 0 keeps the clamp and the switch on and is taken as no assist; its runs read within 1 mV
of it. Both levels grow with code at every corner, supply and temperature that the model runs
(0.66 to 0.84 V), and the model bench fails on a code that gives less than the one below it.

![NBL and boost levels against code at each corner, 0.70 to 0.84 V](assist_levels.png)

The start-up logic counts each ring for 16 cycles (1 us) into a counter that saturates at 127,
then maps the pair of counts to the two codes through rtl/code_table.txt. The table reads skew
from the ratio of the counts and speed from their sum. It is generated from the margin model
(`make code-table`, below), and today it gives NBL code 0 and boost code 0 to every count pair:
the model finds that no die needs either assist anywhere from 0.76 to 0.84 V and 0 to 85 C. The
assist starts to be needed only below the rail, at the supplies in the table (model, the
highest supply at which the margin that the assist serves falls to its limit without assist:
the write margin to 0 mV for the NBL, the row half-select read SNM to 60 mV for the boost, both
at mean - 3 sigma).

| Die | NBL needed below | Boost needed below |
|---|---|---|
| tt, 0 C | 515 mV | 469 mV |
| tt, 85 C | 450 mV or lower | 468 mV |
| ss, 0 C | 504 mV | 486 mV |
| ss, 85 C | 450 mV or lower | 489 mV |
| ff, 0 C | 514 mV | 450 mV or lower |
| ff, 85 C | 450 mV or lower | 450 mV or lower |
| sf, 0 C | 669 mV | 450 mV or lower |
| sf, 85 C | 603 mV | 450 mV or lower |
| fs, 0 C | 450 mV or lower | 545 mV |
| fs, 85 C | 450 mV or lower | 550 mV |

450 mV is the lowest supply of the model's cell runs. The sf die at 0 C is the closest: its
write margin keeps 38.8 mV at mean - 3 sigma at 0.76 V without NBL. The monitor, the counters
and both banks stay in the macro, so a table generated from a later model (a drawn array, a
different cell) can give assist without a change to the circuit.

## Margin model

The model predicts the three cell margins against supply for every code pair at each corner:
the static write margin (the wordline level below VDD at which a cell flips, by wordline
sweep), the read SNM of a row half-selected cell on the boosted array, and the hold SNM of a
column half-selected cell with one bitline at the NBL level. Each margin is a quadratic in the
supply about 0.76 V plus a linear term in its assist level, fitted to cell runs at 0.45, 0.55,
0.65, 0.82 and 0.92 V, and each code's assist level comes from the generator and boost runs
described above. Mismatch enters through each device's threshold sensitivity, with the kit's
Pelgrom coefficient (sigma of Vt = A / sqrt(W L)). A margin counts at mean - 3 sigma against
its limit: the specification's 60 mV for the two SNMs and 0 mV for the write margin. Vmin for a
code pair is the lowest supply from which all three stay at or above their limits.

| Figure (model, `make code-table`, 2026-12-24) | tt 0 C | tt 85 C | ss_cold | ff_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| write margin at 0.76 V, no assist, mean | 142 mV | 173 mV | 133 mV | 184 mV | 92 mV | 228 mV |
| read SNM at 0.76 V, no boost, mean | 175 mV | 166 mV | 171 mV | 162 mV | 198 mV | 143 mV |
| hold SNM at 0.76 V, no NBL, mean | 326 mV | 310 mV | 324 mV | 298 mV | 328 mV | 286 mV |
| sigma of write, read, hold margin at 0.76 V | 18.4, 11.6, 8.2 mV | 18.7, 11.4, 8.1 mV | 19.8, 11.8, 9.1 mV | 18.5, 11.2, 7.8 mV | 17.8, 11.8, 8.1 mV | 19.2, 11.1, 9.3 mV |
| calibrated codes (NBL/boost) | 0/0 | 0/0 | 0/0 | 0/0 | 0/0 | 0/0 |
| worst slack above the limits, 0.76 to 0.84 V | 80.3 mV | 71.5 mV | 73.9 mV | 68.4 mV | 38.8 mV | 49.7 mV |
| Vmin, no assist | 515 mV | 468 mV | 504 mV | 450 mV or lower | 669 mV | 550 mV |

ss_cold and sf_cold are taken at 0 C, ff_hot and fs_hot at 85 C. 450 mV is the lowest cell
run. The next table gives the model's Vmin, in mV, for each NBL code without boost and each boost
code without NBL, at every corner file (n.m.: not measured, below the assist runs). With any NBL code every
die holds its limits down to the lowest assist run, so its Vmin is not measured, while boost
raises the Vmin wherever the write margin binds.

| Die | NBL 0 | NBL 1 | NBL 2 | NBL 3 | boost 1 | boost 2 | boost 3 |
|---|---|---|---|---|---|---|---|
| tt, 0 C | 515 | n.m. | n.m. | n.m. | n.m. | n.m. | 730 |
| tt, 85 C | 468 | n.m. | n.m. | n.m. | n.m. | n.m. | n.m. |
| ss, 0 C | 504 | n.m. | n.m. | n.m. | n.m. | 710 | 805 |
| ss, 85 C | 489 | n.m. | n.m. | n.m. | n.m. | n.m. | 698 |
| ff, 0 C | 514 | n.m. | n.m. | n.m. | n.m. | n.m. | 666 |
| ff, 85 C | 450 or lower | n.m. | n.m. | n.m. | n.m. | n.m. | n.m. |
| sf, 0 C | 669 | n.m. | n.m. | n.m. | 714 | 775 | 834 |
| sf, 85 C | 603 | n.m. | n.m. | n.m. | n.m. | 699 | 756 |
| fs, 0 C | 545 | n.m. | n.m. | n.m. | n.m. | n.m. | n.m. |
| fs, 85 C | 550 | n.m. | n.m. | n.m. | n.m. | n.m. | n.m. |

The assist levels are run from 0.66 V up, since below that the control no longer closes a
write inside the high half of the clock at ss_cold, and the model does not carry a level below
its lowest run. A Vmin with assist that would lie below 0.66 V is therefore printed as not
measured, and so is the Vmin gain of the stretch row wherever one of its two Vmins is. With the
table's codes 0/0 the gain is 0 wherever it is measured. Boost alone raises the Vmin of the
slow-NMOS dies (sf at 0 C: 669 mV without assist, 834 mV with boost code 3), because it costs
write margin, which is why the table takes less boost before less NBL among codes with the same
number of steps. The threshold-only sigma of the read SNM is larger than the sampled row gives
with the kit's full mismatch model (11.1 against 8.5 mV at fs_hot over 100 samples, in the
clean-clone CI run of 05:11 UTC on 2026-12-24), so the model errs on the safe side there.

![Write margin against supply by NBL code](write_margin.png)

![Read SNM against supply by boost code](read_snm.png)

![Vmin with the calibrated codes against no assist](vmin.png)

The plots are drawn by `python3 -m model.plot` from the committed model files. Solid lines are
mean - 3 sigma, dotted lines the mean, and the points are the cell runs without assist. The
grey band is the rail's range.

The code table follows one rule: each count pair gets the least assist that holds every die
able to give it at its limits. A die is a point in the process square between the five
corners, and its ring counts and margins are drawn linearly between them. A die's slack for a
code is its worst margin at mean - 3 sigma above its limit, over 0.76 to 0.84 V (every 5 mV)
and both ends of 0 to 85 C. The dies of a count pair are all that can give it, with one count
either way on each ring, calibrated anywhere in 0.76 to 0.84 V and 0 to 85 C, so a die that
wakes hot at 0.84 V and works cold at 0.76 V is covered. Least assist means the fewest code
steps in all, then less boost, because the boost lifts VDDA on every access and costs write
margin. A slow-NMOS die therefore gets boost only where its reads need it. The edges between
the count bins are placed by a search that scores, in this order, every die held, the least
assist over the dies, the worst slack, and the corner dies, calibrated anywhere in the ranges,
kept more than one count from a bin of another code and then from any edge. Today every die is
held at 0/0 with at least 38.8 mV of slack (the sf die at 0 C, write margin at 0.76 V), so the
whole grid reads 0/0, and no corner calibration lies within one count of an edge. The corner
dies' words, at every supply and temperature at which they can wake:

| Die | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| NBL/boost code | 0/0 | 0/0 | 0/0 | 0/0 | 0/0 |

The model bench (`signoff sim signoff/agola.toml model`) fits the model afresh at its corner
and prints the write margin at 0.76 V with the calibrated codes from the model and from a
wordline sweep at the transistors' own assist levels. It also compares its fit with the
committed model files that the table came from: every mean margin without assist, every assist
level and the sigmas at 0.76, 0.80 and 0.84 V, and the assist levels at 0.76 V at the other end
of the temperature range, run apart for that. A change of more than 15 mV fails CI
(model_current), and so does a ring count that differs from model/data/rings.csv by more than
one (model_rings_current), so the table is regenerated when the circuit moves. The bench also
prints the supply below which each assist starts to be needed (onset_nbl_mv, onset_boost_mv).

## Start-up logic

The start-up logic (rtl/agola_startup.sv) is synchronous to CLK apart from its two ring
counters, which are clocked by the rings themselves. It releases its reset through a
two-flop synchroniser, raises RO_EN for 16 cycles, samples both counts two cycles after the
rings stop, looks the pair up in the code table and raises READY 22 cycles after the reset
release. The self-checking Icarus testbench (tb/agola_startup_tb.sv) runs it against its own
reference model, with the reset test that fails on any unknown output.

Yosys maps the logic onto the kit's standard cells with the typical Liberty (rtl/synth.tcl).
With today's table, which gives 0/0 to every count pair, the code flops fold away and 37 flops
remain; a table that uses every code bit gives 41. The sampled counts carry a keep attribute, and
the flow holds the counters and samples through floorplanning (flow/keep.tcl), so the counters
stay in the netlist whatever the table holds. The table is read at synthesis, so every bench
that simulates the gates synthesises them again in its own run folder, and agola/gates.py
writes the gate netlist as a SPICE subcircuit of the kit's cells. The kit's timing views start
at 1.08 V, so we check the ring counters, which run faster than CLK, on transistors. The
counters bench resets the logic, runs both monitor rings for 200 ns into the counters' part of
the netlist (55 cells and 16 flops, the reset synchroniser included) and compares the rising
edges at each counter's clock with the count its flops hold once the rings have stopped.

| Corner, 0.76 V | Edges N / P | Counts N / P | CPU s |
|---|---|---|---|
| tt | 11 / 11 | 11 / 11 | 56.6 |
| ss_cold | 7 / 8 | 7 / 8 | 56.4 |
| ff_hot | 15 / 15 | 15 / 15 | 55.9 |
| sf_cold | 10 / 12 | 10 / 12 | 53.6 |
| fs_hot | 11 / 10 | 11 / 10 | 52.4 |

The table is from the clean-clone CI run of 05:11 UTC on 2026-12-24 (commit 5190c44); the
CPU includes the synthesis.

The standby bench carries the whole netlist on VDDP beside the macro, with CLK, RSTL_N, RO_N
and RO_P as its inputs, so its leakage and clock load in power-down are in the standby current.
Its flops need no .ic: every node starts at 0 V and RSTL_N, low from the start and again from
power-down until VDDP is good after the wake, clears them.

The logic bench runs the testbench twice, against the generated table and against
tests/cases/code_table_fixed.txt, whose grid bins all differ, so a wrong skew or speed bin
cannot hide behind equal words; its figures are the sums over both. The counters bench also
runs the whole 16-cycle window (1 us) at ff_hot, 0.84 V, 0 C, the fastest rings, where the
counts reach 90 and 94 and bits 4 to 6 switch (row counters_whole_window).

The flow bench (`make flow`, flow/run.py) takes the logic through the kit's stock OpenROAD
flow to a routed block at 15% core utilisation and times it with OpenSTA at the kit's slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty together, with a 5% derate, CLK at 62.5 ns and each ring clock at
5 ns in a group of its own. It counts routing DRC, antenna nets, the kit's KLayout DRC on the
final GDS (without the whole-chip density rules) and Liberty slew, capacitance and fanout
limits as violations, and runs the testbench on the routed netlist with the kit's cell models
(zero delay). Since synthesis folds the table into the logic, the fixed table is checked on a
netlist that the flow's synthesis makes from it, not placed and routed. The flow's `make lvs` fails as installed and is not run.

## Power-down

PD turns off the VDDP header. The always-on power block clamps every wordline and the NBL line,
forces the boost switch on, and holds Q and READY at 0. On PD release the wake sequencer keeps
control and the start-up logic in reset until VDDP is good, then releases them into a new
calibration; the clamps, the boost override and the output isolation stay until READY rises.
An access in flight when PD rises is abandoned, and only its own word may be lost.

PD and RST_N end an access in a fixed order. The wordline clamp comes first and cuts each
wordline driver's pull-up, so every wordline is low within about a nanosecond. Four
long-channel stages later the control block is reset, which ends the boost and the write
step, and after that the start-up logic is reset and, for PD, the header turns off. The boost
and the codes therefore hold until the wordlines are low (3.55 ns of margin at fs_hot, 0.76 V,
from the pd_midaccess bench with the extracted core, CI run of 23:00 UTC on 2026-12-24).

The start-up logic runs from VDDP, so it is off in power-down and calibrates again at every
wake. CLK may keep running in power-down; the periphery it reaches is unpowered. VDDP carries
a 3 pF decoupling capacitor, and its header is 70 um wide.

In power-down VDDP decays to a floor of about 40 mV, which it reaches about 3.2 us after PD at
ff_hot, 0.84 V, 85 C. The VDDP-good detector's sense stage is cut off by PD, so it draws
nothing while VDDP passes its trip. Standby current is the mean supply current from the time
VDDP has settled (its slope below 10 mV/us over four CLK periods, found in each run) to PD's
fall; the bench also prints the worst 250 ns window of that span.

![Supply current and VDDP from PD to wake, ff_hot, 0.84 V, 85 C](standby_current.png)

The plot is made by `python3 benches/standby_plot.py RUN_FOLDER` (it needs matplotlib) from the
run of `signoff sim signoff/agola.toml standby --corner ff_hot` of 22:37 UTC on 2026-12-24
(schematic periphery, extracted core, synthesised start-up logic on VDDP): 0.7319 uA over the
decay, 0.6129 uA settled, worst window 0.6133 uA.

## Drawn core

Three leaf cells are drawn so far: the NBL generator, the boost and one column's write driver.
Each is one row of NMOS under one row of PMOS, with a gate's two devices one above the other and
the routing channel between the rows. Every NMOS terminal has a Metal2 stub up to its net's
Metal3 track and every PMOS terminal a Metal4 stub down to it, ground runs in Metal2 under the
NMOS row, and the cmim bank stands to the right. In both banks the 2x unit is split into two
unit capacitors either side of the 1x unit, with a dummy at each end whose plates are both
tied to VSS, so every live unit has the same neighbours. `layout/core.py` draws the cells from
the kit's PCells (`make layout`, into build/layout).

![Drawn core](core_layout.png)

The picture shows, from the top, the write driver, the boost and the NBL generator (drawn by
`layout/plot.py` with `klayout -zz -r layout/plot.py` from the GDS of `make layout`).

`signoff run signoff/core.toml` checks the three cells with the kit's DRC deck, matches them
against their schematics and simulates each on its own bench with its extraction. Each bench
loads its cell with the next stage: schematic bit cells, column mux and precharge, and for the
NBL generator the four drawn write drivers, also extracted.

| Row | Cell | Corner | Limit | Extracted | Schematic |
|---|---|---|---|---|---|
| nbl_depth: NBL below VSS after WE2, code 3, four written cells fighting | nblgen | sf_cold | at least 144 mV | 172.5 mV | 181.0 mV |
| boost_step: lowest VDDA above VDD over the write's wordline window, every wordline low, code 3, 256 cells, n-well and wire | boost | fs_hot | at least 108 mV | 112.8 mV | 122.7 mV |
| write_step1: WE1 to the low bitline at 10% of VDD, both data values, on the loaded NBL line at code 0 | writedriver, nblgen | ss_cold | at most 2 ns | 1.917 ns | 1.261 ns |

In a write of the macro that flips its cells, VDDA falls below boost_step's limit at fs_hot,
code 3, while the wordline is up.

The limits come from the architecture's budgets: the code-3 depth of 180 mV and step of 135 mV,
each within 20%, and half of the 3.8 ns from wordline rise to WE2 at ss_cold for step 1. The
extracted figures are from a `signoff run` of the core on 2026-12-24 with the 9.6 um clamp and
the loaded write bench, and the schematic ones from `signoff sim signoff/core.toml BENCH
--corner CORNER --schematic` on 2026-12-23, before the benches took the control's phases and
the whole NBL line (the schematic step 1 is from the old one-driver bench). The NBL and write
benches build the same line: the NBL generator, the four drawn write drivers with their
columns, and WE1, WL and WE2 at the control's phases. Step 1 runs with the generator at code
0, where its clamp, 9.6 um in eight fingers, sinks up to 135 uA from the four drivers at
ss_cold and lets the line rise 39 mV. The extraction adds 52 fF of wiring in the write driver, 82 fF in
the NBL generator and 181 fF in the boost (signoff's pex figures). It costs the write driver
0.39 ns of its step 1 and the NBL line about 19 mV of depth.

The cells are sized for the chosen bit cell (0.6 um pull-downs, 0.3 um pass gates), which
loads all three harder than the first cut did. VDDA carries about 570 fF at fs_hot, so the
boost units are 5.4 um (45 fF, 134 fF at code 3) and the plate drivers 4.5 and 9 um, which
lift the plates within 0.7 ns. The NBL units are 4.2 um (27 fF, 81 fF at code 3). In the
write driver the pass devices to NBL are 2.4 um, four times the mux NMOS, the NOR pull-ups
2 um and the WE1 inverter 0.9/1.8 um, so step 1 is set by the mux and the bitline. The
column half-select hold stays far above its 60 mV row with the resized generator and drivers:
292.0 mV at sf_cold (code 3, bitline down to -151 mV), mean - 3 sigma over 20 samples at 85 C,
from `signoff sim signoff/agola.toml hsnm --corner sf_cold --samples 20` started at 08:35 UTC
on 2026-12-23 with the generator and write drivers extracted.

## Results

Each figure names its source: the margin model, the schematic, or the extracted layout of the
drawn core (the NBL generator, the boost and the write drivers) with the rest of the macro on
its schematic. All come from the clean-clone CI run started at 23:00 UTC on 2026-12-24
(commit cd2c0be), with the table's codes 0/0 at every corner, unless the row says otherwise.

| Figure | Limit | Value | Corner | Source |
|---|---|---|---|---|
| Pattern fails, checkerboard and inverse on 16 words | 0 bits | 0 at every corner | 0.76 V | extracted core |
| Pattern fails at 0.7 V (stretch) | 0 bits | 0 at every corner | 0.7 V | extracted core |
| Read access, wordline rise to sense output | at most 12 ns | 5.143 ns | ss_cold, 0.76 V | extracted core |
| Row half-select read SNM, mean - 3 sigma, 100 samples | at least 60 mV | 107.5 mV (boost code 0) | fs_hot, 0.76 V | extracted boost, schematic cell |
| Column half-select hold SNM, mean - 3 sigma, 60 samples | at least 60 mV | 255.7 mV (fs_hot, the worst) | every corner, 85 C, 0.76 V | extracted generator and drivers, schematic cell |
| Reset to ready | at most 2 us | 1.374 us | every corner | schematic rings, RTL |
| Standby current, power-down, data kept | at most 2 uA | 0.613 uA once VDDP has settled (worst 250 ns window 0.613 uA) | ff_hot, 0.84 V, 85 C | extracted core, synthesised logic |
| Energy per access, averaged over the pattern | at most 2 pJ | 0.708 pJ without the start-up logic, which the pattern run does not simulate; its flops on VDDP stay clocked after READY and add their energy to every cycle | tt, 0.8 V, 27 C | extracted core |
| Write margin at 0.76 V with codes 0/0, model against transistors | at most 20 mV apart | 152.6 against 154.6 mV | tt | model; schematic cell |
| Vmin gain of the calibrated codes (stretch) | at least 100 mV | 0 (codes 0/0); not measured at ff_hot | every corner | model |
| Static write margin under the calibrated codes, mean - 3 sigma, 30 samples | at least 0 mV | 42.5 mV | sf_cold, 0.76 V | extracted generator, boost and driver, schematic cell |
| Model's mean write margin above the sampled mean, 30 samples | within 20 mV | 7.7 mV | sf_cold, 0.76 V | model; schematic cell |
| Ring edges missed by the synthesised counters | 0 | 0 (0.76 V, every corner; 1 us at ff_hot, 0.84 V, 0 C) | every corner | schematic rings, synthesised cells |
| Routed start-up logic: violations, setup and hold slack | 0, at least 0 ns | 0, 3.324 ns, 0.124 ns | the kit's slow and fast Liberty, 5% derate | OpenROAD |
| PD and RST_N mid-access, cells disturbed; VDDP droop | 0; at most 20 mV | 0; 16.4 mV (boost code 3) | fs_hot, 0.76 V | extracted core |
| Cross-calibration pattern (doc/cross_calibration.md) | 0 bits | 0 for sf and ss woken at 0.84 V, 85 C and fs woken at 0 C, with the earlier table's codes | 0.76 V | extracted core, `make cross-calibration` on 2026-12-24 |
