# sky130 high-density inverters

The inverters of sky130_fd_sc_hd (inv_1, inv_2, inv_4, inv_8 and inv_16) are run in ngspice on netlists that Magic extracts from the kit's layouts with resistance and capacitance, each with a straight input ramp and a lumped load. The slew axis runs in geometric steps from the least slew of the header's driver waveform to default_max_transition. The load axis holds 7 loads in geometric steps from the lightest input pin of the cells to the cell's drive load, the load at which the slower output edge reaches default_max_transition (within 1%) from the least slew. A bicubic surface is fitted to the delay and the slew of each output edge and checked at the arithmetic centres of the index intervals, which no fit used. The tables are written from the surfaces and refined until bilinear interpolation holds against them on a dense grid, with at most 33 points an axis.

A ratio is the worst, over the points it covers, of each point's error over its allowance. The model is judged against ngspice at the unseen centres with a share of 4.5% or 1.8 ps, whichever is larger, and the table against the model on the dense grid with a share of 0.5% or 0.2 ps. The settings check runs the first input of every cell again at the four corners and the middle of its grid, at reltol 0.0001 and 0.5 times the time step, and every delay and slew must stay within 0.1% or 0.05 ps of the flow's run. The kit median is the median error of every entry of the written library against the kit's own tables, from signoff's reference check, and must not exceed 10%. This file is written by `obringdelay report` from the parameter files, the arc results of characterisation and signoff's reports, and each section names the runs that made it.

## Corners

The model and table ratios are the worst over the cells, with the cell that gives them.

