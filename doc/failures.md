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
  with trtol=7), and CI took 4,830 s. The cause and the fix are in the next notes.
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
  aside. Continued below.
- **Cause of the whole-macro stops, and the fix.** The stops are a simulator fault, not a
  circuit one. On a long step (2.69 ns, 17 ns into an access) Newton does not converge;
  ngspice-45 gives every time point at least 100 iterations whatever itl4 says; the kit's PSP103
  model, loaded through OSDI, has no voltage limiting, so the iterate walks to megavolts and the
  model returns NaN; and the retry after the rejected step starts from that NaN, so the step is
  cut to nothing. No race, glitch or oscillation in the circuit is involved. The decks now keep
  the integrator out of long steps while the circuit switches: a PWL source on a node of its own
  puts a breakpoint every nanosecond through the first 22 ns after each rising CLK, where every
  access switches (END falls 11 to 17 ns after the edge, the 0.7 V write stops came at 9 ns).
  What was tried on the way, on a reproducer (the tt, 0.76 V deck with reltol=1e-3 and six blocks
  emptied, which stops at 1.609 us in 17 s) and on the first 2.25 us of the full tt deck (run on
  2026-12-23 with six other ngspice runs on the machine):
  - a maximum step of 1, 1.5 or 2 ns in place of breakpoints: the reproducer stopped all the same
    (1.614, 1.612, 1.609 us), so the step length alone is not what matters; a breakpoint also
    restarts the integration at first order;
  - breakpoints every 1 ns through 36 ns after each edge: the reproducer finished; the full deck
    took 500 s against 435 s without breakpoints (gear, reltol=1e-4, trtol=14);
  - the same through 22 ns with reltol=1e-3 and trtol=1.4: 472 s, 4,351 accepted and 923
    rejected points against 3,159 and 1,125; this is the first setting now;
  - trtol=3 with reltol=1e-3, with and without breakpoints: both stopped within the first accesses.
  The pattern bench now also runs as four segments (the writes, the reads, the inverse writes and
  the inverse reads), each starting from the cell states that the accesses before it leave, side
  by side, so a stop costs one segment's rerun under the second setting (gear, reltol=1e-4,
  trtol=7, breakpoints through 36 ns) and not the whole pattern. At tt, 0.76 V (run of
  2026-12-23, 02:42 UTC) all four segments finished on the first setting with 0 fails, energy
  0.5645 pJ and access 4.025 ns against 0.5625 pJ and 4.014 ns for the whole deck in one run.
- **The pattern run is still over its CPU target.** The four segments took 21,641 accepted and
  4,741 rejected points and 99,318 Newton iterations at tt, 0.76 V, 53.7 CPU minutes (16 minutes
  of wall time) with the machine loaded to about ten runs on eight cores; the whole deck in one
  run took 35.9 CPU minutes on the same day under a lighter load (about six runs), and 25.6
  minutes alone before (tool notes). The segments add four resets and the breakpoints about 10%
  more iterations. A CPU minute here is worth about 24 ms an iteration with the machine half
  loaded and 32 ms with it full, so the run's cost is better read from its iterations. Tried for
  the 20-minute target, each recorded above: an eight-stage delay chain (same points), reltol=1e-3
  with trtol=1.4 (same points, about 10% fewer iterations), looser step control (stops), a maximum
  step in place of breakpoints (stops). Still open.
- **Step control, measured on two segments.** On the tt, 0.76 V segments of accesses 16 to 31
  (reads) and 32 to 47 (writes), decks of the 04:23 UTC run of 2026-12-23, run side by side:

  | Setting (gear, reltol=1e-3, breakpoints 6 to 20 ns) | Reads | Writes |
  |---|---|---|
  | trtol=1.4 | 23,388 iterations | 23,883 |
  | trtol=3.5 | 17,637 | 17,779 |
  | trtol=7 | 15,003 | 15,160 |
  | trtol=14 | stop at 752 ns | |
  | trtol=7, no breakpoints | stop at 353 ns | |
  | trtol=1.4, no breakpoints | 21,604 | |
  | trap, trtol=1.4 | 17,088 | 17,832 |
  | trap, trtol=7 | stop at 347 ns | stop at 474 ns |

  Loosening the Newton tolerance (vntol=1e-5, abstol=1e-10) saved 3% and maxord=3 nothing.
  With trtol=7 both segments read 0 fails, and the mean access time moved by 80 ps (1.5%).
  That setting came first, but with the resized core it stopped in a quarter of the segments
  of a seven-run trial (tt at 0.7 and 0.76 V, fs_hot and ss_cold), at 1.8 ns after the start,
  2.5 ns after an access edge and 22 ns after one, all outside the 6 to 20 ns window, and at
  tt, 0.7 V trtol=1.4 stopped as well. A truncated deck (the first two accesses at tt, 0.76 V)
  that stopped at 288.6 ns with the 6 to 20 ns window ran through with breakpoints from 0 to
  20 ns, and with 0.5 ns spacing. gmin=1e-10 and maxord=1 did not help. The windows now run
  from 0 to 20 ns after each access edge and through the first 20 ns of the run, with trtol=1.4
  and a 36 ns window as the first fallback.
