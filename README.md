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

Every figure is from the schematic (xschem leaves, hand-written levels above them, estimated
wire loads); nothing is drawn or extracted yet. The figures below were read from the bench logs
of a CI run on a clean clone on 2026-12-22 (started 01:50 UTC). Its whole-macro runs stopped
under trapezoidal integration and finished under gear with trtol=14, the setting the benches now
use first; that run was stopped before it reached its signoff verdict. Figures from other
runs name them in the last column. `signoff/pending` lists every row that is still open.

| Row | Limit | Figure | Where | Run |
|---|---|---|---|---|
| pattern (fails) | 0 bits | 0 at tt, ss_cold, ff_hot, sf_cold and fs_hot | 0.76 V | CI run |
| pattern_tt (fails) | 0 bits | 0 | tt, 0.76 V | CI run |
| read_access | at most 12 ns | 5.39 ns (tt 4.01, ff_hot 3.30, sf_cold 3.87, fs_hot 4.30) | ss_cold, 0.76 V | CI run |
| row_hs_rsnm | at least 60 mV | 143.7 mV (mean 182.3, sigma 12.9, 100 samples) | fs_hot, 0.76 V | CI run |
| col_hs_hsnm | at least 60 mV | tt 289.0, ss_cold 295.6, ff_hot 271.4, sf_cold 276.9 mV (60 samples each) | 85 C, 0.76 V | CI run; fs_hot had 4 of 60 samples (287.5 mV) when it ended |
| reset_to_ready | at most 2 us | 1.374 us at every corner, codes equal to the table's | all five | `signoff sim` ready, each corner |
| standby | at most 2 uA | 0.366 uA, every cell but the interrupted word kept, 4 words read back | ff_hot, 0.84 V | `signoff sim signoff/agola.toml standby --corner ff_hot`; its gear deck stopped at 2.07 us and the trapezoidal deck finished |
| energy | at most 2 pJ | 0.56 pJ at tt 0.76 V (0.47 to 0.58 pJ at the other corners); not yet run at 0.8 V | tt | CI run |
| logic_bench, logic_reset | 0, 0 | 0 failures of 84 cases, 0 unknowns | RTL | `signoff sim` logic |
| model_wm, vmin_gain, flow_* | | not built | | pending |

The code emulation gave these codes (NBL, boost): tt 1/3, ss_cold 2/0, ff_hot 0/2, sf_cold 3/0,
fs_hot 0/3.

A whole-macro pattern run (2,450 MOS, 90 cycles of 62.5 ns) takes about 172 accepted time
points in an access cycle and 56 in an idle one (tt, 0.76 V, profile of a shortened pattern),
and about 45 CPU minutes on one thread with gear integration under a full 8-core load (the CI run
above). That is over the 25 minutes planned, so CI takes well over an hour; it prints its own
wall time. The clock now pauses during the calibration window of the pattern bench, which should save
about a tenth of the points (20 idle cycles of 56).

## Set-up and tests

On a fresh machine with the kit under `$PDK_ROOT` (ihp-sg13g2) and the EDA tools installed:

    make        # netlists every schematic, compiles the RTL, runs the pattern at tt
    make test   # unit tests, then signoff run on every configuration in signoff/

The project needs `signoff`, the sign-off command installed on the machine, which judges every
row of the AGOLA specification. Only its last line SIGNOFF PASS means signed off; SIGNOFF OPEN
means that everything failing is on the list in `signoff/pending`, which CI prints.

## Layout of the tree

| Folder | Contents |
|---|---|
| xschem/ | leaf schematics, one block a file; `make netlists` writes build/xschem/ |
| spice/ | the array, column group and macro levels, hand-written SPICE |
| rtl/ | the start-up logic and its code table |
| tb/ | the Icarus testbench of the start-up logic |
| agola/ | measurement code used by the benches (code emulation, SNM, pattern) |
| benches/ | one bench a file, listed in signoff/agola.toml |
| tests/ | unit tests, test cases and planted faults |
| doc/ | datasheet, design review and design failures |
