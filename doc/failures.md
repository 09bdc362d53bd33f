# Design failures

Each failure met while building AGOLA, with its cause and the fix. Figures name the run that
gave them; all come from schematic simulations unless a note says otherwise.

## Whole macro

- **Operating point with every cell held did not converge.** The pattern deck set all 512
  storage nodes with `.ic`; ngspice's Newton iteration failed and dynamic gmin stepping ran
  for over 10 minutes without an answer, at tt 0.76 V. Holding only the 16 cells of one row
  failed the same way, while the array alone and the macro with no `.ic` both converged.
  Fix: the macro benches start with `uic` from the cell states plus VDD on VDDP and VDDA and
  0 V on the NBL line; RST_N is low for the first two cycles, so the periphery settles in reset.
- **Too many `par()` expressions.** ngspice accepts at most 99 `par()` calls in a deck, and
  the cell check used one per cell. Fix: both storage nodes are measured and q - qb is formed
  in Python.
- **Figures not read.** A figure printed as `pattern.fails = 0` is not read by signoff, which
  adds the bench name itself. Fix: benches print plain names (`fails = 0`).
- **Uic start failed at ff_hot 0.84 V.** With `.tran 1n` over several microseconds, ngspice's
  first step was 0.5 ns, and the first time point never converged ("timestep too small,
  initial timepoint", at a bench clock buffer). Fix: a 0.1 ns print step with a 5 ns maximum
  step, so that the first step is 10 ps; the bench drivers also start from their settled levels.
- **Whole-macro runs are slow.** A short pattern (8 accesses, 14 cycles) took 320 s at tt with
  `.tran 1n`: about 2,650 accepted points, 5.4 Newton iterations a point, 23 ms an iteration.
  A 5 ns maximum step brought it to 285 s. A looser reltol of 1e-3 or 3e-4 stopped with
  "timestep too small" at a clock buffer, and gear integration was slower (400 s), so both
  were dropped.

## Bit cell and assists

- **SNM read about 0 mV in most mismatch samples** (median 0.2 mV at fs_hot). The sweep stopped
  1 mV short of VDDA, so each stable point sat just past the end of one curve and the crossing
  search missed it. Fix: the stable points are found by iterating the half-cell map from both
  ends, and the sweep ends exactly on VDDA. A unit test covers it.
- **Boost plates rose 1.2 ns after BST_EN at tt, after the wordline.** A long-channel delay
  chain sat in the rise path. Fix: the plates rise once the switch is off, and the delay is kept
  only for the release; plate 50% now comes 0.74 ns after BST_EN at tt.
- **VDDA dipped 19 mV when the switch opened**, because the switch's gate charge came from
  VDDA. Fix: the VDDA-powered driver drives only the 2 um switch, and the plate logic reads a
  VDDP copy of its input. The dip is now about 10 mV.
- **Write step 1 started 0.6 ns late at sf_cold** from an undersized WE1 inverter in the write
  driver. Fix: 0.6/1.2 um.
- **A lumped load of 240 idle cells drawn as one wide device read 241 fF instead of 301 fF.**
  The kit devices with m = 240 match 240 real cells in capacitance and leakage.
- **The negative bitline decays after the flip.** In the macro's sequence the cells flip before
  WE2 fires, then the written cell's pull-down drains the line: from -198 mV to about 0 within
  1.5 ns at sf_cold. The architecture's 10% droop budget does not hold; the NBL only helps a
  cell still unflipped when WE2 fires. The write passes at every corner of the column slice.
- **The planted fault "boost code bits inverted" is not caught.** With code 3 giving no boost,
  row_hs_rsnm at fs_hot still reads 64.5 mV (mean - 3 sigma, 100 samples) against 143.7 mV
  without the fault, since the cell alone holds a mean of about 105 mV. The fault stays listed
  as a miss; a fault that hangs the plates on the wrong polarity (VDDA falling to about 625 mV)
  was caught in a 10-sample trial (-26.7 mV). That slip is now planted as boost_plates_inverted
  (the bank's capacitors on the plate NAND outputs). In a trial on a patched copy with the
  chosen cell (rsnm at fs_hot, 0.76 V, 15 samples) VDDA fell to 673 mV during the wordline and
  the row read 53.9 mV (mean 79.2, sigma 8.3), so it is caught, though by 6 mV only: the chosen
  cell's larger VDDA load takes more of the plates' swing. With the first-cut cell the same
  trial read -24.2 mV (VDDA 626 mV).
- **The row half-select load kept the first cut's sizes.** The rsnm bench typed in the 240
  idle cells' devices, so a new cell would have been judged against a VDDA load of the old
  one. Fix: the load is copied from the bit cell in the netlist, with a test.
- **The cell was sized by width.** A 0.15 um lv NMOS carries 19.0 uA against 20.1 uA for
  0.3 um, so a 0.3 um pull-down against a 0.15 um pass gate gave a cell ratio of about 1.06.
  Fix: a 0.6 um pull-down and 0.3 um pass gates, ratio 2 in current, chosen from three cells
  (see the bit cell notes). Its wider pull-down loads the boost: VDDA at fs_hot, code 3, fell
  from 883 to 841 mV, so the RSNM mean stayed at 182 mV and only its sigma improved.
- **A write that never flips crashed the write bench.** ngspice prints a failed `.meas when`
  as an error line, which voids the run, so a failed write would have read as a broken run,
  not as a fail. Fix: nbl_write accepts that error for the flip measures alone, counts the cell
  from its levels at the judging time, and fails on any other error.
- **The first write-under-mismatch deck cost 19 s a run.** With `.tran 50p` the step was held
  at 50 ps, and all 16 cells of each column were simulated. Fix: a 0.2 ns step limit and four
  cells a column, the other twelve as drain capacitance: 3 s a run.

## Read path

- **Sense amplifier hysteresis.** A NAND SR latch hung directly on the StrongARM outputs loaded
  them differently depending on the stored value: +-10 mV of hysteresis with 5 ns SAE pulses
  and +-26 mV with 1 ns pulses at tt. Fix: equal inverters on both outputs and a set/reset
  driver with a keeper on Q, now +-0.5 mV.
- **Offset dominated by the latch NMOS.** With a 2/0.26 um input pair and minimum latch
  devices, the offset sigma was about 28 mV (10 samples, tt). Fix: a 4/0.13 um input pair and
  0.6/0.25 um latch NMOS, 9.5 mV (30 samples, tt).
- **Slow regeneration at 0.76 V.** At ss_cold the thresholds add to more than the supply, and
  1.0/0.6 um latch devices took 1.5 to 2 ns to resolve 100 mV. Minimum-size latch devices
  brought it to about 0.5 ns.
- **A longer write-mux NMOS leaked more.** L = 0.18 um was meant to cut its leak under the
  negative bitline, but the lv NMOS threshold falls with longer L (reverse short-channel
  effect): 15 mV of droop at ss 85 C and 40 mV at sf 85 C. At minimum L: 4.6 and 15.2 mV.
- **One offset sample stopped with "timestep too small"** at the SAE buffer under trapezoidal
  integration. The offset bench uses gear.

## Monitor and start-up logic

- **The rings barely read skew.** NMOS of 0.15/1.8 um moved the N/P count ratio only 5% at sf,
  because the kit's sf and fs corners mainly shift short-channel and narrow-width thresholds.
  Fix: narrow 0.15/0.25 um devices.
- **Count spread too wide.** Stacked minimum-length rings spread 3.7 to 4.1 times over the
  corners, supplies and temperatures, more than 30 to 120 counts allow. Fix: single
  0.15/0.25 um devices, a 2.7 times spread (34 to 94 counts).
- **The reset test saw false unknowns.** Icarus `$isunknown` on a concatenation of a variable
  and nets returned 1 for known values. Fix: a reduction XOR.
- **The power-up reset never fired in Icarus**, since a reset held low from time 0 has no edge.
  Fix: the testbench drives rst_n from x to 0.
- **Ready runs were slow.** XSPICE sets trtol to 1 when A devices are present, so ff_hot took
  193 s. Fix: `.option xtrtol=7`, the setting the code emulation also uses.
- **The code emulation failed at ss_cold 0.7 V**: its 200 ns ring run did not reach the fifth
  rising edge. Fix: a ring that has not risen five times by 200 ns is run again to 600 ns.
- **Trapezoidal integration rang to a stop in whole-macro runs.** With default tolerances the
  pattern stopped with "timestep too small" 3.17 us into the run at ff_hot, 0.76 V, during the end
  of a read; the other four corners passed. With trtol=14, which cut a quarter of the time points
  of a short pattern, it stopped between 1.6 and 2.1 us at most corners, and damping it with
  xmu=0.45 did not help (all five corners stopped). Fix: the macro benches integrate with gear and trtol=14, which finished the
  pattern with 0 fails at all five corners (0.76 V, about 45 CPU minutes a run under load), and
  try trapezoidal with default tolerances only where gear stops.
- **Gear stopped too, and the stop is not understood.** The standby run at ff_hot, 0.84 V,
  stopped with "timestep too small" under gear with trtol=14 at 2.07 us, and at tt, 0.7 V, both
  gear and trapezoidal stopped. The node that ngspice names (the inner node of the bench's CLK
  buffer) is only the first unconverged node in its order: with the macro moved to the top of
  the deck, the same stop at the same time named a node of the NBL generator, the monitor or the
  power block, so the whole solution fails to converge, down to steps of 1e-20 s. At tt, 0.76 V,
  with reltol=1e-3 the run stops 4.4 ns into the first write, and it stops within 2 ns of that
  time with any of vntol=5e-5 and abstol=1e-11, itl4=50, gmin=1e-10, rshunt=1e12, KLU, a
  sg13g2_buf_8 or a 100 ohm source for CLK, cap_cmim without its 55 mohm series resistor, or
  without the boost, the NBL generator, the monitor, the write drivers or the sense amplifiers.
  The control block alone with the bench drivers stops too, and shortening its long-channel
  devices, which let that small deck finish, did not help the whole macro. Backward Euler got
  0.6 us further. What sets it off is the step size: reltol=1e-3 (gear or trapezoidal) and
  reltol=1e-4 with trtol=50 or 140 all stop within the first accesses. In the CI run started at
  06:31 UTC, gear with trtol=14 stopped at ff_hot (0.76 and 0.7 V) and at tt, 0.7 V, between
  1.67 and 2.35 us; trapezoidal then stopped too (ff_hot at 3.17 us, tt 0.7 V at 1.79 us), and
  gear with trtol=7 finished ff_hot at 0.76 V with 0 fails in 56 CPU minutes. The benches now
  try gear with trtol=14, then gear with trtol=7. Below the specified supply (the 0.7 V stretch
  row) only the first is run, so a stop there is printed as not measured.
  In the CI run started at 07:50 UTC, gear with trtol=14 also stopped in the energy run (tt,
  0.8 V) at 4.61 us, after 34 CPU minutes, so that run alone costs well over an hour and CI
  overran its 120-minute limit.
  Where it stops, read from the time of each stop in the runs of 2026-12-22 and the two CI
  runs: at 0.76 and 0.8 V nearly every stop falls 11 to 17 ns after the rising CLK, mostly in
  reads, at the times where the control bench puts END, which starts the reset of an access
  (ACT falls, the chain resets, precharge and boost release). Waveforms were saved for one of
  them (fs_hot, 0.76 V, trtol=7, 3.36 us): C16 was at 0.38 V when it stopped, after several
  quiet nanoseconds in which the step grew to about 0.35 ns. At 0.7 V all four tt stops came
  8.8 to 9.4 ns after the rising CLK of a write. In the one of them whose waveforms were saved
  (NBL generator held at code 0, stop at 2.10 us) the written cells were crossing their
  metastable point (q 0.29 V, qb 0.21 V on a boosted VDDA of 0.80 V); since it stopped with the
  NBL at code 0, the negative bitline is not the cause.
  Tried without a fix, each on a deck that stopped: ngspice's `stop when` and `resume` (the
  resumed run stops at once, whatever abstol, vntol or itl4 is set before it); itl4 of 5, 10
  or 25 (identical point counts over four accesses: the rejected points are truncation-error
  rejections, not Newton failures); a 1.35 pF cap_cmim on VDDP, and VDDP tied to VDD (the stop
  moved earlier in both); a delay chain of eight stages instead of sixteen (below); gear with
  trtol=7 as the first setting (tt 0.7 V, ff_hot and fs_hot at 0.76 V stopped; ss_cold and
  tt at 0.76 V, tt at 0.8 V and sf_cold at 0.7 V finished, each with the eight-stage chain);
  reltol=1e-5 with trtol=14 ran on four decks that had stopped under other settings (tt at 0.7
  and 0.8 V, ff_hot and fs_hot at 0.76 V) for over 50 CPU minutes each without a stop, but was
  ended unfinished, as too slow to use: by its memory it had taken over twice the points.
  Since a setting that stops in one run finishes in another, the benches now try a third
  setting (gear, trtol=10) before a run counts as failed. In the CI run started at 18:26 UTC the
  same two runs as at 07:50 stopped (ff_hot at 0.76 V and tt at 0.8 V, both finishing on gear
  with trtol=7), and CI took 4,830 s. Still open.
- **The pattern run is over its 25 CPU-minute budget.** At tt, 0.76 V, it took 43 CPU minutes
  under load (14,848 accepted and 5,709 rejected time points, about 4.4 Newton iterations each,
  29 ms an iteration). An access cycle costs about 226 points: 43 around the falling CLK edge
  where the inputs change, about 180 from the rising edge to the end of the access. The looser
  tolerances that would halve this run into the stop above. On 2026-12-22 the same deck took
  28.5 CPU minutes with nine runs sharing the eight cores (the same 14,848 and 5,709 points);
  abstol=1e-10, or PWL times written to the picosecond instead of 0.1 ns, left the counts within
  1%. A delay chain of eight stages, three of them loaded by MOS capacitors, gave the same phase
  times as the sixteen stages at all five corners (control bench, within 0.6 ns) but 14,605
  accepted points against 14,848: the chain's stages are not what costs points, so it was set
  aside. Still open.
- **VDDP droops at the start of every access.** At tt, 0.76 V, the gated periphery supply fell
  53 mV within 2 ns of the rising CLK (read from a pattern run to 1.7 us on 2026-12-22): the header drives
  VDDP with only its 30 fF wire estimate on it. A decoupling capacitor is not in the schematic
  yet; it stands in the pending list.
- **The code emulation took most of each SNM sample.** Its 500 ns ring run cost 18 to 24 s of a
  25 to 35 s sample. Fix: the run stops at 200 ns, which holds five periods of every ring at
  0.76 V and above, and only a slower ring (0.7 V) is run again to 600 ns; the spans are the same.
- **The standby run clocked through 4 us of power-down** and both calibration windows, about 40
  points a cycle with no powered latch to see them. Fix: CLK runs only for reset, the accesses and
  a few cycles into power-down.
- **The delay chain rippled back through 18 slow stages after every access**, and the
  simulator followed each edge: 205 accepted points an access cycle at tt. Fix: every chain
  stage is reset by ACT directly, and the chain is 16 stages; 172 points an access cycle.