- **A stop cost a sixteen-access rerun, and the last reruns set CI's wall time.** With four
  segments a stop at the end of a segment cost a whole segment again on a dearer setting, and
  the 0.7 V runs, which start last, stopped most. Fix: the pattern runs as eight segments of
  eight accesses. A read segment that follows a read starts with that read again (run, not
  judged), so that every toggling read keeps its access time. At tt, 0.76 V (`signoff sim
  signoff/agola.toml pattern --corner tt --at vdd=0.76`, 15:46 UTC on 2026-12-23) the eight
  segments took 8,664 to 9,578 Newton iterations each, 71,486 in all against about 60,000 for
  four segments (each segment's reset cycles and start window add about 2,000), 45.3 CPU
  minutes with eight runs on the eight cores and 6.3 minutes of wall time, 0 fails, access
  3.851 ns, energy 0.8184 pJ, no segment rerun. The slots now hold every ngspice run made through the bench library of the
  benches, not only the whole-macro ones, and a short run waiting for a slot goes before a
  waiting segment; the code emulation's ring runs and the ready bench's deck start ngspice
  themselves, outside the slots.
- **At 0.7 V nearly every segment stops.** At tt, 0.7 V (same command at 0.7 V, 15:58 UTC)
  seven of the eight segments stopped on the first setting and every one of the four that had
  reached the second stopped on it too. The stops fall about 1.2 ns after a falling CLK edge,
  where the address, data and strobes change, and about 9.4 ns after the rising edge of a write,
  where the boosted VDDA comes back down and the written column's bitline recovers. Tried on
  700 ns cuts of that run's write decks (accesses 0 to 7 and 8 to 15), alone or
  side by side: breakpoints from 0 to 4 ns after each falling edge (one cut
  went on from 251 to 540.7 ns and stopped, the other stopped at 290.6 ns), from 0 to 8 ns (stops
  at 290.6 and 540.7 ns), and reltol=1e-4 with trtol=70, which keeps the first setting's time
  points with a tighter Newton tolerance (stops at 540.7 and 251.3 ns). The third setting
  (reltol=1e-4, trtol=7) took one cut through in 15,159 iterations; the other cut was ended from
  outside before it finished. The same cut with every node saved went through, so the stops
  are chaotic, as before. With the fallbacks, five 0.7 V runs would cost more than CI's time
  limit on their own. Fix, for the cost only: below the specification's 0.76 to 0.84 V rail the
  bench runs the first setting alone, and a segment that stops ends the run as not finished,
  which the stretch row prints as a miss (pending, pattern_0v70). In the clean-clone CI run
  started at 17:07 UTC on 2026-12-23, ff_hot and fs_hot at 0.7 V finished on it with 0 fails,
  while tt, ss_cold and sf_cold stopped in six or seven of their eight segments; the last
  segment of ss_cold then ran alone for 24 minutes at the end of the run, although the run
  could no longer finish, until it was ended from outside; CI took 7,211 s, at its 120-minute
  limit. So below the rail a stop now also gives up the
  run's other segments, waiting or running. The stops themselves, a simulator fault (NaN from
  PSP without voltage limiting, see above), stay; the breakpoints of the next note kept every
  0.7 V segment clear of them in the clean-clone CI run of 23:52 UTC on 2026-12-23, where all
  five 0.7 V runs finished with 0 fails.
- **At 0.76 V segments still stopped on the first setting.** In the clean-clone CI run started
  at 17:07 UTC on 2026-12-23, 14 of the 40 segments at 0.76 V stopped on the first setting and
  finished on the second (ss_cold 4, ff_hot 7, sf_cold 2, fs_hot 1), which cost about 90 CPU
  minutes of stopped tries and dearer reruns. The stops fell 1.4 to 2.7 ns after a falling CLK
  edge, where the address, data and strobes change (and 2.7 ns after the reset release), and at
  ss_cold 21.6 ns after an access edge, past the 20 ns window, while that corner's write runs
  to 24.8 ns. Fix tried: the first setting also takes a breakpoint every nanosecond through
  4 ns after each input change, and its access window runs to 24 ns. On the first two segments
  at ss_cold, 0.76 V (schematic core, decks run by hand at 21:32 UTC) this took 9,047 and
  9,046 Newton iterations against 8,287 and 8,291, both finishing. In the clean-clone CI run
  started at 22:01 UTC (commit ecaf508, ended from outside at 22:45 after its 0.76 V and 0.8 V
  runs, for the fix below), no segment was rerun at ss_cold, fs_hot, tt or tt 0.8 V, but 4 of 8
  at ff_hot and 4 at sf_cold were. Every sf_cold stop fell at 251.4 ns, 1.2 ns after a falling
  CLK edge that ended the first write and changed no input, so no window covered it; every
  ff_hot stop 2.7 ns after a write's access edge, between two corners a nanosecond apart; and
  at tt, 0.7 V the first segment stopped 9.4 ns after an access edge. Fix: the first setting
  also takes breakpoints through 4 ns after every falling CLK edge, where the control latches
  its inputs, and corners half a nanosecond apart through the first 5 ns of each access (12 ns
  below the rail). Run by hand on that CI run's decks (extracted core, one ngspice each, 22:17
  to 22:54 UTC), the stopped segments then finished on the first setting: sf_cold segment 0 in
  9,384 Newton iterations (it had taken 5,928 to its stop and 13,717 on the second setting),
  ff_hot segments 0, 8, 32 and 40 in 9,398 to 9,417 (6,040 to 10,216 to the stop, then about
  13,880), sf_cold 0.7 V segment 8 in 9,643, and with the 12 ns window all eight tt 0.7 V
  segments in 10,090 to 11,186 and ss_cold 0.7 V segment 0 in 9,728. The falling-edge windows
  alone cost 0.7% on tt segment 0 and did not save ff_hot segment 8; with the 5 ns half steps
  tt segment 0 took 10,058 iterations against 9,555 (5.3% more), with 12 ns 10,724 (12%), so
  the longer window is kept to below the rail. In the clean-clone CI run of 22:54 UTC
  (commit 550e17a) all 48 segments at 0.76 and 0.8 V and four of the five 0.7 V runs finished
  on the first setting with 0 fails; at ss_cold, 0.7 V segment 56 stopped 28.6 ns after a
  read's access edge, past the 24 ns window, where that corner's self-timed phases run late.
  Fix: below the rail the first setting's access window runs to 36 ns, as the fallbacks'
  does; by hand on that deck the segment then finished in 11,641 iterations. In the
  clean-clone CI run of 23:52 UTC (commit 1dd1b4c) all 88 segments, the five 0.7 V runs
  included, finished on the first setting with 0 fails; a tt, 0.76 V run took 82,236
  iterations, 15% more than the 71,486 of the 17:07 run, and 27.3 CPU minutes. The standby
  run (ff_hot, 0.84 V), one deck of 7.4 us, still stops on its first setting at 7.224 us, 5.6 ns
  after a read's access edge, and finishes on the second (pending, first_setting). Tried by
  hand on that run's standby deck (extracted core, 23:40 UTC): half steps through 8 ns after
  each access edge finished on the first setting in 21,716 iterations; through 12 ns it
  stopped at 5.287 us, 5.8 ns after a clock edge with no access and no breakpoints. The stops
  stay chaotic, so neither was taken: the standby run keeps its fallback.
