AGOLA design review
===================

The plan was reviewed before any circuit existed, by readers who had only the AGOLA
specification and the architecture. They worked concrete cases through it by hand and
reported the faults they could show. A second reading of the plan added cases C1 to C3.
The table keeps each case, what we changed, and the run that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A write at sf_cold with NBL code 3 and cap bcs: once the clamp opens, the four cells
       still fighting push 20 to 40 uA into the floating NBL line and take about half of the
       coupled charge, and a high bitline behind an NMOS-only mux is read down too.
     - high
     - Transmission-gate write path drives the high bitline to VDD. The NBL bank is sized for
       the loaded depth. The clamp stays on at code 0.
     - Block bench nbl_fight (level at the flip, four cells fighting, sf_cold, every code);
       pattern at sf_cold.
   * - R2
     - PD released after a long power-down at ff_hot: overrides drop while VDDP still ramps,
       and nothing resets the VDDP domain, so READY, WLEN or BST_EN can power up high.
     - high
     - The always-on wake sequencer in the power block holds control and the start-up logic
       in reset until VDDP is good. Clamps, the boost override and the Q and READY isolation
       stay until READY rises.
     - standby bench (PD in the middle of a write, wake, READY, every cell checked, words
       read); logic bench cases for reset during calibration and after READY.
   * - R3
     - An SF die that wakes at 0.84 V counts like a TT die at 0.76 V and gets too little NBL.
       Counters sized for 120 can wrap at the fastest point.
     - high
     - The code table reads skew from the count ratio and speed from the sum, and the margin
       model generates it by the rule of C1, which covers a die wherever it calibrates.
       Counters saturate at 127.
     - logic bench saturation cases; ring counts over 5 processes, 3 supplies and
       3 temperatures in model/data/rings.csv (the rings bench, `make code-table`);
       `make cross-calibration` (C3).
   * - R4
     - The planned faults were too weak to move their rows.
     - medium
     - Faults chosen to be large at their judging corner, each simulated before it is listed.
     - signoff's faults check (window_short, boost_code_inverted).
   * - R5
     - The codes cannot see the cap_cmim corner, and each MOS corner carries only one cap corner.
     - medium
     - The table is to take the cap corner that works against each use.
     - Crossing runs outside CI, still to come.
   * - R6
     - A write-margin sweep that stops at VDD never flips an unwritable cell, the failed measure
       keeps its old value, and the model would put Vmin below 0.76 V.
     - high
     - The wordline is swept to VDD + 0.4 V, so an unwritable cell reads a negative margin,
       and a missing flip fails the run.
     - Block bench wm, and its test on a cell that cannot be written.
   * - R7
     - The whole-macro pattern costs tens of CPU minutes a run; rings of 31 stages would make
       the ready bench slow.
     - medium
     - Rings of 13 stages at most. The pattern bench pauses CLK through the calibration window
       and the standby bench through power-down, and the code emulation stops its ring run
       once five periods are in.
     - CI wall time; points a cycle and CPU minutes of one pattern run in the README. Still
       open: a run costs 43 CPU minutes under load against the 25 planned (pending).
   * - C1
     - The table gives a count pair the code that every die producing it needs, while the plan's
       model gives each corner its least assist, so a correct design could fail reset_to_ready.
     - high
     - One rule: each count pair gets, of the codes that hold every die able to give its
       counts (one count either way, calibrated and run anywhere in 0.76 to 0.84 V and 0 to
       85 C), the one with the largest mean slack over those dies; a die's least-assist code
       is only a lower bound. model/table.py generates rtl/code_table.txt from the committed
       model files (`make code-table`).
     - tests/test_model.py checks that the committed table follows the rule from the committed
       model and that every corner's CI calibration sits clear of the edges; reset_to_ready
       with the generated table, 1.374 us at every corner (clean-clone CI run of 05:11 UTC on
       2026-12-24);
       the model bench's drift row fails CI when the circuit leaves the committed model.
   * - C2
     - PD or RST_N during an access can remove the boost while a wordline is still high.
     - high
     - Any reset clamps the wordlines at once and stops the access. The boost override and the
       start-up logic's reset (which clears the codes) lag the clamp by two to three
       long-channel stages.
     - Replaced by R13 below, which found that the clamp does not act first.
   * - C3
     - Codes are set at the wake-up temperature but must hold from 0 to 85 C afterwards.
     - medium
     - The table rule judges every die at both ends of the temperature range and every
       operating supply, apart from where it was calibrated.
     - The rule's test above; `make cross-calibration`: sf and ss dies calibrated at 0.84 V
       and 85 C run the pattern at 0.76 V and 0 C, and an fs die calibrated at 0 C runs it at
       85 C (doc/cross_calibration.md).

