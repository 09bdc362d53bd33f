# Bit cell

The AGOLA bit cell is a 6T cell of sg13_lv MOS at minimum length: two cross-coupled
inverters on the array supply VDDA and two NMOS pass gates to the bitlines. It is sized by
current, not by width. In this kit a narrow lv NMOS carries more current per micron than a
wide one (at tt, Vgs = Vds = 0.76 V, 19.0 uA for 0.15 um, 20.1 uA for 0.3 um, 40.1 uA for
0.6 um), so a pull-down twice as wide as a 0.15 um pass gate gives a cell ratio of about 1.06,
not 2.

| Device | W/L (um) | tt, 27 C | sf_cold, 0 C | fs_hot, 85 C | Why |
|---|---|---|---|---|---|
| MPD1, MPD2 (pull-down) | 0.6/0.13 | 40.1 uA | 30.3 uA | 53.8 uA | twice the pass gate at fs_hot, so a read keeps the low node well below the other inverter's trip point |
| MPG1, MPG2 (pass gate) | 0.3/0.13 | 20.1 uA | 14.8 uA | 27.4 uA | above the pull-up at sf_cold, so a write can win, and 0.3 um rather than 0.15 um for less mismatch |
| MPU1, MPU2 (pull-up) | 0.15/0.13 | 9.6 uA | 12.5 uA | 7.5 uA | minimum width |
| MPU1, MPU2 on VDDA with boost code 2 | 0.15/0.13 | 14.9 uA (+83 mV) | 18.1 uA (+77 mV) | 11.3 uA (+76 mV) | a die given boost code 2 has this VDDA while BST_EN is high and no written cell flips |

Each current is the saturation current of one device alone at Vgs = Vds = 0.76 V, with the
schematic's sizes and junction areas and the kit's corner libraries (an ngspice operating point
per corner, 2026-12-24). The last row raises the pull-up's source to VDDA, 0.76 V plus the
code-2 boost level that the margin model gives at that corner and temperature (`make
code-table`, tt drawn between its 0 and 85 C fits), with Vgs = Vds = VDDA.

Each ratio matters at its own corner. The read ratio is checked at fs_hot, where the row
half-select read margin is taken (row_hs_rsnm). There the pull-down carries 1.96 times the
pass gate, much as at tt. The write ratio is checked at sf_cold, with slow NMOS and fast PMOS
at 0 C, where the pass gate carries only 1.18 times the pull-up (2.1 times at tt). On the
code-2 boosted VDDA the pull-up's 18.1 uA even exceeds the pass gate's 14.8 uA. Saturation
currents only explain the sizes. Whether the cell writes is shown by the static write margin
(cell_wm) and the nbl_write bench below.

## Choosing the cell

Three cells were compared, each on a copy of the tree with only `xschem/bitcell.sch`
changed. Every figure is mean - 3 sigma over fixed-seed mismatch samples (seeds 1 to 30),
from the schematic, with the assist codes from the code emulation of each sample.

| Cell | PD / PG / PU (um) | Ratios in current (tt) | RSNM fs_hot, boost | HSNM sf_cold, 85 C | HSNM ss_cold, 85 C | WM sf_cold, NBL code | WM sf_cold, code 0 | Leakage ff_hot |
|---|---|---|---|---|---|---|---|---|
| A (first cut) | 0.3 / 0.15 / 0.15 | 1.06, 0.51 | 145.1 (181.8, 12.2) | 278.6 | 295.7 | 203.2 | 38.2 | 1.33 nA |
| B | 0.3 / 0.3 / 0.15 | 1.0, 0.48 | 150.7 (181.5, 10.3) | not run | not run | 209.8 | 56.4 | 1.31 nA |
| C (chosen) | 0.6 / 0.3 / 0.15 | 2.0, 0.48 | 157.8 (182.0, 8.1) | 290.4 | 286.7 | 182.3 | 42.5 | 1.69 nA |

Margins are in mV, 30 samples each. HSNM was not run for cell B. The ratios are pull-down
over pass gate and pull-up over pass gate. The runs behind each column, on each copy:

| Column | Run |
|---|---|
| RSNM | `signoff sim signoff/agola.toml rsnm --corner fs_hot --samples 30` (row_hs_rsnm's bench, 0.76 V, boost code 3) |
| HSNM | `signoff sim signoff/agola.toml hsnm --corner sf_cold,ss_cold --samples 30` (col_hs_hsnm's bench at 85 C, NBL codes 3 and 2); for C, the first 30 of the 60 samples below |
| WM | `signoff sim signoff/agola.toml wm --corner sf_cold --samples 30` (the cell_wm row): margin_code_mv at the NBL level that four fighting cells leave at their flip under code 3, and margin_mv at code 0 |
| Leakage | `signoff sim signoff/agola.toml wm --corner ff_hot --samples 0` (0.84 V, 85 C, no mismatch): leak_pa, one cell holding with its bitlines precharged |

Cell C has the best worst case after calibration. Its smallest figure is the row
half-select RSNM, 157.8 mV against 150.7 mV for B and 145.1 mV for A. In that column the
mean and sigma follow in brackets: the three means are the same, and the gain is all in
sigma, since the wider devices match better.

The ratio alone would have raised the mean as well. On VDD with no boost (nominal fs, 85 C,
the unit test's butterfly) C holds 142.6 mV against 120 mV for A. But the wider pull-down
also loads the boost, because the high storage node of every cell rides up with VDDA through
its pull-up, and the boosted level at fs_hot falls from 883 mV (A) to 841 mV (C).

The stronger pull-down also pulls the other inverter's trip point down, so C writes harder
than B (42.5 against 56.4 mV at code 0). The NBL level that four fighting cells leave at their
flip is shallower too (-147 mV mean, against -170 mV for B and -183 mV for A), so under code 3
C keeps 182.3 mV against 209.8 mV for B. That is still 24 mV above its RSNM. B is the better
cell with no write assist at all and leaks less, but the design always runs calibrated.

Cell C leaks 29% more than A. Over 256 cells that is 0.43 against 0.34 uA at ff_hot,
0.84 V, so the standby figure (0.366 uA in the last CI run, with cell A) should grow by about
0.09 uA, against the 2 uA limit. The standby bench was not run with cell C.

## Rows that hold the chosen cell

Each figure below is from the schematic with cell C, run with `signoff sim` at the row's own
corners and sample count.

| Row | Limit | Cell C | Run |
|---|---|---|---|
| row_hs_rsnm | at least 60 mV | 156.9 mV (mean 182.4, sigma 8.5; first cut in CI 143.7) | rsnm, fs_hot, 0.76 V, 100 samples |
| col_hs_hsnm | at least 60 mV | tt 284.4, ss_cold 286.7, ff_hot 271.6, sf_cold 289.9, fs_hot 255.7 mV (first cut in CI: 289.0, 295.6, 271.4, 276.9, 264.5) | hsnm, every corner at 85 C, 0.76 V, 60 samples each |
| cell_wm (project) | at least 0 mV | 182.3 mV | wm, sf_cold, 0.76 V, 30 samples |
| column slice | 0 fails, 0 disturbed | 0 and 0 at all five corners | `signoff sim signoff/agola.toml slice --corner tt,ss_cold,ff_hot,sf_cold,fs_hot --at vdd=0.76` |

The slice gave, at tt, ss_cold, ff_hot, sf_cold and fs_hot: access 1.61, 2.19, 1.35, 1.73 and
1.51 ns; bitline split at SAE 592, 267, 762, 455 and 737 mV.

## Assists under mismatch

Nominal cells flip before WE2 fires, so the negative bitline shows its worth only on weak
cells. The nbl_write bench writes four bits on one NBL line at sf_cold, 0.76 V: each bit has
its write driver, TG write mux, precharge and four cells of its selected column (the written
one and three column half-selected), with the other cells as wire and drain capacitance. The
timing is the control's own at sf_cold (WE2 2.87 ns after WL, WL 8.54 ns wide, from the
control bench), and every cell is judged 2 ns after WE1 falls. Each sample runs the write
twice with its own mismatch draw, first with the calibrated code and then with code 0.

| Figure | Cell C, sf_cold, 0.76 V, 30 samples |
|---|---|
| fails with the calibrated code (3 in every sample) | 0 in every sample |
| fails_code0 | 0 in every sample |
| slowest flip after WL, calibrated code | 0.56 to 2.57 ns (mean 1.0) |
| slowest flip after WL, code 0 | the same, to the picosecond |
| NBL level, deepest in WE2 | -175 to -189 mV |

So in 30 samples (120 written cells) every cell flipped before WE2 fired, 2.87 ns after WL,
and the NBL never acted on a written cell. The row holds, but at this count it does not show
the assist's worth. That agrees with the static margins above: at code 0 the write margin is
84.2 mV mean with a sigma of 13.9 mV, so a cell that cannot be written without the NBL lies
about 6 sigma out. The slowest flip is also inside the budget of a third of the write
wordline (2.85 ns) in the AGOLA architecture (Budgets). The row in signoff/agola.toml runs
the first 25 of these samples to stay inside its CPU budget.

The read_mc bench reads a 1 and a 0 from one column at ss_cold, 0.76 V, through the column
periphery (precharge, read mux, StrongARM sense amplifier, write driver idle, NBL generator
clamping). The whole deck is one mismatch sample, so cells and sense amplifier both vary. SAE
fires 4.14 ns after WL, as the control bench gives at ss_cold.

| Figure | Cell C, ss_cold, 0.76 V, 60 samples |
|---|---|
| fails (wrong reads and disturbed cells, the read_mc row) | 0 in every sample |
| bitline split at SAE | 776 to 779 mV |

The split is the full supply: at ss_cold the control fires SAE 4.14 ns after WL, by which
time the low bitline has fallen all the way (the column slice, which fires SAE 1 ns after WL,
sees 267 mV at ss_cold). Neither the cell's nor the sense amplifier's mismatch comes near a
wrong read at the control's own timing.

Cost on one thread, under a shared load: nbl_write takes about 20 s a sample (two write
transients of 8.0 s together by ngspice's accounting, and the code emulation's ring run,
8.0 s under load and 6.2 s alone), so its 25 samples take about 8 minutes. read_mc takes
2.3 s a sample (1.6 s of analysis), 2.4 minutes for 60; its 60 samples ran in 156 s of wall
time.
