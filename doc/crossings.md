# Crossings

Written by `make crossings` (crossings/record.py) from `signoff run crossings/crossings.toml`, 2026-12-23.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Column slice: write 1, read, write 0, read with the real periphery and the calibrated NBL | at most 0 | 0 | reads | ss_cold_bcs | 0 | 0 | met on the schematic |
| Column slice: every other cell of the four columns kept | at most 0 | 0 | cells | ss_cold_bcs | 0 | 0 | met on the schematic |
| Column half-select hold SNM under the calibrated NBL, mean - 3 sigma | at least 60 | 271.82 | mV | ff_hot_low, 3sigma of 20 samples | 271.82 | 337.13 | met on the schematic |
| Row half-select read SNM after calibration, mean - 3 sigma | at least 60 | 132.39 | mV | ss_cold_bcs, 3sigma of 20 samples | 132.39 | 189 | met on the schematic |
| Reset to ready, with the logic's codes equal to the code emulation's | at most 2 | 1.3739 | us | ss_cold_bcs | 1.3737 | 1.3739 | met on the schematic |
| Control: SAE stays off in a write with RD high | at most 76 | 1.1 | mV | ff_cold_low | 0.5 | 1.1 | met on the schematic |
| Standby current with power-down asserted, data kept | at most 2 | 0.9916 | uA | ff_hot_low | 0.0095 | 0.9916 | met on the schematic |

## Samples

| Bench | Corner | Figure | Samples | Missing | Mean | Sigma | Mean - 3 sigma | Least |
|---|---|---|---|---|---|---|---|---|
| hsnm | ff_hot_low | bitline_mv | 20 | 0 | -15.3 | 23.7 | -86.5 | -51.7 |
| hsnm | ff_hot_low | nbl_code | 20 | 0 | 0.3 | 0.5 | -1.1 | 0.0 |
| hsnm | ff_hot_low | snm_mv | 20 | 0 | 290.7 | 6.3 | 271.8 | 280.2 |
| hsnm | ff_hot_wcs | bitline_mv | 20 | 0 | -0.2 | 0.0 | -0.3 | -0.3 |
| hsnm | ff_hot_wcs | nbl_code | 20 | 0 | 0.0 | 0.0 | 0.0 | 0.0 |
| hsnm | ff_hot_wcs | snm_mv | 20 | 0 | 317.0 | 6.7 | 296.9 | 305.7 |
| hsnm | sf_hot_wcs | bitline_mv | 20 | 0 | -152.9 | 5.4 | -169.0 | -163.9 |
| hsnm | sf_hot_wcs | nbl_code | 20 | 0 | 3.0 | 0.0 | 3.0 | 3.0 |
| hsnm | sf_hot_wcs | snm_mv | 20 | 0 | 307.1 | 5.1 | 292.0 | 297.1 |
| hsnm | ss_hot | bitline_mv | 20 | 0 | -104.2 | 7.6 | -126.9 | -115.0 |
| hsnm | ss_hot | nbl_code | 20 | 0 | 2.0 | 0.0 | 2.0 | 2.0 |
| hsnm | ss_hot | snm_mv | 20 | 0 | 307.2 | 7.0 | 286.3 | 295.3 |
| rsnm | ss_cold_bcs | bst_code | 20 | 0 | 0.0 | 0.0 | 0.0 | 0.0 |
| rsnm | ss_cold_bcs | snm_mv | 20 | 0 | 160.7 | 9.4 | 132.4 | 143.7 |
| rsnm | ss_cold_bcs | undershoot_mv | 20 | 0 | 2.8 | 0.0 | 2.6 | 2.7 |
| rsnm | ss_cold_bcs | vdda_mv | 20 | 0 | 759.6 | 0.1 | 759.3 | 759.5 |
