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