- **CI printed 0.0 CPU minutes.** `.ci/run` piped the shell's `times` into `tail`, so it ran in
  a subshell, which has no children of its own to account for. Fix: `times` writes to a file
  from the script's own shell, which is then read.
- **Every pattern run at 0.76 V timed out in a clean-clone CI run.** The run started at 03:35 UTC
  on 2026-12-23 put all five 0.76 V pattern runs up at once, twenty segments with the short
  benches beside them, about 25 runs on eight cores. A segment then took 2,650 CPU seconds for
  22,600 Newton iterations (117 ms an iteration, against 24 ms with six runs on the machine and
  17 ms alone), so most segments passed the bench's 45-minute guard and the run was stopped.
  Fix: whole-macro runs wait for one of a fixed number of lock-file slots, one a core, and a
  segment's guard is 120 minutes (the bench's own limit is 180). In the next run, with six
  slots, a segment took 880 to 960 CPU seconds.
- **VDDP droops at the start of every access.** At tt, 0.76 V, the gated periphery supply fell
  53 mV within 2 ns of the rising CLK (read from a pattern run to 1.7 us on 2026-12-22): the
  header drove VDDP with only its 30 fF wire estimate on it. The mid-access bench measures it
  in a normal write and read at fs_hot, 0.76 V: 59.7 mV. A 2 pF cap_cmim bank alone brought it
  only to 42.3 mV, so most of the droop is the header's resistance under the access current,
  not a short charge step. With a 30 um header and 3 pF it was 22.2 mV. Fix: the header
  widened to 40 um with the 3 pF bank (see the figure in the design review).
- **The code emulation took most of each SNM sample.** Its 500 ns ring run cost 18 to 24 s of a
  25 to 35 s sample. Fix: the run stops at 200 ns, which holds five periods of every ring at
  0.76 V and above, and only a slower ring (0.7 V) is run again to 600 ns; the spans are the same.
- **The standby run clocked through 4 us of power-down** and both calibration windows, about 40
  points a cycle with no powered latch to see them. Fix: CLK runs only for reset, the accesses and
  a few cycles into power-down.
- **The delay chain rippled back through 18 slow stages after every access**, and the
  simulator followed each edge: 205 accepted points an access cycle at tt. Fix: every chain
  stage is reset by ACT directly, and the chain is 16 stages; 172 points an access cycle.
- **The synthesised logic empties VDDP in power-down, and the standby figure fell.** With the
  whole netlist (616 cells and a tie cell, 4,976 MOS) on VDDP beside the macro, `signoff sim
  signoff/agola.toml standby --corner ff_hot` started at 04:05 UTC on 2026-12-24 read
  0.6202 uA, 0 cells lost and 0 read fails, against 1.2646 uA from the same command without the
  logic at 03:40. In a power-down deck of the macro (PD from 40 ns, ff_hot, 0.84 V, averaged from
  3 to 4 us) the logic's leakage pulls VDDP far lower, and the current that VDD gives while
  VDDP is half up, most of it the clock's, goes with it:

  | Deck | VDDP | Current from VDD |
  |---|---|---|
  | macro, CLK stopped | 524 mV | 0.650 uA |
  | macro, CLK running | 391 mV | 1.136 uA |
  | macro and logic, CLK stopped | 76 mV | 0.594 uA |
  | macro and logic, CLK running | 18 mV | 0.622 uA |

  So the standby figure depends on how far VDDP has fallen by the time it is measured: the
  logic's own leakage costs less than what a VDDP at 0.4 to 0.5 V draws from VDD. The bench
  drivers' supply gave 4.04 uA in the first deck and 0.13 uA in the third, which suggests that
  the inputs also feed VDDP while it is up.
- **The standby run with the logic costs 2.2 times as much.** The logic triples the circuit
  equations (9,888 to 27,357) and the device evaluation of an iteration. The first setting
  stopped at 1.470 us, 1.6 ns after the first CLK edge that the logic sees out of reset (no
  access, so no breakpoints), after 184 s, and the second finished in 1,789 s (7,603 accepted
  points), against 377 s stopped at 7.224 us and 506 s on the second without the logic.
- **With the generated table the standby run needs its third setting.** In the clean-clone CI
  run of 05:11 UTC on 2026-12-24 (codes 2/3 at ff_hot, 0.84 V, and the logic synthesised from
  that table, 152 cells) the first setting stopped at 5.720 us, about 60 ns after the wake,
  and the second at 1.470 us, both with "trouble with node xdrv_clk.net1"; the third finished
  (1,277.5 s, 0.6129 uA, 0 cells lost, 0 read fails). Tried by hand on that deck: the first
  setting's 4 ns input window after every rising CLK edge as well, since the logic's flops
  switch at each one. It stopped at 1.470 us all the same, so it was not kept. Not fixed
  (pending, first_setting).
