# AGOLA

AGOLA is a 64-word by 4-bit 6T SRAM macro on IHP SG13G2 for a wearable biosignal chip. It runs
from one 0.76 to 0.84 V rail, keeps its data through power-down, and writes and reads its test
pattern at 0.76 V at every corner. At each wake-up two ring oscillators, one NMOS-weighted and
one PMOS-weighted, are counted against the clock; the start-up logic turns the counts into a
negative-bitline write-assist depth for slow-NMOS dies and an array-VDD boost depth for
fast-NMOS dies. Everything is sg13_lv MOS and cap_cmim from the kit.

```
 CLK RST_N A[5:0] D[3:0] RD WR                          PD
   |                                                     |
 +-v------------------+    +-----------------+     +-----v---------------------+
 | control            |<---| start-up logic  |<----| power: VDDP header, wake  |
 | input latches,     |    | (SystemVerilog) |     | sequencer, WL/NBL clamps, |
 | self-timed phases  |    +--+-----------+--+     | boost override, Q/READY   |
 +--+----+----+----+--+       | NBL_CODE  | BST_CODE      isolation            |
    |    |    |    |          |           |        +---------------------------+
    |    |    |    |          |     +-----v--------------+    +-----------------+
 +--v--+ |    |    +----------+---->| boost: VDD -> VDDA |    | monitor: N- and |
 |pre- | |    |               |     | switch, cmim bank  |    | P-weighted rings|
 |dec, | |    |               |     +---------+----------+    +-----------------+
 |WL   | |    |               |               | VDDA
 |drv  +-+----+-----------> +-v---------------v---------+
 +-----+ WL[15:0]           | 16 x 16 bit cells, 4:1    |
                            | column interleave         |
                            +-------------+-------------+
                                          | 16 bitline pairs, precharge
                            +-------------v-------------+
                            | 4:1 read mux (PMOS)       |--> 4 StrongARM sense amps --> Q[3:0]
                            | 4:1 write mux (TG)        |<-- 4 two-step write drivers
                            +---------------------------+        ^
                                              NBL generator (cmim bank, NBL_CODE)
```

## Results

The figures below come from the clean-clone run of `.ci/run` started at 16:24 UTC on
2026-12-24 (commit c8bdef4, empty HOME, eight cores), read from its bench logs
(build/signoff/agola/spec) and its verdicts, except pd_midaccess and vddp_droop. Their bench
measured the boost's fall, which code 0 never gives, and stopped in that run; it now runs boost
code 3 whatever the table gives, and its figures come from `signoff sim signoff/agola.toml
pd_midaccess --corner fs_hot` on the mended bench at 17:35 UTC. The pattern and mid-access rows simulate
the drawn core (nblgen, boost, writedriver) from its extraction and every other block from its
schematic with estimated wire loads; of the sampled rows, rsnm's boost and the NBL generator,
boost and write drivers of hsnm, wm and nbl_write are extracted, the rest schematic. The block
benches take their edges from the control's own phases (datasheet, Assist codes). The margin
model's figures come from the model bench, which fits the model to block runs at the same
corner (extracted generator and boost, schematic cell and control). `signoff/pending` lists
every row and part that is still open.

