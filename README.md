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

The figures below come from the clean-clone run of `.ci/run` started at 23:52 UTC on
2026-12-23 (commit 1dd1b4c, empty HOME, eight cores), read from its bench logs
(build/signoff/agola/spec) and its verdicts. The pattern and mid-access rows simulate the drawn
core (nblgen, boost, writedriver) from its extraction and every other block from its schematic
with estimated wire loads; of the sampled rows, rsnm's boost and the NBL generator and write
drivers of hsnm, wm and nbl_write are extracted, the rest schematic. `signoff/pending` lists
every row and part that is still open.

| Row | Limit | Figure | Where |
|---|---|---|---|
| pattern (fails) | 0 bits | 0 at tt, ss_cold, ff_hot, sf_cold and fs_hot | 0.76 V, extracted core |
| pattern_tt (fails) | 0 bits | 0 | tt, 0.76 V, extracted core |
| read_access | at most 12 ns | 5.059 ns (tt 3.853, ff_hot 3.167, sf_cold 3.705, fs_hot 4.022) | ss_cold, 0.76 V, extracted core |
| row_hs_rsnm | at least 60 mV | 153.8 mV (mean 180.05, sigma 8.74, 100 samples) | fs_hot, 0.76 V, extracted boost, schematic cell |
| col_hs_hsnm | at least 60 mV | 255.7 mV at fs_hot, the worst of the five corners (60 samples each) | 85 C, 0.76 V, extracted NBL generator and write drivers, schematic cell |
| reset_to_ready | at most 2 us | 1.374 us at every corner (1.3737 to 1.3739), codes equal to the table's | all five, schematic |
| standby | at most 2 uA | 1.265 uA, 0 cells lost, 0 read fails, CLK running through power-down | ff_hot, 0.84 V, extracted core |
| energy | at most 2 pJ | 0.814 pJ (access 3.431 ns) | tt, 0.8 V, extracted core |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknowns | RTL |
| pattern_0v70 (stretch) | 0 bits | 0 at every corner; access tt 4.640, ss_cold 6.603, ff_hot 3.597, sf_cold 4.535, fs_hot 4.840 ns | 0.7 V, extracted core |
| pd_midaccess (project) | 0 cells | 0, every wordline low 3.469 ns or more before the boost drops | fs_hot, 0.76 V, extracted core |
| vddp_droop (project) | at most 20 mV | 16.0 mV | fs_hot, 0.76 V, extracted core |
| cell_wm (project) | at least 0 mV | 144.4 mV (mean 207.8, sigma 21.1, 30 samples) | sf_cold, 0.76 V, extracted NBL generator and write driver, schematic cell |
| nbl_write (project) | 0 cells | 0 over 25 samples; 0 at code 0 as well (pending, nbl_worth) | sf_cold, 0.76 V, extracted NBL generator and write driver, schematic cell |
| read_mc (project) | 0 reads | 0 over 60 samples | ss_cold, 0.76 V, schematic cell and sense amplifier |
| model_wm, vmin_gain, flow_* | | not built | pending |

The code emulation gave these codes (NBL, boost) at 0.76 V: tt 1/3, ss_cold 2/0, ff_hot 0/2,
sf_cold 3/0, fs_hot 0/3; at tt, 0.8 V 1/1; at 0.7 V tt 2/3, ss_cold 2/0, ff_hot 1/3, sf_cold 3/0,
fs_hot 0/3.

The drawn core has its own configuration, signoff/core.toml (datasheet, Drawn core): DRC 0
errors, LVS matched and extracted for all three cells, NBL depth 161.6 mV (at least 144) at
sf_cold, boost step 119.6 mV (at least 108) at fs_hot and write step 1 in 1.646 ns (at most 2)
at ss_cold, all extracted; SIGNOFF PASS core in the same CI run. agola reads SIGNOFF OPEN: everything
that fails is on the pending list.

### Run cost