- **Two 0.7 V pattern runs stop with the generated table's codes.** In the same CI run the
  stretch runs at ss_cold and sf_cold, 0.7 V (codes 2/2, against 2/0 and 3/0 with the
  hand-set table), stopped on the first setting about 0.29 us in, at the CLK driver, and were
  given up, since below the rail only the first setting is tried. tt, ff_hot and fs_hot at
  0.7 V read 0 fails. Not fixed: the row is a stretch row (pending, pattern_0v70_stops).
- **A pattern run repeated its reset in every segment, and a stop still cost a rerun.** Each of
  the eight segments ran four reset cycles before its first access (about 240 of its 2,400
  points), and in the clean-clone CI run of 16:24 UTC on 2026-12-24 one fs_hot, 0.76 V segment
  needed the second setting while the 0.7 V runs at tt and ss_cold stopped in segment 24 (0.356
  and 0.614 us in, at the CLK driver's inner node) and were given up. Three attempts, each read
  from `signoff sim signoff/agola.toml pattern` on a loaded machine (schematic periphery,
  extracted core, 2026-12-24):
  1. One reset run a corner, from reset to 15.6 ns into the idle READY cycle, writes its last
     point as a binary raw file, and the segments after the first start from that state with
     their own cell states (agola/snapshot.py); the pattern runs as four segments of sixteen
     accesses. At tt, 0.76 V the run took 66,534 Newton iterations against 74,977 for eight
     segments (-11%), with 0 fails and the same 24 ns windows. ff_hot and sf_cold (0.76 V)
     finished on the first setting; ss_cold, 0.76 V stopped in segment 32, 28.8 ns
     after a write's edge, past the 24 ns window (WE1 falls at 25.0 ns there), and fs_hot,
     0.76 V in segment 48, 16.5 ns after a read's edge, inside the window.
  2. The first setting's 1 ns window runs to 6 ns after WE1 falls at the bench's corner,
     supply and temperature (control phase table: 19.5 ns at ff_hot, 24.0 at tt, 31.0 at
     ss_cold, 0.76 V), and below the rail to that or 36 ns, whichever is later. ss_cold,
     0.76 V then finished on the first setting, and so did tt at 0.8 V and all five 0.7 V runs
     (0 fails), among them tt and ss_cold, which had stopped before. fs_hot, 0.76 V still stopped in
     segment 48, now 9.5 ns after its first read's edge, and ff_hot, 0.76 V, whose window now
     ends at 20 ns, in segment 16, 7.2 ns after a read's edge; both inside their windows, and
     both finished on the second setting. The clean-clone CI run of 23:00 UTC (commit cd2c0be)
     gave the same: those two reruns, every other run on the first setting, 0 fails.
  3. On that fs_hot segment's deck by hand: half-nanosecond corners through the whole 24 ns
     window. It finished (18,849 iterations, against 15,521 to 16,109 for the other segments
     on the first setting and 22,184 for the second setting), but the half steps would cost
     about a fifth more on every segment, more than the one rerun, so they were not taken.
  Kept: attempts 1 and 2. The stops remain chaotic, so one segment in a run may still need
  the second setting (pending, first_setting).

## Margin model and code table

- **Write margins came out equal for unequal cases.** The first model deck put all cells of a
  supply on one wordline sweep. The first cell to flip ended the sweep's continuation, and
  the fresh operating point that ngspice then solved set the other cells at random: at tt,
  0.82 V the grid read 324.5 mV for no assist and for -0.1 V of NBL alike, and the fit's
  largest residual was 93 mV. Fix: one deck a cell (0.25 s each). The butterflies stay
  batched, since a forced half-cell has one stable point.
- **Butterflies bent at low supply with a fixed NBL grid.** At 0.45 V a bitline of -0.2 V
  made a half-cell's curve rise by 11 mV, which the curve check rejects. Fix: assist levels
  on the grid as shares of the supply (0, 13 and 26% NBL, 0 to 19.5% boost), which reach past
  code 3 at every supply and stay inside what the generators give.
- **The assist levels are not shares of the supply.** With runs at 0.68 and 0.84 V only, the
  model put code 1's boost at +16.9 mV at tt, 0.76 V where the run gave -8 mV, and code 2's
  NBL 25 mV short of the run, so model_wm read 41.5 mV against its 20 mV limit with code 2/2.
  Both levels bend sharply between 0.7 and 0.8 V: at tt boost codes 1 to 3 left VDDA 7 to 9 mV
  below VDD at 0.68 V, against 37 to 139 mV above it at 0.84 V. Fix: assist runs at 0.70, 0.76, 0.80, 0.84 and 0.90 V, drawn straight between; the
  comparison then judges the fitted cell equations, which never saw 0.76 V. Error at tt
  1.4 mV, 0.2 to 1.9 mV over the ten corner files (`make code-table`, 2026-12-24).
- **The write path stops below 0.7 V at the slow corners.** The fight run (four cells written
  onto a line already driven negative) did not flip its cells within 12 ns at 0.6 V at
  ss_cold, sf_cold and tt at 0 C, and at 0.5 V at tt. The assist runs start at 0.7 V and the
  model keeps the 0.7 V share below it, so its Vmin below 0.7 V is a cell figure, not the
  macro's.
- **The boost does nothing at ss.** At ss_cold, 0.76 V every boost code leaves VDDA 8 to 11 mV
  below VDD during the wordline, and the read margin loses about 6 mV; the cause has not been
  examined. The table rule sees it (ss is best at code 0/0, 72 mV of
  slack against 66 mV at 2/2). Not fixed: the pattern and every row hold at ss_cold.
- **The table rule first gave one code everywhere.** Each bin took the code with the largest
  worst slack of its dies, and that worst die is mostly the ss die, which no code helps
  (66.2 mV at 2/2, 72 mV at 0/0). The edge search then found nothing to gain from any split
  and pushed every edge below the dies' counts, so the table read code 2/2 for every count
  pair. Synthesis then removed the ring counters as dead logic (9 of 41 flops left), and the
  counters bench had nothing to run. A first search, judged by worst slack alone, had moved
  two skew edges to 149 and 150 in 1/128, through the fs dies' counts. Fix: of the codes that
  keep every die of a bin at or above zero slack, the bin takes the one with the largest mean
  slack over its dies. The ff dies then get boost 3 (132 mV of slack against 109 mV at 2/2),
  and the table splits on speed at 133 counts with every CI calibration clear of the edges
  (`make code-table`, 2026-12-24).

- **The assist levels were taken on the wrong timing.** The boost and NBL decks that fed the
  model raised BST_EN 1 ns before WL and fired WE2 a fixed time after it, while the drawn boost
  takes 1.35 to 2.05 ns to reach half its swing and the control leads the wordline by 2.9 to
  5.8 ns. At ss_cold, 0.76 V every boost code read VDDA below VDD and NBL code 3 read -7 mV, and
  the levels bent and crossed between codes below 0.8 V. Fix: the block decks take the
  control's own phases (the phases bench, gathered into model/data/phases.csv), and the model
  bench runs the control at each of its supplies. With them ss_cold, 0 C at 0.76 V reads
  +40/+90/+137 mV of boost and -46/-87/-127 mV of NBL for codes 1/2/3, and every level grows
  with code from 0.66 to 0.84 V (`make code-table`, 2026-12-24).
- **The NBL is a pulse.** With the control's timing the four written cells have flipped before
  WE2, and their columns pull the line back towards VSS within about a nanosecond of its
  deepest point (tt, 0.8 V, code 3: -197 mV, then -45 mV one nanosecond later). Both the
  deepest level and the level as WL falls (about -2 mV) misstate what a weak cell sees. Fix:
  the level counted is the one the line holds a cell's flip time after its deepest point
  (tt, code 3: -148 mV). The run ends 6 ns after WE2, since the first cut of the re-timed deck,
  run to the wordline's fall, made each column half-select hold sample about 50% dearer.
- **The control does not close a write below 0.66 V at ss_cold.** At 0.62 and 0.64 V, 0 C the
  boost ends before the write wordline falls, because the access runs past the falling CLK.
  The assist runs therefore start at 0.66 V, and a Vmin with assist below that is printed as
  not measured rather than taken from a level scaled down from 0.70 V.
- **The least-assist rule gives 0/0 everywhere, and synthesis then removed the counters.**
  With the re-timed levels every die holds its limits from 0.76 to 0.84 V without assist (the
  sf die at 0 C keeps 38.8 mV), so the table reads 0/0 in every bin. Yosys then removed the
  ring counters as dead logic, which left the counters benches and the gate-level testbench,
  which probes the sampled counts, with nothing to run. Fix: the sampled counts carry a keep
  attribute, so the counters stay whatever the table holds (37 flops against 41 with a table
  that uses every code bit). The smaller routed block (144 cells against 206) then left too
  little width for the platform's TopMetal1 straps (PDN-0185) at 25% and at 20% core
  utilisation, so the flow now places at 15%.
- **With boost code 0 the macro's rows no longer exercise the boost bank.** The planted faults
  boost_plates_inverted and boost_code_inverted, aimed at row_hs_rsnm, move nothing there once
  the table gives code 0. Both are now aimed at the drawn core's boost_step row, which runs the
  bank at code 3 on the whole array's load.
- **pd_midaccess stopped with boost code 0.** The bench times the boost's fall against the
  wordline's, and with the table's code 0 VDDA never rose, so its measures found nothing and
  the clean-clone CI run of 16:24 UTC on 2026-12-24 (commit c8bdef4) read pd_midaccess and
  vddp_droop as not measured. Fix: the bench runs boost code 3 whatever the table gives, since
  the hold that keeps the boost up until every wordline is low must serve any table. It reads
  0 cells disturbed, every wordline low 3.472 ns or more before the boost drops and 16.0 mV of
  VDDP droop (signoff sim at fs_hot, 0.76 V, 272.6 CPU s).
- **nbl_worth: code 0 never failed.** Three attempts, each 25 fixed-seed samples of four bits
  written on one NBL line at sf_cold with the control's phases:

  | Attempt | Supply, VDDA | Fails, code 2 / code 0 | Slowest flip after WL, code 2 / code 0 |
  |---|---|---|---|
  | CI run of 05:11 UTC on 2026-12-24 (commit 5190c44) | 0.76 V, VDDA at VDD | 0 / 0 | 2.57 ns (earlier 30-sample run) |
  | boost code 2 on the loaded VDDA | 0.76 V, 768 to 804 mV | 0 / 0 | 2.93 / 2.93 ns, WE2 at 2.80 ns |
  | boost code 2 on the loaded VDDA | 0.70 V, 689 to 721 mV | 0 / 0 | 5.11 / 5.72 ns in a 10.3 ns wordline |

  The written cells' own fight pulls the floating VDDA down by 50 to 80 mV before they flip,
  which helps the write. Without assist the static write margin at 0.70 V is 61.5 mV mean with
  16.3 mV sigma (10 samples), so a failing cell lies about 3.8 sigma out, beyond any sample
  count that CI can afford. A fixed weak cell (its devices shifted to a set number of sigmas)
  would show the NBL's worth in one run; it is not built yet (pending, nbl_worth).

## Drawn core

- **A planted fault's build failed on the kit's PCell library.** In the clean-clone CI run of
  22:54 UTC on 2026-12-23 (commit 550e17a), the build of boost_code_inverted stopped in KLayout
  with "No such file or directory: '/tmp/bondpad_code_pre.py'": the kit's PCell library writes
  each preprocessed module to one fixed name in the temporary folder and deletes it once
  loaded, and the two faults that rebuild the layout ran KLayout at the same time. The run
  counted no catch for that fault (it is a listed miss); the other fault's build could have
  failed the same way. Fix: the Makefile gives each layout build a temporary folder of its own
  (TMPDIR=build/tmp).

- **The first draw was two to three times too slow after extraction.** It put every device in
  one row, PMOS groups in their wells beside the NMOS, with one Metal3 track a net in a channel
  above. LVS matched and DRC was clean, but the extracted cells failed all three rows of
  signoff/core.toml: step 1 took 3.1 ns against 1.4 ns on the schematic, the boost gave 1.7 mV
  in its window and the NBL line had not fired when the cells flipped. A gate's NMOS and PMOS
  sat 20 to 50 um apart, so the wiring came to 123 fF in the write driver, 167 fF in the NBL
  generator and 380 fF in the boost (counted from `signoff extract`). Spacing the tracks at
  0.8 um instead of 0.3 um made it worse, because every stub grew longer (boost -39 mV).
  With every capacitor taken out of the extracted write driver, step 1 took 1.3 ns, which
  showed the wiring was all of it. Fix: two rows with each gate's pair one above the other and
  the channel between them, local nets sharing tracks end to end, ground under the NMOS row
  and the PMOS supplies over the PMOS row, the NBL clamp next to the bank, and in the write
  driver the step-1 path at the centre with its tracks lowest. Removing the capacitors on
  we1_n or on dn_bl alone had saved 0.45 and 0.53 ns, so the WE1_N transistors of the two NORs
  are drawn with source and drain swapped, which puts a quiet terminal beside the WE1_N gate
  stub. Wiring is now 45, 79 and 174 fF, and the rows give 1.953 ns, 114.6 mV and 151.9 mV.
- **The kit's DRC deck grows a buried layer under a wide NWell.** A common NWell over a PMOS
  group that was 3 um or more across got a generated nBuLay, which merged with the ntap's own
  into shapes under 1 um (NBL.a). Fix: the common well stays under 3 um high, and a taller
  PMOS (2.4 um in the boost) keeps its PCell's own well.
- **The first NBL bench measured the firing delay, not the depth.** It read the line when the
  last of four cells flipped, with the wordline 1 ns after WE2. A cell flips within 0.1 to
  0.3 ns once its wordline opens, so any cell that opened before the plates fell read a
  positive level (+30 mV extracted). A load of four cells that never flip was tried next; it
  read 105 mV on the schematic, because its fight charge over 3 ns is many times the 5 to 15 fC
  that four real cells take before they flip. Fix: real cells whose wordline opens with WE2,
  and the row reads the deepest level after WE2.
- **The drawn write drivers take 27 mV of the NBL depth.** With the four drivers' output
  stage as bare kit transistors, the extracted generator reached 151.9 mV at sf_cold, code 3.
  With the drawn drivers as its load it reached 136.6 mV against 144 mV (163.5 mV on the
  schematics): each driver adds 3.7 fF on NBL, mostly coupling to we1_n and dn_bl, which stand
  still while the line falls, and 2.4 fF on WBL, which the pull-down ties to the line.
  Fix: a larger bank unit, sized from the charge balance. At code 3 the plates couple
  VDDP times the bank's capacitance onto the bank plus about 150 fF of drawn line, less the
  charge that four cells fighting at sf_cold draw while the line is low. The 1x and 2x units
  stay identical, with their dummies. The write drivers' wiring is left as drawn. Attempts,
  each read with `signoff sim signoff/core.toml nbl --corner sf_cold` on the extraction on
  2026-12-23:
  1. Units of 3.3 um (16.9 fF, 51 fF at code 3) gave 153.3 mV. The balance had predicted
     about 160 mV with 6 fC of fight, but the deeper line draws about 8 fC.
  2. Units of 3.5 um (18.9 fF, 57 fF at code 3) gave 164.0 mV, which is the former schematic
     depth, and 195.2 mV on the schematics (the same command with `--schematic`). Column
     half-select hold margin with the extracted generator and drivers stays far above its
     limit. Its mean - 3 sigma over 20 samples at 85 C (`signoff sim signoff/agola.toml hsnm
     --samples 20`, generator and drivers extracted, cells schematic) is 297.6 mV at ss_cold
     (code 2, bitline down to -119 mV) and 280.9 mV at sf_cold (code 3, down to -158 mV),
     against 60 mV. In the whole-macro bench (`signoff sim signoff/agola.toml nbl_fight
     --corner sf_cold`, generator and drivers extracted) code 3 now reads -134.4 mV at the
     flip and -172.3 mV deepest in the write sequence, against -120.7 and -144.3 mV with the
     3 um units. The sequence depths of codes 1 to 3 are -64.4, -131.2 and -172.3 mV, close
     to the architecture's steps, but at the flip code 1 gives only -14.8 mV and code 2
     -113.1 mV.
- **The 3.5 um bank units broke TopMetal1 width at the dummies** (TM1.a, four markers). The
  TopMetal1 that ties a dummy's top plate to its tab assumed the inset of the PCell's own
  TopMetal1 at 3 um (0.24 um). At 3.5 um the inset is 0.49 um, because it follows the Vmim grid,
  and the join left a 1.49 um neck. Fix: the bank reads the inset from the PCell.
- **nbl_fight printed one write-sequence flip time for every code** (0.300 ns at sf_cold,
  extracted cells). This is the circuit, not the measurement. In the macro's sequence the
  four cells flip 0.3 ns after WL at sf_cold, 0 C (0.2 to 0.5 ns in the hsnm runs at 85 C),
  well before WE2 fires 2 ns after WL, and nothing ahead of WE2 depends on the code, so the
  decks agree to the picosecond up to the flip. With the 3.5 um units every code reads
  0.301 ns. The figure stays, with a comment in the bench. The sequence's depth and bitline
  level, and the fight run's level at the flip, are the figures that read the code.
- **The core was sized against the first-cut cell and not rerun after the cell change.** With
  the chosen cell as its load, `signoff run signoff/core.toml` (extracted) read an NBL depth of
  138.5 mV at sf_cold (at least 144), a boost step of 76 mV at fs_hot (at least 108) and write
  step 1 in 2.081 ns at ss_cold (at most 2), against 164.0 mV, 114.6 mV and 1.953 ns with the
  first cut. The boost lost most, because each cell's high node now carries a 0.6 um pull-down
  gate: VDDA comes to about 570 fF at fs_hot. The NBL line carries heavier bitlines and a
  stronger fight. In the write, WE1_N took 0.4 ns and DN_BL another 0.5 ns before WBL moved,
  and the bitline then fell through the mux. We tried sizes on the extracted netlists of that
  run, in copies of the benches' own decks:

  | Change | Figure |
  |---|---|
  | boost units 5.3 um | 113.4 mV |
  | boost units 5.6 um | 123.5 mV |
  | boost units 5.6 um, plate PMOS 1.5 times as wide | 127.2 mV |
  | NBL units 4.2 um, first-cut write drivers | 172.6 mV |
  | write: NBL pass devices 2.4 um | 1.917 ns |
  | write: also WE1 inverter 1.2/2.4 um | 1.714 ns |
  | write: also NOR pull-ups 2 um | 1.460 ns |
  | write: pass devices 2.4 um, WE1 inverter 0.9/1.8 um, NOR pull-ups 2 um | 1.533 ns |

  With only the units enlarged, the boost plates were still rising when the bench's window
  opened, so the plate drivers grew with them. Fix: boost units 5.4 um with plate drivers of
  4.5 and 9 um (PMOS) and 1.8 and 3.6 um (NMOS), NBL units 4.2 um, and the last write-driver row
  of the table. The drawn cells read 161.6 mV, 119.6 mV and 1.646 ns (extracted, `signoff run
  signoff/core.toml` started at 08:30 UTC on 2026-12-23, DRC clean, LVS matched). With the
  new write drivers, whose larger pass devices load the line, 4.0 um NBL units gave 153.0 mV,
  too little margin for the macro benches.
- **Write step 1 was timed on a lighter NBL line than the macro's.** The write bench held the
  line with a bare 4.8 um clamp and one driver, and raised WSEL early and WL with WE1 (1.646 ns
  at ss_cold). With the extracted NBL generator at code 0, the four drawn drivers with their
  columns, and WE1, WL and WE2 at the control's own phases, step 1 took 2.135 ns against the 2.0
  ns row, and the line rose 71 mV above VSS while the bitlines fell. Extra clamp width added to
  the extracted generator in copies of the new deck gave 2.005 ns (+2.4 um), 1.941 ns (+4.8 um)
  and 1.904 ns (+7.2 um), in 0.6 um fingers. Fix: the write bench loads the line as the NBL
  bench does (one run, bits 0 and 1 writing 0 and bits 2 and 3 writing 1, about 30 s of CPU),
  and the clamp is twice as wide. Attempt, read with `signoff sim` on the extraction on
  2026-12-24 (write at ss_cold, nbl at sf_cold):
  1. Clamp 9.6 um in eight 1.2 um fingers, in the same footprint: step 1 in 1.917 ns (1.897 ns
     for D = 1), up to 135 uA through the clamp with a 39 mV bump, NBL depth 172.5 mV against
     171.1 mV with the 4.8 um clamp. DRC clean and LVS matched, with boost_step at 112.8 mV
     (fs_hot), in a whole `signoff run` of the core with nblgen listed in the write bench's
     cells.

## Control and power

- **A write with RD high fired the sense amplifier.** SAE was gated by RD alone, so with
  RD = WR = 1 it fired on sense lines that the write had cut off and overwrote Q, and the
  read's wordline end cut the write to half. Control bench at tt, 0.8 V: SAE 833 mV, Q moved
  800 mV, wordline 3.99 ns against 8.10 ns. Fix: SAE takes a read-only term (RD and not WR);
  after it SAE stays at 1 mV and the wordline is 8.07 ns against 8.05 ns for a plain write.
- **READYI started an access without a clock edge.** GO took READYI directly, so a strobe
  latched at the edge where READYI rose ran at once, in the cycle where the codes change and
  before the boost override had let go. Control bench at tt, 0.8 V: the wordline reached
  822 mV in that cycle. Fix: READYI passes a latch open while CLK is low, cleared in reset;
  the wordline stays at 0 mV in that cycle and the read runs at the next edge.
- **The wordline clamp fought the driver, and the boost left first.** On PD or RST_N mid-access
  the 0.3 um clamp pulled against the 1.6 um pull-up until the control reset reached the
  driver, and BST_EN fell before the wordline. Mid-access bench at fs_hot, 0.76 V, before the
  fix: the wordline stood at 585 mV when the boost dropped and fell 0.74 to 1.35 ns after it.
  The 3-sigma weak half-selected cell kept its data even so, at -760 mV, so the order figure
  is what the bench reads first. Fix: the clamp signal cuts the driver's pull-up (a series
  PMOS twice the pull-up's width, 50 ps on the wordline rise at tt), the clamp is 0.6 um, and
  the control reset follows the clamp by four long-channel stages; the logic reset and the
  header's turn-off come after the control reset. The wordline is now low 3.20 to 3.27 ns
  before the boost drops (final circuit, 40 um header).
- **Standby rose from 0.366 to 1.194 uA** at ff_hot, 0.84 V, once CLK ran through power-down,
  the logic's outputs came from gates on VDDP and the header grew from 12 to 40 um for the
  droop row. Still under the 2 uA row, with every cell kept and the words read back. The
  first integration setting stopped with "timestep too small" at 4.92 us, in power-down with
  CLK running (628 s), and the rerun with gear at trtol=7 finished (1,065 s, 7,426 accepted
  and 2,041 rejected points), so the run cost about 28 CPU minutes under load.
- **VDDP drooped 24.1 mV with the chosen cell** in the last CI run (fs_hot, 0.76 V), against
  the 20 mV row and 18.4 mV with the first-cut cell. The resized core adds little: a copy of the
  pd_midaccess deck stopped after the two normal accesses (320 ns, schematic periphery,
  extracted core, 2026-12-23) read 24.8 mV with the 40 um header, at its deepest about 20 ns
  after the rising CLK. More decoupling does little and a wider header much, so it is still the
  header's resistance under the access current:

  | Header | Decoupling | Droop |
  |---|---|---|
  | 40 um | 3 pF | 24.8 mV |
  | 60 um | 3 pF | 18.2 mV |
  | 60 um | 4 pF | 17.7 mV |
  | 70 um | 3 pF | 16.2 mV |

  Fix: a 70 um header (35 fingers) with the 3 pF bank. The whole bench, `signoff sim
  signoff/agola.toml pd_midaccess --corner fs_hot -j 2` started at 08:29 UTC on 2026-12-23
  (schematic periphery, extracted core), reads 16.2 mV, 0 cells disturbed, and every
  wordline low 3.46 to 3.54 ns before the boost drops. A wider header leaks more in
  power-down. In a deck of the header alone at ff_hot, 0.84 V, gate at VDD and VDDP at 0 V,
  it leaks 181 nA at 70 um against 103 nA at 40 um. The real VDDP sits above 0 V in
  power-down, so standby rises by at most 78 nA over the 1.194 uA of the last standby run
  (first-cut cell), well inside the 2 uA row. The standby bench has not been run with the new header.
- **boost_plates_inverted was not caught in the last CI run.** The patch rewired the bank in
  the boost schematic only, while the macro benches simulate the boost from its drawn
  layout, so the faulted copy ran the same circuit as the clean one (row_hs_rsnm 142.35 mV in
  both). Fix: the patch now rewires the drawn bank as well, so LVS still matches and the
  extracted boost carries the slip, and the fault builds the layout (`make build`). In a
  15-sample trial at fs_hot (signoff sim, 2026-12-23, extracted boost) VDDA fell to about
  624 mV during the wordline and row_hs_rsnm read 19.1 mV, far under its 60 mV row.
  boost_code_inverted got the same treatment and is still not caught (106.8 mV, VDDA 752 mV;
  103.0 mV over 100 samples in the clean-clone CI run of 23:52 UTC on 2026-12-23), so it
  stays a listed miss.
- **The standby figure depended on its window.** The VDDP-good detector was an inverter on VDD
  with VDDP as its input, so it conducted while VDDP decayed through its trip, and the bench
  averaged a fixed 2.5 to 3.7 us after PD. In the standby run at ff_hot, 0.84 V of 21:13 UTC on
  2026-12-24 (schematic periphery, extracted core) the supply current rose to 1.38 uA (250 ns
  mean) between 0.5 and 0.8 us after PD, against 0.61 uA settled, and VDDP reached its floor of
  39 mV only 3.2 us after PD. Fix: the detector's sense stage is cut in power-down (an NMOS in series, gated
  by PDB, with a minimum PMOS that holds VGOOD_N high), and the bench averages from the time
  VDDP settles in each run to PD's fall. The decay now shows no bump (0.61 uA in every 250 ns
  window after the first), and the settled mean is 0.614 uA against 0.614 uA before.
