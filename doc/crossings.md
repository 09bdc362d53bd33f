# Crossings

Written by `make crossings` (crossings/record.py) from `signoff run crossings/crossings.toml`, 2026-12-23.

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Column slice: write 1, read, write 0, read with the real periphery and the calibrated NBL | at most 0 | 0 | reads | ss_cold_bcs | 0 | 0 | met on the schematic |
| Column slice: every other cell of the four columns kept | at most 0 | 0 | cells | ss_cold_bcs | 0 | 0 | met on the schematic |
| Column half-select hold SNM under the calibrated NBL, mean - 3 sigma | at least 60 |  | mV |  |  |  | not measured |

## Samples

| Bench | Corner | Figure | Samples | Missing | Mean | Sigma | Mean - 3 sigma | Least |
|---|---|---|---|---|---|---|---|---|
| hsnm | ff_hot_low | bitline_mv | 20 | 0 | -13.3 | 20.5 | -74.9 | -45.5 |
| hsnm | ff_hot_low | nbl_code | 20 | 0 | 0.3 | 0.5 | -1.1 | 0.0 |
| hsnm | ff_hot_low | snm_mv | 20 | 0 | 290.7 | 6.3 | 271.8 | 280.2 |
| hsnm | ff_hot_wcs | bitline_mv | 18 | 2 | -0.2 | 0.0 | -0.2 | -0.2 |
| hsnm | ff_hot_wcs | nbl_code | 18 | 2 | 0.0 | 0.0 | 0.0 | 0.0 |
| hsnm | ff_hot_wcs | snm_mv | 18 | 2 | 316.7 | 6.9 | 295.9 | 305.7 |
| hsnm | sf_hot_wcs | bitline_mv | 20 | 0 | -134.5 | 4.8 | -149.0 | -146.7 |
| hsnm | sf_hot_wcs | nbl_code | 20 | 0 | 3.0 | 0.0 | 3.0 | 3.0 |
| hsnm | sf_hot_wcs | snm_mv | 20 | 0 | 307.1 | 5.1 | 292.0 | 297.1 |
| hsnm | ss_hot | bitline_mv | 20 | 0 | -96.5 | 3.6 | -107.3 | -101.1 |
| hsnm | ss_hot | nbl_code | 20 | 0 | 2.0 | 0.0 | 2.0 | 2.0 |
| hsnm | ss_hot | snm_mv | 20 | 0 | 307.2 | 7.0 | 286.3 | 295.3 |
