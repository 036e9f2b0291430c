# Liberty arcs

Every input and side state of the six cells is run in ngspice behind the library's driver waveform, the measured edge of an inner node of the FO3 chain, and into a lumped load on the 7 x 7 grid of the header's delay template, the load axis scaled by the drive in the cell's name, and INVx2 and INVx8 with the smallest input pin capacitance of the cells as a first load and the geometric middle between it and the kit's first load as a second, nine loads in all. A bicubic surface over log slew and log load is fitted to log(d + T_in), T_in the input edge's time to its threshold, and to log slew, and checked at the arithmetic centres of the index intervals, which no fit used. Each side state of an input with several (AOI22xp5, XNOR2xp5) is a timing group of its own with its when condition, and where the states of an input share a sense (AOI22xp5) one more group without when holds the slowest state point by point, its delay and that same state's slew, and is left out alone where it misses. Every edge is timed at its final transition, the last crossing of each threshold inside the edge's window, and an edge whose output crossed a threshold more than once is counted as a glitch. A ratio is the worst, over the centres, of each point's error over its allowance: the model's share of 4.5% or 1.8 ps against ngspice, and the whole 5% or 2 ps for the table as an NLDM reader interpolates it (bilinearly). The kit median is the median error of every table entry against the kit's own tables, from signoff's reference check. This file is written by `obringdelay report` from the arc results of characterisation and signoff's report, and each section names the runs that made it.

## Summary

Each cell gives the worst ratio with its error and, after the slash, the median error in percent of ngspice, over every unseen centre of every cell, input and side state.

| variant | cells written | model delay | model slew | table delay | table slew | kit median | points with a glitch |
|---|---|---|---|---|---|---|---|
| R-tt | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.119 (+0.21 ps at 240 ps, 0.982233 fF) / 0.05% | 0.103 (+0.46% at 240 ps, 1.08 fF) / 0.06% | 0.107 (+0.21 ps at 240 ps, 0.982233 fF) / 0.06% | 0.120 (+0.60% at 30 ps, 2.16 fF) / 0.11% | 4.38% | 0 |
| R-ss | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.121 (+0.54% at 240 ps, 1.08 fF) / 0.05% | 0.133 (+0.60% at 240 ps, 0.54 fF) / 0.05% | 0.109 (+0.54% at 240 ps, 1.08 fF) / 0.05% | 0.127 (+0.63% at 30 ps, 1.08 fF) / 0.10% | 5.75% | 0 |
| R-ff | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.109 (+0.49% at 240 ps, 4.32 fF) / 0.06% | 0.077 (-0.14 ps at 240 ps, 0.54 fF) / 0.05% | 0.100 (-0.20 ps at 30 ps, 2.16 fF) / 0.08% | 0.111 (-0.22 ps at 30 ps, 0.54 fF) / 0.11% | 3.73% | 0 |
| L-tt | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.113 (+0.51% at 240 ps, 4.32 fF) / 0.06% | 0.078 (+0.35% at 240 ps, 1.08 fF) / 0.05% | 0.110 (-0.22 ps at 240 ps, 1.08 fF) / 0.09% | 0.098 (+0.49% at 60 ps, 4.32 fF) / 0.12% | 4.44% | 0 |
| L-ss | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.121 (-0.22 ps at 240 ps, 0.54 fF) / 0.05% | 0.090 (+0.40% at 240 ps, 0.54 fF) / 0.05% | 0.109 (-0.22 ps at 240 ps, 0.54 fF) / 0.06% | 0.117 (+0.58% at 30 ps, 2.16 fF) / 0.10% | 5.05% | 0 |
| L-ff | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.090 (+0.40% at 240 ps, 69.12 fF) / 0.06% | 0.076 (-0.14 ps at 15 ps, 0.54 fF) / 0.04% | 0.098 (-0.20 ps at 30 ps, 1.08 fF) / 0.11% | 0.092 (-0.46% at 240 ps, 8.64 fF) / 0.14% | 4.53% | 0 |
| SL-tt | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.091 (+0.41% at 240 ps, 17.28 fF) / 0.05% | 0.152 (-0.68% at 240 ps, 1.06723 fF) / 0.04% | 0.107 (-0.21 ps at 60 ps, 1.08 fF) / 0.09% | 0.137 (-0.68% at 240 ps, 1.06723 fF) / 0.15% | 4.23% | 0 |
| SL-ss | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.116 (+0.52% at 240 ps, 4.32 fF) / 0.05% | 0.115 (-0.52% at 240 ps, 1.01205 fF) / 0.05% | 0.104 (+0.52% at 240 ps, 4.32 fF) / 0.08% | 0.127 (+0.63% at 30 ps, 2.16 fF) / 0.12% | 4.11% | 0 |
| SL-ff | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.091 (+0.41% at 240 ps, 4.32 fF) / 0.05% | 0.227 (+1.02% at 240 ps, 1.1525 fF) / 0.05% | 0.106 (-0.21 ps at 60 ps, 1.08 fF) / 0.12% | 0.204 (+1.02% at 240 ps, 1.1525 fF) / 0.17% | 4.15% | 0 |

## Light-load band

Where the lightest input pin of the library leads a cell's load axis (INVx2 and INVx8), the interval from it to the kit's first load holds a training load at its geometric middle. Each cell is also run at 4 loads in geometric steps inside that interval, at every index slew and slew centre, none of which a fit uses. The table gives the worst ratio over these points, for the delays and slews of both edges, of the written table's error against ngspice, as an NLDM reader interpolates it, to the whole 5% or 2 ps. The column without the middle load judges the tables that the training grid without it gives, made from the same runs, which are the tables that the flow wrote before the middle load was added.

| variant | cell | band (fF) | points | without the middle load | with it |
|---|---|---|---|---|---|
| R-tt | INVx2 | 0.486 to 1.23 | 52 | 0.127 (rise delay -0.25 ps at 320 ps, 0.662882 fF) | 0.089 (fall delay -0.18 ps at 240 ps, 0.90408 fF) |
| R-tt | INVx8 | 0.578 to 4.15 | 52 | 0.621 (fall delay +1.24 ps at 320 ps, 1.11483 fF) | 0.118 (rise delay -0.24 ps at 320 ps, 2.15028 fF) |
| R-ss | INVx2 | 0.456 to 1.22 | 52 | 0.194 (rise slew -0.39 ps at 240 ps, 0.632907 fF) | 0.093 (fall slew -0.19 ps at 30 ps, 0.455544 fF) |
| R-ss | INVx8 | 0.542 to 4.11 | 52 | 0.880 (rise slew -1.76 ps at 240 ps, 1.06442 fF) | 0.102 (rise delay -0.20 ps at 320 ps, 2.0914 fF) |
| R-ff | INVx2 | 0.54 to 1.25 | 52 | 0.099 (rise delay +0.20 ps at 320 ps, 0.71471 fF) | 0.092 (fall slew -0.18 ps at 30 ps, 1.25175 fF) |
| R-ff | INVx8 | 0.642 to 4.21 | 52 | 0.536 (rise delay +1.07 ps at 320 ps, 1.20199 fF) | 0.077 (fall slew -0.15 ps at 30 ps, 4.21035 fF) |
| L-tt | INVx2 | 0.516 to 1.24 | 52 | 0.070 (fall slew -0.14 ps at 30 ps, 1.24372 fF) | 0.090 (rise slew -0.18 ps at 30 ps, 0.927774 fF) |
| L-tt | INVx8 | 0.614 to 4.18 | 52 | 0.365 (rise delay +0.73 ps at 320 ps, 1.16395 fF) | 0.099 (rise slew -0.20 ps at 30 ps, 2.20663 fF) |
| L-ss | INVx2 | 0.481 to 1.23 | 52 | 0.165 (rise delay +0.33 ps at 240 ps, 0.658216 fF) | 0.077 (fall slew -0.15 ps at 240 ps, 0.48125 fF) |
| L-ss | INVx8 | 0.572 to 4.14 | 52 | 0.931 (rise delay +1.86 ps at 240 ps, 1.10698 fF) | 0.107 (fall slew -0.21 ps at 240 ps, 2.14118 fF) |
| L-ff | INVx2 | 0.576 to 1.26 | 52 | 0.087 (fall delay -0.17 ps at 320 ps, 0.971989 fF) | 0.064 (fall slew -0.13 ps at 30 ps, 1.26317 fF) |
| L-ff | INVx8 | 0.684 to 4.25 | 52 | 0.407 (rise slew -2.03% at 320 ps, 1.25786 fF) | 0.087 (fall delay -0.17 ps at 320 ps, 4.24878 fF) |
| SL-tt | INVx2 | 0.548 to 1.25 | 52 | 0.138 (rise slew -0.69% at 320 ps, 0.721838 fF) | 0.056 (fall slew -0.11 ps at 30 ps, 1.25423 fF) |
| SL-tt | INVx8 | 0.651 to 4.22 | 52 | 0.619 (fall slew -3.10% at 320 ps, 1.21398 fF) | 0.119 (fall slew -0.59% at 240 ps, 1.21398 fF) |
| SL-ss | INVx2 | 0.507 to 1.24 | 52 | 0.092 (fall slew +0.46% at 320 ps, 0.683615 fF) | 0.082 (rise delay -0.16 ps at 30 ps, 1.24066 fF) |
| SL-ss | INVx8 | 0.603 to 4.17 | 52 | 0.611 (rise slew -3.05% at 240 ps, 1.1497 fF) | 0.119 (fall slew +0.59% at 320 ps, 2.19038 fF) |
| SL-ff | INVx2 | 0.611 to 1.27 | 52 | 0.168 (fall slew -0.84% at 240 ps, 0.780536 fF) | 0.123 (fall slew -0.62% at 240 ps, 0.610949 fF) |
| SL-ff | INVx8 | 0.727 to 4.29 | 52 | 1.002 (fall slew +5.01% at 320 ps, 1.3127 fF) | 0.186 (fall slew +0.93% at 240 ps, 0.726545 fF) |

## Where the arc time goes

ngspice CPU time of the arc runs of each variant, by cell and by the output edge whose window a time step fell in. A session's CPU time is shared between its points by their time steps, and a point's between its two edges the same way; a point taken from the cache keeps the time of the run that made it. The settings check runs the first side state of every cell's first input again at the four corners and the middle of its grid, at reltol 0.0001 and 0.5 times the time step, and every delay and slew must stay within 0.1% or 0.05 ps of the flow's run (reltol 0.0001 and the step bounds of the arc testbench).

| variant | transients | CPU time | rise windows | fall windows | settings check: points, worst ratio, CPU time |
|---|---|---|---|---|---|
| R-tt | 2111 | 512 s | 252 s | 261 s | 30, 0.220 (INVx2 A fall slew, +0.01 ps at 320 ps, 0.416179 fF), 16 s |
| R-ss | 2111 | 512 s | 252 s | 260 s | 30, 0.352 (INVx8 A fall slew, +0.02 ps at 5 ps, 0.386479 fF), 19 s |
| R-ff | 2113 | 522 s | 256 s | 266 s | 30, 0.388 (INVx8 A fall slew, +0.02 ps at 5 ps, 0.469451 fF), 15 s |
| L-tt | 2119 | 503 s | 247 s | 256 s | 30, 0.466 (INVx8 A rise slew, +0.02 ps at 5 ps, 0.445905 fF), 19 s |
| L-ss | 2134 | 535 s | 263 s | 272 s | 30, 0.340 (INVx8 A fall slew, +0.02 ps at 320 ps, 0.411502 fF), 20 s |
| L-ff | 2121 | 515 s | 253 s | 262 s | 30, 0.354 (INVx2 A rise slew, +0.02 ps at 5 ps, 0.504847 fF), 16 s |
| SL-tt | 2174 | 526 s | 258 s | 268 s | 30, 0.434 (INVx8 A fall slew, +0.02 ps at 5 ps, 0.476965 fF), 18 s |
| SL-ss | 2281 | 567 s | 279 s | 288 s | 30, 0.158 (INVx2 A fall slew, +0.01 ps at 5 ps, 0.437201 fF), 19 s |
| SL-ff | 2173 | 524 s | 257 s | 267 s | 30, 0.496 (INVx8 A rise slew, +0.02 ps at 5 ps, 0.540519 fF), 16 s |

By cell, over the variants above:

| cell | transients | CPU time | share | CPU time a transient | rise windows | fall windows |
|---|---|---|---|---|---|---|
| INVx2 | 1501 | 176 s | 3.7% | 0.117 s | 86 s | 90 s |
| INVx8 | 1537 | 620 s | 13.1% | 0.403 s | 302 s | 318 s |
| NAND2xp5 | 1530 | 197 s | 4.2% | 0.129 s | 96 s | 101 s |
| NOR3xp33 | 2356 | 487 s | 10.3% | 0.207 s | 238 s | 249 s |
| AOI22xp5 | 9317 | 2250 s | 47.7% | 0.242 s | 1101 s | 1149 s |
| XNOR2xp5 | 3096 | 986 s | 20.9% | 0.319 s | 493 s | 493 s |

## Histograms per flavour

### R (tt, ss, ff)

11952 model and 11952 table entries at the unseen centres, model or table minus ngspice in percent of ngspice.

| error bin (%) | delay, model | slew, model | delay, table | slew, table |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 0 | 6 | 6 |
| -2 to -1 | 0 | 2 | 60 | 22 |
| -1 to -0.5 | 6 | 20 | 248 | 64 |
| -0.5 to 0 | 3081 | 2959 | 3558 | 1675 |
| 0 to 0.5 | 2878 | 2975 | 2100 | 4082 |
| 0.5 to 1 | 9 | 20 | 2 | 125 |
| 1 to 2 | 2 | 0 | 2 | 2 |
| 2 to 5 | 0 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 |
| 10 and above | 0 | 0 | 0 | 0 |

### L (tt, ss, ff)

11520 model and 11520 table entries at the unseen centres, model or table minus ngspice in percent of ngspice.

| error bin (%) | delay, model | slew, model | delay, table | slew, table |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 0 | 9 | 0 |
| -2 to -1 | 0 | 0 | 139 | 35 |
| -1 to -0.5 | 14 | 14 | 374 | 120 |
| -0.5 to 0 | 2907 | 2836 | 3370 | 1619 |
| 0 to 0.5 | 2812 | 2908 | 1856 | 3862 |
| 0.5 to 1 | 26 | 2 | 12 | 121 |
| 1 to 2 | 0 | 0 | 0 | 3 |
| 2 to 5 | 1 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 |
| 10 and above | 0 | 0 | 0 | 0 |

### SL (tt, ss, ff)

11088 model and 11088 table entries at the unseen centres, model or table minus ngspice in percent of ngspice.

| error bin (%) | delay, model | slew, model | delay, table | slew, table |
|---|---|---|---|---|
| below -10 | 1 | 0 | 1 | 0 |
| -10 to -5 | 0 | 0 | 1 | 0 |
| -5 to -2 | 1 | 0 | 27 | 0 |
| -2 to -1 | 2 | 0 | 244 | 8 |
| -1 to -0.5 | 6 | 21 | 478 | 63 |
| -0.5 to 0 | 2705 | 2670 | 2981 | 1353 |
| 0 to 0.5 | 2805 | 2846 | 1807 | 3930 |
| 0.5 to 1 | 20 | 6 | 5 | 189 |
| 1 to 2 | 2 | 1 | 0 | 1 |
| 2 to 5 | 1 | 0 | 0 | 0 |
| 5 to 10 | 1 | 0 | 0 | 0 |
| 10 and above | 0 | 0 | 0 | 0 |

## R at tt

