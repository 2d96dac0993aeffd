# Driver fit residuals

This report is written by `python -m iffy drivers` from models/CORNER/drivers.json.
The tables were fitted in the three-corner build of commit 94581f0 on the 8-core machine of 2026-12-23 (make lib, that is python -m iffy lib --corner tt --corner ss --corner ff).
Each output edge of every grid point is a saturated ramp (start t0, duration dt) behind
R_d into the point's load, fitted by least squares to the output's 10, 20, 50, 80 and 90 %
crossings. The residual is the worst difference between the fitted ramp's and the measured
crossing times at the five levels, on the point's own load and on the grid loads either side
of it at the same slew, where the window also uses the point. It is a figure of the model,
not a limit.

The worst residual of every arc, edge and corner is listed below with the grid point where it falls.

| corner | cell | arc | edge | worst residual (ps) | slew (ns) | load (fF) |
|--------|------|-----|------|---------------------|-----------|-----------|
| tt | inv_1 | A_Y | rise | 323.361 | 1.5 | 78.11 |
| tt | inv_1 | A_Y | fall | 249.807 | 1.5 | 129.7 |
| tt | inv_2 | A_Y | rise | 331.607 | 1.5 | 131 |
| tt | inv_2 | A_Y | fall | 265.350 | 1.5 | 231.2 |
| tt | inv_4 | A_Y | rise | 311.676 | 1.5 | 206.4 |
| tt | inv_4 | A_Y | fall | 266.935 | 1.5 | 384.7 |
| tt | lpflow_clkbufkapwr_8 | A_X | rise | 425.656 | 1.117 | 950.3 |
| tt | lpflow_clkbufkapwr_8 | A_X | fall | 390.597 | 1.5 | 950.3 |
| tt | lpflow_clkinvkapwr_1 | A_Y | rise | 239.907 | 1.5 | 136.6 |
| tt | lpflow_clkinvkapwr_1 | A_Y | fall | 344.972 | 1.5 | 136.6 |
| tt | lpflow_inputiso1p_1 | A_X | rise | 483.562 | 1.5 | 164.8 |
| tt | lpflow_inputiso1p_1 | A_X | fall | 291.150 | 1.5 | 164.8 |
| tt | lpflow_inputiso1p_1 | SLEEP_X | rise | 483.738 | 1.5 | 164.8 |
| tt | lpflow_inputiso1p_1 | SLEEP_X | fall | 290.334 | 1.5 | 164.8 |
| tt | lpflow_inputisolatch_1 | D_Q | rise | 474.140 | 1.5 | 162.1 |
| tt | lpflow_inputisolatch_1 | D_Q | fall | 290.848 | 1.5 | 162.1 |
| tt | lpflow_inputisolatch_1 | SLEEP_B_Q | rise | 473.956 | 0.02046 | 162.1 |
| tt | lpflow_inputisolatch_1 | SLEEP_B_Q | fall | 284.529 | 0.7332 | 162.1 |
| tt | lpflow_isobufsrc_4 | A_X | rise | 414.530 | 0.7332 | 254.5 |
| tt | lpflow_isobufsrc_4 | A_X | fall | 129.950 | 1.5 | 254.5 |
| tt | lpflow_isobufsrc_4 | SLEEP_X | rise | 247.233 | 1.5 | 179.5 |
| tt | lpflow_isobufsrc_4 | SLEEP_X | fall | 165.209 | 1.5 | 179.5 |
| ss | inv_1 | A_Y | rise | 1181.213 | 5 | 157.1 |
| ss | inv_1 | A_Y | fall | 890.697 | 5 | 283.4 |
| ss | inv_2 | A_Y | rise | 1124.227 | 5 | 250.2 |
| ss | inv_2 | A_Y | fall | 908.386 | 5 | 477.6 |
| ss | inv_4 | A_Y | rise | 1074.398 | 5 | 808.2 |
| ss | inv_4 | A_Y | fall | 925.551 | 5 | 808.2 |
| ss | lpflow_clkbufkapwr_8 | A_X | rise | 1426.576 | 5 | 2064 |
| ss | lpflow_clkbufkapwr_8 | A_X | fall | 1456.018 | 5 | 2064 |
| ss | lpflow_clkinvkapwr_1 | A_Y | rise | 808.172 | 5 | 242.8 |
| ss | lpflow_clkinvkapwr_1 | A_Y | fall | 1110.048 | 5 | 242.8 |
| ss | lpflow_inputiso1p_1 | A_X | rise | 1628.903 | 5 | 352.5 |
| ss | lpflow_inputiso1p_1 | A_X | fall | 939.874 | 5 | 352.5 |
| ss | lpflow_inputiso1p_1 | SLEEP_X | rise | 1629.234 | 5 | 352.5 |
| ss | lpflow_inputiso1p_1 | SLEEP_X | fall | 938.142 | 5 | 352.5 |
| ss | lpflow_inputisolatch_1 | D_Q | rise | 1597.437 | 5 | 346.4 |
| ss | lpflow_inputisolatch_1 | D_Q | fall | 924.423 | 5 | 346.4 |
| ss | lpflow_inputisolatch_1 | SLEEP_B_Q | rise | 1597.021 | 0.05904 | 346.4 |
| ss | lpflow_inputisolatch_1 | SLEEP_B_Q | fall | 915.854 | 3.529 | 346.4 |
| ss | lpflow_isobufsrc_4 | A_X | rise | 1512.052 | 1.452 | 534.1 |
| ss | lpflow_isobufsrc_4 | A_X | fall | 383.475 | 5 | 534.1 |
| ss | lpflow_isobufsrc_4 | SLEEP_X | rise | 969.854 | 5 | 365.6 |
| ss | lpflow_isobufsrc_4 | SLEEP_X | fall | 589.063 | 5 | 365.6 |
| ff | inv_1 | A_Y | rise | 399.709 | 1.5 | 98.33 |
| ff | inv_1 | A_Y | fall | 270.737 | 1.5 | 167.7 |
| ff | inv_2 | A_Y | rise | 405.116 | 1.5 | 165.1 |
| ff | inv_2 | A_Y | fall | 283.074 | 1.5 | 299.5 |
| ff | inv_4 | A_Y | rise | 374.815 | 1.5 | 259.1 |
| ff | inv_4 | A_Y | fall | 279.416 | 1.5 | 496.7 |
| ff | lpflow_clkbufkapwr_8 | A_X | rise | 535.544 | 1.117 | 1242 |
| ff | lpflow_clkbufkapwr_8 | A_X | fall | 372.106 | 1.5 | 1242 |
| ff | lpflow_clkinvkapwr_1 | A_Y | rise | 298.377 | 1.5 | 113.8 |
| ff | lpflow_clkinvkapwr_1 | A_Y | fall | 381.814 | 1.5 | 197.4 |
| ff | lpflow_inputiso1p_1 | A_X | rise | 620.754 | 1.5 | 217.9 |
| ff | lpflow_inputiso1p_1 | A_X | fall | 304.394 | 1.117 | 217.9 |
| ff | lpflow_inputiso1p_1 | SLEEP_X | rise | 620.908 | 1.5 | 217.9 |
| ff | lpflow_inputiso1p_1 | SLEEP_X | fall | 303.720 | 1.5 | 217.9 |
| ff | lpflow_inputisolatch_1 | D_Q | rise | 608.383 | 1.5 | 214.2 |
| ff | lpflow_inputisolatch_1 | D_Q | fall | 303.387 | 1.5 | 214.2 |
| ff | lpflow_inputisolatch_1 | SLEEP_B_Q | rise | 608.281 | 0.04185 | 214.2 |
| ff | lpflow_inputisolatch_1 | SLEEP_B_Q | fall | 297.004 | 1.117 | 214.2 |
| ff | lpflow_isobufsrc_4 | A_X | rise | 475.085 | 0.5458 | 350.7 |
| ff | lpflow_isobufsrc_4 | A_X | fall | 143.281 | 1.5 | 350.7 |
| ff | lpflow_isobufsrc_4 | SLEEP_X | rise | 274.912 | 1.5 | 244.1 |
| ff | lpflow_isobufsrc_4 | SLEEP_X | fall | 174.546 | 1.5 | 244.1 |