The first cut, built at transistor level, was reviewed in turn by reading its netlists,
benches and run logs, with a reproduction of its simulator stops. The table below keeps those
findings (R8 to R15). Each test named runs with `signoff sim` on the schematic unless it says
extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R8
     - Whole-macro runs stopped with "timestep too small" at some corners (ff_hot 0.76 V,
       tt 0.8 V, three corners at 0.7 V) and were run again under other settings, at up to
       40 CPU minutes each. On a long step Newton diverges, the kit's PSP model (no voltage
       limiting through OSDI) returns NaN, and ngspice retries from that NaN: a simulator
       fault, not a circuit one.
     - high
     - Breakpoints keep the steps short while the circuit switches: every nanosecond through
       the first 24 ns after each access edge and after the start, through 4 ns after every
       input change and falling CLK edge, and every half nanosecond through the first 5 ns of
       an access (below the rail 36 and 12 ns); gear with reltol=1e-3 and ngspice's own
       trtol=7 first, then trtol=1.4 and reltol=1e-4 with a 36 ns window. The pattern runs as
       eight segments side by side from their expected cell states, so a stop costs one
       segment's rerun. Below the 0.76 V rail (the 0.7 V stretch row) only the first setting
       runs, and a stop there ends the run as not finished.
     - Every pattern run of CI, its segments rerun printed (segments_rerun); CPU per run and
       CI's CPU time in the README. The CPU target of a pattern run is still missed
       (pattern_cpu in the pending list).
   * - R9
     - RD = WR = 1 is a write, but SAE had no write term: the sense amplifier fired on its
       cut-off sense lines and overwrote Q, and the wordline ended at tap 6, halving the write.
       Control bench at tt, 0.8 V: SAE reached 833 mV, Q changed by 800 mV, and the wordline
       was 3.99 ns wide against 8.10 ns for a plain write.
     - medium
     - SAE is gated by a read-only term (RD latched and WR not), so the read's wordline end
       never comes in a write.
     - Control bench, case RD = WR = 1 with bit 0's column group and a cell on each column:
       SAE stays at 1 mV, Q holds, the wordline is 8.07 ns against 8.05 ns, and the cell takes
       the data. The bench fails otherwise.
   * - R10
     - A strobe held while READYI rose let GO start an access without a clock edge, in the
       cycle where the codes change and while the boost override still held. Control bench
       at tt, 0.8 V: the wordline reached 822 mV in the cycle of the READYI edge.
     - medium
     - READYI passes a latch in control that is open while CLK is low, like the strobes, and
       cleared by the control reset. An access therefore starts one clock after READY rises.
       The start-up logic is unchanged.
     - Control bench, READYI rising 0.5 ns after an edge with RD held: no wordline in that
       cycle, the read at the next edge (4.65 ns after it). The pattern bench holds its first
       strobe across the READY edge, and the standby bench its first read after the wake;
       both drive codes and READYI on the edge where the logic sets them.
   * - R11
     - The start-up logic had no gated supply, and the standby figure was taken with CLK
       stopped and without the logic.
     - high
     - The logic is on VDDP, off in power-down, and recalibrates at every wake. The power
       block's holds keep the wordlines, the NBL line, the boost switch, Q and READY safe
       while the logic's outputs fall with VDDP.
     - Standby bench with CLK running through power-down and the logic's outputs driven by
       kit gates on VDDP, cleared by RSTL_N, and the synthesised logic on VDDP beside the
       macro: 0.6129 uA at ff_hot, 0.84 V, no cell lost, the four words read back (clean-clone
       CI run of 05:11 UTC on 2026-12-24; 1.2646 uA without the synthesised logic, whose
       leakage empties VDDP sooner; see the design notes).
   * - R13
     - PD or RST_N mid-access at fs_hot: the 0.3 um clamp only dragged the wordline to about
       0.55 V against the driver, and BST_EN dropped the boost before the wordline fell.
       Mid-access bench before the fix: the wordline stood at 585 mV when the boost dropped,
       and fell 0.74 to 1.35 ns after it.
     - high
     - The clamp signal also cuts the wordline driver's pull-up, so the clamp no longer fights
       it. The control reset waits four long-channel stages after the clamp, and the logic
       reset and the header's turn-off wait for the control reset, so the boost and the codes
       hold until every wordline is low.
     - Bench pd_midaccess at fs_hot, 0.76 V: PD and RST_N each mid-read and mid-write, a
       half-selected cell with one pull-down 3 sigma weak. Row pd_midaccess, 0 cells disturbed;
       the wordline is low 3.20 to 3.27 ns before the boost drops (0.8 mV at the drop); in the
       clean-clone CI run of 23:00 UTC on 2026-12-24, with the 70 um header and the wire loads,
       3.550 ns or more.
   * - R15 (VDDP droop)
     - VDDP drooped 53 mV at each access (tt, 0.76 V) with only a 30 fF wire estimate on it.
     - medium
     - A 3 pF cap_cmim bank on VDDP and a 70 um header. The header was 40 um until the chosen
       bit cell raised the droop to 24.8 mV (a 320 ns copy of the bench's deck).
     - Row vddp_droop, from the normal write and read of bench pd_midaccess at fs_hot,
       0.76 V, schematic periphery and extracted core: 16.2 mV (run of 2026-12-23, 08:29 UTC;
       59.7 mV before the fix, 18.4 mV with 40 um and the first-cut cell). reset_to_ready was
       unchanged at tt, ss_cold and ff_hot (1.374 us) with the 40 um header, and the standby
       bench woke through the new VDDP load. With 70 um both have run since: in the clean-clone
       CI run of 23:00 UTC on 2026-12-24 the droop read 16.4 mV, reset_to_ready 1.374 us at
       every corner, and standby 0.613 uA.
   * - R12
     - No binding row exercises the negative bitline: nominal cells flip before WE2 fires, so
       its worth shows only on weak cells under mismatch, which no bench ran.
     - medium
     - A project row, nbl_write: four bits written on one NBL line at sf_cold, 0.76 V, with the
       control's own write timing, fixed-seed samples, 0 failures with the calibrated code;
       each sample also runs code 0 and prints its failures and slowest flip beside it.
     - Row nbl_write, 25 samples. In 30 samples run while choosing, 0 fails with code 3 and
       0 with code 0: every written cell flipped before WE2 (slowest 2.57 ns after WL), so the
       assist's worth does not show at this count. Still open as a demonstration.
   * - R14
     - The cell was sized by width, but a 0.15 um lv NMOS carries 19.0 uA against 20.1 uA for
       0.3 um, so the intended cell ratio of 2 was about 1.06.
     - medium
     - Three cells compared by mean - 3 sigma of RSNM, HSNM and write margin, and by leakage.
       The chosen cell has a 0.6 um pull-down (40.1 uA) and 0.3 um pass gates (20.1 uA),
       ratio 2 in current; its row half-select RSNM is 157.8 mV against 145.1 mV for the first
       cut (30 samples), at 29% more cell leakage.
     - The cell table in the bit cell notes; rows row_hs_rsnm, col_hs_hsnm and cell_wm; the
       column slice at all five corners.
   * - R15 (boost fault)
     - The planted fault boost_code_inverted is not caught (64.5 mV against 60 mV at fs_hot).
     - medium
     - A second boost fault that row_hs_rsnm catches: the bank's capacitors hang on the plate
       NAND outputs, so the plates fall while BST_EN is high. The old fault stays, listed as a
       miss. The VDDP droop of this case has its own row above.
     - The faults check. Trial on a patched copy (rsnm, fs_hot, 15 samples): 53.9 mV with the
       chosen cell, -24.2 mV with the first cut. In the clean-clone CI run of 23:52 UTC on
       2026-12-23 the fault's run read 16.5 mV (mean 44.1, sigma 9.19, 100 samples): caught;
       boost_code_inverted read 103.0 mV there, not caught, listed.

The calibrated circuit with its drawn core was read again, by its netlists, benches, model and
table, with single block runs at one corner and a clean-clone CI run. Its cases R16 to R20 and
R24 are closed here, each by the run that covers it; R21 to R23 and R25 follow in the next
table.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The assist levels that fed the model, the table and the boost rows came from block decks
       whose timing was not the macro's: BST_EN 1 ns before WL, where the drawn boost needs 1.35
       to 2.05 ns to reach half its swing and the control leads WL by 3.4 to 5.8 ns. At ss_cold,
       0.76 V every boost code read VDDA below VDD and NBL code 3 read -7 mV.
     - high
     - The phases bench runs the control through a write and a read. Its phases are gathered
       into model/data/phases.csv (five corners, 0.70 to 0.84 V, 0, 27 and 85 C) for the
       sampled benches, and the model bench runs the control itself at each of its supplies.
       The NBL level is the one the line holds a flip time past its deepest point, with four
       bits written on the line.
     - Model bench at every corner (make code-table, 2026-12-24): ss_cold 0 C at 0.76 V now
       reads +40/+90/+137 mV of boost and -46/-87/-127 mV of NBL for codes 1/2/3, and every
       level grows with code from 0.66 to 0.84 V; the bench fails on one that does not
       (model/fit.py, with its unit test). Plot in the datasheet.
   * - R17
     - The write benches held VDDA at VDD although the boost is on for every write.
     - high
     - wm and nbl_write run the boost with the calibrated code on a VDDA loaded by the whole
       array (256 cells, the n-well estimate and the wire), with the control's write phases;
       the macro's VDDA gets the same wire and well.
     - Rows cell_wm (42.5 mV, 30 samples), nbl_write (0 fails, 25 samples) and
       model_wm_sampled (model 7.7 mV above the sampled mean) at sf_cold, 0.76 V, in the
       clean-clone CI run of 16:24 UTC on 2026-12-24, with the table's codes 0/0.
   * - R18
     - The generated table had collapsed (every die NBL 2, boost by speed alone) because its
       rule put no cost on assist.
     - high
     - Each count pair takes the least assist (fewest steps, then less boost) that holds all
       its dies at their limits from 0.76 to 0.84 V and 0 to 85 C. With the re-timed levels
       the model finds that no die needs assist in that range, so the table gives 0/0 to every
       pair; the datasheet gives each die's supply below which each assist is needed. The
       ring samples carry a keep attribute, so synthesis keeps the counters whatever the
       table holds, and the flow holds them through floorplanning.
     - Unit tests of the rule on made-up corner models whose needs differ, and on the
       committed model; the corner dies' words and edge clearance at every calibration.
   * - R19
     - vmin_gain used 0 mV for both SNMs, scaled each code's 0.70 V level below the assist
       runs, and printed a floor where both Vmins sat at the bottom of the data.
     - medium
     - Vmin holds every margin at its limit. Assist runs start at 0.66 V, the lowest supply at
       which the control closes a write inside the high half of the clock at ss_cold. A Vmin
       with assist below the runs, or both Vmins at the cell grid's floor, is not measured.
     - Model bench (vmin_gain prints no figure where not measured, with the reason); unit
       tests of vmin and its gain.
   * - R20
     - The logic bench read a table whose bins were nearly equal, so three RTL bugs passed it;
       the counters bench never switched bits 4 to 6.
     - medium
     - The logic bench and the flow's gate-level run also use tests/cases/code_table_fixed.txt,
       whose bins all differ (the gate-level run on a netlist synthesised from that table). The
       counters bench can run the whole 16-cycle window.
     - Faults skew_swapped, skew_stuck and speed_strict on row logic_bench (142, 100 and 2
       failures against the fixed table); row counters_whole_window at ff_hot, 0.84 V, 0 C
       (90 and 94 edges, none missed).
   * - R24
     - model_current guarded only part of the model files, no sigma and no ring count, and the
       model's tests missed several planted bugs.
     - medium
     - The drift covers every mean margin, assist level and sigma at 0.76 to 0.84 V, and the
       levels at the other end of the temperature range; ring counts have a row of their own;
       collect refuses a grid with a run missing or repeated.
     - Rows model_current and model_rings_current; unit tests for each listed bug, each seen
       to fail with its bug planted.

The same reading found four more cases, which the next round of work took up: rows on lighter
loads than the macro's (R21), a standby figure that depended on its window (R22), long nets
without wire loads (R23), and the cost of CI (R25).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R21
     - write_step1 loaded the NBL line with one driver and a bare clamp and raised WL with
       WE1. With the extracted NBL generator at code 0, the four drawn drivers and their
       columns, and the control's own phases, step 1 took 2.135 ns at ss_cold against 2.0 ns,
       and the line rose 71 mV while the four drivers pushed up to 135 uA into the clamp.
     - medium
     - The write bench builds the line as the NBL bench does, and the clamp is twice as wide
       (9.6 um in eight 1.2 um fingers, same footprint, redrawn). boost_step already took its
       window from the write wordline's rise to its fall in the control's phases.
     - Rows of the drawn core on the extraction (`signoff sim` and `signoff run
       signoff/core.toml`, 2026-12-24): write_step1 1.917 ns (1.897 ns for D = 1) at ss_cold,
       nbl_depth 172.5 mV at sf_cold, boost_step 112.8 mV at fs_hot; nblgen DRC clean and LVS
       matched.
   * - R22
     - The VDDP-good detector was an inverter on VDD with VDDP as its input, so it conducted
       while VDDP decayed through its trip (1.38 uA over 250 ns at ff_hot, 0.84 V, against
       0.61 uA settled), and the standby bench averaged a fixed 2.5 to 3.7 us after PD, while
       VDDP reaches its floor only 3.2 us after PD.
     - medium
     - The detector's sense stage is a NAND of VDDP and PDB: an NMOS as wide as the sense
       device cuts it in power-down (the trip moves under 2 mV at every corner) and a minimum
       PMOS holds VGOOD_N at not good. The bench finds in each run when VDDP has settled
       (slope under 10 mV/us over four CLK periods), averages from there to PD's fall, needs at
       least 0.5 us of it, and prints the worst 250 ns window; the datasheet plots the whole
       power-down current.
     - Row standby at ff_hot, 0.84 V (`signoff sim`, 22:37 UTC on 2026-12-24, first setting):
       0.6129 uA settled, worst window 0.6133 uA, VDDP settled 3.216 us after PD at 38.9 mV,
       0 cells lost, 0 read fails; the decay averages 0.73 uA with no bump. Unit tests of the
       settle time, the averages and the worst window.
   * - R23
     - The long macro nets had no wire load, and VDDA's 40 fF left out the array's n-well.
     - medium
     - Estimates by span in the macro (spice/agola.spice), scaled from the wordline's 8 fF
       over 16 columns: 8 fF for WE2, BST_EN, WSEL, WSEL_N, RSEL_N, DL, QI, WLCLAMP, NBL_HOLD
       and BST_HOLD, 4 fF for RSTC_N and AR, and 50 fF of n-well on VDDA beside the array's
       40 fF wire (the macro had counted that wire twice). The control bench, which gives the
       block benches their phases, carries the same wires and the NBL generator's input on
       WE2; WE2 now rises 0.26 to 0.41 ns later (phase table regenerated by `make code-table`,
       model files with it, table unchanged at 0/0).
     - The pattern, standby and mid-access benches on the loaded macro, and every block bench
       that reads the phase table.
   * - R25
     - CI cost 502 CPU minutes, 320 of them in the eleven pattern runs; segments reran after
       stops at sf_cold and ff_hot, 0.76 V, the 0.7 V runs at ss_cold and sf_cold stopped and
       were given up, and the standby run needed three settings.
     - high
     - One reset run a corner and four segments, the later three started from the reset run's
       snapshot at READY; the first setting's breakpoint window runs to 6 ns past the
       corner's write end; the standby run kept to 4 us of power-down, where it finishes on
       its first setting; `.ci/run` prints its CPU line whatever the tests give, and the README
       gives each bench's CPU. Three attempts on the stops are in the design notes.
     - Clean-clone CI run of 23:00 UTC on 2026-12-24 (commit cd2c0be): every pattern run
       finished with 0 fails, the five 0.7 V runs on the first setting, and only one segment
       each at ff_hot and fs_hot, 0.76 V needed the second; the eleven runs printed 324.4 CPU
       minutes (24.9 to 28.2 at 0.76 V), standby 955 CPU s on its first setting; the whole
       run 5,874 s and 532.6 CPU minutes. The 360 and 240 CPU-minute aims are still missed
       (pending, ci_time, pattern_cpu and first_setting).

