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

RESULTS_TABLE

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