- **A settle test on 100 ns spans never settled.** CLK runs through power-down and puts a ripple
  of about 5 mV on VDDP, which read as 50 to 60 mV/us over 100 ns spans against a 10 mV/us
  bound. Fix: spans and averaging windows of four CLK periods, laid back from PD's fall, so
  every span edge sits at the same clock phase; VDDP then settles 3.2 us after PD.
- **Four microseconds of power-down left under 1 us settled.** VDDP reaches its floor 3.2 us
  after PD at ff_hot, 0.84 V. Tried: 6 us of power-down, which left 2.8 us to average but
  stopped on the first setting (next note). Fix: 4 us of power-down, and the bench needs at least
  0.5 us of settled time, which leaves two whole 250 ns windows to compare.
- **The standby deck was simulated twice.** A deck with `.meas` lines and a control block that
  calls `run` is simulated again by ngspice in batch mode once the block ends (two "Doing
  analysis" lines in the log, and twice the iterations in the accounting), so the run of
  21:13 UTC took 1,756 s for two runs of 6,610 rows each. Fix: the block ends with `rusage
  all` and `quit`, which print the accounting and skip the second run.
- **With 5 and 6 us of power-down, the standby deck stopped on its first setting.** Each stop
  was "timestep too small" at ff_hot, 0.84 V (schematic periphery with the gated detector,
  extracted core). With 6 us the stops were at 7.720 us, 1.5 ns after the second CLK edge of
  the wake (no extra breakpoints); at 7.630 us, 5.4 ns after PD fell (1 ns corners from the
  first wake edge); and at 9.355 us, in the reads after the wake (0.5 ns corners from PD's fall
  through 36 ns after each of the first two wake edges). With 5 us it stopped at 6.720 us,
  1.6 ns after the second wake edge. The second setting stopped at 1.470 us, before
  power-down, in every run. Fix: back to 4 us of power-down, with the gated detector and the
  wake breakpoints. `signoff sim signoff/agola.toml standby --corner ff_hot`, 22:37 UTC on
  2026-12-24, finished on its first setting: 0.6129 uA averaged from 3.216 us after PD (VDDP
  settled at 38.9 mV) to PD's fall, worst 250 ns window 0.6133 uA, 0 cells lost, 0 read
  fails, 921.9 CPU s.
