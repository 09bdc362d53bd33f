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

The figures below come from the clean-clone run of `.ci/run` started at 12:37 UTC on
2026-12-25 (commit 968a328, empty HOME, eight cores), read from its bench logs
(build/signoff/agola/spec) and its verdicts: every row passed, and both sign-off runs ended
SIGNOFF PASS. Its circuit and benches are those of the run of 23:00 UTC on 2026-12-24 (commit
cd2c0be), and its row figures equal that run's but for model_current, which that run missed
at ff_hot (19.1 mV against 15 mV): part of the committed model files had been generated while
the NBL clamp was still 4.8 um, and a wider clamp leaks more from the NBL line at ff_hot, 85 C.
The model files were generated again on the final circuit (`make code-table`'s model runs and
collect, 00:16 UTC on 2026-12-25; the table is unchanged at 0/0). The
pattern and mid-access rows simulate the drawn core (nblgen, boost, writedriver) from its
extraction and every other block from its schematic with estimated wire loads; of the sampled
rows, rsnm's boost and the NBL generator, boost and write drivers of hsnm, wm and nbl_write are
extracted, the rest schematic. The block benches take their edges from the control's own
phases (datasheet, Assist codes). `signoff/pending` lists every row and part that is still
open.

| Row | Limit | Figure | Where |
|---|---|---|---|
| pattern (fails) | 0 bits | 0 at tt, ss_cold, ff_hot, sf_cold and fs_hot | 0.76 V, extracted core |
| pattern_tt (fails) | 0 bits | 0 | tt, 0.76 V, extracted core |
| read_access | at most 12 ns | 5.143 ns (tt 3.899, ff_hot 3.224, sf_cold 3.760, fs_hot 4.133) | ss_cold, 0.76 V, extracted core |
| row_hs_rsnm | at least 60 mV | 107.5 mV (mean - 3 sigma of 100 samples), boost code 0 | fs_hot, 0.76 V, extracted boost, schematic cell |
| col_hs_hsnm | at least 60 mV | 255.7 mV at fs_hot, the worst of the five corners (60 samples each), NBL code 0 | 85 C, 0.76 V, extracted NBL generator and write drivers, schematic cell |
| reset_to_ready | at most 2 us | 1.374 us at every corner (1.3737 to 1.3739) | all five, schematic |
| standby | at most 2 uA | 0.6129 uA averaged once VDDP has settled (3.216 us after PD), worst 250 ns window 0.6133 uA, 0 cells lost, 0 read fails, CLK running | ff_hot, 0.84 V, extracted core, synthesised logic |
| energy | at most 2 pJ | 0.708 pJ without the start-up logic, which the pattern run does not simulate; its flops on VDDP stay clocked after READY and add their energy to every cycle (access 3.482 ns) | tt, 0.8 V, extracted core |
| model_wm | at most 20 mV | 2.0 mV | tt, model against schematic cell |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknowns, against the generated and the fixed table | RTL |
| flow_violations | 0 | 0 (routing DRC, antennas, the kit's KLayout DRC, Liberty limits) | routed, 164 cells |
| flow_setup_slack, flow_hold_slack | at least 0 ns | setup 3.324 ns, hold 0.124 ns | the kit's slow and fast Liberty, 5% derate |
| pattern_0v70 (stretch) | 0 bits | 0 at all five corners (access 4.694 tt, 6.781 ss_cold, 3.636 ff_hot, 4.608 sf_cold, 4.920 ns fs_hot) | 0.7 V, extracted core |
| vmin_gain (stretch) | at least 100 mV | 0 at tt, ss_cold, sf_cold and fs_hot (codes 0/0); not measured at ff_hot, where both Vmins lie at the cell runs' 450 mV floor (pending, vmin_gain_stretch) | model |
| pd_midaccess (project) | 0 cells | 0; every wordline low 3.550 ns or more before the boost drops, boost code 3 | fs_hot, 0.76 V, extracted core |
| vddp_droop (project) | at most 20 mV | 16.4 mV | fs_hot, 0.76 V, extracted core |
| cell_wm (project) | at least 0 mV | 42.5 mV (30 samples), codes 0/0 | sf_cold, 0.76 V, extracted NBL generator, boost and write driver, schematic cell |
| model_wm_sampled (project) | within 20 mV | 7.7 mV (model's mean write margin above the sampled mean, 30 samples) | sf_cold, 0.76 V, model against schematic cell |
| nbl_write (project) | 0 cells | 0 over 25 samples; the calibrated NBL code is 0 (pending, nbl_worth) | sf_cold, 0.76 V, extracted NBL generator, boost and write driver, schematic cell |
| read_mc (project) | 0 reads | 0 over 60 samples | ss_cold, 0.76 V, schematic cell and sense amplifier |
| counters (project) | 0 edges | 0 missed at every corner | 0.76 V, synthesised counters and monitor rings on transistors |
| counters_whole_window (project) | 0 edges | 0 missed | ff_hot, 0.84 V, 0 C, same |
| flow_gates, flow_gate_reset (project) | 0, 0 | 0 failures, 0 unknowns | routed netlist with the generated table, synthesised netlist with the fixed table, zero delay |
| model_current (project) | at most 15 mV | 7.2 mV at tt (27 C, between the 0 and 85 C files) and 0 at the other corners, with the model files generated on the final circuit | model |
| model_rings_current (project) | at most 1 count | 0 at every corner | code emulation against model/data/rings.csv |
| model_code_slack (project) | at least 0 mV | 38.8 mV at sf_cold, the least of the five | model |

The margin model finds that no die needs assist between 0.76 and 0.84 V, so the generated table
gives NBL code 0 and boost code 0 to every count pair; the datasheet (Assist codes) gives, for
each corner, the supply below which each assist starts to be needed. Of the planted faults,
window_short, skew_swapped, skew_stuck and speed_strict (logic bench) and nbl_unit_1x
(model_current) are aimed at this configuration; with boost code 0 everywhere the two boost
faults are aimed at the drawn core's boost_step row. In the CI run above all five were caught
(nbl_unit_1x by model_current, 41.8 to 45.2 mV at the five corners against 15 mV). The drawn
core read SIGNOFF PASS core there (DRC, LVS and extraction of all three cells, nbl_depth,
boost_step and write_step1 met, its three faults caught), and agola read SIGNOFF PASS agola.

### Run cost

A pattern run is a reset run and four segments of sixteen accesses (the writes, the reads, the
inverse writes, the inverse reads), run side by side. The first segment starts from reset, so
the hold-over of an access latched at the READY edge stays covered. The reset run goes from
reset to a quarter period into the idle READY cycle and writes its last point as a binary raw
file; the other three segments start there (agola/snapshot.py), each with the cell states that
the accesses before it leave, so no segment repeats the reset cycles. The first integration
setting puts a breakpoint every nanosecond through each access until 6 ns after WE1 falls at
the bench's corner, supply and temperature (control phase table), and at least 36 ns below the
rail. Every ngspice run made through the bench library takes one of a core's lock-file slots,
short runs first. The bench prints its CPU minutes and how many runs needed a second setting.
In the CI run above:

| Pattern run | CPU minutes printed | Runs on a second setting |
|---|---|---|
| tt, 0.76 V | 28.4 | 0 of 5 |
| ss_cold, 0.76 V | 28.5 | 0 |
| ff_hot, 0.76 V | 26.9 | 1 |
| sf_cold, 0.76 V | 27.7 | 0 |
| fs_hot, 0.76 V | 29.5 | 1 |
| tt, 0.8 V | 22.4 | 0 |
| tt, 0.7 V | 25.0 | 0 |
| ss_cold, 0.7 V | 29.2 | 0 |
| ff_hot, 0.7 V | 25.4 | 0 |
| sf_cold, 0.7 V | 26.7 | 0 |
| fs_hot, 0.7 V | 26.5 | 0 |

Every run finished with 0 fails. The eleven runs printed 296.2 CPU minutes, against 324.4 for
the same decks in the run of 23:00 UTC on 2026-12-24, whose last 25 minutes shared the machine
with model runs (there 24.9 to 28.2 minutes at 0.76 V, 28.0 at tt, 0.8 V and 30.1 to 34.4 at
0.7 V). At ff_hot and fs_hot, 0.76 V one segment each stopped inside its breakpoint window and
finished on the second setting (pending, first_setting), as in that run. The standby run
finished on its first setting in 757.1 CPU s, and the mid-access run took 228.5 CPU s.

The CPU that ngspice itself accounted in each bench's logs of the run of 23:00 UTC on
2026-12-24 (the code emulation's
ring runs, the counters bench, the flow, netlisting, extraction and Python are outside these
figures):

| Bench | Runs | ngspice CPU minutes |
|---|---|---|
| pattern | 11 (each a reset run and four segments, and the two reruns) | 329.4 |
| hsnm | 300 samples | 27.4 |
| standby | 1 | 16.1 |
| rsnm | 100 samples | 10.5 |
| ready | 5 | 5.9 |
| nbl_write | 25 samples | 5.1 |
| pd_midaccess | 1 | 4.7 |
| model | 5 | 4.6 |
| wm | 30 samples | 3.6 |
| read_mc | 60 samples | 1.3 |
| fault nbl_unit_1x (model at five corners) | 5 | 4.5 |

Each sampled SNM and write sample also runs the code emulation's ring deck, about 7 CPU s
(455 decks, about 53 CPU minutes in all).

The whole run of 12:37 UTC on 2026-12-25 took 4,795 s of wall time and printed 465.5 CPU
minutes (the run of 23:00 UTC on 2026-12-24: 5,874 s and 532.6, its end shared with model
runs). CI does not fit its 240 CPU-minute budget, nor the 360 CPU-minute target. The thirteen
whole-macro runs (the eleven pattern runs, standby and mid-access) printed about 313 CPU minutes
and the rest of CI took about 153, so 360 would need each whole-macro run near 16 CPU minutes,
and the specification's 240 under 7, against 22 to 30 for a pattern run now (pending, ci_time
and pattern_cpu). On a machine of two cores CI would take nearly four hours, beyond its
120-minute limit.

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
