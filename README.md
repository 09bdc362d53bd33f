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

The figures below come from the clean-clone run of `.ci/run` started at 17:07 UTC on
2026-12-23 (commit 5896756, empty HOME, eight cores), read from its bench logs
(build/signoff/agola/spec) and its verdicts. The pattern and mid-access rows simulate the drawn
core (nblgen, boost, writedriver) from its extraction and every other block from its schematic
with estimated wire loads; of the sampled rows, rsnm's boost and the NBL generator and write
drivers of hsnm, wm and nbl_write are extracted, the rest schematic. Two changes came after
that run: CI's CPU line (Run cost), and below the 0.76 V rail a stopped segment now gives up
the run's other segments (commit e036199), which was run at tt, 0.7 V only (`signoff sim signoff/agola.toml pattern
--corner tt --at vdd=0.7`, 18:47 UTC: one segment stopped, seven given up, 2.5 minutes).
`signoff/pending` lists every row and part that is still open.

| Row | Limit | Figure | Where |
|---|---|---|---|
| pattern (fails) | 0 bits | 0 at tt, ss_cold, ff_hot, sf_cold and fs_hot | 0.76 V, extracted core |
| pattern_tt (fails) | 0 bits | 0 | tt, 0.76 V, extracted core |
| read_access | at most 12 ns | 4.986 ns (tt 3.851, ff_hot 3.188, sf_cold 3.749, fs_hot 4.061) | ss_cold, 0.76 V, extracted core |
| row_hs_rsnm | at least 60 mV | 153.8 mV (mean 180.05, sigma 8.74, 100 samples) | fs_hot, 0.76 V, extracted boost, schematic cell |
| col_hs_hsnm | at least 60 mV | tt 284.4, ss_cold 286.7, ff_hot 271.6, sf_cold 289.9, fs_hot 255.7 mV (60 samples each) | 85 C, 0.76 V, extracted NBL generator and write drivers |
| reset_to_ready | at most 2 us | 1.374 us at every corner (1.3737 to 1.3739), codes equal to the table's | all five, schematic |
| standby | at most 2 uA | 1.247 uA, 0 cells lost, 0 read fails, CLK running through power-down | ff_hot, 0.84 V, extracted core |
| energy | at most 2 pJ | 0.8102 pJ (access 3.467 ns) | tt, 0.8 V, extracted core |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknowns | RTL |
| pattern_0v70 (stretch) | 0 bits | 0 at ff_hot (access 3.618 ns) and fs_hot (4.905 ns); tt, ss_cold and sf_cold not finished: six or seven of eight segments stopped on the first setting, the only one run below the rail (pending) | 0.7 V, extracted core |
| pd_midaccess (project) | 0 cells | 0, every wordline low 3.487 ns or more before the boost drops | fs_hot, 0.76 V, extracted core |
| vddp_droop (project) | at most 20 mV | 16.0 mV | fs_hot, 0.76 V, extracted core |
| cell_wm (project) | at least 0 mV | 144.4 mV (mean 207.8, sigma 21.1, 30 samples) | sf_cold, 0.76 V |
| nbl_write (project) | 0 cells | 0 over 25 samples; 0 at code 0 as well (pending, nbl_worth) | sf_cold, 0.76 V |
| read_mc (project) | 0 reads | 0 over 60 samples | ss_cold, 0.76 V, schematic cell and sense amplifier |
| model_wm, vmin_gain, flow_* | | not built | pending |

The code emulation gave these codes (NBL, boost) at 0.76 V: tt 1/3, ss_cold 2/0, ff_hot 0/2,
sf_cold 3/0, fs_hot 0/3; at tt, 0.8 V 1/1.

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
| tt, 0.76 V | 47.5 | 47.5 | 0 of 8 |
| ss_cold, 0.76 V | 65.8 | 84.0 | 4 |
| ff_hot, 0.76 V | 77.2 | 94.3 | 7 |
| sf_cold, 0.76 V | 53.7 | 57.7 | 2 |
| fs_hot, 0.76 V | 53.2 | 58.5 | 1 |
| tt, 0.8 V | 51.0 | 51.0 | 0 |
| ff_hot, 0.7 V | 43.3 | 43.3 | 0 |
| fs_hot, 0.7 V | 45.9 | 45.9 | 0 |
| tt, ss_cold, sf_cold, 0.7 V | not finished | 28.8, 22.1, 24.0 | first setting only |

A clean tt segment takes 8,664 to 9,578 Newton iterations (71,486 for the run) at about 40 ms
an iteration with eight runs on the eight cores (26 ms alone, on a 500 ns cut of a tt, 0.76 V segment run at
15:25 UTC the same day), so
the 20 CPU-minute target of a pattern run is missed (pending, pattern_cpu). At 0.76 V the
first-setting stops fell 1.4 to 2.7 ns after a falling CLK edge, where the inputs change
(ff_hot, sf_cold), 21.6 ns after an access edge, just past the breakpoint window (ss_cold), and
2.7 and 9.4 ns after an access edge, inside it (ff_hot, fs_hot); every rerun finished on the
second setting.

CI's wall time in that run was 7,211 s on eight cores, at the 120-minute limit, and that only
because the last ss_cold, 0.7 V segment, which had run alone for 24 minutes after seven of its
run's eight segments had stopped, was ended from outside at 108 minutes; the give-up below the
rail (commit e036199) now ends such a segment as soon as the first of its run stops. The
pattern decks logged 557 CPU minutes; CI's own CPU line printed 0.0 minutes in that run, since
`times` ran in a pipeline's subshell, and is mended. The whole of CI is well over its 240
CPU-minute budget (pending, ci_time); on a machine of two cores it cannot finish in time.

## Set-up and tests

On a fresh machine with the kit under `$PDK_ROOT` (ihp-sg13g2) and the EDA tools installed:

    make        # netlists every schematic, compiles the RTL, runs the pattern at tt
    make test   # unit tests, then signoff run on every configuration in signoff/

The crossing runs are outside CI: `make crossings` runs the column slice, the half-select
hold, the read SNM, the ready, control and standby benches at six corners beyond the
specification's five and writes doc/crossings.md. Its run of 2026-12-23 met all seven rows on
the schematic (worst read SNM mean - 3 sigma 132.4 mV at ss_cold_bcs, worst standby 0.99 uA at
ff_hot_low).

The project needs `signoff`, the sign-off command installed on the machine, which judges every
row of the AGOLA specification. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN
means that everything failing is on the list in `signoff/pending`, which CI prints.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file; `make netlists` writes build/xschem/ |
| layout/ | the drawn core cells and their picture; `make layout` writes build/layout/ |
| spice/ | the array, column group and macro levels, hand-written SPICE |
| rtl/ | the start-up logic and its code table |
| tb/ | the Icarus testbench of the start-up logic |
| agola/ | measurement code used by the benches (code emulation, SNM, pattern) |
| benches/ | one bench a file, listed in signoff/agola.toml and signoff/core.toml |
| crossings/ | the configuration of the crossing runs outside CI (`make crossings`) |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, bit cell notes, design review, design failures and the recorded crossings |