| variant | supply | temperature | library | kit median | kit entries | model ratio | table ratio | settings check |
|---|---|---|---|---|---|---|---|---|
| sky130hd-tt_025C_1v80 | 1.8 V | 25 °C | written | 9.67% (PASS) | 10101 | 0.559 (inv_16) | 0.994 (inv_16) | 0.200 over 25 points (inv_2 fall delay, -0.01 ps at 1500 ps, 2.60895 fF) |
| sky130hd-ss_100C_1v60 | 1.6 V | 100 °C | written | 9.88% (PASS) | 8512 | 0.484 (inv_8) | 1.000 (inv_8) | 0.134 over 25 points (inv_16 fall slew, +0.01 ps at 10 ps, 2.55534 fF) |
| sky130hd-ff_n40C_1v95 | 1.95 V | -40 °C | corner left out: kit median 20.65% against the 10% for extracted netlists (signoff's reference check of the library characterised without this entry in a copy of commit 232236f) | none | none | 0.475 (inv_16) | 0.997 (inv_8) | 0.348 over 25 points (inv_8 fall slew, +0.02 ps at 10 ps, 2.64905 fF) |

## sky130hd at tt_025C_1v80

Drive, arc runs, models and tables from `obringdelay characterise --flavour sky130hd --corner tt_025C_1v80` at commit 0a86f1d; the kit comparison from `signoff run signoff/sky130hd.toml -D corners=tt_025C_1v80` (verdict PASS).

The worst entry of the model and of the written table at the unseen centres, by ratio, is given in percent of ngspice, or in ps where 4.5% of the ngspice value is below 1.8 ps. Refinement halves an interval at its centre, so most centres are index points of the written tables, where the table's error is the model's. The table sizes are slew x load, and the load axis ends at the drive load, where the slower edge's slew reaches default_max_transition (1500 ps).

| cell | pin | model delay | model slew | table delay | table slew | cell_rise | rise_transition | cell_fall | fall_transition | load axis end |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | rise +1.12% at 1075.37 ps, 14.1006 fF | rise -1.58% at 1075.37 ps, 27.1159 fF | rise +1.12% at 1075.37 ps, 14.1006 fF | rise -1.58% at 1075.37 ps, 27.1159 fF | 16 x 15 | 22 x 17 | 21 x 24 | 24 x 19 | 131.94 fF |
| inv_2 | A | fall +0.98% at 1075.37 ps, 88.8729 fF | rise -1.57% at 1075.37 ps, 41.2293 fF | fall +0.98% at 1075.37 ps, 88.8729 fF | rise -1.57% at 1075.37 ps, 41.2293 fF | 18 x 19 | 24 x 20 | 27 x 23 | 24 x 21 | 261.73 fF |
| inv_4 | A | rise +0.97% at 1075.37 ps, 60.4055 fF | rise +0.52 ps at 16.5253 ps, 4.42266 fF | rise +0.97% at 1075.37 ps, 60.4055 fF | rise +0.52 ps at 16.5253 ps, 4.42266 fF | 19 x 19 | 24 x 21 | 27 x 28 | 23 x 21 | 486.69 fF |
| inv_8 | A | rise +1.16% at 1075.37 ps, 92.6477 fF | rise +0.62 ps at 16.5253 ps, 12.881 fF | rise +1.16% at 1075.37 ps, 92.6477 fF | rise +0.62 ps at 16.5253 ps, 12.881 fF | 21 x 20 | 25 x 22 | 27 x 28 | 26 x 19 | 970.78 fF |
| inv_16 | A | fall +1.18% at 466.527 ps, 1180.58 fF | rise -1.01 ps at 87.8037 ps, 5.16961 fF | fall +1.18% at 466.527 ps, 1180.58 fF | rise -1.01 ps at 87.8037 ps, 5.16961 fF | 27 x 21 | 28 x 21 | 27 x 29 | 25 x 17 | 1765.36 fF |

360 delay and 360 slew entries of the written tables at the unseen centres, table minus ngspice in percent of ngspice.

| error bin (%) | delay | slew |
|---|---|---|
| below -10 | 0 | 0 |
| -10 to -5 | 0 | 0 |
| -5 to -2 | 0 | 7 |
| -2 to -1 | 1 | 18 |
| -1 to -0.5 | 40 | 38 |
| -0.5 to 0 | 132 | 107 |
| 0 to 0.5 | 156 | 121 |
| 0.5 to 1 | 22 | 42 |
| 1 to 2 | 8 | 27 |
| 2 to 5 | 0 | 0 |
| 5 to 10 | 1 | 0 |
| 10 and above | 0 | 0 |

10101 entries of signoff's reference check, |own - kit| in percent of |kit|.

| error bin, magnitude (%) | cell_rise | rise_transition | cell_fall | fall_transition | all |
|---|---|---|---|---|---|
| below 5 | 489 | 397 | 647 | 608 | 2141 |
| 5 to 10 | 439 | 542 | 1158 | 953 | 3092 |
| 10 to 15 | 235 | 496 | 593 | 553 | 1877 |
| 15 to 20 | 258 | 350 | 290 | 176 | 1074 |
| 20 to 25 | 148 | 121 | 176 | 41 | 486 |
| 25 to 30 | 178 | 239 | 88 | 5 | 510 |
| 30 to 35 | 69 | 85 | 58 | 1 | 213 |
| 35 to 40 | 59 | 114 | 29 | 0 | 202 |
| 40 to 45 | 19 | 80 | 35 | 0 | 134 |
| 45 to 50 | 6 | 31 | 21 | 0 | 58 |
| 50 and above | 3 | 13 | 298 | 0 | 314 |

## sky130hd at ss_100C_1v60

Drive, arc runs, models and tables from `obringdelay characterise --flavour sky130hd --corner ss_100C_1v60` at commit 0a86f1d; the kit comparison from `signoff run signoff/sky130hd.toml -D corners=ss_100C_1v60` (verdict PASS).

The worst entry of the model and of the written table at the unseen centres, by ratio, is given in percent of ngspice, or in ps where 4.5% of the ngspice value is below 1.8 ps. Refinement halves an interval at its centre, so most centres are index points of the written tables, where the table's error is the model's. The table sizes are slew x load, and the load axis ends at the drive load, where the slower edge's slew reaches default_max_transition (1500 ps).

| cell | pin | model delay | model slew | table delay | table slew | cell_rise | rise_transition | cell_fall | fall_transition | load axis end |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | fall +1.20% at 1075.37 ps, 22.3303 fF | fall -1.98% at 1075.37 ps, 40.9507 fF | fall +1.20% at 1075.37 ps, 22.3303 fF | fall -1.98% at 1075.37 ps, 40.9507 fF | 13 x 14 | 18 x 17 | 17 x 19 | 23 x 16 | 97.20 fF |
| inv_2 | A | rise +1.07% at 1075.37 ps, 16.5357 fF | rise -1.97% at 1075.37 ps, 34.021 fF | rise +1.07% at 1075.37 ps, 16.5357 fF | rise -1.97% at 1075.37 ps, 34.021 fF | 16 x 16 | 22 x 21 | 20 x 23 | 24 x 19 | 193.82 fF |
| inv_4 | A | fall +0.38 ps at 38.0918 ps, 4.19774 fF | rise -1.86% at 1075.37 ps, 50.1117 fF | fall +0.38 ps at 38.0918 ps, 4.19774 fF | rise -1.86% at 1075.37 ps, 50.1117 fF | 17 x 19 | 24 x 21 | 22 x 23 | 24 x 20 | 364.16 fF |
| inv_8 | A | rise +1.00% at 1075.37 ps, 76.8172 fF | rise -0.87 ps at 38.0918 ps, 4.55432 fF | rise +1.00% at 1075.37 ps, 76.8172 fF | rise -0.87 ps at 38.0918 ps, 4.55432 fF | 19 x 19 | 25 x 21 | 25 x 22 | 24 x 20 | 726.97 fF |
| inv_16 | A | rise +1.18% at 1075.37 ps, 113.185 fF | fall -0.77 ps at 16.5253 ps, 4.91315 fF | rise +1.18% at 1075.37 ps, 113.185 fF | fall -0.77 ps at 16.5253 ps, 4.91315 fF | 17 x 19 | 25 x 23 | 22 x 28 | 24 x 19 | 1356.15 fF |

360 delay and 360 slew entries of the written tables at the unseen centres, table minus ngspice in percent of ngspice.

| error bin (%) | delay | slew |
|---|---|---|
| below -10 | 0 | 0 |
| -10 to -5 | 0 | 1 |
| -5 to -2 | 0 | 3 |
| -2 to -1 | 1 | 29 |
| -1 to -0.5 | 27 | 35 |
| -0.5 to 0 | 129 | 106 |
| 0 to 0.5 | 181 | 111 |
| 0.5 to 1 | 16 | 40 |
| 1 to 2 | 6 | 29 |
| 2 to 5 | 0 | 6 |
| 5 to 10 | 0 | 0 |
| 10 and above | 0 | 0 |

8512 entries of signoff's reference check, |own - kit| in percent of |kit|.

| error bin, magnitude (%) | cell_rise | rise_transition | cell_fall | fall_transition | all |
|---|---|---|---|---|---|
| below 5 | 468 | 948 | 17 | 642 | 2075 |
| 5 to 10 | 410 | 698 | 613 | 533 | 2254 |
| 10 to 15 | 184 | 311 | 909 | 640 | 2044 |
| 15 to 20 | 183 | 233 | 535 | 425 | 1376 |
| 20 to 25 | 84 | 48 | 211 | 0 | 343 |
| 25 to 30 | 70 | 120 | 98 | 0 | 288 |
| 30 to 35 | 20 | 12 | 44 | 0 | 76 |
| 35 to 40 | 12 | 2 | 21 | 0 | 35 |
| 40 to 45 | 6 | 0 | 7 | 0 | 13 |
| 45 to 50 | 5 | 0 | 0 | 0 | 5 |
| 50 and above | 3 | 0 | 0 | 0 | 3 |

## sky130hd at ff_n40C_1v95

Drive, arc runs, models and tables from `obringdelay characterise --flavour sky130hd --corner ff_n40C_1v95` at commit 0a86f1d-dirty. The library is not written, so signoff has no table to compare with the kit's.

The worst entry of the model and of the written table at the unseen centres, by ratio, is given in percent of ngspice, or in ps where 4.5% of the ngspice value is below 1.8 ps. Refinement halves an interval at its centre, so most centres are index points of the written tables, where the table's error is the model's. The table sizes are slew x load, and the load axis ends at the drive load, where the slower edge's slew reaches default_max_transition (1500 ps).

| cell | pin | model delay | model slew | table delay | table slew | cell_rise | rise_transition | cell_fall | fall_transition | load axis end |
|---|---|---|---|---|---|---|---|---|---|---|
| inv_1 | A | fall +1.15% at 1075.37 ps, 57.1703 fF | fall -1.59% at 1075.37 ps, 111.766 fF | fall +1.15% at 1075.37 ps, 57.1703 fF | fall -1.59% at 1075.37 ps, 111.766 fF | 17 x 17 | 20 x 17 | 26 x 26 | 24 x 20 | 147.89 fF |
| inv_2 | A | fall +0.95% at 1075.37 ps, 97.3432 fF | rise -1.16% at 1075.37 ps, 44.4342 fF | fall +0.95% at 1075.37 ps, 97.3432 fF | rise -1.16% at 1075.37 ps, 44.4342 fF | 20 x 19 | 24 x 21 | 28 x 29 | 24 x 22 | 292.84 fF |
| inv_4 | A | rise +1.13% at 1075.37 ps, 65.2998 fF | fall -1.45% at 202.393 ps, 385.943 fF | rise +1.13% at 1075.37 ps, 65.2998 fF | fall -1.45% at 202.393 ps, 385.943 fF | 19 x 20 | 24 x 22 | 27 x 31 | 24 x 18 | 546.92 fF |
| inv_8 | A | rise +1.18% at 1075.37 ps, 100.176 fF | fall -2.13% at 202.393 ps, 745.227 fF | rise +1.18% at 1075.37 ps, 100.176 fF | fall -2.13% at 202.393 ps, 745.227 fF | 22 x 22 | 24 x 22 | 26 x 32 | 25 x 19 | 1090.60 fF |
| inv_16 | A | fall -1.24% at 87.8037 ps, 1310.06 fF | rise -0.85 ps at 16.5253 ps, 5.31016 fF | fall -1.24% at 87.8037 ps, 1310.06 fF | rise -0.85 ps at 16.5253 ps, 5.31016 fF | 24 x 19 | 27 x 23 | 29 x 28 | 21 x 18 | 1966.58 fF |

360 delay and 360 slew entries of the written tables at the unseen centres, table minus ngspice in percent of ngspice.

| error bin (%) | delay | slew |
|---|---|---|
| below -10 | 0 | 0 |
| -10 to -5 | 0 | 1 |
| -5 to -2 | 2 | 3 |
| -2 to -1 | 4 | 20 |
| -1 to -0.5 | 40 | 38 |
| -0.5 to 0 | 127 | 120 |
| 0 to 0.5 | 151 | 122 |
| 0.5 to 1 | 28 | 37 |
| 1 to 2 | 7 | 16 |
| 2 to 5 | 0 | 3 |
| 5 to 10 | 1 | 0 |
| 10 and above | 0 | 0 |
