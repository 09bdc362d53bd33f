# Calibration at one end, operation at the other

A die calibrates at whatever supply and temperature it wakes at and then works anywhere in
0.76 to 0.84 V and 0 to 85 C. The code table's rule covers that case in the margin model;
these runs check it on transistors with the whole macro. Each run wakes the code emulation
(the monitor rings on transistors, then the table) at the calibration condition, then writes
and reads the checkerboard pattern at the operating condition with the codes it got
(`make cross-calibration`, which sets AGOLA_CALIBRATION for the code emulation). The pattern
simulates the drawn core from its extraction and the rest of the macro from its schematics.

| Die | Calibrated at | Counts N / P | Codes (NBL/boost) | Operated at | Fails | Access | Run |
|---|---|---|---|---|---|---|---|
| sf (sf_cold corner) | 0.84 V, 85 C | 61 / 73 | 2/3 | 0.76 V, 0 C | 0 | 3.704 ns | 05:12 UTC |
| ss (ss_cold corner) | 0.84 V, 85 C | 47 / 51 | 2/2 | 0.76 V, 0 C | 0 | 5.057 ns | 04:52 UTC |
| fs (fs_hot corner) | 0.76 V, 0 C | 55 / 47 | 2/2 | 0.76 V, 85 C | 0 | 4.064 ns | 04:52 UTC |

All three runs are `signoff sim signoff/agola.toml pattern` on 2026-12-24 with the code table
of commit 5190c44 for the sf die, and of commit 793a1be for the ss and fs dies. The earlier
table gave code 2/2 to every count pair, and the later one gives the ss and fs dies the same
2/2 for the counts above, so those two runs stand for the later table as well. The sf die
gets boost 3 when it wakes hot at 0.84 V, which is the case that the rule guards: the boost
works against its write margin at 0 C, and the pattern still writes every cell. Its run took
35.7 CPU minutes with four segments rerun on the second integration setting.
