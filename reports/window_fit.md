# Window misses on the fit set

This report is written by `python scripts/window_fit.py`. The driver tables are those
of the three-corner build of commit b77cb86, whose t0, dt and r_d tables are the ones committed in models/CORNER/drivers.json; its runs took the time steps of that commit, before the ticks over the cell's switching (doc/window.rst section 2.2), and the margins listed are that build's. Every arc drives all 24 fit trees at its three slews at every corner, and
each crossing is judged against its window with no margin. A tree's miss is its worst time
outside a window over the slews, negative when every crossing lies inside. The margin
is the worst miss of the fit sample (fit_1, fit_7), and zero when that is
negative, as the build takes it (doc/window.rst section 5). The excess is the worst
tree's miss less the margin, and a fit tree lies outside the margin's reach where it
is positive.

The worst tree of each arc and corner is listed below.

| corner | cell | arc | worst tree | miss (ps) | miss (% of VDD) | margin (ps) | excess (ps) |
|--------|------|-----|------------|-----------|-----------------|-------------|-------------|
| tt | lpflow_clkinvkapwr_1 | A_Y | fit_1 | -0.937 | -1.048 | 0.000 | -0.937 |
| ss | lpflow_clkinvkapwr_1 | A_Y | fit_1 | -1.249 | -0.888 | 0.000 | -1.249 |
| ff | lpflow_clkinvkapwr_1 | A_Y | fit_1 | -0.261 | -0.456 | 0.000 | -0.261 |
| tt | lpflow_clkbufkapwr_8 | A_X | fit_1 | 2.572 | 1.054 | 2.572 | 0.000 |
| ss | lpflow_clkbufkapwr_8 | A_X | fit_1 | 0.477 | 0.409 | 0.477 | 0.000 |
| ff | lpflow_clkbufkapwr_8 | A_X | fit_1 | 3.121 | 1.470 | 3.121 | 0.000 |
| tt | lpflow_isobufsrc_4 | A_X | fit_1 | -0.299 | -0.255 | 0.000 | -0.299 |
| tt | lpflow_isobufsrc_4 | SLEEP_X | fit_7 | 3.074 | 3.641 | 3.074 | 0.000 |
| ss | lpflow_isobufsrc_4 | A_X | fit_1 | 2.663 | 1.911 | 2.663 | 0.000 |
| ss | lpflow_isobufsrc_4 | SLEEP_X | fit_7 | 1.463 | 0.789 | 1.463 | 0.000 |
| ff | lpflow_isobufsrc_4 | A_X | fit_1 | 0.336 | 0.357 | 0.336 | 0.000 |
| ff | lpflow_isobufsrc_4 | SLEEP_X | fit_1 | 1.035 | 1.285 | 1.035 | 0.000 |
| tt | lpflow_inputiso1p_1 | A_X | fit_1 | -1.007 | -0.753 | 0.000 | -1.007 |
| tt | lpflow_inputiso1p_1 | SLEEP_X | fit_1 | -1.044 | -0.781 | 0.000 | -1.044 |
| ss | lpflow_inputiso1p_1 | A_X | fit_1 | -2.222 | -1.083 | 0.000 | -2.222 |
| ss | lpflow_inputiso1p_1 | SLEEP_X | fit_1 | -7.072 | -1.792 | 0.000 | -7.072 |
| ff | lpflow_inputiso1p_1 | A_X | fit_1 | -1.734 | -1.767 | 0.000 | -1.734 |
| ff | lpflow_inputiso1p_1 | SLEEP_X | fit_1 | -1.779 | -1.308 | 0.000 | -1.779 |
| tt | lpflow_inputisolatch_1 | D_Q | fit_1 | -2.982 | -1.940 | 0.000 | -2.982 |
| tt | lpflow_inputisolatch_1 | SLEEP_B_Q | fit_1 | -2.811 | -1.868 | 0.000 | -2.811 |
| ss | lpflow_inputisolatch_1 | D_Q | fit_1 | -5.597 | -2.272 | 0.000 | -5.597 |
| ss | lpflow_inputisolatch_1 | SLEEP_B_Q | fit_1 | -5.028 | -1.949 | 0.000 | -5.028 |
| ff | lpflow_inputisolatch_1 | D_Q | fit_1 | -3.088 | -2.605 | 0.000 | -3.088 |
| ff | lpflow_inputisolatch_1 | SLEEP_B_Q | fit_1 | -3.048 | -2.586 | 0.000 | -3.048 |
| tt | inv_1 | A_Y | fit_1 | -0.559 | -0.810 | 0.000 | -0.559 |
| ss | inv_1 | A_Y | fit_1 | -0.908 | -0.912 | 0.000 | -0.908 |
| ff | inv_1 | A_Y | fit_1 | -0.251 | -0.904 | 0.000 | -0.251 |
| tt | inv_2 | A_Y | fit_1 | 0.410 | 0.314 | 0.410 | 0.000 |
| ss | inv_2 | A_Y | fit_1 | -0.302 | -0.187 | 0.000 | -0.302 |
| ff | inv_2 | A_Y | fit_7 | 5.167 | 4.726 | 5.167 | 0.000 |
| tt | inv_4 | A_Y | fit_1 | 2.965 | 2.885 | 2.965 | 0.000 |
| ss | inv_4 | A_Y | fit_7 | 4.702 | 3.219 | 4.702 | 0.000 |
| ff | inv_4 | A_Y | fit_1 | 1.449 | 1.899 | 1.449 | 0.000 |