A pattern run is eight segments of eight accesses, each started from the cell states that the
accesses before it leave and run side by side; a read segment that follows a read runs that
read first so that every toggling read is timed. Every ngspice run made through the bench
library takes one of a core's lock-file slots, short runs first (the code emulation's ring runs
and the ready bench's deck take none; the load still reached 10 to 12 on eight cores). The bench prints its CPU minutes and how many
segments needed a second integration setting. In the CI run above:

| Pattern run | CPU minutes printed (finished decks) | With the stopped tries | Segments rerun |
|---|---|---|---|
| tt, 0.76 V | 27.3 | 27.3 | 0 of 8 |
| ss_cold, 0.76 V | 22.8 | 22.8 | 0 |
| ff_hot, 0.76 V | 22.9 | 23.0 | 0 |
| sf_cold, 0.76 V | 24.6 | 24.7 | 0 |
| fs_hot, 0.76 V | 27.8 | 27.8 | 0 |
| tt, 0.8 V | 23.3 | 23.4 | 0 |
| tt, 0.7 V | 29.5 | 29.6 | 0 |
| ss_cold, 0.7 V | 25.2 | 25.4 | 0 |
| ff_hot, 0.7 V | 26.2 | 26.3 | 0 |
| sf_cold, 0.7 V | 25.8 | 25.9 | 0 |
| fs_hot, 0.7 V | 25.7 | 25.8 | 0 |

Every one of the 88 segments finished on the first integration setting. A tt, 0.76 V segment
takes 9,947 to 11,023 Newton iterations (82,236 for the run) at about 20 ms an iteration with
the machine full, so the 20 CPU-minute target of a pattern run is missed (pending,
pattern_cpu). The cost of an iteration depends on the machine: the run of 17:07 UTC the same
day took 71,486 iterations at about 40 ms. The breakpoints that let every segment finish (the
design notes) cost 15% more iterations than that run's first setting. The standby run
(ff_hot, 0.84 V) still stopped on its first setting at 7.224 us and finished on the second:
8.7 CPU minutes, against 6.1 for the stopped try (pending, first_setting).

CI's wall time was 3,187 s on eight cores, and its CPU line read 390.2 minutes, of which the
ngspice runs logged 348 (the pattern runs 282, standby 15, hsnm 25, rsnm 10, the rest 16).
The whole of CI is over its 240 CPU-minute budget (pending, ci_time); on a machine of two
cores it would take about 195 minutes, over the 120-minute limit.

## Set-up and tests

On a fresh machine with the kit under `$PDK_ROOT` (ihp-sg13g2) and the EDA tools installed:

    make        # netlists every schematic, compiles the RTL, runs the pattern at tt
    make test   # unit tests, then signoff run on every configuration in signoff/

The crossing runs are outside CI: `make crossings` runs the column slice, the half-select
hold, the read SNM, the ready, control and standby benches at six corners beyond the
specification's five and writes doc/crossings.md. Its run of 2026-12-23 met all seven rows on
the schematic (worst read SNM mean - 3 sigma 132.4 mV at ss_cold_bcs, worst standby 0.99 uA at
ff_hot_low).

`make flow` (the `flow` bench runs the same script) takes the start-up logic through the stock
OpenROAD flow for ihp-sg13g2 into build/flow, times the routed layout at the kit's slow and fast
corners with a 5% derate and runs the logic testbench on the routed netlist. OpenROAD's `make lvs`
is not run, because it fails as installed.

The project needs `signoff`, the sign-off command installed on the machine, which judges every
row of the AGOLA specification. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN
means that everything failing is on the list in `signoff/pending`, which CI prints.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file; `make netlists` writes build/xschem/ |
| layout/ | the drawn core cells and their picture; `make layout` writes build/layout/ |
| spice/ | the array, column group and macro levels, hand-written SPICE |
| rtl/ | the start-up logic, its code table and its Yosys synthesis script |
| tb/ | the Icarus testbench of the start-up logic |
| agola/ | measurement code used by the benches (code emulation, SNM, pattern, gate netlist to SPICE) |
| benches/ | one bench a file, listed in signoff/agola.toml and signoff/core.toml |
| crossings/ | the configuration of the crossing runs outside CI (`make crossings`) |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, bit cell notes, design review, design failures and the recorded crossings |
