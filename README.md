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

Every figure in this table is from the schematic (xschem leaves, hand-written levels above
them, estimated wire loads). The drawn core cells (nblgen, boost, writedriver) have their own
rows in signoff/core.toml (datasheet, Drawn core), all three met on the extraction
(NBL depth 164.0 mV against 144 mV at sf_cold). The figures below were read from the report and
bench logs of the CI run on a clean clone started at 18:26 UTC on 2026-12-22, which ended
SIGNOFF OPEN after 4,830 s. In that run the whole-macro runs at ff_hot, 0.76 V (at 1.67 us) and
at tt, 0.8 V (at 4.61 us) stopped with "timestep too small" under gear with trtol=14 and
finished on their trtol=7 reruns; an earlier CI run (07:50 UTC) stopped in the same runs and
gave the same figures. `signoff/pending` lists every row that is
still open.

| Row | Limit | Figure | Where |
|---|---|---|---|
| pattern (fails) | 0 bits | 0 at tt, ss_cold, ff_hot, sf_cold and fs_hot | 0.76 V |
| pattern_tt (fails) | 0 bits | 0 | tt, 0.76 V |
| read_access | at most 12 ns | 5.39 ns (tt 4.01, ff_hot 3.29, sf_cold 3.87, fs_hot 4.30) | ss_cold, 0.76 V |
| row_hs_rsnm | at least 60 mV | 143.7 mV (mean 182.3, sigma 12.9, 100 samples) | fs_hot, 0.76 V |
| col_hs_hsnm | at least 60 mV | tt 289.0, ss_cold 295.6, ff_hot 271.4, sf_cold 276.9, fs_hot 264.5 mV (60 samples each) | 85 C, 0.76 V |
| reset_to_ready | at most 2 us | 1.374 us at every corner, codes equal to the table's | all five |
| standby | at most 2 uA | 0.366 uA, every cell but the interrupted word kept, 4 words read back | ff_hot, 0.84 V |
| energy | at most 2 pJ | 0.578 pJ (0.56 pJ at tt 0.76 V) | tt, 0.8 V |
| logic_bench, logic_reset | 0, 0 | 0 failures of 84 cases, 0 unknowns | RTL |
| pattern_0v70 (stretch) | 0 bits | 0 at ss_cold and fs_hot; tt, ff_hot and sf_cold stopped ("timestep too small" at 2.35, 1.73 and 5.55 us), not measured | 0.7 V |
| model_wm, vmin_gain, flow_* | | not built | pending |

The code emulation gave these codes (NBL, boost): tt 1/3, ss_cold 2/0, ff_hot 0/2, sf_cold 3/0,
fs_hot 0/3 at 0.76 V.

A whole-macro pattern run (2,615 MOS in the macro and 100 in the bench drivers and loads, 90
cycles of 62.5 ns) takes about 226 accepted time points in an access cycle: 43 around the
falling CLK edge where the inputs change and about 180 from the rising edge to the end of the
access. At tt, 0.76 V, it took 43 CPU minutes on one thread under a full 8-core load, and 28.5
CPU minutes in a run of 2026-12-22 with nine runs sharing the eight cores (14,848 accepted and 5,709
rejected points, about 4.4 Newton iterations each, in runs with ngspice's accounting on and the
settings of the benches). That is over the 25 CPU minutes planned, and the looser tolerances
that would cut it stop with "timestep too small" (see the design notes), so it stays on the
pending list. A run that stops is run again with gear at trtol=7, then trtol=10; each rerun
adds up to about 40 minutes to CI.

## Set-up and tests

On a fresh machine with the kit under `$PDK_ROOT` (ihp-sg13g2) and the EDA tools installed:

    make        # netlists every schematic, compiles the RTL, runs the pattern at tt
    make test   # unit tests, then signoff run on every configuration in signoff/

The crossing runs are outside CI: `make crossings` runs the column slice and the half-select
hold at six corners beyond the specification's five and writes doc/crossings.md.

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