| Row | Limit | Figure | Where |
|---|---|---|---|
| pattern (fails) | 0 bits | 0 at tt, ss_cold, ff_hot, sf_cold and fs_hot | 0.76 V, extracted core |
| pattern_tt (fails) | 0 bits | 0 | tt, 0.76 V, extracted core |
| read_access | at most 12 ns | 5.056 ns (tt 3.834, ff_hot 3.187, sf_cold 3.705, fs_hot 4.065) | ss_cold, 0.76 V, extracted core |
| row_hs_rsnm | at least 60 mV | 107.5 mV (mean 133.7, sigma 8.72, 100 samples), boost code 0 | fs_hot, 0.76 V, extracted boost, schematic cell |
| col_hs_hsnm | at least 60 mV | 255.7 mV at fs_hot, the worst of the five corners (60 samples each), NBL code 0 | 85 C, 0.76 V, extracted NBL generator and write drivers, schematic cell |
| reset_to_ready | at most 2 us | 1.374 us at every corner (1.3737 to 1.3739), with the generated table's codes | all five, schematic |
| standby | at most 2 uA | 0.612 uA with the synthesised start-up logic on VDDP, 0 cells lost, 0 read fails, CLK running through power-down | ff_hot, 0.84 V, extracted core |
| energy | at most 2 pJ | 0.667 pJ (access 3.436 ns) | tt, 0.8 V, extracted core |
| model_wm | at most 20 mV | 2.0 mV (model 152.6, transistors 154.6 mV, codes 0/0) | tt, model against schematic cell |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknowns, against the generated and the fixed table | RTL |
| flow_violations | 0 | 0 (routing DRC, antennas, the kit's KLayout DRC, Liberty limits) | routed, 164 cells |
| flow_setup_slack, flow_hold_slack | at least 0 ns | setup 3.324 ns, hold 0.124 ns | the kit's slow and fast Liberty, 5% derate |
| pattern_0v70 (stretch) | 0 bits | 0 at ff_hot, sf_cold and fs_hot (access 3.598, 4.524, 4.847 ns); not measured at tt and ss_cold, where the runs stopped (pending, pattern_0v70_stops) | 0.7 V, extracted core |
| vmin_gain (stretch) | at least 100 mV | 0 at tt, ss_cold, sf_cold and fs_hot (codes 0/0); not measured at ff_hot, where both Vmins lie at the cell runs' 450 mV floor (pending, vmin_gain_stretch) | model |
| pd_midaccess (project) | 0 cells | 0, every wordline low 3.472 ns or more before the boost drops, boost code 3 (signoff sim after the CI run, 272.6 CPU s) | fs_hot, 0.76 V, extracted core |
| vddp_droop (project) | at most 20 mV | 16.0 mV (same run) | fs_hot, 0.76 V, extracted core |
| cell_wm (project) | at least 0 mV | 42.5 mV (mean 84.5, sigma 14.0, 30 samples), codes 0/0 | sf_cold, 0.76 V, extracted NBL generator, boost and write driver, schematic cell |
| model_wm_sampled (project) | within 20 mV | 7.7 mV (model's mean write margin above the sampled mean, 30 samples) | sf_cold, 0.76 V, model against schematic cell |
| nbl_write (project) | 0 cells | 0 over 25 samples; the calibrated NBL code is 0 (pending, nbl_worth) | sf_cold, 0.76 V, extracted NBL generator, boost and write driver, schematic cell |
| read_mc (project) | 0 reads | 0 over 60 samples | ss_cold, 0.76 V, schematic cell and sense amplifier |
| counters (project) | 0 edges | 0 missed at every corner (7 to 15 edges a ring in 200 ns) | 0.76 V, synthesised counters and monitor rings on transistors |
| counters_whole_window (project) | 0 edges | 0 missed (90 and 94 edges in 1 us) | ff_hot, 0.84 V, 0 C, same |
| flow_gates, flow_gate_reset (project) | 0, 0 | 0 failures, 0 unknowns | routed netlist with the generated table, synthesised netlist with the fixed table, zero delay |
| model_current (project) | at most 15 mV | 5.1 mV at tt (27 C, between the committed 0 and 85 C files); 0 at the other corners | model |
| model_rings_current (project) | at most 1 count | 0 at every corner | code emulation against model/data/rings.csv |
| model_code_slack (project) | at least 0 mV | 38.8 mV at sf_cold, the least of the five | model |

The margin model, refitted from assist levels taken with the control's own phases, finds that no
die needs assist between 0.76 and 0.84 V, so the generated table gives NBL code 0 and boost code 0
to every count pair; the datasheet (Assist codes) gives, for each corner, the supply below which
each assist starts to be needed (669 mV for the NBL of the sf die at 0 C, the highest). Of the
planted faults, window_short, skew_swapped, skew_stuck and speed_strict (logic bench) and
nbl_unit_1x (model_current) are aimed at this configuration; with boost code 0 everywhere the two
boost faults are aimed at the drawn core's boost_step row.

The drawn core has its own configuration, signoff/core.toml (datasheet, Drawn core): DRC 0
errors, LVS matched and extracted for all three cells, NBL depth, boost step and write step 1
all met on the extraction (NBL depth 171.1 mV, boost step 112.8 mV with the control's phases
and the array's n-well, write step 1 at most 1.646 ns), and the three core faults caught;
SIGNOFF PASS core in the same CI run. agola read SIGNOFF FAIL there, on the two mid-access rows
alone, which the mended bench meets (above); all five of its faults were caught.

### Run cost

A pattern run is eight segments of eight accesses, each started from the cell states that the
accesses before it leave and run side by side; a read segment that follows a read runs that
read first so that every toggling read is timed. Every ngspice run made through the bench
library takes one of a core's lock-file slots, short runs first. The bench prints its CPU
minutes and how many segments needed a second integration setting. In the CI run above:

| Pattern run | CPU minutes printed | Segments rerun |
|---|---|---|
| tt, 0.76 V | 30.4 | 0 of 8 |
| ss_cold, 0.76 V | 28.4 | 0 |
| ff_hot, 0.76 V | 30.4 | 0 |
| sf_cold, 0.76 V | 28.7 | 0 |
| fs_hot, 0.76 V | 34.7 | 1 |
| tt, 0.8 V | 35.5 | 0 |
| tt, 0.7 V | not printed | stopped, 7 given up |
| ss_cold, 0.7 V | not printed | stopped, 4 given up |
| ff_hot, 0.7 V | 35.7 | 0 |
| sf_cold, 0.7 V | 32.9 | 0 |
| fs_hot, 0.7 V | 35.0 | 0 |

The 20 CPU-minute target of a pattern run is still missed (pending, pattern_cpu). The standby
run, with the synthesised logic on VDDP, finished on its first setting (869.7 s of analysis).
Of the other benches: the margin model takes about 5.4 CPU minutes a run (10 runs of
`make code-table` in 54.0 CPU minutes, 16:01 UTC on 2026-12-24), against 3.2 before, since it
now runs the control at each of its five supplies and the assist levels at the other end of the
temperature range; the counters bench 59 to 72 CPU s a corner at 0.76 V and 338 s over the whole
window at ff_hot (new row); the flow 203 CPU s; a core phases run about 13 CPU s. The two boost
faults now run the drawn core's boost row (69 s for the three faults of signoff/core.toml)
instead of 100 rsnm samples each.

The clean-clone run of 16:24 UTC ended at its test command, on the two mid-access rows above,
after 5,519 s of wall time on eight cores, so it printed no CPU line. Its pattern runs printed
291.7 CPU minutes for the nine that finished, about 20 fewer than in the run of 05:11 UTC, and
the other benches move as above, so the whole of CI stays near the 514.5 CPU minutes of that
run, over its 240 CPU-minute budget (pending, ci_time); on a machine of two cores it would take
over 240 minutes, beyond the 120-minute limit.

## Set-up and tests

On a fresh machine with the kit under `$PDK_ROOT` (ihp-sg13g2) and the EDA tools installed:

    make        # netlists every schematic, compiles the RTL, runs the pattern at tt
    make test   # unit tests, then signoff run on every configuration in signoff/

The crossing runs are outside CI: `make crossings` runs the column slice, the half-select
hold, the read SNM, the ready, control and standby benches at six corners beyond the
specification's five and writes doc/crossings.md. Its run of 2026-12-23 met all seven rows on
the schematic (worst read SNM mean - 3 sigma 132.4 mV at ss_cold_bcs, worst standby 0.99 uA at
ff_hot_low).

`make code-table` regenerates the margin model's corner files and the code table: it runs the
phases bench (the control through a write) at the five corners, four supplies and three
temperatures, the rings bench at the five corners, three supplies and three temperatures and
the model bench at the five corners at 0 and 85 C, gathers them into model/data and generates
rtl/code_table.txt by the rule in the datasheet. `python3 -m model.plot` draws the
datasheet's model plots from model/data (it needs matplotlib, which CI does not install).
`make cross-calibration` runs the pattern on dies that calibrate at one end of the ranges and
work at the other (doc/cross_calibration.md).

`make flow` (the `flow` bench runs the same script) takes the start-up logic through the stock
OpenROAD flow for ihp-sg13g2 into build/flow, times the routed layout at the kit's slow and fast
corners with a 5% derate and runs the logic testbench on the routed netlist. OpenROAD's `make lvs`
is not run, because it fails as installed. The kit's timing views start at 1.08 V, so the ring
counters, which run faster than CLK, are also simulated at transistor level from the synthesised
netlist against the real rings at 0.76 V (the `counters` bench), and the synthesised logic sits
in the standby deck on VDDP.

The project needs `signoff`, the sign-off command installed on the machine, which judges every
row of the AGOLA specification. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN
means that everything failing is on the list in `signoff/pending`, which CI prints.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file; `make netlists` writes build/xschem/ |
| layout/ | the drawn core cells and their picture; `make layout` writes build/layout/ |
| spice/ | the array, column group and macro levels, hand-written SPICE |
| rtl/ | the start-up logic, its code table (generated by model/table.py) and its Yosys synthesis script |
| model/ | the margin model, the code-table generator, the datasheet's model plots and the committed corner files |
| flow/ | the OpenROAD flow script of the start-up logic and its constraints |
| tb/ | the Icarus testbench of the start-up logic |
| agola/ | measurement code used by the benches (code emulation, SNM, pattern, gate netlist to SPICE) |
| benches/ | one bench a file, listed in signoff/agola.toml and signoff/core.toml |
| crossings/ | the configuration of the crossing runs outside CI (`make crossings`) |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, bit cell notes, design review, design failures and the recorded crossings |
