# Driver fit residuals

This report is written by `python -m iffy drivers` from models/CORNER/drivers.json.
The tables were fitted in the three-corner build of commit 292af9f (python -m iffy lib --corner tt --corner ss --corner ff, 2026-12-20).
Each output edge of every grid point is a saturated ramp (start t0, duration dt) behind
R_d into the point's load, fitted by least squares to the output's 10, 20, 50, 80 and 90 %
crossings. The residual is the worst of the five differences between the fitted and the
measured crossing times. It is a figure of the model, not a limit.

The worst residual of every arc, edge and corner is listed below with the grid point where it falls.

| corner | cell | arc | edge | worst residual (ps) | slew (ns) | load (fF) |
|--------|------|-----|------|---------------------|-----------|-----------|
| tt | inv_1 | A_Y | rise | 72.372 | 0.3584 | 181.3 |
| tt | inv_1 | A_Y | fall | 39.436 | 1.5 | 129.7 |
| tt | inv_2 | A_Y | rise | 66.133 | 0.5458 | 331.4 |
| tt | inv_2 | A_Y | fall | 39.983 | 1.5 | 231.2 |
| tt | inv_4 | A_Y | rise | 56.149 | 0.2668 | 563.1 |
| tt | inv_4 | A_Y | fall | 39.166 | 1.5 | 384.7 |
| tt | lpflow_clkbufkapwr_8 | A_X | rise | 47.465 | 0.08563 | 950.3 |
| tt | lpflow_clkbufkapwr_8 | A_X | fall | 29.148 | 0.04185 | 950.3 |
| tt | lpflow_clkinvkapwr_1 | A_Y | rise | 44.466 | 0.1752 | 191.4 |
| tt | lpflow_clkinvkapwr_1 | A_Y | fall | 46.539 | 0.1752 | 191.4 |
| tt | lpflow_inputiso1p_1 | A_X | rise | 65.801 | 0.01 | 164.8 |
| tt | lpflow_inputiso1p_1 | A_X | fall | 24.891 | 0.2668 | 164.8 |
| tt | lpflow_inputiso1p_1 | SLEEP_X | rise | 65.802 | 0.02046 | 164.8 |
| tt | lpflow_inputiso1p_1 | SLEEP_X | fall | 24.880 | 0.1752 | 164.8 |
| tt | lpflow_inputisolatch_1 | D_Q | rise | 64.732 | 0.04185 | 162.1 |
| tt | lpflow_inputisolatch_1 | D_Q | fall | 23.247 | 0.3584 | 162.1 |
| tt | lpflow_inputisolatch_1 | SLEEP_B_Q | rise | 64.733 | 0.7332 | 162.1 |
| tt | lpflow_inputisolatch_1 | SLEEP_B_Q | fall | 23.258 | 0.02046 | 162.1 |
| tt | lpflow_isobufsrc_4 | A_X | rise | 46.263 | 0.3584 | 254.5 |
| tt | lpflow_isobufsrc_4 | A_X | fall | 9.330 | 0.08563 | 254.5 |
| tt | lpflow_isobufsrc_4 | SLEEP_X | rise | 46.268 | 0.02046 | 254.5 |
| tt | lpflow_isobufsrc_4 | SLEEP_X | fall | 37.915 | 1.5 | 254.5 |
| ss | inv_1 | A_Y | rise | 218.861 | 1.452 | 409.7 |
| ss | inv_1 | A_Y | fall | 121.026 | 5 | 157.1 |
| ss | inv_2 | A_Y | rise | 188.256 | 1.15 | 705 |
| ss | inv_2 | A_Y | fall | 121.946 | 5 | 477.6 |
| ss | inv_4 | A_Y | rise | 162.447 | 0.1012 | 1217 |
| ss | inv_4 | A_Y | fall | 123.807 | 5 | 808.2 |
| ss | lpflow_clkbufkapwr_8 | A_X | rise | 138.144 | 0.3486 | 2064 |
| ss | lpflow_clkbufkapwr_8 | A_X | fall | 109.796 | 0.1435 | 2064 |
| ss | lpflow_clkinvkapwr_1 | A_Y | rise | 112.009 | 0.8469 | 348.7 |
| ss | lpflow_clkinvkapwr_1 | A_Y | fall | 147.765 | 0.1435 | 348.7 |
| ss | lpflow_inputiso1p_1 | A_X | rise | 188.275 | 0.01 | 352.5 |
| ss | lpflow_inputiso1p_1 | A_X | fall | 83.919 | 0.01 | 352.5 |
| ss | lpflow_inputiso1p_1 | SLEEP_X | rise | 188.325 | 0.01 | 352.5 |
| ss | lpflow_inputiso1p_1 | SLEEP_X | fall | 83.916 | 0.0243 | 352.5 |
| ss | lpflow_inputisolatch_1 | D_Q | rise | 185.140 | 0.3486 | 346.4 |
| ss | lpflow_inputisolatch_1 | D_Q | fall | 82.096 | 0.3486 | 346.4 |
| ss | lpflow_inputisolatch_1 | SLEEP_B_Q | rise | 185.136 | 0.1435 | 346.4 |
| ss | lpflow_inputisolatch_1 | SLEEP_B_Q | fall | 82.054 | 0.1435 | 346.4 |
| ss | lpflow_isobufsrc_4 | A_X | rise | 137.839 | 0.8469 | 534.1 |
| ss | lpflow_isobufsrc_4 | A_X | fall | 31.964 | 0.1435 | 534.1 |
| ss | lpflow_isobufsrc_4 | SLEEP_X | rise | 137.846 | 0.5977 | 534.1 |
| ss | lpflow_isobufsrc_4 | SLEEP_X | fall | 121.528 | 5 | 534.1 |
| ff | inv_1 | A_Y | rise | 91.410 | 0.08563 | 237.1 |
| ff | inv_1 | A_Y | fall | 41.559 | 1.5 | 167.7 |
| ff | inv_2 | A_Y | rise | 83.619 | 0.01 | 434 |
| ff | inv_2 | A_Y | fall | 41.698 | 1.5 | 434 |
| ff | inv_4 | A_Y | rise | 70.726 | 0.2668 | 734.3 |
| ff | inv_4 | A_Y | fall | 42.289 | 1.5 | 734.3 |
| ff | lpflow_clkbufkapwr_8 | A_X | rise | 59.870 | 0.01 | 1242 |
| ff | lpflow_clkbufkapwr_8 | A_X | fall | 26.774 | 0.1752 | 1242 |
| ff | lpflow_clkinvkapwr_1 | A_Y | rise | 58.432 | 0.1752 | 281.1 |
| ff | lpflow_clkinvkapwr_1 | A_Y | fall | 48.076 | 0.04185 | 281.1 |
| ff | lpflow_inputiso1p_1 | A_X | rise | 84.006 | 0.3584 | 217.9 |
| ff | lpflow_inputiso1p_1 | A_X | fall | 23.757 | 0.08563 | 217.9 |
| ff | lpflow_inputiso1p_1 | SLEEP_X | rise | 84.006 | 0.01 | 217.9 |
| ff | lpflow_inputiso1p_1 | SLEEP_X | fall | 23.749 | 0.01 | 217.9 |
| ff | lpflow_inputisolatch_1 | D_Q | rise | 82.612 | 0.08563 | 214.2 |
| ff | lpflow_inputisolatch_1 | D_Q | fall | 22.345 | 0.1752 | 214.2 |
| ff | lpflow_inputisolatch_1 | SLEEP_B_Q | rise | 82.610 | 0.3584 | 214.2 |
| ff | lpflow_inputisolatch_1 | SLEEP_B_Q | fall | 22.355 | 0.04185 | 214.2 |
| ff | lpflow_isobufsrc_4 | A_X | rise | 52.558 | 0.04185 | 350.7 |
| ff | lpflow_isobufsrc_4 | A_X | fall | 9.198 | 0.08563 | 350.7 |
| ff | lpflow_isobufsrc_4 | SLEEP_X | rise | 52.559 | 0.04185 | 350.7 |
| ff | lpflow_isobufsrc_4 | SLEEP_X | fall | 34.752 | 1.5 | 350.7 |
