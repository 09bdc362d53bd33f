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

The figures below come from the clean-clone run of `.ci/run` started at 04:23 UTC on
2026-12-23 (commit 3a51814), read from its bench logs (build/signoff/agola/spec) while it ran;
the run had not ended when this was written, so rows whose runs had not finished give the figure of the
run named beside them. The pattern rows simulate the drawn core (nblgen, boost, writedriver) from its
extraction and every other block from its schematic with estimated wire loads; the sampled rows
are schematic except that rsnm's boost and hsnm's NBL generator and write drivers are
extracted. After that run the breakpoints were narrowed to 6 to 20 ns after each access edge
(about 5% fewer Newton iterations on two tt segments, both finished), the standby run was taken
out of the slots and the hang guards were lengthened; no figure below comes from those settings.
`signoff/pending` lists every row and part that is still open.

| Row | Limit | Figure | Where |
|---|---|---|---|
| pattern (fails) | 0 bits | 0 at tt, ss_cold, ff_hot and sf_cold; fs_hot not finished | 0.76 V, extracted core |
| pattern_tt (fails) | 0 bits | 0 | tt, 0.76 V, extracted core |
| read_access | at most 12 ns | 5.02 ns (tt 3.82, ff_hot 3.17, sf_cold 3.70) | ss_cold, 0.76 V, extracted core |
| row_hs_rsnm | at least 60 mV | 142.4 mV (mean 167.7, sigma 8.5, 100 samples) | fs_hot, 0.76 V |
| col_hs_hsnm | at least 60 mV | tt 284.4, ss_cold 286.7, ff_hot 271.6, sf_cold 289.9, fs_hot 255.7 mV (60 samples each) | 85 C, 0.76 V |
| reset_to_ready | at most 2 us | 1.374 us at every corner, codes equal to the table's | all five |
| standby | at most 2 uA | not finished; 1.194 uA in a run of the control and power repairs before the new cell and the drawn core (schematic, CLK running through power-down); the 70 um header adds at most 78 nA (a deck of the header alone, design notes) | ff_hot, 0.84 V |
| energy | at most 2 pJ | not finished; 0.763 pJ at tt, 0.76 V in the same run | tt, 0.8 V |
| logic_bench, logic_reset | 0, 0 | 0 failures, 0 unknowns | RTL |
| pattern_0v70 (stretch) | 0 bits | 0 at fs_hot (access 4.87 ns); the other four not finished, 0 at tt in a run of 03:09 UTC before the merges (schematic) | 0.7 V, extracted core |
| pd_midaccess (project) | 0 cells | 0, with every wordline low 3.46 ns or more before the boost drops, in the same run as vddp_droop below (extracted core) | fs_hot, 0.76 V |
| vddp_droop (project) | at most 20 mV | 16.2 mV with the 70 um header, in `signoff sim signoff/agola.toml pd_midaccess` started at 08:29 UTC, after the CI run (24.8 mV with 40 um in a 320 ns copy of that deck) | fs_hot, 0.76 V, extracted core |
| cell_wm, nbl_write, read_mc (project) | | not finished; 182.3 mV, 0 fails (0 at code 0 too), 0 fails in the bit cell study's runs (doc/bitcell.md) | sf_cold, sf_cold, ss_cold |
| model_wm, vmin_gain, flow_* | | not built | pending |

The code emulation gave these codes (NBL, boost) at 0.76 V: tt 1/3, ss_cold 2/0, ff_hot 0/2,
sf_cold 3/0, fs_hot 0/3.

The drawn core has its own configuration, signoff/core.toml (datasheet, Drawn core): DRC 0
errors, LVS matched and extracted for all three cells, NBL depth 161.6 mV (at least 144) at
sf_cold, boost step 119.6 mV (at least 108) at fs_hot and write step 1 in 1.646 ns (at most 2)
at ss_cold, all extracted, from `signoff run signoff/core.toml` started at 08:30 UTC on
2026-12-23, with the core resized for the chosen bit cell. The pattern rows above were run
before that resize, on the former core.

### Run cost

A pattern run is four segments (writes, reads, inverse writes, inverse reads), each started
from the cell states that the accesses before it leave and run side by side; the bench prints
its CPU minutes and how many segments needed the second integration setting. At tt, 0.76 V,
the four segments took 99,318 Newton iterations (21,641 accepted and 4,741 rejected time
points) and 53.7 CPU minutes in a run of 02:42 UTC with about ten runs on the eight cores, 16
minutes of wall time. The same deck in one piece took 35.9 CPU minutes at lighter load, so the
20 CPU-minute target of a pattern run is missed (pending). The CPU time of an iteration grows
with the load on the machine (about 24 ms with six runs, 32 to 37 ms with nine or ten), so
figures of different runs compare by their iterations. Whole-macro runs take one of eight
lock-file slots, so no more of them run than there are cores. That run had finished 24 of its 44 pattern
segments after 69 minutes and 35 after 90 minutes with six slots, every one on the first
integration setting, so the whole of CI is well over the 240 CPU-minute
budget and close to or over its 120-minute limit on eight cores (pending, ci_time); on a
machine of two cores it cannot finish in time.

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