Arc runs, models and tables from `obringdelay characterise --flavour R --corner tt` at commit 249aba4; the kit median from `signoff run signoff/obringdelay.toml -D flavour=R -D corners=tt` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 15 x 21 | 0.999 | 7.69 | 2.04 |
| INVx2 | A | none | negative_unate | rise_transition | 15 x 17 | 0.967 | 6.92 | 1.88 |
| INVx2 | A | none | negative_unate | cell_fall | 16 x 20 | 0.866 | 7.21 | 2.03 |
| INVx2 | A | none | negative_unate | fall_transition | 15 x 19 | 0.931 | 6.46 | 1.81 |
| INVx8 | A | none | negative_unate | cell_rise | 15 x 21 | 0.998 | 7.62 | 2.34 |
| INVx8 | A | none | negative_unate | rise_transition | 17 x 18 | 0.923 | 6.71 | 2.14 |
| INVx8 | A | none | negative_unate | cell_fall | 16 x 22 | 0.901 | 7.17 | 3.05 |
| INVx8 | A | none | negative_unate | fall_transition | 15 x 17 | 0.999 | 6.10 | 1.89 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 15 x 16 | 0.890 | 6.53 | 1.44 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 15 x 15 | 0.967 | 6.25 | 1.22 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 15 x 15 | 0.881 | 6.24 | 1.22 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 12 x 12 | 0.919 | 4.52 | 0.92 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 16 x 16 | 0.941 | 6.85 | 1.54 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 15 x 16 | 0.899 | 6.49 | 1.78 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 15 x 16 | 0.991 | 7.14 | 1.70 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 14 x 14 | 0.841 | 5.63 | 1.04 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 14 x 14 | 0.946 | 6.37 | 1.17 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 13 x 12 | 0.910 | 4.90 | 0.91 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 16 | 0.961 | 6.99 | 1.87 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 14 x 15 | 0.923 | 6.30 | 1.12 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 14 x 13 | 0.987 | 5.76 | 1.02 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 11 x 11 | 0.987 | 4.18 | 0.99 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 16 | 0.875 | 6.70 | 1.78 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 14 x 13 | 0.992 | 6.04 | 1.09 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 13 x 12 | 0.843 | 4.48 | 0.84 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 9 x 9 | 0.952 | 2.95 | 0.95 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 16 | 0.817 | 6.46 | 1.52 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 14 x 13 | 0.988 | 5.77 | 1.02 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 15 x 16 | 0.778 | 6.23 | 1.17 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 13 x 12 | 0.891 | 5.13 | 0.89 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 14 x 13 | 0.914 | 5.61 | 1.01 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 12 x 12 | 0.842 | 4.26 | 0.84 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 14 x 13 | 0.963 | 5.33 | 1.00 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 12 x 11 | 0.899 | 4.38 | 0.90 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 14 x 13 | 0.949 | 5.76 | 1.06 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 12 x 12 | 0.860 | 4.22 | 0.86 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.990 | 5.21 | 0.99 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 11 x 11 | 0.960 | 4.39 | 0.96 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 14 x 13 | 0.929 | 5.74 | 1.05 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.960 | 3.96 | 0.96 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 13 x 12 | 0.990 | 5.21 | 0.99 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 11 x 11 | 0.960 | 4.39 | 0.96 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 14 x 13 | 0.914 | 5.61 | 1.01 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 12 x 12 | 0.842 | 4.26 | 0.84 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 15 x 16 | 0.825 | 6.45 | 1.26 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 13 x 12 | 0.930 | 5.32 | 0.93 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 15 x 14 | 0.996 | 6.38 | 1.20 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 13 x 12 | 0.970 | 5.35 | 0.97 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 15 x 15 | 0.895 | 5.47 | 1.08 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 12 x 11 | 0.995 | 4.36 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.840 | 6.55 | 1.53 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 13 x 12 | 0.998 | 5.36 | 1.00 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 14 x 12 | 0.999 | 5.33 | 1.00 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 12 x 11 | 0.932 | 4.41 | 0.93 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 15 x 16 | 0.817 | 6.50 | 1.25 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 13 x 12 | 0.891 | 5.04 | 0.89 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 14 x 12 | 0.999 | 5.33 | 1.00 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 12 x 11 | 0.932 | 4.41 | 0.93 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 15 x 14 | 0.996 | 6.38 | 1.20 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 13 x 12 | 0.970 | 5.35 | 0.97 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 16 | 0.973 | 7.03 | 1.65 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 14 | 0.924 | 6.08 | 1.17 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.928 | 6.83 | 1.62 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.954 | 5.58 | 1.04 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 15 x 15 | 0.964 | 6.31 | 1.18 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 14 x 12 | 0.987 | 5.34 | 0.99 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.917 | 6.82 | 1.59 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 13 x 12 | 0.974 | 5.26 | 0.97 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 16 | 0.891 | 6.48 | 1.39 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 13 | 0.990 | 5.40 | 1.06 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.936 | 6.87 | 1.63 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.948 | 5.59 | 1.04 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_rise | 15 x 15 | 0.964 | 6.31 | 1.18 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | rise_transition | 14 x 12 | 0.987 | 5.34 | 0.99 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_fall | 15 x 16 | 0.917 | 6.82 | 1.59 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | fall_transition | 13 x 12 | 0.974 | 5.26 | 0.97 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 16 | 0.895 | 6.78 | 1.83 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.954 | 5.89 | 1.10 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 15 | 0.965 | 5.99 | 1.17 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 12 x 12 | 0.918 | 4.37 | 0.92 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 15 x 15 | 0.912 | 6.13 | 1.08 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 13 x 12 | 0.940 | 5.22 | 0.94 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 14 x 14 | 0.997 | 5.99 | 1.16 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 12 | 0.988 | 4.08 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 15 | 0.966 | 6.28 | 1.20 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 12 | 0.971 | 5.28 | 0.97 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 15 | 0.973 | 6.02 | 1.17 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 12 x 12 | 0.915 | 4.37 | 0.91 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_rise | 15 x 15 | 0.912 | 6.13 | 1.08 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | rise_transition | 13 x 12 | 0.940 | 5.22 | 0.94 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_fall | 14 x 14 | 0.997 | 5.99 | 1.16 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | fall_transition | 11 x 12 | 0.988 | 4.08 | 0.99 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 14 x 12 | 0.976 | 5.25 | 0.98 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 12 x 11 | 0.894 | 4.26 | 0.89 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 14 x 13 | 0.942 | 5.70 | 1.05 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 12 x 11 | 0.994 | 4.16 | 0.99 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 10 x 8 | 0.973 | 2.32 | 0.97 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.608 | 0.61 | 0.61 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 12 x 9 | 0.980 | 3.14 | 0.98 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 8 x 7 | 0.649 | 1.15 | 0.65 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 15 x 15 | 0.937 | 6.21 | 1.15 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 13 x 12 | 0.931 | 5.10 | 0.93 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 14 x 13 | 0.990 | 5.88 | 1.12 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 12 x 12 | 0.872 | 4.30 | 0.87 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 11 x 9 | 0.980 | 2.47 | 0.98 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.947 | 0.95 | 0.95 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 12 x 9 | 0.891 | 2.93 | 0.89 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 8 x 7 | 0.607 | 1.03 | 0.61 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 163 | 17.1 s | 8.3 s | 8.8 s | 0.080 (rise delay) |
| INVx8 | A | none | 163 | 68.1 s | 33.2 s | 34.9 s | 0.119 (fall delay) |
| NAND2xp5 | A | B=1 | 85 | 13.4 s | 6.6 s | 6.9 s | 0.102 (rise slew) |
| NAND2xp5 | B | A=1 | 85 | 12.5 s | 6.1 s | 6.4 s | 0.095 (rise slew) |
| NOR3xp33 | A | B=0 C=0 | 85 | 19.8 s | 9.7 s | 10.1 s | 0.100 (rise delay) |
| NOR3xp33 | B | A=0 C=0 | 85 | 18.8 s | 9.2 s | 9.6 s | 0.093 (fall slew) |
| NOR3xp33 | C | A=0 B=0 | 85 | 15.4 s | 7.6 s | 7.9 s | 0.099 (fall slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 21.6 s | 10.6 s | 11.0 s | 0.096 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 20.9 s | 10.3 s | 10.7 s | 0.090 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 19.5 s | 9.5 s | 9.9 s | 0.095 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 20.2 s | 9.9 s | 10.3 s | 0.084 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 22.8 s | 11.2 s | 11.7 s | 0.088 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 21.2 s | 10.4 s | 10.8 s | 0.103 (rise slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 20.1 s | 9.8 s | 10.2 s | 0.066 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 19.9 s | 9.7 s | 10.1 s | 0.100 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 18.1 s | 8.8 s | 9.2 s | 0.093 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 19.4 s | 9.5 s | 9.9 s | 0.075 (fall slew) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 20.8 s | 10.2 s | 10.6 s | 0.098 (rise delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 18.4 s | 9.0 s | 9.4 s | 0.095 (rise delay) |
| XNOR2xp5 | A | B=0 | 85 | 28.2 s | 13.8 s | 14.4 s | 0.083 (rise slew) |
| XNOR2xp5 | A | B=1 | 85 | 27.6 s | 14.1 s | 13.5 s | 0.030 (rise delay) |
| XNOR2xp5 | B | A=0 | 85 | 22.5 s | 11.0 s | 11.5 s | 0.097 (rise delay) |
| XNOR2xp5 | B | A=1 | 85 | 25.8 s | 13.1 s | 12.6 s | 0.038 (rise delay) |

No output crossed a threshold more than once at any training point or centre.

## R at ss

Arc runs, models and tables from `obringdelay characterise --flavour R --corner ss` at commit 249aba4; the kit median from `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ss` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 17 x 20 | 0.916 | 7.49 | 2.14 |
| INVx2 | A | none | negative_unate | rise_transition | 15 x 19 | 0.924 | 6.63 | 1.83 |
| INVx2 | A | none | negative_unate | cell_fall | 16 x 20 | 0.959 | 7.14 | 2.14 |
| INVx2 | A | none | negative_unate | fall_transition | 14 x 19 | 0.910 | 6.86 | 1.82 |
| INVx8 | A | none | negative_unate | cell_rise | 17 x 23 | 0.987 | 7.43 | 3.11 |
| INVx8 | A | none | negative_unate | rise_transition | 15 x 21 | 0.916 | 7.11 | 1.94 |
| INVx8 | A | none | negative_unate | cell_fall | 16 x 23 | 0.952 | 7.10 | 2.92 |
| INVx8 | A | none | negative_unate | fall_transition | 15 x 19 | 0.958 | 6.66 | 1.78 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 15 x 16 | 0.894 | 6.79 | 1.75 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 15 x 12 | 0.995 | 5.99 | 1.36 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 14 x 14 | 0.946 | 6.23 | 1.16 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 11 | 0.961 | 4.93 | 0.96 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 16 x 16 | 0.888 | 7.16 | 1.85 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 15 x 14 | 0.988 | 6.38 | 1.52 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 15 x 16 | 0.972 | 6.92 | 1.75 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 14 x 13 | 0.982 | 5.64 | 1.02 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 14 x 14 | 0.876 | 6.01 | 1.04 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 13 x 10 | 0.986 | 4.44 | 0.99 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 15 | 0.996 | 6.64 | 1.68 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 15 x 12 | 0.995 | 6.15 | 1.01 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 13 x 12 | 0.920 | 5.22 | 0.92 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 10 x 10 | 0.849 | 3.73 | 0.85 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 15 | 0.879 | 6.26 | 1.16 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 14 x 12 | 0.973 | 5.77 | 0.97 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 13 x 11 | 0.982 | 4.08 | 0.98 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 9 x 9 | 0.887 | 2.65 | 0.89 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 14 x 14 | 0.999 | 5.97 | 1.07 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 13 x 12 | 0.956 | 5.38 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 14 x 14 | 0.985 | 6.34 | 1.07 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 13 x 12 | 0.978 | 4.78 | 0.98 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.910 | 5.40 | 0.91 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.915 | 4.33 | 0.92 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.953 | 5.41 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 10 x 10 | 0.983 | 3.87 | 0.98 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 13 x 12 | 0.975 | 5.59 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 11 | 0.929 | 4.37 | 0.93 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.866 | 5.17 | 0.87 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 10 x 10 | 0.953 | 3.93 | 0.95 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.954 | 5.54 | 0.95 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.966 | 4.03 | 0.97 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 13 x 12 | 0.866 | 5.17 | 0.87 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 10 x 10 | 0.953 | 3.93 | 0.95 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 13 x 12 | 0.910 | 5.40 | 0.91 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 11 | 0.915 | 4.33 | 0.92 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 15 x 14 | 0.986 | 6.56 | 1.15 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 14 x 12 | 0.788 | 4.94 | 1.05 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 13 | 0.994 | 5.90 | 1.05 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 13 x 12 | 0.934 | 5.11 | 0.93 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 14 x 13 | 0.955 | 5.60 | 1.01 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 11 x 10 | 0.995 | 4.10 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 14 x 15 | 0.985 | 6.10 | 1.12 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 13 x 12 | 0.922 | 5.17 | 0.92 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.937 | 5.33 | 0.94 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 10 x 10 | 0.999 | 3.99 | 1.00 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 14 | 0.984 | 6.05 | 1.09 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 13 x 12 | 0.932 | 4.79 | 0.93 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 13 x 12 | 0.937 | 5.33 | 0.94 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 10 x 10 | 0.999 | 3.99 | 1.00 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 14 x 13 | 0.994 | 5.90 | 1.05 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 13 x 12 | 0.934 | 5.11 | 0.93 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 16 | 0.954 | 7.07 | 1.83 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 15 x 12 | 0.958 | 5.61 | 1.04 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.945 | 6.44 | 1.26 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 12 | 0.988 | 5.52 | 0.99 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 14 x 14 | 0.924 | 6.18 | 1.09 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 15 x 11 | 0.968 | 4.84 | 1.20 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.948 | 6.44 | 1.24 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 14 x 12 | 0.863 | 5.15 | 0.93 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 15 | 0.831 | 6.49 | 1.21 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 15 x 11 | 0.940 | 4.98 | 1.23 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.958 | 6.50 | 1.27 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 12 | 0.987 | 5.55 | 0.99 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_rise | 14 x 14 | 0.924 | 6.18 | 1.09 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | rise_transition | 15 x 11 | 0.968 | 4.84 | 1.20 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_fall | 15 x 15 | 0.948 | 6.44 | 1.24 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | fall_transition | 14 x 12 | 0.863 | 5.15 | 0.93 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 15 | 0.917 | 6.80 | 1.66 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 12 | 0.963 | 5.46 | 0.96 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 14 | 0.860 | 5.86 | 1.06 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 11 | 0.950 | 4.69 | 0.95 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 14 x 12 | 0.998 | 5.89 | 1.00 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 13 x 11 | 0.984 | 4.73 | 0.98 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 14 x 13 | 0.997 | 5.85 | 1.05 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 11 | 0.935 | 4.30 | 0.93 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 14 x 14 | 0.944 | 6.20 | 1.10 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 11 | 0.968 | 4.74 | 0.97 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 14 | 0.869 | 5.91 | 1.07 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 11 | 0.951 | 4.70 | 0.95 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_rise | 14 x 12 | 0.998 | 5.89 | 1.00 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | rise_transition | 13 x 11 | 0.984 | 4.73 | 0.98 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_fall | 14 x 13 | 0.997 | 5.85 | 1.05 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | fall_transition | 11 x 11 | 0.935 | 4.30 | 0.93 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 13 x 12 | 0.921 | 5.27 | 0.92 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 10 x 10 | 0.982 | 3.67 | 0.98 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 13 x 12 | 0.944 | 5.48 | 0.94 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 11 | 0.905 | 4.17 | 0.90 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 10 x 10 | 0.992 | 2.81 | 0.99 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.865 | 0.87 | 0.87 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 12 x 8 | 0.933 | 3.23 | 0.93 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 8 x 7 | 0.582 | 1.49 | 0.58 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 14 x 13 | 0.967 | 6.02 | 1.04 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 14 x 11 | 0.998 | 4.48 | 1.00 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 14 x 12 | 0.998 | 5.72 | 1.00 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 11 | 0.939 | 4.42 | 0.94 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 13 x 9 | 0.713 | 2.91 | 0.71 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 8 x 7 | 0.812 | 1.24 | 0.81 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 12 x 9 | 0.898 | 2.92 | 0.90 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.985 | 0.98 | 0.98 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 163 | 19.9 s | 9.7 s | 10.2 s | 0.078 (rise delay) |
| INVx8 | A | none | 163 | 71.2 s | 34.7 s | 36.4 s | 0.103 (rise slew) |
| NAND2xp5 | A | B=1 | 85 | 13.1 s | 6.4 s | 6.7 s | 0.117 (rise slew) |
| NAND2xp5 | B | A=1 | 85 | 11.1 s | 5.5 s | 5.7 s | 0.095 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 85 | 22.8 s | 11.1 s | 11.6 s | 0.131 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 85 | 17.9 s | 8.8 s | 9.1 s | 0.122 (fall slew) |
| NOR3xp33 | C | A=0 B=0 | 85 | 16.8 s | 8.2 s | 8.5 s | 0.118 (fall slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 21.8 s | 10.7 s | 11.1 s | 0.112 (fall slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 21.5 s | 10.5 s | 10.9 s | 0.101 (fall slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 20.0 s | 9.8 s | 10.2 s | 0.106 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 19.0 s | 9.3 s | 9.7 s | 0.116 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 21.8 s | 10.7 s | 11.1 s | 0.102 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 20.0 s | 9.8 s | 10.2 s | 0.111 (rise slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 20.9 s | 10.2 s | 10.6 s | 0.100 (rise delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 18.3 s | 9.0 s | 9.3 s | 0.133 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 18.6 s | 9.1 s | 9.5 s | 0.100 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 19.2 s | 9.4 s | 9.8 s | 0.100 (fall slew) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 18.0 s | 8.8 s | 9.2 s | 0.120 (rise slew) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 17.1 s | 8.4 s | 8.7 s | 0.103 (rise slew) |
| XNOR2xp5 | A | B=0 | 85 | 24.0 s | 11.8 s | 12.2 s | 0.118 (fall slew) |
| XNOR2xp5 | A | B=1 | 85 | 24.6 s | 12.5 s | 12.1 s | 0.039 (fall delay) |
| XNOR2xp5 | B | A=0 | 85 | 25.8 s | 12.6 s | 13.1 s | 0.110 (fall slew) |
| XNOR2xp5 | B | A=1 | 85 | 28.5 s | 14.5 s | 14.0 s | 0.028 (fall slew) |

No output crossed a threshold more than once at any training point or centre.

## R at ff

Arc runs, models and tables from `obringdelay characterise --flavour R --corner ff` at commit 249aba4; the kit median from `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ff` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 16 x 19 | 0.882 | 7.59 | 2.10 |
| INVx2 | A | none | negative_unate | rise_transition | 15 x 17 | 0.921 | 6.50 | 1.70 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 18 | 0.996 | 7.84 | 2.00 |
| INVx2 | A | none | negative_unate | fall_transition | 14 x 16 | 0.947 | 5.81 | 1.54 |
| INVx8 | A | none | negative_unate | cell_rise | 16 x 21 | 0.876 | 7.44 | 2.33 |
| INVx8 | A | none | negative_unate | rise_transition | 15 x 18 | 0.824 | 6.05 | 1.59 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 19 | 0.987 | 7.74 | 2.31 |
| INVx8 | A | none | negative_unate | fall_transition | 14 x 17 | 0.880 | 5.30 | 1.71 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 15 x 14 | 0.948 | 6.83 | 1.44 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 14 x 15 | 0.835 | 6.03 | 1.04 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 14 x 15 | 0.883 | 6.10 | 1.32 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 11 | 0.926 | 3.48 | 0.93 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 15 x 16 | 0.992 | 7.15 | 1.77 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 14 x 15 | 0.894 | 6.15 | 1.19 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 17 x 17 | 0.950 | 7.22 | 1.69 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 15 x 12 | 0.995 | 4.97 | 1.07 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 15 x 16 | 0.857 | 6.25 | 1.30 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 13 x 12 | 0.937 | 4.61 | 0.94 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 16 x 17 | 0.971 | 7.10 | 1.64 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 14 x 12 | 0.969 | 5.39 | 0.93 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 15 x 13 | 0.946 | 5.67 | 1.15 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 11 x 11 | 0.970 | 3.87 | 0.97 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 15 | 0.951 | 6.92 | 1.56 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 14 x 12 | 0.940 | 5.11 | 0.92 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 13 x 12 | 0.850 | 4.25 | 0.85 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 9 x 10 | 0.817 | 2.40 | 0.82 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 15 | 0.895 | 6.77 | 1.55 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 14 x 11 | 0.918 | 4.88 | 0.92 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 15 x 14 | 0.982 | 6.16 | 1.13 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 13 x 11 | 0.906 | 4.64 | 0.91 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 14 x 12 | 0.992 | 5.57 | 0.90 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 10 | 0.972 | 3.25 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 14 x 13 | 0.983 | 5.56 | 0.98 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 11 x 11 | 0.968 | 3.91 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 14 x 13 | 0.929 | 5.67 | 0.93 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 10 | 0.958 | 3.21 | 0.96 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 14 x 12 | 0.994 | 5.44 | 0.92 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 11 x 11 | 0.943 | 3.88 | 0.94 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 14 x 13 | 0.916 | 5.63 | 0.92 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 10 | 0.871 | 3.02 | 0.87 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 14 x 12 | 0.994 | 5.44 | 0.92 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 11 x 11 | 0.943 | 3.88 | 0.94 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 14 x 12 | 0.992 | 5.57 | 0.90 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 10 | 0.972 | 3.25 | 0.97 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 15 x 15 | 0.884 | 6.35 | 1.41 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 13 x 11 | 0.949 | 4.60 | 0.95 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 15 x 15 | 0.874 | 6.68 | 1.39 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 13 x 11 | 0.989 | 4.53 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 14 x 14 | 0.986 | 5.77 | 1.06 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 12 x 11 | 0.928 | 3.89 | 0.93 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.916 | 6.79 | 1.54 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 13 x 11 | 0.996 | 4.50 | 1.00 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 14 x 13 | 0.990 | 5.64 | 0.99 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 11 x 11 | 0.982 | 3.90 | 0.98 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 15 x 15 | 0.900 | 6.74 | 1.42 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 13 x 11 | 0.897 | 4.25 | 0.90 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 14 x 13 | 0.990 | 5.64 | 0.99 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 11 x 11 | 0.982 | 3.90 | 0.98 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 15 x 15 | 0.874 | 6.68 | 1.39 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 13 x 11 | 0.989 | 4.53 | 0.99 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 16 x 15 | 0.994 | 6.96 | 1.60 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 14 | 0.932 | 5.35 | 1.05 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.999 | 6.90 | 1.58 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 15 x 11 | 0.997 | 4.80 | 1.00 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 15 x 14 | 0.933 | 6.65 | 1.33 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 14 x 12 | 0.969 | 5.09 | 0.92 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.989 | 6.94 | 1.55 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 13 x 11 | 0.955 | 4.44 | 0.95 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 15 | 0.990 | 6.87 | 1.75 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 13 | 0.960 | 5.16 | 0.96 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 16 x 16 | 0.991 | 6.99 | 1.59 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 11 | 0.990 | 4.77 | 0.99 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_rise | 15 x 14 | 0.933 | 6.65 | 1.33 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | rise_transition | 14 x 12 | 0.969 | 5.09 | 0.92 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_fall | 15 x 16 | 0.989 | 6.94 | 1.55 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | fall_transition | 13 x 11 | 0.955 | 4.44 | 0.95 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 15 | 0.925 | 6.73 | 1.55 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.933 | 5.35 | 0.93 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 14 | 0.973 | 5.78 | 1.22 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.970 | 3.36 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 15 x 14 | 0.839 | 6.33 | 1.11 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 13 x 12 | 0.974 | 4.97 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 14 x 14 | 0.965 | 5.81 | 1.20 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.885 | 3.13 | 0.89 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 14 | 0.922 | 6.55 | 1.33 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 12 | 0.963 | 5.07 | 0.92 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 14 | 0.979 | 5.86 | 1.27 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.968 | 3.33 | 0.97 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_rise | 15 x 14 | 0.839 | 6.33 | 1.11 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | rise_transition | 13 x 12 | 0.974 | 4.97 | 0.97 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_fall | 14 x 14 | 0.965 | 5.81 | 1.20 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | fall_transition | 11 x 10 | 0.885 | 3.13 | 0.89 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 14 x 13 | 0.962 | 5.51 | 0.96 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 11 x 11 | 0.945 | 3.83 | 0.94 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 14 x 13 | 0.928 | 5.65 | 0.93 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 10 | 0.953 | 3.15 | 0.95 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 10 x 7 | 0.904 | 1.71 | 0.90 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.574 | 0.57 | 0.57 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 11 x 7 | 0.964 | 2.38 | 0.96 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.705 | 0.71 | 0.71 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 15 x 14 | 0.889 | 6.46 | 1.19 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 13 x 12 | 0.985 | 4.91 | 0.98 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 14 x 14 | 0.964 | 5.81 | 1.20 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 10 | 0.973 | 3.26 | 0.97 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 11 x 7 | 0.783 | 1.72 | 0.78 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.684 | 0.68 | 0.68 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 7 | 0.978 | 1.99 | 0.98 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.716 | 0.72 | 0.72 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 163 | 17.2 s | 8.4 s | 8.8 s | 0.085 (rise delay) |
| INVx8 | A | none | 165 | 65.4 s | 31.9 s | 33.6 s | 0.085 (rise delay) |
| NAND2xp5 | A | B=1 | 85 | 9.6 s | 4.7 s | 4.9 s | 0.101 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 9.5 s | 4.7 s | 4.9 s | 0.107 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 85 | 15.9 s | 7.8 s | 8.2 s | 0.104 (rise delay) |
| NOR3xp33 | B | A=0 C=0 | 85 | 18.5 s | 9.1 s | 9.4 s | 0.103 (fall delay) |
| NOR3xp33 | C | A=0 B=0 | 85 | 17.3 s | 8.4 s | 8.8 s | 0.103 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 24.5 s | 12.0 s | 12.5 s | 0.104 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 23.2 s | 11.3 s | 11.8 s | 0.101 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 21.0 s | 10.3 s | 10.7 s | 0.103 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 23.2 s | 11.3 s | 11.9 s | 0.107 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 22.0 s | 10.8 s | 11.2 s | 0.109 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 21.8 s | 10.7 s | 11.1 s | 0.108 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 18.8 s | 9.2 s | 9.6 s | 0.106 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 17.9 s | 8.7 s | 9.1 s | 0.108 (fall delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 21.7 s | 10.6 s | 11.1 s | 0.108 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 20.9 s | 10.2 s | 10.7 s | 0.100 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 21.6 s | 10.6 s | 11.1 s | 0.097 (fall delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 20.5 s | 10.0 s | 10.5 s | 0.104 (rise delay) |
| XNOR2xp5 | A | B=0 | 85 | 24.1 s | 11.8 s | 12.3 s | 0.101 (fall delay) |
| XNOR2xp5 | A | B=1 | 85 | 32.2 s | 16.5 s | 15.8 s | 0.057 (rise delay) |
| XNOR2xp5 | B | A=0 | 85 | 26.7 s | 13.0 s | 13.6 s | 0.098 (rise delay) |
| XNOR2xp5 | B | A=1 | 85 | 28.5 s | 14.6 s | 13.9 s | 0.056 (rise delay) |

No output crossed a threshold more than once at any training point or centre.

## L at tt

Arc runs, models and tables from `obringdelay characterise --flavour L --corner tt` at commit 249aba4; the kit median from `signoff run signoff/obringdelay.toml -D flavour=L -D corners=tt` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_L/B1 is left out: AOI22xp5_ASAP7_75t_L B1 fall_transition table against the model +5.07% at 310 ps, 1.125 fF, 10.15 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 15 x 18 | 0.972 | 6.56 | 1.84 |
| INVx2 | A | none | negative_unate | rise_transition | 14 x 15 | 0.984 | 4.72 | 1.31 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 18 | 0.985 | 7.61 | 2.32 |
| INVx2 | A | none | negative_unate | fall_transition | 14 x 15 | 0.978 | 5.05 | 1.31 |
| INVx8 | A | none | negative_unate | cell_rise | 15 x 19 | 0.955 | 6.41 | 2.20 |
| INVx8 | A | none | negative_unate | rise_transition | 14 x 15 | 0.936 | 4.27 | 1.54 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 19 | 0.977 | 7.50 | 2.27 |
| INVx8 | A | none | negative_unate | fall_transition | 14 x 16 | 0.876 | 4.59 | 1.20 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 15 x 14 | 0.835 | 5.69 | 1.11 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 13 x 13 | 0.866 | 4.10 | 0.87 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 14 x 14 | 0.937 | 6.06 | 1.31 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 9 x 11 | 0.980 | 2.94 | 0.98 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 14 x 15 | 0.976 | 6.21 | 1.34 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 13 x 13 | 0.964 | 4.43 | 0.96 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 16 x 16 | 0.999 | 7.05 | 1.60 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 13 x 11 | 0.933 | 4.04 | 0.93 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 14 x 11 | 0.983 | 4.85 | 0.98 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 10 x 12 | 0.984 | 2.77 | 0.98 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 16 | 0.999 | 7.27 | 1.68 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 13 x 13 | 0.992 | 4.62 | 0.99 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 13 x 11 | 0.881 | 4.14 | 0.88 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 9 x 9 | 0.925 | 2.37 | 0.93 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 15 | 0.927 | 6.94 | 1.61 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 12 x 13 | 0.995 | 4.38 | 1.00 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 11 x 12 | 0.931 | 3.19 | 0.93 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 8 x 7 | 0.882 | 1.80 | 0.88 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 15 | 0.862 | 6.63 | 1.21 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 11 x 13 | 0.970 | 4.06 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 14 x 12 | 0.984 | 5.27 | 0.98 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.987 | 3.23 | 0.99 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 14 x 12 | 0.955 | 5.32 | 0.94 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 9 x 10 | 0.938 | 2.88 | 0.94 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.891 | 4.46 | 0.89 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 9 x 9 | 0.946 | 2.53 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 14 x 14 | 0.836 | 5.49 | 1.08 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 9 x 10 | 0.916 | 2.75 | 0.92 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.837 | 4.35 | 0.84 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 9 x 9 | 0.908 | 2.48 | 0.91 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 14 x 12 | 0.975 | 5.41 | 0.92 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 9 x 9 | 0.947 | 2.63 | 0.95 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 13 x 12 | 0.837 | 4.35 | 0.84 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 9 x 9 | 0.908 | 2.48 | 0.91 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 14 x 12 | 0.955 | 5.32 | 0.94 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 9 x 10 | 0.938 | 2.88 | 0.94 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 15 x 14 | 0.921 | 5.72 | 1.09 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 11 x 11 | 0.985 | 3.53 | 0.98 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 15 x 14 | 0.926 | 6.25 | 1.12 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 11 x 12 | 0.947 | 3.66 | 0.95 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 14 x 12 | 0.979 | 4.91 | 0.98 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 9 x 10 | 0.929 | 2.74 | 0.93 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.962 | 6.39 | 1.19 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 11 x 12 | 0.960 | 3.61 | 0.96 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.938 | 4.78 | 0.94 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 9 x 10 | 0.900 | 2.67 | 0.90 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 15 x 14 | 0.943 | 6.32 | 1.15 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.965 | 3.45 | 0.96 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 13 x 12 | 0.938 | 4.78 | 0.94 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 9 x 10 | 0.900 | 2.67 | 0.90 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 15 x 14 | 0.926 | 6.25 | 1.12 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 11 x 12 | 0.947 | 3.66 | 0.95 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 15 | 0.998 | 6.25 | 1.37 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 13 x 13 | 0.885 | 4.06 | 0.88 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.908 | 6.58 | 1.46 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 11 | 0.998 | 3.84 | 1.00 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 14 x 13 | 0.970 | 5.50 | 1.04 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 11 x 11 | 0.886 | 3.34 | 0.89 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.909 | 6.74 | 1.57 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 11 x 11 | 0.977 | 3.72 | 0.98 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 13 | 0.993 | 5.70 | 1.13 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 11 | 0.922 | 3.47 | 0.92 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.935 | 6.82 | 1.50 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 12 x 11 | 0.994 | 3.89 | 0.99 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_rise | 14 x 13 | 0.970 | 5.50 | 1.04 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | rise_transition | 11 x 11 | 0.886 | 3.34 | 0.89 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_fall | 15 x 15 | 0.909 | 6.74 | 1.57 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | fall_transition | 11 x 11 | 0.977 | 3.72 | 0.98 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 14 | 0.837 | 5.74 | 1.12 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 13 | 0.919 | 3.75 | 0.92 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 14 | 0.876 | 5.66 | 1.14 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 9 x 10 | 0.968 | 3.00 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 13 x 12 | 0.973 | 4.99 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 11 x 11 | 0.828 | 3.03 | 0.83 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 14 x 14 | 0.884 | 5.82 | 1.14 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 9 x 10 | 0.939 | 2.85 | 0.94 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 14 x 13 | 0.948 | 5.16 | 0.97 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 11 | 0.859 | 3.18 | 0.86 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 14 | 0.899 | 5.91 | 1.17 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 9 x 10 | 0.970 | 2.98 | 0.97 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 13 x 12 | 0.871 | 4.42 | 0.87 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 9 x 9 | 0.932 | 2.46 | 0.93 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 14 x 14 | 0.835 | 5.44 | 1.07 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 9 x 10 | 0.901 | 2.65 | 0.90 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 10 x 7 | 0.901 | 2.23 | 0.90 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.558 | 0.56 | 0.56 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 10 x 7 | 0.878 | 2.05 | 0.88 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.661 | 0.66 | 0.66 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 14 x 12 | 0.978 | 5.07 | 0.95 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 11 x 11 | 0.826 | 3.04 | 0.83 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 14 x 14 | 0.887 | 5.83 | 1.15 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 9 x 10 | 0.950 | 2.94 | 0.95 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 11 x 7 | 0.896 | 2.23 | 0.90 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.797 | 0.80 | 0.80 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 7 | 0.837 | 1.87 | 0.84 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.712 | 0.71 | 0.71 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 164 | 17.7 s | 8.6 s | 9.1 s | 0.091 (fall delay) |
| INVx8 | A | none | 170 | 68.0 s | 33.1 s | 34.9 s | 0.092 (fall delay) |
| NAND2xp5 | A | B=1 | 85 | 9.0 s | 4.4 s | 4.6 s | 0.101 (fall delay) |
| NAND2xp5 | B | A=1 | 85 | 8.7 s | 4.3 s | 4.4 s | 0.113 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 85 | 15.6 s | 7.6 s | 8.0 s | 0.110 (fall delay) |
| NOR3xp33 | B | A=0 C=0 | 85 | 17.7 s | 8.7 s | 9.0 s | 0.109 (fall delay) |
| NOR3xp33 | C | A=0 B=0 | 85 | 17.3 s | 8.5 s | 8.8 s | 0.107 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 20.4 s | 10.0 s | 10.4 s | 0.098 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 23.1 s | 11.3 s | 11.8 s | 0.100 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 22.1 s | 10.8 s | 11.3 s | 0.100 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 17.9 s | 8.7 s | 9.1 s | 0.101 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 19.5 s | 9.5 s | 9.9 s | 0.103 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 20.0 s | 9.8 s | 10.2 s | 0.103 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 19.6 s | 9.6 s | 10.0 s | 0.102 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 17.9 s | 8.8 s | 9.1 s | 0.106 (fall delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 20.0 s | 9.8 s | 10.2 s | 0.106 (fall delay) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 19.8 s | 9.7 s | 10.1 s | 0.096 (fall delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 20.2 s | 9.9 s | 10.3 s | 0.100 (fall delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 18.9 s | 9.2 s | 9.7 s | 0.100 (fall delay) |
| XNOR2xp5 | A | B=0 | 85 | 25.8 s | 12.6 s | 13.2 s | 0.099 (fall delay) |
| XNOR2xp5 | A | B=1 | 85 | 29.8 s | 15.2 s | 14.6 s | 0.043 (rise delay) |
| XNOR2xp5 | B | A=0 | 85 | 28.2 s | 13.8 s | 14.4 s | 0.101 (fall delay) |
| XNOR2xp5 | B | A=1 | 85 | 25.7 s | 13.1 s | 12.6 s | 0.044 (rise delay) |

No output crossed a threshold more than once at any training point or centre.

## L at ss

Arc runs, models and tables from `obringdelay characterise --flavour L --corner ss` at commit 249aba4; the kit median from `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ss` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 15 x 18 | 0.988 | 7.02 | 1.78 |
| INVx2 | A | none | negative_unate | rise_transition | 15 x 16 | 0.911 | 5.11 | 1.52 |
| INVx2 | A | none | negative_unate | cell_fall | 17 x 21 | 0.833 | 7.42 | 2.06 |
| INVx2 | A | none | negative_unate | fall_transition | 15 x 15 | 0.980 | 5.11 | 1.50 |
| INVx8 | A | none | negative_unate | cell_rise | 15 x 20 | 0.974 | 6.93 | 2.27 |
| INVx8 | A | none | negative_unate | rise_transition | 15 x 17 | 0.860 | 4.86 | 1.39 |
| INVx8 | A | none | negative_unate | cell_fall | 17 x 22 | 0.986 | 7.37 | 2.79 |
| INVx8 | A | none | negative_unate | fall_transition | 14 x 16 | 0.965 | 4.87 | 1.61 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 15 x 15 | 0.880 | 5.66 | 1.11 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 12 x 12 | 1.000 | 4.04 | 1.00 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 14 x 16 | 0.839 | 6.28 | 1.25 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 10 | 0.924 | 3.10 | 0.92 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 15 x 15 | 0.972 | 6.12 | 1.35 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 15 x 12 | 0.978 | 4.38 | 1.05 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 15 x 16 | 0.985 | 7.03 | 1.50 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 13 x 12 | 0.976 | 3.99 | 0.98 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 13 x 12 | 0.949 | 4.90 | 0.95 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 11 x 10 | 0.920 | 2.58 | 0.92 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 16 | 0.983 | 7.13 | 1.55 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 14 x 12 | 0.900 | 4.45 | 0.91 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 12 x 12 | 0.983 | 4.17 | 0.98 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 9 x 8 | 0.995 | 2.47 | 0.99 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 16 | 0.899 | 6.69 | 1.87 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 13 x 12 | 0.914 | 4.19 | 0.91 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 11 x 11 | 0.920 | 3.15 | 0.92 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 8 x 7 | 0.808 | 1.99 | 0.81 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 16 | 0.830 | 6.28 | 1.18 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 12 x 12 | 0.906 | 3.87 | 0.91 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 14 x 13 | 0.989 | 5.36 | 1.04 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 11 x 12 | 0.888 | 3.48 | 0.89 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 14 x 13 | 0.865 | 5.47 | 1.02 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 10 | 0.977 | 3.16 | 0.98 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 13 x 11 | 0.862 | 4.31 | 0.86 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 9 x 10 | 0.964 | 2.78 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 14 x 13 | 0.908 | 5.70 | 1.09 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 10 x 9 | 0.995 | 3.02 | 0.99 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 12 x 11 | 0.980 | 4.25 | 0.98 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 9 x 9 | 0.993 | 2.74 | 0.99 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 14 x 13 | 0.884 | 5.59 | 1.05 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 10 x 9 | 0.961 | 2.92 | 0.96 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 12 x 11 | 0.980 | 4.25 | 0.98 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 9 x 9 | 0.993 | 2.74 | 0.99 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 14 x 13 | 0.865 | 5.47 | 1.02 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 10 | 0.977 | 3.16 | 0.98 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 15 x 13 | 0.970 | 5.78 | 1.16 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 11 x 12 | 0.956 | 3.73 | 0.96 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 14 | 0.972 | 5.82 | 1.10 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 11 x 12 | 0.927 | 3.57 | 0.93 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 13 x 11 | 0.974 | 4.67 | 0.97 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 10 x 11 | 0.980 | 2.95 | 0.98 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.825 | 6.09 | 1.18 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 11 x 12 | 0.936 | 3.59 | 0.94 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 11 | 0.896 | 4.60 | 0.90 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 9 x 10 | 0.990 | 2.82 | 0.99 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 15 x 14 | 0.973 | 5.94 | 1.13 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 11 x 12 | 0.929 | 3.38 | 0.93 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 13 x 11 | 0.896 | 4.60 | 0.90 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 9 x 10 | 0.990 | 2.82 | 0.99 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 14 x 14 | 0.972 | 5.82 | 1.10 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 11 x 12 | 0.927 | 3.57 | 0.93 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 16 | 0.862 | 6.19 | 1.30 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 12 | 0.990 | 4.06 | 0.99 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.891 | 6.40 | 1.35 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 12 | 0.983 | 3.87 | 0.98 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 14 x 13 | 0.992 | 5.46 | 1.01 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 11 x 12 | 0.980 | 3.16 | 0.98 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.890 | 6.48 | 1.33 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 11 x 12 | 0.984 | 3.74 | 0.98 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 15 | 0.825 | 5.62 | 1.03 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 12 | 0.943 | 3.28 | 0.94 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.925 | 6.64 | 1.39 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 12 | 0.985 | 3.92 | 0.98 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_rise | 14 x 13 | 0.992 | 5.46 | 1.01 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | rise_transition | 11 x 12 | 0.980 | 3.16 | 0.98 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_fall | 15 x 16 | 0.890 | 6.48 | 1.33 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | fall_transition | 11 x 12 | 0.984 | 3.74 | 0.98 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 14 | 0.975 | 5.73 | 1.13 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 12 | 0.991 | 3.77 | 0.99 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 14 | 0.963 | 5.87 | 1.17 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.851 | 3.32 | 0.85 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 13 x 12 | 0.973 | 5.00 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 10 x 12 | 0.967 | 2.90 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 14 x 13 | 0.995 | 5.96 | 1.13 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.835 | 3.17 | 0.84 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 14 x 12 | 0.992 | 5.15 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 12 | 0.863 | 3.06 | 0.86 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 14 | 0.993 | 6.07 | 1.21 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.849 | 3.26 | 0.85 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_rise | 13 x 12 | 0.973 | 5.00 | 0.97 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | rise_transition | 10 x 12 | 0.967 | 2.90 | 0.97 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_fall | 14 x 13 | 0.995 | 5.96 | 1.13 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | fall_transition | 11 x 10 | 0.835 | 3.17 | 0.84 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 13 x 11 | 0.839 | 4.34 | 0.84 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 9 x 10 | 0.951 | 2.69 | 0.95 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 14 x 13 | 0.899 | 5.61 | 1.07 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 9 x 9 | 0.991 | 2.89 | 0.99 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 10 x 7 | 0.902 | 1.95 | 0.90 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.441 | 0.44 | 0.44 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 10 x 8 | 0.925 | 2.54 | 0.93 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 8 x 7 | 0.623 | 1.38 | 0.62 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 13 x 12 | 0.982 | 5.07 | 0.98 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 10 x 12 | 0.991 | 2.96 | 0.99 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 14 x 14 | 0.965 | 5.94 | 1.18 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 10 x 10 | 0.998 | 3.19 | 1.00 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 11 x 7 | 0.952 | 2.18 | 0.95 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.727 | 0.73 | 0.73 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 8 | 0.913 | 2.47 | 0.91 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.881 | 0.88 | 0.88 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 167 | 23.3 s | 11.4 s | 11.9 s | 0.100 (fall delay) |
| INVx8 | A | none | 173 | 74.3 s | 36.3 s | 38.0 s | 0.100 (fall delay) |
| NAND2xp5 | A | B=1 | 85 | 12.7 s | 6.2 s | 6.5 s | 0.114 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 11.0 s | 5.4 s | 5.6 s | 0.106 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 85 | 17.1 s | 8.4 s | 8.8 s | 0.111 (fall delay) |
| NOR3xp33 | B | A=0 C=0 | 85 | 16.7 s | 8.2 s | 8.5 s | 0.114 (fall delay) |
| NOR3xp33 | C | A=0 B=0 | 85 | 18.8 s | 9.2 s | 9.6 s | 0.121 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 20.4 s | 10.0 s | 10.4 s | 0.100 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 86 | 20.7 s | 10.1 s | 10.6 s | 0.096 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 86 | 18.1 s | 8.9 s | 9.2 s | 0.101 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 22.9 s | 11.2 s | 11.7 s | 0.113 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 86 | 21.2 s | 10.4 s | 10.8 s | 0.114 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 86 | 19.9 s | 9.8 s | 10.2 s | 0.115 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 22.6 s | 11.1 s | 11.5 s | 0.104 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 86 | 19.1 s | 9.3 s | 9.7 s | 0.120 (rise delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 19.5 s | 9.6 s | 10.0 s | 0.110 (fall delay) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 21.4 s | 10.5 s | 10.9 s | 0.100 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 86 | 20.6 s | 10.1 s | 10.5 s | 0.092 (rise delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 86 | 22.4 s | 11.0 s | 11.4 s | 0.108 (rise delay) |
| XNOR2xp5 | A | B=0 | 86 | 29.3 s | 14.4 s | 14.9 s | 0.099 (fall delay) |
| XNOR2xp5 | A | B=1 | 85 | 27.4 s | 14.0 s | 13.4 s | 0.060 (fall slew) |
| XNOR2xp5 | B | A=0 | 86 | 25.7 s | 12.6 s | 13.1 s | 0.108 (rise delay) |
| XNOR2xp5 | B | A=1 | 85 | 29.9 s | 15.3 s | 14.7 s | 0.050 (rise slew) |

No output crossed a threshold more than once at any training point or centre.

## L at ff

Arc runs, models and tables from `obringdelay characterise --flavour L --corner ff` at commit 249aba4; the kit median from `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ff` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_L/B2 is left out: AOI22xp5_ASAP7_75t_L B2 fall_transition table against the model +2.74 ps at 200 ps, 0.855 fF, 13.71 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_L/B1 is left out: AOI22xp5_ASAP7_75t_L B1 fall_transition table against the model -2.12 ps at 190 ps, 0.54 fF, 10.59 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 14 x 17 | 0.928 | 5.69 | 1.95 |
| INVx2 | A | none | negative_unate | rise_transition | 11 x 15 | 0.981 | 3.81 | 1.22 |
| INVx2 | A | none | negative_unate | cell_fall | 16 x 19 | 0.934 | 6.78 | 1.97 |
| INVx2 | A | none | negative_unate | fall_transition | 13 x 14 | 0.976 | 3.96 | 1.52 |
| INVx8 | A | none | negative_unate | cell_rise | 14 x 18 | 0.907 | 5.55 | 1.85 |
| INVx8 | A | none | negative_unate | rise_transition | 11 x 15 | 0.894 | 3.27 | 1.06 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 18 | 0.986 | 6.69 | 1.90 |
| INVx8 | A | none | negative_unate | fall_transition | 12 x 16 | 0.953 | 3.35 | 1.24 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 14 x 11 | 0.967 | 4.67 | 0.98 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 11 x 11 | 0.806 | 2.99 | 0.81 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 13 x 13 | 0.990 | 5.78 | 0.99 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 9 x 9 | 0.990 | 2.31 | 0.99 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 14 x 14 | 0.963 | 5.32 | 1.13 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 11 x 11 | 0.898 | 3.48 | 0.90 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 15 x 15 | 0.937 | 6.83 | 1.86 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 11 x 12 | 0.980 | 3.51 | 0.98 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 13 x 12 | 0.920 | 4.40 | 0.92 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 10 x 10 | 0.797 | 2.22 | 0.80 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 15 | 0.988 | 7.24 | 1.99 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 13 x 11 | 0.886 | 4.16 | 0.89 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 12 x 13 | 0.872 | 3.96 | 0.87 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 9 x 7 | 0.869 | 1.49 | 0.87 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 15 | 0.907 | 6.81 | 1.37 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 12 x 11 | 0.951 | 3.80 | 0.95 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 10 x 12 | 0.894 | 3.21 | 0.89 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 8 x 7 | 0.730 | 1.61 | 0.73 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 14 | 0.927 | 6.33 | 1.27 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 11 x 11 | 0.872 | 3.33 | 0.87 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 13 x 11 | 0.960 | 4.61 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 9 x 10 | 0.923 | 2.45 | 0.92 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 13 x 11 | 0.950 | 4.92 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 9 x 9 | 0.838 | 2.02 | 0.84 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 12 x 11 | 0.937 | 3.65 | 0.94 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 9 x 7 | 0.966 | 1.95 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 14 x 11 | 0.995 | 5.13 | 0.91 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 9 x 8 | 0.957 | 1.79 | 0.96 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 12 x 11 | 0.897 | 3.56 | 0.90 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 9 x 7 | 0.925 | 1.91 | 0.92 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 13 x 11 | 0.980 | 5.05 | 0.98 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 9 x 7 | 0.920 | 1.73 | 0.92 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 12 x 11 | 0.897 | 3.56 | 0.90 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 9 x 7 | 0.925 | 1.91 | 0.92 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 13 x 11 | 0.950 | 4.92 | 0.95 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 9 x 9 | 0.838 | 2.02 | 0.84 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 13 | 0.954 | 5.26 | 1.09 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 9 x 10 | 0.985 | 2.98 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 15 x 13 | 0.928 | 5.81 | 1.05 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.803 | 2.94 | 0.80 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.987 | 4.50 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 9 x 9 | 0.996 | 2.50 | 1.00 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 15 x 13 | 0.980 | 6.01 | 1.25 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 11 x 11 | 0.812 | 2.87 | 0.81 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 11 | 0.934 | 4.35 | 0.93 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 9 x 9 | 0.939 | 2.50 | 0.94 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 15 x 13 | 0.941 | 5.92 | 1.09 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 10 x 10 | 0.962 | 2.73 | 0.96 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 13 x 11 | 0.934 | 4.35 | 0.93 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 9 x 9 | 0.939 | 2.50 | 0.94 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 15 x 13 | 0.928 | 5.81 | 1.05 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 11 x 11 | 0.803 | 2.94 | 0.80 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 15 | 0.920 | 5.67 | 1.22 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 12 | 0.890 | 3.31 | 0.89 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 14 x 15 | 0.980 | 6.30 | 1.72 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 11 | 0.923 | 3.20 | 0.92 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 14 x 11 | 0.922 | 4.77 | 0.96 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 10 x 10 | 0.925 | 2.63 | 0.92 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 14 x 15 | 0.987 | 6.53 | 1.37 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 11 x 11 | 0.855 | 3.10 | 0.86 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 12 | 0.979 | 4.86 | 0.98 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 9 x 11 | 0.964 | 2.74 | 0.96 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.912 | 6.62 | 1.83 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 12 | 0.917 | 3.29 | 0.92 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 12 | 0.930 | 4.98 | 1.01 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 10 x 11 | 0.907 | 2.76 | 0.91 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 12 | 0.984 | 5.39 | 0.98 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 9 x 9 | 0.947 | 2.19 | 0.95 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 13 x 11 | 0.866 | 4.02 | 0.87 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 9 x 10 | 0.876 | 2.20 | 0.88 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 14 x 12 | 1.000 | 5.64 | 1.00 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 9 x 9 | 0.854 | 2.22 | 0.85 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 13 x 11 | 0.921 | 4.09 | 0.92 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 9 x 10 | 0.931 | 2.28 | 0.93 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 13 | 0.993 | 5.73 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 9 x 9 | 0.976 | 2.20 | 0.98 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 12 x 11 | 0.926 | 3.64 | 0.93 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 9 x 7 | 0.935 | 1.82 | 0.93 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 14 x 11 | 0.990 | 5.09 | 0.91 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 9 x 8 | 0.915 | 1.84 | 0.91 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 9 x 7 | 0.845 | 1.98 | 0.84 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.609 | 0.61 | 0.61 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 10 x 7 | 0.711 | 1.58 | 0.71 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.725 | 0.73 | 0.73 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 13 x 11 | 0.895 | 4.05 | 0.90 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 9 x 10 | 0.869 | 2.22 | 0.87 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 13 x 13 | 0.973 | 5.66 | 0.97 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 9 x 9 | 0.878 | 2.19 | 0.88 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 9 x 7 | 0.932 | 2.25 | 0.93 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.635 | 0.63 | 0.63 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 7 | 0.754 | 1.80 | 0.75 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.671 | 0.67 | 0.67 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 165 | 20.2 s | 9.9 s | 10.4 s | 0.089 (fall delay) |
| INVx8 | A | none | 171 | 64.8 s | 31.6 s | 33.2 s | 0.090 (fall delay) |
| NAND2xp5 | A | B=1 | 85 | 10.8 s | 5.3 s | 5.5 s | 0.055 (fall slew) |
| NAND2xp5 | B | A=1 | 85 | 10.9 s | 5.3 s | 5.6 s | 0.082 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 85 | 17.2 s | 8.4 s | 8.8 s | 0.083 (fall delay) |
| NOR3xp33 | B | A=0 C=0 | 85 | 16.0 s | 7.8 s | 8.2 s | 0.087 (fall delay) |
| NOR3xp33 | C | A=0 B=0 | 85 | 15.2 s | 7.4 s | 7.7 s | 0.084 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 22.8 s | 11.1 s | 11.6 s | 0.045 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 21.9 s | 10.7 s | 11.2 s | 0.049 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 24.5 s | 12.0 s | 12.6 s | 0.051 (rise delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 22.3 s | 10.9 s | 11.4 s | 0.074 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 20.5 s | 10.0 s | 10.5 s | 0.078 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 19.8 s | 9.7 s | 10.1 s | 0.078 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 19.0 s | 9.3 s | 9.7 s | 0.074 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 18.0 s | 8.8 s | 9.2 s | 0.080 (fall delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 19.4 s | 9.5 s | 9.9 s | 0.081 (fall delay) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 20.5 s | 10.0 s | 10.5 s | 0.049 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 23.0 s | 11.2 s | 11.8 s | 0.048 (rise delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 21.5 s | 10.5 s | 11.0 s | 0.050 (rise delay) |
| XNOR2xp5 | A | B=0 | 85 | 27.0 s | 13.2 s | 13.8 s | 0.050 (rise delay) |
| XNOR2xp5 | A | B=1 | 85 | 27.4 s | 14.0 s | 13.4 s | 0.029 (fall delay) |
| XNOR2xp5 | B | A=0 | 85 | 24.8 s | 12.1 s | 12.7 s | 0.049 (rise delay) |
| XNOR2xp5 | B | A=1 | 85 | 27.7 s | 14.2 s | 13.5 s | 0.046 (fall slew) |

No output crossed a threshold more than once at any training point or centre.

## SL at tt

Arc runs, models and tables from `obringdelay characterise --flavour SL --corner tt` at commit 249aba4; the kit median from `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=tt` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_SL/B2 is left out: AOI22xp5_ASAP7_75t_SL B2 fall_transition table against the model -4.63% at 120 ps, 1.53 fF, 9.25 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_SL/B1 is left out: AOI22xp5_ASAP7_75t_SL B1 fall_transition table against the model +1.44 ps at 120 ps, 0.585 fF, 7.18 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 14 x 16 | 0.983 | 5.23 | 1.64 |
| INVx2 | A | none | negative_unate | rise_transition | 10 x 13 | 0.995 | 2.84 | 1.00 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 18 | 0.973 | 7.06 | 1.93 |
| INVx2 | A | none | negative_unate | fall_transition | 11 x 15 | 0.953 | 3.27 | 1.06 |
| INVx8 | A | none | negative_unate | cell_rise | 14 x 17 | 0.951 | 5.10 | 1.55 |
| INVx8 | A | none | negative_unate | rise_transition | 12 x 14 | 0.961 | 2.91 | 1.15 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 16 | 0.996 | 6.98 | 1.85 |
| INVx8 | A | none | negative_unate | fall_transition | 10 x 16 | 0.908 | 3.09 | 1.39 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 13 x 12 | 0.845 | 3.94 | 0.85 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 11 x 10 | 0.973 | 2.00 | 0.97 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 14 x 13 | 0.998 | 5.96 | 1.00 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 10 x 8 | 0.988 | 1.95 | 0.99 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 14 x 13 | 0.924 | 5.01 | 0.92 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 11 x 11 | 0.986 | 2.85 | 0.99 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 14 x 15 | 0.947 | 6.49 | 1.44 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 9 x 11 | 0.973 | 2.36 | 0.97 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 11 x 11 | 0.972 | 3.62 | 0.97 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 7 x 7 | 0.964 | 0.96 | 0.96 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 16 | 0.898 | 7.48 | 1.60 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 11 x 11 | 0.956 | 3.22 | 0.96 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 11 x 11 | 0.788 | 3.82 | 0.79 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 10 x 7 | 0.931 | 1.08 | 0.93 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 15 | 0.956 | 6.78 | 1.48 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 10 x 11 | 0.944 | 2.65 | 0.94 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 11 x 11 | 0.721 | 4.00 | 0.72 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 10 x 7 | 0.975 | 1.16 | 0.97 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 14 | 0.977 | 6.09 | 1.23 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 11 x 9 | 0.977 | 1.93 | 0.98 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 13 x 11 | 0.873 | 4.15 | 0.87 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 11 x 7 | 0.947 | 1.34 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.890 | 5.38 | 0.89 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 10 x 7 | 0.967 | 1.39 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 10 x 11 | 0.994 | 3.75 | 0.99 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 10 x 7 | 0.971 | 1.24 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 13 x 12 | 0.946 | 5.69 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 10 x 7 | 0.990 | 1.23 | 0.99 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 10 x 11 | 0.973 | 3.64 | 0.97 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 10 x 7 | 0.968 | 1.22 | 0.97 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.916 | 5.63 | 0.92 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 10 x 7 | 0.971 | 1.23 | 0.97 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 10 x 11 | 0.973 | 3.64 | 0.97 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 10 x 7 | 0.968 | 1.22 | 0.97 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 13 x 12 | 0.890 | 5.38 | 0.89 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 10 x 7 | 0.967 | 1.39 | 0.97 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 13 | 0.988 | 5.23 | 1.02 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 11 x 8 | 0.913 | 2.13 | 0.91 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 12 | 0.968 | 5.22 | 0.89 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 9 x 9 | 0.984 | 2.00 | 0.98 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 12 x 12 | 0.967 | 4.84 | 0.97 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 10 x 7 | 0.946 | 1.16 | 0.95 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 14 x 13 | 0.996 | 5.48 | 1.00 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 11 x 8 | 0.945 | 1.71 | 0.94 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 12 x 11 | 0.962 | 4.68 | 0.96 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 10 x 7 | 0.904 | 1.14 | 0.90 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 12 | 0.993 | 5.38 | 0.93 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 10 x 7 | 0.998 | 1.58 | 1.00 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 12 x 11 | 0.962 | 4.68 | 0.96 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 10 x 7 | 0.904 | 1.14 | 0.90 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 14 x 12 | 0.968 | 5.22 | 0.89 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 9 x 9 | 0.984 | 2.00 | 0.98 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 14 | 0.853 | 5.21 | 1.03 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 10 x 10 | 0.995 | 2.60 | 1.00 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 14 x 15 | 0.849 | 5.97 | 1.36 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 9 x 10 | 0.999 | 2.39 | 1.00 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.881 | 4.48 | 0.88 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 10 x 9 | 0.925 | 1.99 | 0.93 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 14 x 15 | 0.899 | 6.44 | 1.42 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 10 x 10 | 0.912 | 2.35 | 0.91 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.949 | 4.65 | 0.95 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 10 x 9 | 0.977 | 1.96 | 0.98 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 14 x 15 | 0.929 | 6.58 | 1.46 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 10 x 10 | 0.920 | 2.50 | 0.92 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 13 x 11 | 0.911 | 4.09 | 0.91 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 8 | 0.991 | 1.81 | 0.99 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 13 x 12 | 0.996 | 5.94 | 1.00 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 8 | 0.863 | 1.84 | 0.86 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 11 x 11 | 0.961 | 3.40 | 0.96 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 10 x 7 | 0.910 | 1.38 | 0.91 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 14 x 12 | 0.981 | 6.19 | 0.98 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 8 | 0.847 | 2.00 | 0.85 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 11 x 12 | 0.939 | 3.53 | 0.94 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 10 x 7 | 0.955 | 1.38 | 0.95 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 14 | 0.894 | 6.26 | 1.00 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 8 | 0.981 | 2.10 | 0.98 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 10 x 11 | 0.992 | 3.73 | 0.99 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 10 x 7 | 0.971 | 1.22 | 0.97 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 13 x 12 | 0.940 | 5.67 | 0.94 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 10 x 7 | 0.984 | 1.23 | 0.98 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 9 x 7 | 0.928 | 2.09 | 0.93 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.712 | 0.71 | 0.71 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 9 x 7 | 0.980 | 1.51 | 0.98 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.858 | 0.86 | 0.86 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 11 x 12 | 0.917 | 3.46 | 0.92 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 10 x 7 | 0.955 | 1.35 | 0.95 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 14 x 13 | 0.987 | 6.25 | 0.99 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 8 | 0.919 | 2.03 | 0.92 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 9 x 7 | 0.956 | 2.10 | 0.96 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.601 | 0.60 | 0.60 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 7 | 0.668 | 1.72 | 0.67 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.870 | 0.87 | 0.87 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 170 | 20.9 s | 10.2 s | 10.8 s | 0.091 (fall delay) |
| INVx8 | A | none | 176 | 67.8 s | 33.0 s | 34.8 s | 0.152 (fall slew) |
| NAND2xp5 | A | B=1 | 85 | 10.9 s | 5.3 s | 5.6 s | 0.038 (fall slew) |
| NAND2xp5 | B | A=1 | 85 | 9.3 s | 4.6 s | 4.8 s | 0.076 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 86 | 20.6 s | 9.7 s | 10.9 s | 0.090 (fall delay) |
| NOR3xp33 | B | A=0 C=0 | 87 | 15.2 s | 7.4 s | 7.7 s | 0.091 (fall delay) |
| NOR3xp33 | C | A=0 B=0 | 87 | 17.1 s | 8.4 s | 8.7 s | 0.092 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 21.4 s | 10.5 s | 10.9 s | 0.063 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 89 | 23.0 s | 11.2 s | 11.7 s | 0.058 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 89 | 24.4 s | 12.0 s | 12.5 s | 0.067 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 21.2 s | 10.4 s | 10.8 s | 0.076 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 88 | 19.9 s | 9.7 s | 10.2 s | 0.079 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 89 | 19.3 s | 9.4 s | 9.9 s | 0.080 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 20.0 s | 9.8 s | 10.2 s | 0.079 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 89 | 20.4 s | 10.0 s | 10.4 s | 0.090 (fall delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 88 | 18.4 s | 9.0 s | 9.4 s | 0.088 (fall delay) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 19.2 s | 9.4 s | 9.8 s | 0.052 (fall delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 89 | 22.7 s | 11.1 s | 11.6 s | 0.051 (fall delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 89 | 20.2 s | 9.9 s | 10.3 s | 0.048 (fall delay) |
| XNOR2xp5 | A | B=0 | 89 | 31.8 s | 15.5 s | 16.2 s | 0.061 (fall delay) |
| XNOR2xp5 | A | B=1 | 85 | 23.9 s | 12.2 s | 11.7 s | 0.049 (fall slew) |
| XNOR2xp5 | B | A=0 | 89 | 30.2 s | 14.8 s | 15.4 s | 0.052 (fall delay) |
| XNOR2xp5 | B | A=1 | 85 | 28.5 s | 14.5 s | 13.9 s | 0.054 (fall slew) |

No output crossed a threshold more than once at any training point or centre.

## SL at ss

Arc runs, models and tables from `obringdelay characterise --flavour SL --corner ss` at commit 249aba4; the kit median from `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ss` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_SL/B2 is left out: AOI22xp5_ASAP7_75t_SL B2 fall_transition table against the model +4.18% at 140 ps, 0.855 fF, 8.36 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_SL/B1 is left out: AOI22xp5_ASAP7_75t_SL B1 fall_transition table against the model +3.84% at 140 ps, 0.585 fF, 7.68 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 14 x 17 | 0.820 | 5.38 | 1.51 |
| INVx2 | A | none | negative_unate | rise_transition | 12 x 13 | 0.981 | 3.02 | 0.98 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 19 | 0.910 | 7.13 | 1.80 |
| INVx2 | A | none | negative_unate | fall_transition | 12 x 13 | 0.973 | 3.47 | 0.97 |
| INVx8 | A | none | negative_unate | cell_rise | 14 x 18 | 0.805 | 5.30 | 2.21 |
| INVx8 | A | none | negative_unate | rise_transition | 12 x 15 | 0.980 | 2.62 | 1.32 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 19 | 0.999 | 7.04 | 1.73 |
| INVx8 | A | none | negative_unate | fall_transition | 11 x 15 | 0.956 | 3.17 | 1.35 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 13 x 12 | 0.841 | 4.03 | 0.84 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 12 x 10 | 0.903 | 2.02 | 0.90 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 13 x 14 | 0.858 | 6.63 | 1.20 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 10 x 9 | 0.949 | 2.13 | 0.95 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 14 x 13 | 0.958 | 5.01 | 1.02 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 11 x 11 | 0.931 | 2.56 | 0.93 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 14 x 15 | 0.969 | 6.99 | 1.46 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 10 x 10 | 0.997 | 2.73 | 1.00 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 12 x 12 | 0.793 | 3.73 | 0.79 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 8 x 7 | 0.949 | 1.15 | 0.95 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 16 | 0.962 | 7.83 | 1.36 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 12 x 12 | 0.916 | 3.59 | 0.92 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 11 x 10 | 0.947 | 3.73 | 0.95 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 8 x 7 | 0.994 | 1.10 | 0.99 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 15 | 0.886 | 7.28 | 1.44 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 11 x 12 | 0.987 | 2.97 | 0.99 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 11 x 10 | 0.924 | 3.67 | 0.92 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 10 x 7 | 0.931 | 1.14 | 0.93 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 14 | 0.973 | 6.72 | 1.18 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 11 x 10 | 0.957 | 2.23 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 12 x 12 | 0.968 | 4.42 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 11 x 7 | 0.955 | 1.27 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 14 x 12 | 0.967 | 5.65 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 7 | 0.849 | 1.45 | 0.85 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 11 x 11 | 0.875 | 3.67 | 0.88 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 11 x 7 | 0.934 | 1.37 | 0.93 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 14 x 13 | 0.982 | 6.03 | 0.98 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 7 | 0.881 | 1.31 | 0.88 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 10 x 11 | 0.991 | 3.58 | 0.99 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 10 x 7 | 0.982 | 1.37 | 0.98 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 14 x 13 | 0.877 | 5.92 | 0.88 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 7 | 0.891 | 1.31 | 0.89 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 10 x 11 | 0.991 | 3.58 | 0.99 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 10 x 7 | 0.982 | 1.37 | 0.98 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 14 x 12 | 0.967 | 5.65 | 0.97 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 7 | 0.849 | 1.45 | 0.85 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 13 | 0.906 | 5.36 | 0.91 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 12 x 7 | 0.835 | 1.66 | 0.83 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 13 | 0.954 | 5.71 | 1.03 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 11 x 9 | 0.940 | 1.99 | 0.94 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 12 x 11 | 0.956 | 4.55 | 0.96 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 11 x 7 | 0.896 | 1.30 | 0.90 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 14 x 14 | 0.971 | 6.09 | 1.08 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 11 x 8 | 0.981 | 1.77 | 0.98 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 12 x 11 | 0.906 | 4.41 | 0.91 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 10 x 7 | 0.999 | 1.30 | 1.00 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 13 | 0.998 | 5.97 | 1.04 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 12 x 7 | 0.969 | 1.66 | 0.97 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 12 x 11 | 0.906 | 4.41 | 0.91 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 10 x 7 | 0.999 | 1.30 | 1.00 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 14 x 13 | 0.954 | 5.71 | 1.03 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 11 x 9 | 0.940 | 1.99 | 0.94 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 14 | 0.932 | 5.43 | 1.08 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 10 | 0.925 | 2.18 | 0.93 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.952 | 6.38 | 1.13 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 10 x 10 | 0.980 | 2.49 | 0.98 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 13 x 11 | 0.912 | 4.40 | 0.91 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 11 x 8 | 0.948 | 1.63 | 0.95 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.962 | 6.80 | 1.33 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 11 x 9 | 1.000 | 2.41 | 1.00 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 13 x 11 | 0.937 | 4.51 | 0.94 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 12 x 9 | 0.915 | 1.70 | 0.91 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.992 | 6.94 | 1.20 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 10 x 11 | 0.981 | 2.64 | 0.98 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 13 x 12 | 0.891 | 4.42 | 0.89 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 12 x 7 | 0.927 | 1.56 | 0.93 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 14 | 0.782 | 6.17 | 1.10 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 10 x 8 | 0.982 | 1.94 | 0.98 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 11 x 11 | 0.905 | 3.51 | 0.90 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 10 x 8 | 0.974 | 1.44 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 14 x 14 | 0.814 | 6.54 | 1.06 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 9 | 0.820 | 2.01 | 0.82 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 11 x 11 | 0.951 | 3.61 | 0.95 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 10 x 8 | 0.996 | 1.43 | 1.00 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 13 x 14 | 0.867 | 6.67 | 1.15 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 10 x 9 | 0.953 | 2.14 | 0.95 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 11 x 11 | 0.940 | 3.66 | 0.94 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 11 x 7 | 0.932 | 1.35 | 0.93 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 14 x 13 | 0.958 | 5.99 | 0.96 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 7 | 0.864 | 1.30 | 0.86 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 10 x 8 | 0.936 | 2.38 | 0.94 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.742 | 0.74 | 0.74 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 10 x 7 | 0.740 | 1.78 | 0.74 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.728 | 0.73 | 0.73 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 11 x 11 | 0.926 | 3.56 | 0.93 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 11 x 8 | 0.949 | 1.43 | 0.95 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 14 x 14 | 0.822 | 6.56 | 1.16 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 10 x 9 | 0.932 | 2.07 | 0.93 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 10 x 7 | 0.935 | 2.34 | 0.93 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.697 | 0.70 | 0.70 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 7 | 0.808 | 1.85 | 0.81 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.692 | 0.69 | 0.69 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 176 | 20.8 s | 10.1 s | 10.7 s | 0.074 (fall delay) |
| INVx8 | A | none | 180 | 72.1 s | 35.2 s | 36.9 s | 0.115 (fall slew) |
| NAND2xp5 | A | B=1 | 85 | 11.8 s | 5.8 s | 6.0 s | 0.106 (fall delay) |
| NAND2xp5 | B | A=1 | 85 | 10.9 s | 5.3 s | 5.5 s | 0.084 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 101 | 22.7 s | 11.2 s | 11.6 s | 0.111 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 102 | 20.7 s | 10.2 s | 10.5 s | 0.093 (fall delay) |
| NOR3xp33 | C | A=0 B=0 | 101 | 20.9 s | 10.2 s | 10.6 s | 0.081 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 21.3 s | 10.4 s | 10.9 s | 0.103 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 94 | 23.8 s | 11.7 s | 12.1 s | 0.109 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 95 | 23.5 s | 11.5 s | 12.0 s | 0.109 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 19.7 s | 9.7 s | 10.1 s | 0.062 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 94 | 23.2 s | 11.4 s | 11.8 s | 0.079 (rise delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 94 | 25.9 s | 12.7 s | 13.2 s | 0.082 (rise delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 19.7 s | 9.7 s | 10.1 s | 0.071 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 94 | 25.4 s | 12.5 s | 13.0 s | 0.083 (fall delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 94 | 23.2 s | 11.4 s | 11.8 s | 0.081 (fall delay) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 17.3 s | 8.5 s | 8.8 s | 0.106 (fall delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 94 | 24.0 s | 11.8 s | 12.3 s | 0.114 (fall delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 94 | 22.8 s | 11.2 s | 11.6 s | 0.114 (fall delay) |
| XNOR2xp5 | A | B=0 | 94 | 34.6 s | 16.9 s | 17.6 s | 0.109 (fall delay) |
| XNOR2xp5 | A | B=1 | 85 | 30.5 s | 15.6 s | 14.9 s | 0.043 (rise delay) |
| XNOR2xp5 | B | A=0 | 94 | 26.3 s | 12.9 s | 13.4 s | 0.116 (fall delay) |
| XNOR2xp5 | B | A=1 | 85 | 25.7 s | 13.1 s | 12.6 s | 0.045 (rise delay) |

No output crossed a threshold more than once at any training point or centre.

## SL at ff

Arc runs, models and tables from `obringdelay characterise --flavour SL --corner ff` at commit 249aba4; the kit median from `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ff` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_SL/B2 is left out: AOI22xp5_ASAP7_75t_SL B2 fall_transition table against the model +1.47 ps at 90 ps, 0.6075 fF, 7.33 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_SL/B1 is left out: AOI22xp5_ASAP7_75t_SL B1 fall_transition table against the model +1.31 ps at 90 ps, 0.3825 fF, 6.57 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 14 x 15 | 0.941 | 4.96 | 1.57 |
| INVx2 | A | none | negative_unate | rise_transition | 11 x 13 | 0.913 | 2.27 | 0.91 |
| INVx2 | A | none | negative_unate | cell_fall | 14 x 17 | 0.922 | 6.64 | 1.39 |
| INVx2 | A | none | negative_unate | fall_transition | 10 x 14 | 0.995 | 2.60 | 1.00 |
| INVx8 | A | none | negative_unate | cell_rise | 14 x 14 | 0.992 | 4.84 | 1.45 |
| INVx8 | A | none | negative_unate | rise_transition | 12 x 11 | 0.980 | 2.51 | 0.98 |
| INVx8 | A | none | negative_unate | cell_fall | 14 x 17 | 0.903 | 6.61 | 1.30 |
| INVx8 | A | none | negative_unate | fall_transition | 10 x 13 | 0.996 | 3.47 | 1.00 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 11 x 11 | 0.998 | 3.54 | 1.00 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 11 x 7 | 0.886 | 1.32 | 0.89 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 12 x 13 | 0.933 | 6.68 | 0.93 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 9 x 9 | 0.968 | 2.94 | 0.97 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 14 x 12 | 0.998 | 4.80 | 1.00 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 11 x 10 | 0.899 | 2.16 | 0.90 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 14 x 13 | 0.984 | 6.27 | 1.08 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 10 x 10 | 0.918 | 1.96 | 0.92 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 10 x 11 | 0.990 | 3.48 | 0.99 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 8 x 7 | 0.870 | 1.03 | 0.87 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 14 | 0.921 | 7.75 | 1.24 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 10 x 11 | 0.962 | 2.80 | 0.96 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 11 x 11 | 0.985 | 3.81 | 0.98 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 10 x 7 | 0.879 | 1.11 | 0.88 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 13 | 0.987 | 6.97 | 1.13 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 11 x 9 | 0.964 | 2.14 | 0.96 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 11 x 11 | 0.809 | 4.50 | 0.81 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 8 | 0.916 | 2.00 | 0.92 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 14 x 13 | 0.957 | 6.01 | 1.01 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 11 x 7 | 0.949 | 1.35 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 12 x 11 | 0.869 | 4.17 | 0.87 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 11 x 7 | 0.895 | 1.36 | 0.90 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 12 x 12 | 0.931 | 5.31 | 0.93 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 9 x 8 | 0.995 | 2.84 | 0.99 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 11 x 11 | 0.837 | 3.84 | 0.84 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 11 x 8 | 0.835 | 1.70 | 0.84 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 12 x 13 | 0.876 | 5.81 | 0.88 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 10 x 8 | 0.971 | 2.46 | 0.97 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 11 x 11 | 0.804 | 3.75 | 0.80 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 11 x 8 | 0.789 | 1.65 | 0.79 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 12 x 12 | 0.996 | 5.67 | 1.00 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 10 x 8 | 0.930 | 2.08 | 0.93 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 11 x 11 | 0.804 | 3.75 | 0.80 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 11 x 8 | 0.789 | 1.65 | 0.79 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 12 x 12 | 0.931 | 5.31 | 0.93 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 9 x 8 | 0.995 | 2.84 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 12 | 0.984 | 5.40 | 0.98 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 10 x 7 | 0.991 | 1.51 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 11 | 0.967 | 4.91 | 0.89 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 10 x 7 | 0.872 | 1.34 | 0.87 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 12 x 11 | 0.980 | 5.13 | 0.98 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 11 x 9 | 0.803 | 2.45 | 0.80 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 14 x 12 | 0.963 | 5.22 | 0.96 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 9 x 7 | 0.928 | 1.18 | 0.93 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 12 x 11 | 0.933 | 4.98 | 0.93 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 11 x 7 | 0.982 | 2.42 | 0.98 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 12 | 0.938 | 5.13 | 0.94 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 9 x 7 | 0.913 | 1.12 | 0.91 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 12 x 11 | 0.933 | 4.98 | 0.93 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 11 x 7 | 0.982 | 2.42 | 0.98 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 14 x 11 | 0.967 | 4.91 | 0.89 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 10 x 7 | 0.872 | 1.34 | 0.87 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 13 | 0.980 | 5.27 | 1.06 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 9 | 0.999 | 1.97 | 1.00 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 14 x 14 | 0.952 | 5.78 | 1.05 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 10 x 10 | 0.901 | 1.96 | 0.90 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 13 x 11 | 0.905 | 4.38 | 0.90 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 11 x 7 | 0.913 | 1.59 | 0.91 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 14 x 13 | 0.979 | 6.39 | 1.10 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 10 x 9 | 0.906 | 2.11 | 0.91 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.984 | 4.53 | 0.98 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 7 | 0.962 | 1.62 | 0.96 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.979 | 6.51 | 1.14 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 10 x 9 | 0.917 | 2.24 | 0.92 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 12 x 11 | 0.959 | 3.95 | 0.96 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 7 | 0.818 | 1.29 | 0.82 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 13 | 0.916 | 6.25 | 0.92 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 10 x 9 | 0.952 | 3.04 | 0.95 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 10 x 11 | 0.942 | 3.14 | 0.94 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 11 x 7 | 0.886 | 1.26 | 0.89 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 12 x 13 | 0.968 | 6.86 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 10 x 7 | 0.863 | 1.79 | 0.86 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 10 x 11 | 0.986 | 3.24 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 7 | 0.893 | 1.27 | 0.89 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 13 | 0.991 | 7.03 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 10 x 8 | 0.891 | 2.82 | 0.89 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 11 x 11 | 0.854 | 3.83 | 0.85 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 11 x 8 | 0.815 | 1.63 | 0.81 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 12 x 13 | 0.872 | 5.79 | 0.87 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 10 x 8 | 0.914 | 2.24 | 0.91 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 9 x 8 | 0.748 | 2.16 | 0.75 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.694 | 0.69 | 0.69 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 9 x 7 | 0.760 | 1.57 | 0.76 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 8 | 0.987 | 1.05 | 0.99 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 10 x 11 | 0.992 | 3.20 | 0.99 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 11 x 7 | 0.900 | 1.26 | 0.90 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 12 x 13 | 0.986 | 6.92 | 0.99 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 10 x 7 | 0.861 | 2.19 | 0.86 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 9 x 7 | 0.812 | 1.77 | 0.81 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.646 | 0.65 | 0.65 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 9 x 7 | 0.850 | 1.71 | 0.85 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 8 x 9 | 0.677 | 1.18 | 0.68 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 170 | 19.0 s | 9.3 s | 9.8 s | 0.150 (fall slew) |
| INVx8 | A | none | 176 | 68.1 s | 33.1 s | 35.0 s | 0.227 (fall slew) |
| NAND2xp5 | A | B=1 | 85 | 10.7 s | 5.2 s | 5.5 s | 0.064 (fall slew) |
| NAND2xp5 | B | A=1 | 85 | 11.0 s | 5.4 s | 5.7 s | 0.050 (rise delay) |
| NOR3xp33 | A | B=0 C=0 | 86 | 20.7 s | 9.9 s | 10.7 s | 0.084 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 88 | 19.1 s | 9.3 s | 9.8 s | 0.068 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 88 | 15.7 s | 7.7 s | 8.0 s | 0.091 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 23.0 s | 11.2 s | 11.8 s | 0.065 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 88 | 21.4 s | 10.5 s | 11.0 s | 0.079 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 89 | 22.8 s | 11.1 s | 11.7 s | 0.081 (rise delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 23.2 s | 11.3 s | 11.9 s | 0.061 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 87 | 25.0 s | 12.2 s | 12.8 s | 0.087 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 89 | 18.5 s | 9.0 s | 9.5 s | 0.100 (rise slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 20.4 s | 10.0 s | 10.5 s | 0.061 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 89 | 19.2 s | 9.4 s | 9.8 s | 0.055 (rise delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 87 | 18.5 s | 9.1 s | 9.5 s | 0.054 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 17.4 s | 8.5 s | 8.9 s | 0.100 (fall slew) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 89 | 21.6 s | 10.5 s | 11.0 s | 0.077 (fall slew) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 89 | 21.2 s | 10.4 s | 10.9 s | 0.074 (fall slew) |
| XNOR2xp5 | A | B=0 | 89 | 27.2 s | 13.3 s | 13.9 s | 0.079 (rise delay) |
| XNOR2xp5 | A | B=1 | 85 | 25.9 s | 13.2 s | 12.6 s | 0.083 (fall slew) |
| XNOR2xp5 | B | A=0 | 89 | 27.1 s | 13.2 s | 13.9 s | 0.076 (fall slew) |
| XNOR2xp5 | B | A=1 | 85 | 27.4 s | 14.0 s | 13.4 s | 0.107 (fall slew) |

No output crossed a threshold more than once at any training point or centre.
