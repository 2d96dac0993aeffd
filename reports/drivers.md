# Driver residuals

This report is written by `python -m iffy drivers` from models/CORNER/drivers.json.
The tables were made in the three-corner build of commit 7c45dec (make lib, that is python -m iffy lib --corner tt --corner ss --corner ff, 2026-12-22).
Each output edge of every grid point is a saturated ramp (start t0, duration dt) behind
R_d into the point's load. R_d is ln 2 times the slope of the delay over load at the point,
and the ramp matches the output's 50 % crossing and its 20 to 80 % span exactly. The residual
is the worst of the differences between the ramp's and the measured crossing times at 10,
20, 50, 80 and 90 %. It is a figure of the model, not a limit.

The worst residual of every arc, edge and corner is listed below with the grid point where it falls.

| corner | cell | arc | edge | worst residual (ps) | slew (ns) | load (fF) |
|--------|------|-----|------|---------------------|-----------|-----------|
| tt | inv_1 | A_Y | rise | 270.687 | 0.1752 | 181.3 |
| tt | inv_1 | A_Y | fall | 154.186 | 1.5 | 129.7 |
| tt | inv_2 | A_Y | rise | 247.370 | 0.2668 | 331.4 |
| tt | inv_2 | A_Y | fall | 167.977 | 1.5 | 331.4 |
| tt | inv_4 | A_Y | rise | 210.376 | 0.2668 | 563.1 |
| tt | inv_4 | A_Y | fall | 182.742 | 1.5 | 563.1 |
| tt | lpflow_clkbufkapwr_8 | A_X | rise | 178.667 | 0.1752 | 950.3 |
| tt | lpflow_clkbufkapwr_8 | A_X | fall | 69.317 | 0.08563 | 950.3 |
| tt | lpflow_clkinvkapwr_1 | A_Y | rise | 170.602 | 0.3584 | 191.4 |
| tt | lpflow_clkinvkapwr_1 | A_Y | fall | 141.712 | 1.5 | 58.4 |
| tt | lpflow_inputiso1p_1 | A_X | rise | 246.479 | 0.08563 | 164.8 |
| tt | lpflow_inputiso1p_1 | A_X | fall | 57.024 | 0.08563 | 164.8 |
| tt | lpflow_inputiso1p_1 | SLEEP_X | rise | 246.512 | 0.08563 | 164.8 |
| tt | lpflow_inputiso1p_1 | SLEEP_X | fall | 57.724 | 0.04185 | 164.8 |
| tt | lpflow_inputisolatch_1 | D_Q | rise | 242.302 | 0.1752 | 162.1 |
| tt | lpflow_inputisolatch_1 | D_Q | fall | 50.351 | 0.04185 | 162.1 |
| tt | lpflow_inputisolatch_1 | SLEEP_B_Q | rise | 242.874 | 0.08563 | 162.1 |
| tt | lpflow_inputisolatch_1 | SLEEP_B_Q | fall | 50.753 | 0.08563 | 162.1 |
| tt | lpflow_isobufsrc_4 | A_X | rise | 164.119 | 0.02046 | 254.5 |
| tt | lpflow_isobufsrc_4 | A_X | fall | 21.426 | 0.02046 | 254.5 |
| tt | lpflow_isobufsrc_4 | SLEEP_X | rise | 164.269 | 0.04185 | 254.5 |
| tt | lpflow_isobufsrc_4 | SLEEP_X | fall | 146.293 | 1.5 | 254.5 |
| ss | inv_1 | A_Y | rise | 782.012 | 0.8469 | 409.7 |
| ss | inv_1 | A_Y | fall | 425.950 | 5 | 283.4 |
| ss | inv_2 | A_Y | rise | 672.640 | 1.15 | 705 |
| ss | inv_2 | A_Y | fall | 462.034 | 5 | 477.6 |
| ss | inv_4 | A_Y | rise | 580.831 | 1.15 | 1217 |
| ss | inv_4 | A_Y | fall | 508.282 | 5 | 1217 |
| ss | lpflow_clkbufkapwr_8 | A_X | rise | 495.578 | 0.8469 | 2064 |
| ss | lpflow_clkbufkapwr_8 | A_X | fall | 281.144 | 0.3486 | 2064 |
| ss | lpflow_clkinvkapwr_1 | A_Y | rise | 402.644 | 0.8469 | 348.7 |
| ss | lpflow_clkinvkapwr_1 | A_Y | fall | 425.364 | 5 | 95.27 |
| ss | lpflow_inputiso1p_1 | A_X | rise | 673.843 | 0.3486 | 352.5 |
| ss | lpflow_inputiso1p_1 | A_X | fall | 219.828 | 0.1435 | 352.5 |
| ss | lpflow_inputiso1p_1 | SLEEP_X | rise | 673.460 | 0.3486 | 352.5 |
| ss | lpflow_inputiso1p_1 | SLEEP_X | fall | 221.364 | 0.1435 | 352.5 |
| ss | lpflow_inputisolatch_1 | D_Q | rise | 662.693 | 0.3486 | 346.4 |
| ss | lpflow_inputisolatch_1 | D_Q | fall | 214.587 | 0.1435 | 346.4 |
| ss | lpflow_inputisolatch_1 | SLEEP_B_Q | rise | 667.241 | 2.058 | 346.4 |
| ss | lpflow_inputisolatch_1 | SLEEP_B_Q | fall | 215.350 | 0.3486 | 346.4 |
| ss | lpflow_isobufsrc_4 | A_X | rise | 419.309 | 0.1435 | 534.1 |
| ss | lpflow_isobufsrc_4 | A_X | fall | 86.134 | 0.05904 | 534.1 |
| ss | lpflow_isobufsrc_4 | SLEEP_X | rise | 419.905 | 0.1012 | 534.1 |
| ss | lpflow_isobufsrc_4 | SLEEP_X | fall | 474.273 | 5 | 534.1 |
| ff | inv_1 | A_Y | rise | 313.939 | 0.1752 | 237.1 |
| ff | inv_1 | A_Y | fall | 201.397 | 1.5 | 237.1 |
| ff | inv_2 | A_Y | rise | 287.270 | 0.5458 | 434 |
| ff | inv_2 | A_Y | fall | 207.282 | 1.5 | 434 |
| ff | inv_4 | A_Y | rise | 243.313 | 0.5458 | 734.3 |
| ff | inv_4 | A_Y | fall | 206.521 | 1.5 | 734.3 |
| ff | lpflow_clkbufkapwr_8 | A_X | rise | 206.528 | 0.08563 | 1242 |
| ff | lpflow_clkbufkapwr_8 | A_X | fall | 62.211 | 0.1752 | 1242 |
| ff | lpflow_clkinvkapwr_1 | A_Y | rise | 217.303 | 0.04185 | 281.1 |
| ff | lpflow_clkinvkapwr_1 | A_Y | fall | 143.817 | 1.5 | 79.9 |
| ff | lpflow_inputiso1p_1 | A_X | rise | 289.053 | 0.08563 | 217.9 |
| ff | lpflow_inputiso1p_1 | A_X | fall | 56.596 | 1.117 | 217.9 |
| ff | lpflow_inputiso1p_1 | SLEEP_X | rise | 289.241 | 0.08563 | 217.9 |
| ff | lpflow_inputiso1p_1 | SLEEP_X | fall | 54.929 | 0.9249 | 217.9 |
| ff | lpflow_inputisolatch_1 | D_Q | rise | 284.293 | 0.08563 | 214.2 |
| ff | lpflow_inputisolatch_1 | D_Q | fall | 55.659 | 1.117 | 214.2 |
| ff | lpflow_inputisolatch_1 | SLEEP_B_Q | rise | 285.077 | 0.3584 | 214.2 |
| ff | lpflow_inputisolatch_1 | SLEEP_B_Q | fall | 54.274 | 1.117 | 214.2 |
| ff | lpflow_isobufsrc_4 | A_X | rise | 198.088 | 0.04185 | 350.7 |
| ff | lpflow_isobufsrc_4 | A_X | fall | 25.795 | 1.5 | 350.7 |
| ff | lpflow_isobufsrc_4 | SLEEP_X | rise | 198.232 | 0.01 | 350.7 |
| ff | lpflow_isobufsrc_4 | SLEEP_X | fall | 147.127 | 1.5 | 350.7 |
