# Liberty arcs

Every input and side state of the six cells is run in ngspice with a straight input ramp and a lumped load on the 7 x 7 grid of the header's delay template, the load axis scaled by the drive in the cell's name, and INVx2 and INVx8 with the smallest input pin capacitance of the cells as a first load and the geometric middle between it and the kit's first load as a second, nine loads in all. A bicubic surface over log slew and log load is fitted to log(d + T/2) and to log slew, and checked at the arithmetic centres of the index intervals, which no fit used. Each side state of an input with several (AOI22xp5, XNOR2xp5) is a timing group of its own with its when condition, and where the states of an input share a sense (AOI22xp5) one more group without when holds the slowest state point by point, its delay and that same state's slew, and is left out alone where it misses. Every edge is timed at its final transition, the last crossing of each threshold inside the edge's window, and an edge whose output crossed a threshold more than once is counted as a glitch. A ratio is the worst, over the centres, of each point's error over its allowance: the model's share of 4.5% or 1.8 ps against ngspice, and the whole 5% or 2 ps for the table as an NLDM reader interpolates it (bilinearly). The kit median is the median error of every table entry against the kit's own tables, from signoff's reference check. This file is written by `obringdelay report` from the arc results of characterisation and signoff's report, and each section names the runs that made it.

## Summary

Each cell gives the worst ratio with its error and, after the slash, the median error in percent of ngspice, over every unseen centre of every cell, input and side state.

| variant | cells written | model delay | model slew | table delay | table slew | kit median | points with a glitch |
|---|---|---|---|---|---|---|---|
| R-tt | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.163 (+0.73% at 240 ps, 2.16 fF) / 0.06% | 0.223 (+1.00% at 240 ps, 1.08 fF) / 0.08% | 0.146 (+0.73% at 240 ps, 2.16 fF) / 0.07% | 0.201 (+1.00% at 240 ps, 1.08 fF) / 0.09% | 2.66% | 0 |
| R-ss | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.179 (+0.81% at 240 ps, 2.16 fF) / 0.05% | 0.444 (+2.00% at 240 ps, 0.54 fF) / 0.06% | 0.162 (+0.81% at 240 ps, 2.16 fF) / 0.05% | 0.399 (+2.00% at 240 ps, 0.54 fF) / 0.05% | 3.40% | 1 (XNOR2xp5) |
| R-ff | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.140 (+0.63% at 240 ps, 4.32 fF) / 0.07% | 0.208 (-0.37 ps at 60 ps, 0.54 fF) / 0.10% | 0.126 (+0.63% at 240 ps, 4.32 fF) / 0.08% | 0.187 (-0.37 ps at 60 ps, 0.54 fF) / 0.14% | 2.22% | 0 |
| L-tt | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.153 (+0.69% at 240 ps, 17.28 fF) / 0.09% | 0.306 (-1.38% at 240 ps, 0.54 fF) / 0.09% | 0.138 (+0.69% at 240 ps, 17.28 fF) / 0.10% | 0.276 (-1.38% at 240 ps, 0.54 fF) / 0.16% | 2.16% | 0 |
| L-ss | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.176 (+0.79% at 240 ps, 4.32 fF) / 0.07% | 0.289 (-1.30% at 240 ps, 0.54 fF) / 0.07% | 0.159 (+0.79% at 240 ps, 4.32 fF) / 0.08% | 0.260 (-1.30% at 240 ps, 0.54 fF) / 0.09% | 2.65% | 0 |
| L-ff | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.110 (+0.49% at 240 ps, 4.32 fF) / 0.09% | 0.211 (-0.95% at 240 ps, 1.08 fF) / 0.10% | 0.110 (-0.22 ps at 30 ps, 1.08 fF) / 0.13% | 0.190 (-0.95% at 240 ps, 1.08 fF) / 0.17% | 1.87% | 0 |
| SL-tt | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.107 (+0.48% at 240 ps, 8.64 fF) / 0.09% | 0.221 (-0.40 ps at 60 ps, 0.54 fF) / 0.09% | 0.104 (-0.21 ps at 60 ps, 1.08 fF) / 0.14% | 0.212 (-0.42 ps at 60 ps, 0.54 fF) / 0.15% | 2.23% | 0 |
| SL-ss | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.162 (+0.73% at 240 ps, 17.28 fF) / 0.08% | 0.252 (-0.45 ps at 60 ps, 0.54 fF) / 0.07% | 0.146 (+0.73% at 240 ps, 17.28 fF) / 0.12% | 0.226 (-0.45 ps at 60 ps, 0.54 fF) / 0.10% | 2.74% | 0 |
| SL-ff | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.089 (+0.16 ps at 240 ps, 2.16 fF) / 0.09% | 0.251 (-0.45 ps at 60 ps, 1.08 fF) / 0.09% | 0.097 (-0.19 ps at 120 ps, 1.08 fF) / 0.15% | 0.226 (-0.45 ps at 60 ps, 1.08 fF) / 0.16% | 2.05% | 0 |

## Light-load band

Where the lightest input pin of the library leads a cell's load axis (INVx2 and INVx8), the interval from it to the kit's first load holds a training load at its geometric middle. Each cell is also run at 4 loads in geometric steps inside that interval, at every index slew and slew centre, none of which a fit uses. The table gives the worst ratio over these points, for the delays and slews of both edges, of the written table's error against ngspice, as an NLDM reader interpolates it, to the whole 5% or 2 ps. The column without the middle load judges the tables that the training grid without it gives, made from the same runs, which are the tables that the flow wrote before the middle load was added.

| variant | cell | band (fF) | points | without the middle load | with it |
|---|---|---|---|---|---|
| R-tt | INVx2 | 0.525 to 1.25 | 52 | 0.131 (rise slew +0.26 ps at 40 ps, 0.700335 fF) | 0.066 (rise slew -0.13 ps at 30 ps, 1.24667 fF) |
| R-tt | INVx8 | 0.624 to 4.19 | 52 | 0.490 (rise slew +0.98 ps at 40 ps, 1.17782 fF) | 0.092 (rise slew -0.18 ps at 15 ps, 1.17782 fF) |
| R-ss | INVx2 | 0.495 to 1.24 | 52 | 0.148 (rise slew +0.30 ps at 80 ps, 0.671145 fF) | 0.095 (rise delay -0.19 ps at 15 ps, 0.494536 fF) |
| R-ss | INVx8 | 0.588 to 4.16 | 52 | 0.656 (rise slew -1.31 ps at 240 ps, 1.12873 fF) | 0.154 (rise slew -0.31 ps at 30 ps, 2.16632 fF) |
| R-ff | INVx2 | 0.577 to 1.26 | 52 | 0.079 (rise slew -0.16 ps at 240 ps, 0.749144 fF) | 0.085 (rise slew -0.17 ps at 15 ps, 0.749144 fF) |
| R-ff | INVx8 | 0.686 to 4.25 | 52 | 0.222 (rise slew -0.44 ps at 240 ps, 1.2599 fF) | 0.087 (rise slew -0.17 ps at 15 ps, 2.31404 fF) |
| L-tt | INVx2 | 0.548 to 1.25 | 52 | 0.119 (rise slew -0.24 ps at 15 ps, 0.722502 fF) | 0.113 (rise slew -0.23 ps at 15 ps, 0.548315 fF) |
| L-tt | INVx8 | 0.652 to 4.22 | 52 | 0.245 (fall slew +0.49 ps at 20 ps, 1.2151 fF) | 0.125 (rise slew -0.25 ps at 15 ps, 2.26431 fF) |
| L-ss | INVx2 | 0.515 to 1.24 | 52 | 0.186 (rise slew +0.37 ps at 40 ps, 0.691052 fF) | 0.102 (fall slew -0.20 ps at 15 ps, 0.515193 fF) |
| L-ss | INVx8 | 0.613 to 4.18 | 52 | 0.655 (rise slew +1.31 ps at 40 ps, 1.16221 fF) | 0.088 (rise slew -0.18 ps at 15 ps, 0.612672 fF) |
| L-ff | INVx2 | 0.604 to 1.27 | 52 | 0.091 (rise slew -0.18 ps at 15 ps, 1.27189 fF) | 0.098 (rise slew -0.20 ps at 15 ps, 1.27189 fF) |
| L-ff | INVx8 | 0.718 to 4.28 | 52 | 0.263 (rise slew -0.53 ps at 240 ps, 1.3019 fF) | 0.086 (rise slew -0.17 ps at 7.5 ps, 0.718193 fF) |
| SL-tt | INVx2 | 0.572 to 1.26 | 52 | 0.102 (rise slew +0.20 ps at 20 ps, 0.744337 fF) | 0.106 (rise slew -0.21 ps at 15 ps, 0.969185 fF) |
| SL-tt | INVx8 | 0.68 to 4.24 | 52 | 0.671 (rise slew -3.36% at 240 ps, 1.25182 fF) | 0.071 (fall slew -0.14 ps at 7.5 ps, 1.25182 fF) |
| SL-ss | INVx2 | 0.534 to 1.25 | 52 | 0.119 (rise slew -0.24 ps at 20 ps, 0.709388 fF) | 0.090 (rise slew -0.18 ps at 15 ps, 0.534432 fF) |
| SL-ss | INVx8 | 0.636 to 4.2 | 52 | 0.507 (fall slew -2.54% at 240 ps, 1.19304 fF) | 0.111 (rise slew -0.22 ps at 15 ps, 1.19304 fF) |
| SL-ff | INVx2 | 0.631 to 1.28 | 52 | 0.102 (rise slew -0.51% at 240 ps, 1.01115 fF) | 0.072 (fall slew -0.36% at 240 ps, 0.631082 fF) |
| SL-ff | INVx8 | 0.75 to 4.31 | 52 | 0.699 (fall slew +3.49% at 320 ps, 1.34346 fF) | 0.101 (fall slew +0.50% at 240 ps, 1.34346 fF) |

## Where the arc time goes

ngspice CPU time of the arc runs of each variant, by cell and by the output edge whose window a time step fell in. A session's CPU time is shared between its points by their time steps, and a point's between its two edges the same way; a point taken from the cache keeps the time of the run that made it. The settings check runs the first side state of every cell's first input again at the four corners and the middle of its grid, at reltol 0.0001 and 0.5 times the time step, and every delay and slew must stay within 0.1% or 0.05 ps of the flow's run (reltol 0.0001 and the step bounds of the arc testbench).

| variant | transients | CPU time | rise windows | fall windows | settings check: points, worst ratio, CPU time |
|---|---|---|---|---|---|
| R-tt | 2111 | 529 s | 259 s | 270 s | 30, 0.176 (INVx8 A fall slew, +0.01 ps at 5 ps, 0.454435 fF), 21 s |
| R-ss | 2111 | 585 s | 287 s | 298 s | 30, 0.141 (NOR3xp33 A fall slew, +0.01% at 40 ps, 2.88 fF), 29 s |
| R-ff | 2116 | 534 s | 260 s | 274 s | 30, 0.330 (INVx8 A fall slew, +0.02 ps at 5 ps, 0.506158 fF), 18 s |
| L-tt | 2127 | 503 s | 246 s | 257 s | 30, 0.340 (INVx8 A fall slew, +0.02 ps at 320 ps, 0.477667 fF), 22 s |
| L-ss | 2186 | 659 s | 323 s | 336 s | 30, 0.300 (INVx8 A fall slew, +0.03% at 320 ps, 0.444836 fF), 33 s |
| L-ff | 2134 | 532 s | 259 s | 273 s | 30, 0.310 (INVx8 A rise slew, +0.02 ps at 5 ps, 0.533423 fF), 20 s |
| SL-tt | 2260 | 560 s | 273 s | 287 s | 30, 0.354 (INVx8 A rise slew, +0.02 ps at 5 ps, 0.500972 fF), 27 s |
| SL-ss | 2428 | 660 s | 323 s | 337 s | 30, 0.166 (INVx2 A fall slew, +0.01 ps at 5 ps, 0.46387 fF), 31 s |
| SL-ff | 2258 | 572 s | 278 s | 294 s | 30, 0.362 (INVx8 A rise slew, +0.02 ps at 5 ps, 0.560924 fF), 22 s |

By cell, over the variants above:

| cell | transients | CPU time | share | CPU time a transient | rise windows | fall windows |
|---|---|---|---|---|---|---|
| INVx2 | 1529 | 188 s | 3.7% | 0.123 s | 91 s | 97 s |
| INVx8 | 1585 | 605 s | 11.8% | 0.382 s | 292 s | 313 s |
| NAND2xp5 | 1530 | 224 s | 4.4% | 0.147 s | 109 s | 115 s |
| NOR3xp33 | 2445 | 566 s | 11.0% | 0.231 s | 275 s | 291 s |
| AOI22xp5 | 9491 | 2447 s | 47.7% | 0.258 s | 1190 s | 1257 s |
| XNOR2xp5 | 3151 | 1103 s | 21.5% | 0.350 s | 552 s | 551 s |

## Histograms per flavour

### R (tt, ss, ff)

11952 model and 11952 table entries at the unseen centres, model or table minus ngspice in percent of ngspice.

| error bin (%) | delay, model | slew, model | delay, table | slew, table |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 2 | 3 | 7 |
| -2 to -1 | 0 | 18 | 69 | 17 |
| -1 to -0.5 | 11 | 119 | 159 | 138 |
| -0.5 to 0 | 3017 | 2800 | 3060 | 2296 |
| 0 to 0.5 | 2869 | 2916 | 2617 | 3071 |
| 0.5 to 1 | 76 | 110 | 68 | 403 |
| 1 to 2 | 3 | 9 | 0 | 42 |
| 2 to 5 | 0 | 2 | 0 | 2 |
| 5 to 10 | 0 | 0 | 0 | 0 |
| 10 and above | 0 | 0 | 0 | 0 |

### L (tt, ss, ff)

11088 model and 11088 table entries at the unseen centres, model or table minus ngspice in percent of ngspice.

| error bin (%) | delay, model | slew, model | delay, table | slew, table |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 1 | 6 | 8 |
| -2 to -1 | 0 | 22 | 164 | 23 |
| -1 to -0.5 | 16 | 115 | 348 | 92 |
| -0.5 to 0 | 2707 | 2621 | 2563 | 1986 |
| 0 to 0.5 | 2759 | 2658 | 2427 | 3025 |
| 0.5 to 1 | 56 | 111 | 36 | 388 |
| 1 to 2 | 5 | 11 | 0 | 21 |
| 2 to 5 | 1 | 5 | 0 | 1 |
| 5 to 10 | 0 | 0 | 0 | 0 |
| 10 and above | 0 | 0 | 0 | 0 |

### SL (tt, ss, ff)

11088 model and 11088 table entries at the unseen centres, model or table minus ngspice in percent of ngspice.

| error bin (%) | delay, model | slew, model | delay, table | slew, table |
|---|---|---|---|---|
| below -10 | 0 | 0 | 6 | 0 |
| -10 to -5 | 0 | 0 | 3 | 0 |
| -5 to -2 | 0 | 1 | 25 | 5 |
| -2 to -1 | 0 | 36 | 282 | 30 |
| -1 to -0.5 | 43 | 110 | 503 | 71 |
| -0.5 to 0 | 2592 | 2626 | 2184 | 2019 |
| 0 to 0.5 | 2830 | 2640 | 2526 | 2891 |
| 0.5 to 1 | 61 | 117 | 15 | 474 |
| 1 to 2 | 10 | 9 | 0 | 54 |
| 2 to 5 | 6 | 5 | 0 | 0 |
| 5 to 10 | 1 | 0 | 0 | 0 |
| 10 and above | 1 | 0 | 0 | 0 |

## R at tt

Arc runs, models and tables from `obringdelay characterise --flavour R --corner tt` at commit 232236f; the kit median from `signoff run signoff/obringdelay.toml -D flavour=R -D corners=tt` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 15 x 18 | 1.000 | 6.75 | 2.38 |
| INVx2 | A | none | negative_unate | rise_transition | 15 x 18 | 0.953 | 6.00 | 1.73 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 20 | 0.907 | 7.05 | 2.48 |
| INVx2 | A | none | negative_unate | fall_transition | 15 x 16 | 0.941 | 4.92 | 1.84 |
| INVx8 | A | none | negative_unate | cell_rise | 15 x 19 | 0.988 | 6.74 | 2.92 |
| INVx8 | A | none | negative_unate | rise_transition | 15 x 20 | 0.895 | 6.42 | 1.91 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 21 | 0.883 | 6.91 | 2.91 |
| INVx8 | A | none | negative_unate | fall_transition | 15 x 17 | 0.882 | 5.18 | 2.11 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 15 x 16 | 0.887 | 6.68 | 1.21 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 15 x 14 | 0.835 | 5.57 | 1.23 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 14 x 15 | 0.915 | 5.83 | 1.18 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 10 x 13 | 0.981 | 2.67 | 0.98 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 15 x 16 | 0.994 | 6.91 | 1.37 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 15 x 14 | 0.882 | 5.81 | 1.38 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 15 x 16 | 0.981 | 7.24 | 1.43 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 14 x 13 | 0.893 | 4.41 | 1.14 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 15 x 14 | 0.899 | 6.56 | 1.17 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 14 x 12 | 0.941 | 5.23 | 1.13 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 16 | 0.940 | 6.88 | 1.37 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 14 x 13 | 0.902 | 4.92 | 1.02 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 13 x 12 | 0.940 | 5.07 | 0.94 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 12 x 10 | 0.973 | 3.99 | 0.97 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 14 | 0.958 | 6.69 | 1.26 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 13 x 13 | 0.987 | 4.77 | 0.99 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 12 x 12 | 0.882 | 4.11 | 0.88 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 8 | 0.926 | 2.31 | 0.93 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 14 | 0.995 | 6.54 | 1.18 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 13 x 13 | 0.946 | 4.62 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 14 x 14 | 0.923 | 5.94 | 1.05 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 13 x 13 | 0.841 | 4.28 | 0.84 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.897 | 4.80 | 0.90 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 10 x 12 | 0.987 | 2.61 | 0.99 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 13 x 13 | 0.938 | 4.85 | 0.94 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 11 x 12 | 0.948 | 3.65 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 13 x 12 | 0.963 | 4.95 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 10 x 12 | 0.983 | 2.65 | 0.98 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 13 x 13 | 0.858 | 4.68 | 0.86 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 11 x 11 | 0.912 | 3.59 | 0.91 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.942 | 4.91 | 0.94 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 10 x 10 | 0.986 | 2.39 | 0.99 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 13 x 13 | 0.858 | 4.68 | 0.86 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 11 x 11 | 0.912 | 3.59 | 0.91 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 13 x 12 | 0.897 | 4.80 | 0.90 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 10 x 12 | 0.987 | 2.61 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 15 | 0.975 | 6.10 | 1.13 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 13 x 13 | 0.899 | 4.37 | 0.90 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.914 | 6.61 | 1.14 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 14 x 13 | 0.774 | 4.33 | 1.03 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 14 x 13 | 0.929 | 5.00 | 1.02 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 12 x 12 | 0.994 | 3.50 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.967 | 6.73 | 1.19 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.768 | 4.25 | 1.04 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 13 | 0.931 | 4.81 | 0.93 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 11 x 12 | 0.978 | 3.52 | 0.98 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.957 | 6.71 | 1.17 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 12 x 13 | 0.978 | 4.11 | 0.98 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 13 x 13 | 0.931 | 4.81 | 0.93 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 11 x 12 | 0.978 | 3.52 | 0.98 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 14 x 15 | 0.914 | 6.61 | 1.14 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 14 x 13 | 0.774 | 4.33 | 1.03 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 16 | 0.985 | 7.16 | 1.36 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 13 | 0.981 | 5.46 | 1.32 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.938 | 6.92 | 1.32 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.873 | 4.40 | 1.16 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 14 x 14 | 0.972 | 6.38 | 1.20 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 14 x 14 | 0.955 | 4.81 | 1.19 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.929 | 6.94 | 1.31 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 14 x 12 | 0.983 | 4.23 | 1.01 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 16 | 0.933 | 6.55 | 1.30 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 13 | 0.981 | 4.93 | 1.42 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.942 | 6.97 | 1.32 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.860 | 4.34 | 1.13 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_rise | 14 x 14 | 0.972 | 6.38 | 1.20 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | rise_transition | 14 x 14 | 0.955 | 4.81 | 1.19 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_fall | 15 x 16 | 0.929 | 6.94 | 1.31 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | fall_transition | 14 x 12 | 0.983 | 4.23 | 1.01 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 16 | 0.920 | 6.96 | 1.26 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.923 | 5.36 | 1.29 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 13 | 0.977 | 5.19 | 1.08 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 10 x 13 | 0.997 | 3.09 | 1.00 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 14 x 14 | 0.910 | 6.17 | 1.13 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.901 | 4.57 | 1.11 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 14 x 13 | 0.961 | 5.17 | 1.06 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 10 x 11 | 0.990 | 2.64 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 14 x 14 | 0.957 | 6.36 | 1.19 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.920 | 4.69 | 1.17 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 13 | 0.987 | 5.34 | 1.09 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 13 | 0.845 | 2.95 | 0.85 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_rise | 14 x 14 | 0.910 | 6.17 | 1.13 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | rise_transition | 14 x 13 | 0.901 | 4.57 | 1.11 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_fall | 14 x 13 | 0.961 | 5.17 | 1.06 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | fall_transition | 10 x 11 | 0.990 | 2.64 | 0.99 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 13 x 13 | 0.908 | 4.77 | 0.91 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 11 x 11 | 0.931 | 3.61 | 0.93 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 13 x 12 | 0.947 | 4.91 | 0.95 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 10 x 11 | 0.970 | 2.45 | 0.97 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 11 x 10 | 0.740 | 3.48 | 0.74 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.840 | 0.84 | 0.84 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 10 x 9 | 0.993 | 2.86 | 0.99 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.634 | 0.63 | 0.63 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 14 x 14 | 0.984 | 6.26 | 1.16 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 14 x 13 | 0.890 | 4.55 | 1.13 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 14 x 13 | 0.935 | 5.25 | 1.00 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 12 | 0.933 | 2.55 | 0.93 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 12 x 7 | 0.943 | 3.49 | 0.94 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 8 x 7 | 0.952 | 1.19 | 0.95 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 9 | 0.968 | 2.76 | 0.97 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.779 | 0.78 | 0.78 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 163 | 18.8 s | 9.1 s | 9.7 s | 0.130 (fall delay) |
| INVx8 | A | none | 163 | 58.2 s | 28.1 s | 30.1 s | 0.122 (fall delay) |
| NAND2xp5 | A | B=1 | 85 | 11.5 s | 5.6 s | 5.9 s | 0.145 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 11.2 s | 5.5 s | 5.7 s | 0.156 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 85 | 18.1 s | 8.8 s | 9.3 s | 0.223 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 85 | 17.9 s | 8.7 s | 9.2 s | 0.150 (fall delay) |
| NOR3xp33 | C | A=0 B=0 | 85 | 17.7 s | 8.6 s | 9.0 s | 0.154 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 19.8 s | 9.6 s | 10.2 s | 0.124 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 21.8 s | 10.6 s | 11.2 s | 0.095 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 23.1 s | 11.3 s | 11.9 s | 0.096 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 22.1 s | 10.8 s | 11.3 s | 0.161 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 22.9 s | 11.2 s | 11.8 s | 0.159 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 21.9 s | 10.6 s | 11.2 s | 0.161 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 20.7 s | 10.0 s | 10.6 s | 0.160 (rise delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 18.3 s | 8.9 s | 9.4 s | 0.191 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 20.7 s | 10.1 s | 10.6 s | 0.170 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 20.3 s | 9.9 s | 10.4 s | 0.161 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 21.8 s | 10.6 s | 11.2 s | 0.154 (rise slew) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 23.3 s | 11.3 s | 12.0 s | 0.149 (rise slew) |
| XNOR2xp5 | A | B=0 | 85 | 31.3 s | 15.2 s | 16.1 s | 0.094 (rise slew) |
| XNOR2xp5 | A | B=1 | 85 | 31.4 s | 16.1 s | 15.3 s | 0.039 (rise delay) |
| XNOR2xp5 | B | A=0 | 85 | 27.4 s | 13.3 s | 14.1 s | 0.151 (rise slew) |
| XNOR2xp5 | B | A=1 | 85 | 29.2 s | 15.0 s | 14.2 s | 0.054 (fall slew) |

No output crossed a threshold more than once at any training point or centre.

## R at ss

Arc runs, models and tables from `obringdelay characterise --flavour R --corner ss` at commit 232236f; the kit median from `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ss` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 15 x 20 | 0.967 | 7.81 | 2.06 |
| INVx2 | A | none | negative_unate | rise_transition | 15 x 17 | 0.994 | 6.16 | 1.77 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 19 | 0.988 | 7.10 | 1.67 |
| INVx2 | A | none | negative_unate | fall_transition | 14 x 16 | 0.992 | 5.28 | 1.66 |
| INVx8 | A | none | negative_unate | cell_rise | 16 x 23 | 0.897 | 7.72 | 3.04 |
| INVx8 | A | none | negative_unate | rise_transition | 16 x 18 | 0.970 | 6.53 | 1.91 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 21 | 0.974 | 7.03 | 2.61 |
| INVx8 | A | none | negative_unate | fall_transition | 15 x 17 | 0.993 | 6.61 | 2.04 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 14 x 14 | 0.995 | 7.04 | 1.23 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 14 x 13 | 0.951 | 5.97 | 1.50 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 14 x 12 | 0.930 | 5.19 | 1.00 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 10 x 13 | 0.996 | 2.56 | 1.00 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 16 x 16 | 0.963 | 7.30 | 1.38 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 16 x 15 | 0.993 | 6.33 | 1.51 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 16 x 14 | 0.975 | 6.65 | 1.33 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 14 x 14 | 0.889 | 4.37 | 1.15 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 14 x 13 | 0.985 | 6.07 | 1.05 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 14 x 11 | 0.961 | 6.45 | 1.29 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 16 x 14 | 0.907 | 6.12 | 1.25 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 14 x 13 | 0.937 | 4.88 | 1.33 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 13 x 11 | 0.895 | 4.57 | 0.89 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 13 x 10 | 0.891 | 5.10 | 0.89 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 14 x 13 | 0.973 | 5.98 | 1.13 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 14 x 13 | 0.883 | 4.69 | 1.15 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 13 x 11 | 0.727 | 3.82 | 0.73 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 8 | 0.948 | 2.99 | 0.95 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 14 x 13 | 0.916 | 5.90 | 1.04 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 13 x 13 | 0.988 | 4.56 | 0.99 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 14 x 13 | 0.982 | 6.10 | 1.07 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 13 x 11 | 0.959 | 4.64 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.773 | 4.43 | 0.77 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.959 | 2.59 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.870 | 5.24 | 0.87 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 12 x 11 | 0.995 | 3.61 | 1.00 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 13 x 12 | 0.812 | 4.57 | 0.81 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 11 | 0.957 | 2.54 | 0.96 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.800 | 5.05 | 0.80 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 12 x 10 | 0.966 | 3.66 | 0.97 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.801 | 4.53 | 0.80 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.925 | 2.35 | 0.93 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 13 x 12 | 0.800 | 5.05 | 0.80 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 12 x 10 | 0.966 | 3.66 | 0.97 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 13 x 12 | 0.773 | 4.43 | 0.77 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 11 | 0.959 | 2.59 | 0.96 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 14 | 0.975 | 6.26 | 1.17 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 14 x 13 | 0.782 | 4.85 | 1.01 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 13 x 13 | 0.995 | 6.03 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 14 x 13 | 0.765 | 4.33 | 1.02 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.949 | 5.40 | 0.95 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 13 x 12 | 0.696 | 3.93 | 0.70 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 14 x 13 | 0.971 | 6.13 | 1.06 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.769 | 4.21 | 1.06 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.876 | 5.19 | 0.88 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 13 x 12 | 0.704 | 3.80 | 0.70 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 13 | 0.958 | 6.13 | 1.04 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 12 x 13 | 0.950 | 4.09 | 0.95 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 13 x 12 | 0.876 | 5.19 | 0.88 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 13 x 12 | 0.704 | 3.80 | 0.70 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 13 x 13 | 0.995 | 6.03 | 0.99 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 14 x 13 | 0.765 | 4.33 | 1.02 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 16 x 14 | 0.997 | 7.16 | 1.38 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 14 | 0.969 | 5.64 | 1.29 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.904 | 6.26 | 1.20 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 14 | 0.884 | 4.36 | 1.10 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 14 x 14 | 0.841 | 6.71 | 1.06 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 15 x 12 | 0.943 | 5.08 | 1.07 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.899 | 6.32 | 1.18 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.884 | 4.29 | 1.10 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 14 | 0.959 | 6.94 | 1.17 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 15 x 12 | 0.978 | 5.34 | 1.11 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.912 | 6.33 | 1.21 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 14 | 0.902 | 4.32 | 1.12 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_rise | 14 x 14 | 0.841 | 6.71 | 1.06 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | rise_transition | 15 x 12 | 0.943 | 5.08 | 1.07 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_fall | 15 x 14 | 0.899 | 6.32 | 1.18 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | fall_transition | 14 x 13 | 0.884 | 4.29 | 1.10 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 14 | 0.936 | 6.98 | 1.26 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.861 | 5.49 | 1.22 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 13 x 12 | 0.907 | 4.69 | 0.91 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 13 | 0.803 | 2.80 | 0.80 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 13 x 13 | 0.969 | 6.51 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 13 x 11 | 0.973 | 4.60 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 13 x 12 | 0.897 | 4.71 | 0.90 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 13 | 0.713 | 2.50 | 0.71 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 14 x 14 | 0.841 | 6.67 | 1.07 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 11 | 0.991 | 4.86 | 1.04 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 13 x 12 | 0.915 | 4.76 | 0.92 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 13 | 0.766 | 2.70 | 0.77 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_rise | 13 x 13 | 0.969 | 6.51 | 0.97 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | rise_transition | 13 x 11 | 0.973 | 4.60 | 0.97 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_fall | 13 x 12 | 0.897 | 4.71 | 0.90 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | fall_transition | 11 x 13 | 0.713 | 2.50 | 0.71 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 13 x 12 | 0.844 | 5.13 | 0.84 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 12 x 10 | 0.970 | 3.63 | 0.97 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 13 x 12 | 0.811 | 4.54 | 0.81 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 11 | 0.924 | 2.31 | 0.92 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 10 x 9 | 0.970 | 2.91 | 0.97 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.674 | 0.67 | 0.67 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 11 x 9 | 0.993 | 2.91 | 0.99 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.648 | 0.65 | 0.65 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 13 x 14 | 0.997 | 6.56 | 1.00 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 14 x 11 | 0.980 | 4.56 | 0.98 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 13 x 12 | 0.872 | 4.72 | 0.87 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 13 | 0.698 | 2.51 | 0.70 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 10 x 9 | 0.997 | 2.95 | 1.00 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 8 x 7 | 0.877 | 1.16 | 0.88 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 11 x 8 | 0.907 | 3.10 | 0.91 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.771 | 0.77 | 0.77 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 163 | 22.1 s | 10.7 s | 11.4 s | 0.157 (rise delay) |
| INVx8 | A | none | 163 | 60.8 s | 29.5 s | 31.3 s | 0.152 (rise delay) |
| NAND2xp5 | A | B=1 | 85 | 13.9 s | 6.8 s | 7.1 s | 0.179 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 12.7 s | 6.2 s | 6.5 s | 0.200 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 85 | 18.5 s | 9.0 s | 9.5 s | 0.444 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 85 | 17.0 s | 8.3 s | 8.6 s | 0.295 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 85 | 16.0 s | 7.9 s | 8.2 s | 0.160 (fall slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 19.7 s | 9.6 s | 10.1 s | 0.142 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 19.7 s | 9.7 s | 10.1 s | 0.127 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 20.0 s | 9.8 s | 10.2 s | 0.132 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 21.6 s | 10.6 s | 11.0 s | 0.172 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 22.7 s | 11.1 s | 11.6 s | 0.159 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 26.5 s | 12.9 s | 13.5 s | 0.162 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 25.6 s | 12.5 s | 13.1 s | 0.206 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 22.8 s | 11.1 s | 11.7 s | 0.179 (rise delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 20.5 s | 10.0 s | 10.5 s | 0.205 (fall slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 22.5 s | 11.0 s | 11.5 s | 0.176 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 27.5 s | 13.4 s | 14.1 s | 0.177 (rise delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 26.9 s | 13.2 s | 13.8 s | 0.176 (rise delay) |
| XNOR2xp5 | A | B=0 | 85 | 35.0 s | 17.1 s | 17.9 s | 0.124 (rise slew) |
| XNOR2xp5 | A | B=1 | 85 | 39.3 s | 20.1 s | 19.2 s | 0.050 (rise slew) |
| XNOR2xp5 | B | A=0 | 85 | 35.7 s | 17.4 s | 18.2 s | 0.177 (rise delay) |
| XNOR2xp5 | B | A=1 | 85 | 37.9 s | 19.4 s | 18.5 s | 0.066 (fall slew) |

Points whose output crossed a threshold more than once inside the edge's window, timed at the final transition:

| cell | pin | side state | output edge | points | slew, load |
|---|---|---|---|---|---|
| XNOR2xp5 | B | A=1 | fall | 1 | 5 ps, 0.36 fF |

## R at ff

Arc runs, models and tables from `obringdelay characterise --flavour R --corner ff` at commit 232236f; the kit median from `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ff` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 15 x 18 | 0.961 | 6.98 | 2.61 |
| INVx2 | A | none | negative_unate | rise_transition | 15 x 17 | 0.989 | 5.68 | 2.14 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 19 | 0.976 | 7.06 | 3.19 |
| INVx2 | A | none | negative_unate | fall_transition | 15 x 15 | 0.950 | 4.63 | 2.01 |
| INVx8 | A | none | negative_unate | cell_rise | 15 x 19 | 0.935 | 6.84 | 2.49 |
| INVx8 | A | none | negative_unate | rise_transition | 15 x 16 | 0.985 | 5.17 | 1.98 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 19 | 0.991 | 6.96 | 3.15 |
| INVx8 | A | none | negative_unate | fall_transition | 14 x 16 | 0.948 | 4.17 | 1.90 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 15 x 15 | 0.908 | 5.91 | 1.20 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 15 x 14 | 0.894 | 5.14 | 1.28 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 13 x 14 | 0.993 | 6.14 | 1.06 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 10 x 13 | 0.989 | 2.95 | 0.99 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 15 x 16 | 0.950 | 6.06 | 1.26 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 15 x 14 | 0.936 | 5.12 | 1.40 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 15 x 16 | 0.965 | 6.81 | 1.91 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 14 x 13 | 0.897 | 4.02 | 1.05 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 15 x 15 | 0.986 | 6.30 | 1.14 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 14 x 13 | 0.829 | 4.59 | 1.09 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 16 | 0.898 | 6.69 | 1.50 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 14 x 13 | 0.885 | 4.25 | 1.06 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 13 x 12 | 0.957 | 4.78 | 0.96 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 12 x 12 | 0.983 | 3.48 | 0.98 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 15 | 0.943 | 6.51 | 1.39 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 14 x 13 | 0.838 | 4.14 | 1.01 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 11 x 12 | 0.980 | 3.51 | 0.98 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 10 x 8 | 0.978 | 2.52 | 0.98 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 15 | 0.901 | 6.36 | 1.31 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 13 x 12 | 0.972 | 4.04 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 14 x 12 | 0.975 | 5.18 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 13 x 12 | 0.829 | 3.76 | 0.83 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.980 | 4.96 | 0.98 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 10 x 11 | 0.948 | 2.63 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.930 | 4.45 | 0.93 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 10 x 12 | 0.974 | 3.24 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 14 x 12 | 0.974 | 5.18 | 0.91 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 10 x 11 | 0.952 | 2.63 | 0.95 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.864 | 4.33 | 0.86 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 10 x 12 | 0.954 | 3.18 | 0.95 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 14 x 12 | 0.942 | 5.07 | 0.89 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 10 x 11 | 0.917 | 2.63 | 0.92 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 13 x 12 | 0.864 | 4.33 | 0.86 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 10 x 12 | 0.954 | 3.18 | 0.95 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 13 x 12 | 0.980 | 4.96 | 0.98 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 10 x 11 | 0.948 | 2.63 | 0.95 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 15 | 0.990 | 5.33 | 1.02 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 13 x 12 | 0.894 | 3.68 | 0.89 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 15 x 15 | 0.881 | 6.30 | 1.19 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 14 x 13 | 0.788 | 3.87 | 1.07 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 14 x 12 | 0.916 | 4.71 | 0.88 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 10 x 12 | 0.958 | 3.20 | 0.96 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.929 | 6.40 | 1.36 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.782 | 3.78 | 1.03 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.937 | 4.55 | 0.94 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 10 x 12 | 0.921 | 3.16 | 0.92 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 15 x 15 | 0.917 | 6.36 | 1.21 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 13 x 13 | 0.993 | 3.62 | 0.99 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 13 x 12 | 0.937 | 4.55 | 0.94 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 10 x 12 | 0.921 | 3.16 | 0.92 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 15 x 15 | 0.881 | 6.30 | 1.19 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 14 x 13 | 0.788 | 3.87 | 1.07 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 16 x 15 | 0.975 | 6.44 | 1.44 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 15 x 13 | 0.971 | 4.76 | 1.35 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.996 | 6.52 | 1.82 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.861 | 4.01 | 1.06 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 15 x 14 | 0.905 | 6.21 | 1.26 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 14 x 12 | 0.965 | 4.42 | 1.27 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.998 | 6.54 | 1.45 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.833 | 3.78 | 1.02 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 14 | 0.943 | 6.32 | 1.36 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 14 | 0.979 | 4.43 | 1.37 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 16 x 15 | 0.989 | 6.59 | 1.84 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.847 | 3.93 | 1.05 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_rise | 15 x 14 | 0.905 | 6.21 | 1.26 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | rise_transition | 14 x 12 | 0.965 | 4.42 | 1.27 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_fall | 15 x 15 | 0.998 | 6.54 | 1.45 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | fall_transition | 14 x 13 | 0.833 | 3.78 | 1.02 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 15 | 0.948 | 6.27 | 1.34 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.986 | 4.67 | 1.21 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 13 | 0.974 | 5.55 | 0.97 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 10 x 13 | 0.990 | 2.91 | 0.99 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 14 x 14 | 0.886 | 6.02 | 1.16 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 14 x 12 | 0.899 | 4.38 | 1.17 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 14 x 13 | 0.970 | 5.57 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 12 | 0.948 | 2.75 | 0.95 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 14 | 0.898 | 6.09 | 1.22 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 12 | 0.947 | 4.41 | 1.20 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 13 | 0.993 | 5.69 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 10 x 13 | 0.993 | 2.84 | 0.99 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_rise | 14 x 14 | 0.886 | 6.02 | 1.16 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | rise_transition | 14 x 12 | 0.899 | 4.38 | 1.17 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_fall | 14 x 13 | 0.970 | 5.57 | 0.97 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | fall_transition | 11 x 12 | 0.948 | 2.75 | 0.95 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 13 x 12 | 0.910 | 4.40 | 0.91 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 10 x 12 | 0.958 | 3.18 | 0.96 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 14 x 12 | 0.968 | 5.13 | 0.91 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 10 x 11 | 0.925 | 2.56 | 0.93 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 10 x 8 | 0.971 | 2.60 | 0.97 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.711 | 0.71 | 0.71 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 10 x 7 | 0.987 | 2.44 | 0.99 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.706 | 0.71 | 0.71 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 15 x 14 | 0.883 | 6.04 | 1.20 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 14 x 12 | 0.900 | 4.35 | 1.17 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 14 x 13 | 0.976 | 5.55 | 0.98 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 10 x 13 | 0.972 | 2.80 | 0.97 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 11 x 9 | 0.988 | 2.83 | 0.99 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.911 | 0.91 | 0.91 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 7 | 0.991 | 2.42 | 0.99 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.912 | 0.91 | 0.91 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 163 | 20.9 s | 10.1 s | 10.9 s | 0.130 (rise delay) |
| INVx8 | A | none | 168 | 70.8 s | 34.1 s | 36.7 s | 0.127 (rise delay) |
| NAND2xp5 | A | B=1 | 85 | 13.4 s | 6.5 s | 6.9 s | 0.084 (rise slew) |
| NAND2xp5 | B | A=1 | 85 | 12.4 s | 6.0 s | 6.4 s | 0.094 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 85 | 21.5 s | 10.4 s | 11.1 s | 0.208 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 85 | 20.4 s | 9.9 s | 10.5 s | 0.120 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 85 | 20.1 s | 9.8 s | 10.3 s | 0.096 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 25.8 s | 12.5 s | 13.3 s | 0.070 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 23.6 s | 11.5 s | 12.2 s | 0.055 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 23.4 s | 11.4 s | 12.1 s | 0.058 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 18.4 s | 8.9 s | 9.5 s | 0.080 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 20.5 s | 9.9 s | 10.5 s | 0.080 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 18.5 s | 9.0 s | 9.5 s | 0.080 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 18.7 s | 9.1 s | 9.7 s | 0.123 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 18.5 s | 9.0 s | 9.5 s | 0.137 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 21.1 s | 10.2 s | 10.9 s | 0.133 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 21.0 s | 10.2 s | 10.8 s | 0.083 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 22.6 s | 11.0 s | 11.6 s | 0.140 (rise delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 19.6 s | 9.5 s | 10.1 s | 0.131 (rise delay) |
| XNOR2xp5 | A | B=0 | 85 | 22.7 s | 11.0 s | 11.7 s | 0.056 (rise slew) |
| XNOR2xp5 | A | B=1 | 85 | 28.2 s | 14.6 s | 13.7 s | 0.039 (rise delay) |
| XNOR2xp5 | B | A=0 | 85 | 24.5 s | 11.9 s | 12.6 s | 0.134 (rise delay) |
| XNOR2xp5 | B | A=1 | 85 | 26.9 s | 13.8 s | 13.0 s | 0.062 (rise slew) |

No output crossed a threshold more than once at any training point or centre.

## L at tt

Arc runs, models and tables from `obringdelay characterise --flavour L --corner tt` at commit 232236f; the kit median from `signoff run signoff/obringdelay.toml -D flavour=L -D corners=tt` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_L/B2 is left out: AOI22xp5_ASAP7_75t_L B2 fall_transition table against the model -6.98% at 310 ps, 0.5175 fF, 13.97 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_L/B1 is left out: AOI22xp5_ASAP7_75t_L B1 fall_transition table against the model +4.29% at 260 ps, 0.63 fF, 8.58 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 15 x 18 | 0.943 | 6.64 | 2.32 |
| INVx2 | A | none | negative_unate | rise_transition | 15 x 15 | 0.934 | 4.86 | 1.65 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 20 | 0.896 | 7.34 | 2.67 |
| INVx2 | A | none | negative_unate | fall_transition | 14 x 15 | 0.911 | 4.03 | 1.59 |
| INVx8 | A | none | negative_unate | cell_rise | 15 x 19 | 0.913 | 6.47 | 2.22 |
| INVx8 | A | none | negative_unate | rise_transition | 14 x 16 | 0.897 | 4.33 | 1.85 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 19 | 0.992 | 7.19 | 2.62 |
| INVx8 | A | none | negative_unate | fall_transition | 13 x 16 | 0.998 | 3.52 | 1.63 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 15 x 13 | 0.948 | 5.37 | 1.15 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 14 x 12 | 0.974 | 4.45 | 1.03 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 12 x 14 | 0.977 | 6.22 | 1.02 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 12 | 0.993 | 3.19 | 0.99 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 15 x 14 | 0.940 | 5.65 | 1.26 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 14 x 13 | 0.994 | 4.56 | 1.31 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 16 x 16 | 0.899 | 6.60 | 1.65 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 13 x 13 | 0.881 | 3.28 | 0.88 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 13 x 13 | 0.969 | 5.07 | 0.97 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 12 x 13 | 0.992 | 3.66 | 0.99 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 16 | 0.879 | 6.77 | 1.89 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 12 x 13 | 0.994 | 3.49 | 0.99 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 11 x 12 | 0.963 | 3.65 | 0.96 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 10 x 11 | 0.961 | 2.49 | 0.96 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 15 | 0.953 | 6.53 | 1.82 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 12 x 13 | 0.939 | 3.27 | 0.94 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 9 x 12 | 0.950 | 3.34 | 0.95 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 10 x 8 | 0.975 | 1.39 | 0.98 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 15 | 0.904 | 6.31 | 1.19 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 12 x 13 | 0.881 | 3.06 | 0.88 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.994 | 4.64 | 0.99 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 10 x 11 | 0.976 | 3.07 | 0.98 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.951 | 4.76 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 9 | 0.961 | 2.34 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 12 x 12 | 0.972 | 3.75 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 10 x 9 | 0.932 | 2.29 | 0.93 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 14 x 12 | 0.955 | 5.04 | 0.89 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 9 | 0.985 | 2.32 | 0.98 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 12 x 12 | 0.914 | 3.68 | 0.91 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 10 x 9 | 0.911 | 2.25 | 0.91 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 13 x 11 | 0.980 | 4.89 | 0.98 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 8 | 0.957 | 2.22 | 0.96 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 12 x 12 | 0.914 | 3.68 | 0.91 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 10 x 9 | 0.911 | 2.25 | 0.91 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 13 x 12 | 0.951 | 4.76 | 0.95 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 9 | 0.961 | 2.34 | 0.96 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 12 | 0.979 | 4.89 | 0.98 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 12 x 13 | 0.924 | 3.15 | 0.92 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 15 x 13 | 1.000 | 5.92 | 1.16 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 12 x 13 | 0.926 | 2.88 | 0.93 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.871 | 4.17 | 0.87 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 11 x 11 | 0.973 | 2.42 | 0.97 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.885 | 6.04 | 1.19 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.945 | 2.69 | 0.94 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.816 | 4.06 | 0.82 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 11 x 11 | 0.895 | 2.39 | 0.90 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 15 x 15 | 0.863 | 5.99 | 1.17 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 11 x 12 | 0.973 | 2.59 | 0.97 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 13 x 12 | 0.816 | 4.06 | 0.82 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 11 x 11 | 0.895 | 2.39 | 0.90 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 15 x 13 | 1.000 | 5.92 | 1.16 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 12 x 13 | 0.926 | 2.88 | 0.93 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 15 | 0.948 | 5.89 | 1.22 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 13 | 0.950 | 3.85 | 1.19 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.945 | 6.13 | 1.22 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 13 x 13 | 0.881 | 3.31 | 0.88 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 14 x 13 | 0.945 | 5.60 | 1.09 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 14 x 11 | 0.901 | 3.70 | 0.90 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.952 | 6.28 | 1.40 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 12 x 13 | 0.961 | 3.13 | 0.96 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 13 | 0.994 | 5.68 | 1.16 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 11 | 0.947 | 3.58 | 0.95 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.970 | 6.32 | 1.44 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 13 x 13 | 0.905 | 3.39 | 0.91 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 13 | 0.998 | 5.62 | 1.14 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.817 | 3.62 | 1.11 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 13 x 13 | 0.947 | 5.48 | 0.95 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 11 | 0.995 | 2.82 | 1.00 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 13 x 13 | 0.978 | 5.26 | 0.98 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 13 x 12 | 0.929 | 3.56 | 0.93 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 13 x 13 | 0.972 | 5.68 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.933 | 2.89 | 0.93 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 14 x 13 | 0.893 | 5.31 | 1.04 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 13 x 11 | 0.984 | 3.50 | 0.98 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.915 | 5.86 | 0.95 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 11 | 0.994 | 2.98 | 0.99 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 12 x 12 | 0.959 | 3.73 | 0.96 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 10 x 9 | 0.887 | 2.24 | 0.89 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 14 x 12 | 0.943 | 4.96 | 0.88 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 9 | 0.940 | 2.50 | 0.94 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 10 x 8 | 0.963 | 2.69 | 0.96 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.669 | 0.67 | 0.67 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 10 x 7 | 0.834 | 2.02 | 0.83 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.672 | 0.67 | 0.67 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 14 x 13 | 0.870 | 5.27 | 1.01 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 13 x 12 | 0.930 | 3.54 | 0.93 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 12 x 13 | 0.985 | 5.68 | 0.99 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 9 | 0.996 | 3.19 | 1.00 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 10 x 8 | 0.986 | 2.76 | 0.99 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.952 | 0.95 | 0.95 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 7 | 0.850 | 2.02 | 0.85 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.896 | 0.90 | 0.90 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 165 | 18.0 s | 8.7 s | 9.3 s | 0.153 (rise delay) |
| INVx8 | A | none | 177 | 61.6 s | 29.7 s | 31.8 s | 0.146 (rise delay) |
| NAND2xp5 | A | B=1 | 85 | 11.4 s | 5.5 s | 5.9 s | 0.113 (rise slew) |
| NAND2xp5 | B | A=1 | 85 | 11.7 s | 5.7 s | 6.0 s | 0.119 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 85 | 16.9 s | 8.2 s | 8.7 s | 0.306 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 85 | 17.7 s | 8.6 s | 9.1 s | 0.197 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 85 | 18.2 s | 8.9 s | 9.4 s | 0.095 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 21.0 s | 10.2 s | 10.8 s | 0.081 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 19.7 s | 9.6 s | 10.1 s | 0.068 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 20.7 s | 10.1 s | 10.7 s | 0.073 (rise delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 19.4 s | 9.4 s | 10.0 s | 0.072 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 17.8 s | 8.7 s | 9.2 s | 0.082 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 19.0 s | 9.2 s | 9.8 s | 0.087 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 20.2 s | 9.8 s | 10.4 s | 0.109 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 20.7 s | 10.0 s | 10.7 s | 0.149 (rise delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 22.6 s | 11.0 s | 11.6 s | 0.144 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 20.2 s | 9.8 s | 10.4 s | 0.075 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 19.5 s | 9.5 s | 10.0 s | 0.152 (rise delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 19.5 s | 9.5 s | 10.1 s | 0.147 (rise delay) |
| XNOR2xp5 | A | B=0 | 85 | 25.0 s | 12.1 s | 12.9 s | 0.069 (rise delay) |
| XNOR2xp5 | A | B=1 | 85 | 27.7 s | 14.3 s | 13.4 s | 0.048 (rise delay) |
| XNOR2xp5 | B | A=0 | 85 | 26.5 s | 12.8 s | 13.6 s | 0.148 (rise delay) |
| XNOR2xp5 | B | A=1 | 85 | 27.8 s | 14.3 s | 13.5 s | 0.053 (rise slew) |

No output crossed a threshold more than once at any training point or centre.

## L at ss

Arc runs, models and tables from `obringdelay characterise --flavour L --corner ss` at commit 232236f; the kit median from `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ss` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_L/B2 is left out: AOI22xp5_ASAP7_75t_L B2 fall_transition table against the model -4.47% at 310 ps, 1.035 fF, 8.94 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_L/B1 is left out: AOI22xp5_ASAP7_75t_L B1 fall_transition table against the model -3.65% at 310 ps, 0.4725 fF, 7.30 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 16 x 17 | 0.976 | 6.55 | 2.19 |
| INVx2 | A | none | negative_unate | rise_transition | 15 x 17 | 0.905 | 5.02 | 1.51 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 19 | 0.918 | 7.17 | 2.08 |
| INVx2 | A | none | negative_unate | fall_transition | 14 x 16 | 0.893 | 3.99 | 1.50 |
| INVx8 | A | none | negative_unate | cell_rise | 16 x 19 | 0.964 | 6.49 | 2.21 |
| INVx8 | A | none | negative_unate | rise_transition | 16 x 19 | 0.987 | 4.77 | 1.46 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 20 | 0.892 | 7.03 | 2.65 |
| INVx8 | A | none | negative_unate | fall_transition | 14 x 17 | 0.825 | 4.58 | 1.55 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 14 x 14 | 0.992 | 6.10 | 1.11 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 14 x 13 | 0.864 | 4.31 | 1.12 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 13 x 15 | 0.966 | 5.85 | 1.10 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 12 | 0.988 | 3.12 | 0.99 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 15 x 16 | 0.923 | 6.43 | 1.25 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 14 x 13 | 0.949 | 4.64 | 1.33 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 15 x 16 | 0.984 | 7.15 | 1.39 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 12 x 13 | 0.991 | 3.31 | 0.99 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 13 x 12 | 0.971 | 5.10 | 0.97 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 13 x 10 | 0.914 | 3.80 | 0.91 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 17 | 0.975 | 7.30 | 1.40 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 12 x 13 | 0.959 | 3.79 | 0.96 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 12 x 12 | 0.806 | 4.29 | 0.81 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 11 x 9 | 0.971 | 3.16 | 0.97 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 14 | 0.990 | 6.98 | 1.29 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 12 x 12 | 0.996 | 3.55 | 1.00 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 10 x 11 | 0.981 | 3.43 | 0.98 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 8 | 0.968 | 1.98 | 0.97 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 15 | 0.945 | 6.71 | 1.19 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 12 x 13 | 0.823 | 3.34 | 0.82 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.957 | 5.35 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 13 x 12 | 0.957 | 3.21 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.870 | 4.69 | 0.87 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.813 | 1.95 | 0.81 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.856 | 3.88 | 0.86 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 11 x 11 | 0.964 | 2.52 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 13 x 12 | 0.920 | 4.92 | 0.92 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 10 | 0.923 | 1.92 | 0.92 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 12 x 12 | 0.970 | 3.81 | 0.97 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.989 | 2.53 | 0.99 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.888 | 4.81 | 0.89 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 10 | 0.910 | 1.88 | 0.91 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 12 x 12 | 0.970 | 3.81 | 0.97 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 11 x 10 | 0.989 | 2.53 | 0.99 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 13 x 12 | 0.870 | 4.69 | 0.87 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 11 | 0.813 | 1.95 | 0.81 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 13 | 0.996 | 5.69 | 1.04 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 13 x 13 | 0.929 | 3.49 | 0.93 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.873 | 6.17 | 1.06 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 11 x 13 | 0.956 | 3.12 | 0.96 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.952 | 4.19 | 0.95 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 12 x 12 | 0.847 | 2.59 | 0.85 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.973 | 6.35 | 1.13 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.877 | 2.92 | 0.88 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.907 | 4.10 | 0.91 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 12 x 11 | 0.974 | 2.63 | 0.97 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.886 | 6.26 | 1.09 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 11 x 12 | 0.939 | 2.82 | 0.94 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 13 x 12 | 0.907 | 4.10 | 0.91 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 12 x 11 | 0.974 | 2.63 | 0.97 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 14 x 15 | 0.873 | 6.17 | 1.06 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 11 x 13 | 0.956 | 3.12 | 0.96 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 16 | 0.978 | 6.59 | 1.23 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 13 | 0.917 | 4.19 | 1.09 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.959 | 6.52 | 1.21 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 12 x 13 | 0.940 | 3.27 | 0.94 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 14 x 13 | 0.926 | 5.39 | 1.02 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 14 x 12 | 0.946 | 3.72 | 0.95 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.994 | 6.66 | 1.21 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.914 | 3.13 | 0.91 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 13 | 0.908 | 5.52 | 1.10 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 13 | 0.918 | 4.32 | 1.01 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.924 | 6.76 | 1.27 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.971 | 3.18 | 0.97 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 15 | 0.944 | 6.22 | 1.11 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.859 | 3.92 | 1.04 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 13 x 12 | 0.970 | 5.07 | 0.97 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 12 | 0.871 | 2.63 | 0.87 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 13 x 12 | 0.985 | 5.06 | 0.98 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 13 x 11 | 0.949 | 3.52 | 0.95 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 13 x 12 | 0.984 | 5.21 | 0.98 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.992 | 2.43 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 13 x 13 | 0.973 | 5.17 | 0.97 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 11 | 0.997 | 3.51 | 1.00 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 14 | 0.912 | 5.43 | 1.01 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 12 | 0.876 | 2.68 | 0.88 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 13 x 12 | 0.831 | 3.87 | 0.83 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 10 x 11 | 0.935 | 2.43 | 0.93 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 13 x 12 | 0.909 | 4.85 | 0.91 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 10 | 0.850 | 1.90 | 0.85 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 10 x 10 | 0.941 | 3.16 | 0.94 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.635 | 0.63 | 0.63 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 10 x 7 | 0.951 | 2.18 | 0.95 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.603 | 0.60 | 0.60 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 13 x 13 | 0.942 | 5.11 | 0.94 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 13 x 11 | 0.987 | 3.50 | 0.99 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 14 x 12 | 0.975 | 5.25 | 0.98 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 11 | 0.890 | 2.51 | 0.89 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 11 x 10 | 0.872 | 3.37 | 0.87 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 8 x 7 | 0.782 | 1.08 | 0.78 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 7 | 0.956 | 2.26 | 0.96 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.942 | 0.94 | 0.94 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 172 | 21.6 s | 10.5 s | 11.1 s | 0.128 (fall delay) |
| INVx8 | A | none | 179 | 83.7 s | 40.6 s | 43.0 s | 0.124 (rise delay) |
| NAND2xp5 | A | B=1 | 85 | 14.6 s | 7.1 s | 7.5 s | 0.141 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 14.1 s | 6.9 s | 7.2 s | 0.164 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 85 | 23.6 s | 11.5 s | 12.1 s | 0.193 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 88 | 20.9 s | 10.2 s | 10.7 s | 0.202 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 90 | 22.6 s | 11.0 s | 11.5 s | 0.176 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 28.2 s | 13.8 s | 14.5 s | 0.138 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 88 | 28.9 s | 14.1 s | 14.8 s | 0.093 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 91 | 29.1 s | 14.2 s | 14.9 s | 0.097 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 24.8 s | 12.1 s | 12.7 s | 0.161 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 87 | 26.4 s | 12.9 s | 13.5 s | 0.162 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 89 | 30.6 s | 15.0 s | 15.7 s | 0.162 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 24.1 s | 11.7 s | 12.3 s | 0.166 (rise delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 89 | 27.7 s | 13.5 s | 14.2 s | 0.231 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 87 | 24.7 s | 12.0 s | 12.6 s | 0.289 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 22.0 s | 10.7 s | 11.3 s | 0.166 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 91 | 27.5 s | 13.4 s | 14.0 s | 0.146 (rise slew) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 88 | 25.5 s | 12.4 s | 13.0 s | 0.195 (rise slew) |
| XNOR2xp5 | A | B=0 | 89 | 34.4 s | 16.8 s | 17.6 s | 0.090 (rise slew) |
| XNOR2xp5 | A | B=1 | 86 | 34.7 s | 17.8 s | 16.9 s | 0.042 (rise delay) |
| XNOR2xp5 | B | A=0 | 91 | 37.4 s | 18.3 s | 19.1 s | 0.144 (rise slew) |
| XNOR2xp5 | B | A=1 | 86 | 32.1 s | 16.5 s | 15.6 s | 0.065 (fall slew) |

No output crossed a threshold more than once at any training point or centre.

## L at ff

Arc runs, models and tables from `obringdelay characterise --flavour L --corner ff` at commit 232236f; the kit median from `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ff` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_L/B2 is left out: AOI22xp5_ASAP7_75t_L B2 fall_transition table against the model -7.40% at 180 ps, 0.675 fF, 14.79 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_L/B1 is left out: AOI22xp5_ASAP7_75t_L B1 fall_transition table against the model +2.95 ps at 170 ps, 0.36 fF, 14.74 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 14 x 18 | 0.894 | 5.37 | 2.22 |
| INVx2 | A | none | negative_unate | rise_transition | 14 x 15 | 0.857 | 3.56 | 1.37 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 19 | 0.863 | 6.68 | 1.88 |
| INVx2 | A | none | negative_unate | fall_transition | 12 x 15 | 0.834 | 3.12 | 1.41 |
| INVx8 | A | none | negative_unate | cell_rise | 14 x 18 | 0.957 | 5.19 | 2.15 |
| INVx8 | A | none | negative_unate | rise_transition | 12 x 17 | 0.992 | 2.98 | 1.16 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 19 | 0.988 | 6.35 | 1.81 |
| INVx8 | A | none | negative_unate | fall_transition | 11 x 17 | 0.934 | 2.73 | 1.10 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 15 x 12 | 0.882 | 5.13 | 1.01 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 12 x 12 | 0.904 | 3.33 | 0.90 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 12 x 14 | 0.972 | 5.79 | 1.07 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 10 | 0.885 | 2.74 | 0.88 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 14 x 13 | 0.993 | 5.46 | 1.16 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 12 x 13 | 0.949 | 3.57 | 0.95 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 15 x 15 | 0.863 | 6.76 | 1.47 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 11 x 12 | 0.976 | 3.11 | 0.98 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 14 x 12 | 0.974 | 4.52 | 0.97 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 13 x 10 | 0.981 | 3.06 | 0.98 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 15 | 0.881 | 6.97 | 1.53 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 11 x 13 | 0.997 | 3.11 | 1.00 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 10 x 12 | 0.945 | 3.36 | 0.94 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 11 x 8 | 0.973 | 1.81 | 0.97 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 14 | 0.969 | 6.68 | 1.22 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 11 x 12 | 0.986 | 2.67 | 0.99 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 10 x 11 | 0.978 | 3.68 | 0.98 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 7 | 0.885 | 1.47 | 0.88 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 13 | 0.958 | 6.41 | 1.13 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 11 x 11 | 0.982 | 2.35 | 0.98 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 13 x 11 | 0.983 | 4.39 | 0.98 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.862 | 2.07 | 0.86 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 12 x 11 | 0.924 | 4.77 | 0.92 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 8 | 0.991 | 2.05 | 0.99 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 9 x 12 | 0.977 | 3.37 | 0.98 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 11 x 8 | 0.909 | 1.95 | 0.91 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 12 x 11 | 0.963 | 4.93 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 8 | 0.936 | 1.96 | 0.94 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 9 x 12 | 0.920 | 3.18 | 0.92 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 10 x 8 | 0.963 | 1.89 | 0.96 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 12 x 11 | 0.948 | 4.82 | 0.95 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 8 | 0.890 | 1.80 | 0.89 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 9 x 12 | 0.920 | 3.18 | 0.92 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 10 x 8 | 0.963 | 1.89 | 0.96 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 12 x 11 | 0.924 | 4.77 | 0.92 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 8 | 0.991 | 2.05 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 12 | 0.981 | 4.70 | 0.98 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 11 x 12 | 0.884 | 2.32 | 0.88 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 15 x 13 | 0.854 | 5.97 | 1.06 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 11 x 12 | 0.963 | 2.24 | 0.96 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 12 x 12 | 0.842 | 4.21 | 0.84 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 11 x 9 | 0.953 | 2.14 | 0.95 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 15 x 13 | 0.922 | 6.14 | 1.12 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 11 x 12 | 0.896 | 2.17 | 0.90 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 12 x 12 | 0.823 | 4.10 | 0.82 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 11 x 9 | 0.909 | 2.31 | 0.91 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 15 x 13 | 0.869 | 6.08 | 1.07 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.888 | 2.01 | 0.89 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 12 x 12 | 0.823 | 4.10 | 0.82 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 11 x 9 | 0.909 | 2.31 | 0.91 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 15 x 13 | 0.854 | 5.97 | 1.06 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 11 x 12 | 0.963 | 2.24 | 0.96 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 14 | 0.962 | 6.06 | 1.24 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 12 x 13 | 0.956 | 3.13 | 0.96 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 14 x 15 | 0.987 | 6.31 | 1.34 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.929 | 2.97 | 0.93 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 13 x 13 | 0.990 | 4.90 | 0.99 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 12 x 13 | 0.998 | 3.03 | 1.00 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.814 | 6.44 | 1.24 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.838 | 2.65 | 0.84 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 13 | 0.944 | 4.96 | 1.04 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 12 x 13 | 0.969 | 3.07 | 0.97 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.827 | 6.50 | 1.40 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.964 | 3.10 | 0.96 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 12 | 0.909 | 5.72 | 1.05 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 12 | 0.955 | 2.89 | 0.95 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 13 | 0.964 | 5.49 | 0.96 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.950 | 2.59 | 0.95 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 13 x 11 | 0.930 | 4.50 | 0.93 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 10 x 11 | 0.998 | 2.64 | 1.00 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 12 x 13 | 0.943 | 5.79 | 0.94 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.920 | 2.64 | 0.92 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 13 x 11 | 0.983 | 4.55 | 0.98 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 10 x 13 | 0.998 | 2.64 | 1.00 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.939 | 5.91 | 1.02 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.976 | 2.80 | 0.98 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 9 x 12 | 0.968 | 3.37 | 0.97 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 10 x 8 | 0.989 | 1.90 | 0.99 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 12 x 11 | 0.973 | 4.88 | 0.97 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 8 | 0.910 | 2.05 | 0.91 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 9 x 7 | 0.881 | 2.32 | 0.88 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.521 | 0.52 | 0.52 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 9 x 7 | 0.923 | 1.84 | 0.92 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.680 | 0.68 | 0.68 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 13 x 11 | 0.959 | 4.51 | 0.96 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 10 x 12 | 0.960 | 2.62 | 0.96 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 12 x 13 | 0.999 | 5.81 | 1.00 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 9 | 0.981 | 2.85 | 0.98 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 9 x 7 | 0.912 | 2.19 | 0.91 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.757 | 0.76 | 0.76 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 9 x 7 | 0.963 | 1.95 | 0.96 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.695 | 0.70 | 0.70 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 169 | 21.9 s | 10.5 s | 11.4 s | 0.092 (fall delay) |
| INVx8 | A | none | 180 | 65.1 s | 31.3 s | 33.8 s | 0.077 (fall delay) |
| NAND2xp5 | A | B=1 | 85 | 13.0 s | 6.3 s | 6.7 s | 0.097 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 12.2 s | 5.9 s | 6.3 s | 0.103 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 85 | 21.1 s | 10.1 s | 11.0 s | 0.211 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 85 | 16.2 s | 7.9 s | 8.4 s | 0.157 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 85 | 17.3 s | 8.4 s | 8.9 s | 0.102 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 23.4 s | 11.3 s | 12.1 s | 0.067 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 21.8 s | 10.5 s | 11.3 s | 0.050 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 20.0 s | 9.6 s | 10.3 s | 0.049 (rise delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 21.0 s | 10.2 s | 10.9 s | 0.107 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 20.3 s | 9.8 s | 10.5 s | 0.105 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 22.2 s | 10.7 s | 11.5 s | 0.126 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 20.8 s | 10.1 s | 10.7 s | 0.100 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 22.6 s | 10.9 s | 11.7 s | 0.129 (fall slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 21.2 s | 10.2 s | 11.0 s | 0.123 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 20.4 s | 9.9 s | 10.6 s | 0.100 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 22.1 s | 10.7 s | 11.4 s | 0.084 (rise delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 22.2 s | 10.7 s | 11.5 s | 0.096 (rise slew) |
| XNOR2xp5 | A | B=0 | 85 | 25.5 s | 12.3 s | 13.1 s | 0.049 (rise delay) |
| XNOR2xp5 | A | B=1 | 85 | 33.6 s | 17.3 s | 16.2 s | 0.030 (rise delay) |
| XNOR2xp5 | B | A=0 | 85 | 26.9 s | 13.0 s | 13.9 s | 0.082 (rise delay) |
| XNOR2xp5 | B | A=1 | 85 | 21.6 s | 11.2 s | 10.5 s | 0.049 (fall slew) |

No output crossed a threshold more than once at any training point or centre.

## SL at tt

Arc runs, models and tables from `obringdelay characterise --flavour SL --corner tt` at commit 232236f; the kit median from `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=tt` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_SL/B2 is left out: AOI22xp5_ASAP7_75t_SL B2 fall_transition table against the model -2.23 ps at 110 ps, 0.675 fF, 11.15 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_SL/B1 is left out: AOI22xp5_ASAP7_75t_SL B1 fall_transition table against the model -1.71 ps at 95 ps, 0.4725 fF, 8.57 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 14 x 16 | 0.967 | 4.97 | 2.10 |
| INVx2 | A | none | negative_unate | rise_transition | 11 x 15 | 0.956 | 2.82 | 1.00 |
| INVx2 | A | none | negative_unate | cell_fall | 14 x 19 | 0.948 | 6.37 | 1.90 |
| INVx2 | A | none | negative_unate | fall_transition | 11 x 15 | 0.842 | 2.58 | 1.28 |
| INVx8 | A | none | negative_unate | cell_rise | 14 x 17 | 0.927 | 4.80 | 2.02 |
| INVx8 | A | none | negative_unate | rise_transition | 11 x 16 | 0.980 | 2.39 | 1.21 |
| INVx8 | A | none | negative_unate | cell_fall | 14 x 20 | 0.929 | 6.34 | 2.08 |
| INVx8 | A | none | negative_unate | fall_transition | 12 x 16 | 0.883 | 2.40 | 1.11 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 13 x 12 | 0.882 | 3.99 | 0.88 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 11 x 12 | 0.878 | 2.63 | 0.88 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 12 x 14 | 0.988 | 6.00 | 1.00 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 10 | 0.879 | 2.24 | 0.88 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 14 x 13 | 0.871 | 4.63 | 1.01 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 11 x 13 | 0.884 | 2.73 | 0.88 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 14 x 15 | 0.985 | 6.33 | 1.34 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 11 x 12 | 0.940 | 2.40 | 0.94 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 12 x 12 | 0.910 | 3.67 | 0.91 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 10 x 10 | 0.986 | 1.99 | 0.99 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 15 | 0.895 | 7.33 | 1.50 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 11 x 12 | 0.923 | 2.63 | 0.92 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 10 x 11 | 0.997 | 3.74 | 1.00 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 11 x 9 | 0.959 | 1.45 | 0.96 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 14 | 0.990 | 6.71 | 1.34 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 11 x 12 | 0.869 | 2.58 | 0.87 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 11 x 11 | 0.714 | 4.17 | 0.71 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 10 | 0.918 | 1.69 | 0.92 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 14 | 0.819 | 6.06 | 1.21 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 11 x 10 | 0.928 | 2.62 | 0.93 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 12 x 11 | 0.881 | 3.66 | 0.88 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.861 | 2.63 | 0.86 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 11 x 11 | 0.966 | 5.04 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 10 | 0.741 | 2.33 | 0.74 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 9 x 12 | 0.970 | 3.45 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 11 x 10 | 0.986 | 2.15 | 0.99 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 12 x 12 | 0.916 | 5.27 | 0.92 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 10 | 0.775 | 2.44 | 0.78 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 9 x 12 | 0.949 | 3.25 | 0.95 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 11 x 9 | 0.968 | 2.09 | 0.97 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 12 x 11 | 0.982 | 5.19 | 0.98 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 10 | 0.774 | 2.43 | 0.77 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 9 x 12 | 0.949 | 3.25 | 0.95 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 11 x 9 | 0.968 | 2.09 | 0.97 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 11 x 11 | 0.966 | 5.04 | 0.97 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 10 | 0.741 | 2.33 | 0.74 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 13 x 11 | 0.974 | 4.49 | 0.97 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.874 | 2.67 | 0.87 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 12 | 0.913 | 5.10 | 1.02 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 11 x 9 | 0.943 | 1.98 | 0.94 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 11 x 12 | 0.841 | 4.52 | 0.84 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 11 x 10 | 0.985 | 2.13 | 0.98 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 14 x 12 | 0.987 | 5.34 | 1.09 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 12 x 9 | 0.964 | 2.10 | 0.96 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 11 x 12 | 0.837 | 4.40 | 0.84 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.924 | 2.05 | 0.92 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 12 | 0.945 | 5.27 | 1.06 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 11 x 9 | 0.976 | 2.08 | 0.98 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 11 x 12 | 0.837 | 4.40 | 0.84 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 11 x 10 | 0.924 | 2.05 | 0.92 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 14 x 12 | 0.913 | 5.10 | 1.02 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 11 x 9 | 0.943 | 1.98 | 0.94 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 13 | 0.917 | 5.02 | 1.08 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 11 | 0.991 | 2.61 | 0.99 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 14 x 15 | 0.855 | 5.65 | 1.19 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 12 | 0.872 | 2.24 | 0.87 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.873 | 3.99 | 0.87 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 11 x 12 | 0.924 | 2.12 | 0.92 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 14 x 15 | 0.856 | 6.10 | 1.26 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 11 x 10 | 0.987 | 2.24 | 0.99 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.920 | 4.01 | 0.92 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 11 | 0.994 | 2.33 | 0.99 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 13 x 15 | 0.999 | 6.20 | 1.30 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 12 | 0.883 | 2.44 | 0.88 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 13 x 12 | 0.886 | 4.42 | 0.89 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 10 | 0.927 | 2.51 | 0.93 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 13 | 0.965 | 5.75 | 0.96 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.888 | 2.36 | 0.89 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 11 x 12 | 0.994 | 3.39 | 0.99 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 11 x 9 | 0.963 | 1.89 | 0.96 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 12 x 13 | 0.971 | 6.15 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.825 | 2.40 | 0.83 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 12 x 12 | 0.968 | 3.40 | 0.97 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 9 | 0.987 | 1.94 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.992 | 6.25 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.908 | 2.40 | 0.91 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 9 x 12 | 0.974 | 3.41 | 0.97 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 11 x 9 | 0.964 | 2.09 | 0.96 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 12 x 12 | 0.912 | 5.23 | 0.91 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 10 | 0.782 | 2.45 | 0.78 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 9 x 7 | 0.983 | 2.39 | 0.98 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.481 | 0.48 | 0.48 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 9 x 7 | 0.851 | 1.70 | 0.85 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.802 | 0.80 | 0.80 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 12 x 12 | 0.975 | 3.39 | 0.97 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 11 x 9 | 0.985 | 1.90 | 0.99 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 12 x 14 | 0.986 | 6.17 | 0.99 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 10 | 0.855 | 2.42 | 0.85 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 9 x 7 | 0.874 | 2.18 | 0.87 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.767 | 0.77 | 0.77 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 9 x 7 | 0.960 | 1.81 | 0.96 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.799 | 0.80 | 0.80 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 177 | 20.2 s | 9.7 s | 10.5 s | 0.084 (rise delay) |
| INVx8 | A | none | 183 | 63.2 s | 30.5 s | 32.7 s | 0.086 (fall slew) |
| NAND2xp5 | A | B=1 | 85 | 13.0 s | 6.3 s | 6.7 s | 0.076 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 11.1 s | 5.4 s | 5.7 s | 0.114 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 94 | 29.0 s | 13.5 s | 15.5 s | 0.221 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 95 | 19.9 s | 9.7 s | 10.2 s | 0.127 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 95 | 18.9 s | 9.2 s | 9.7 s | 0.107 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 18.9 s | 9.2 s | 9.8 s | 0.064 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 93 | 23.2 s | 11.3 s | 11.9 s | 0.070 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 94 | 24.8 s | 12.0 s | 12.8 s | 0.058 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 18.7 s | 9.1 s | 9.6 s | 0.090 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 92 | 21.5 s | 10.5 s | 11.1 s | 0.120 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 94 | 23.5 s | 11.4 s | 12.1 s | 0.116 (rise slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 21.3 s | 10.3 s | 11.0 s | 0.099 (rise slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 94 | 21.3 s | 10.3 s | 10.9 s | 0.173 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 92 | 22.5 s | 10.9 s | 11.6 s | 0.160 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 16.3 s | 7.9 s | 8.4 s | 0.096 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 94 | 22.8 s | 11.1 s | 11.7 s | 0.115 (rise slew) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 93 | 22.8 s | 11.1 s | 11.7 s | 0.132 (rise slew) |
| XNOR2xp5 | A | B=0 | 94 | 32.2 s | 15.7 s | 16.6 s | 0.060 (rise slew) |
| XNOR2xp5 | A | B=1 | 86 | 26.8 s | 13.8 s | 13.0 s | 0.039 (rise delay) |
| XNOR2xp5 | B | A=0 | 94 | 35.3 s | 17.2 s | 18.2 s | 0.131 (rise slew) |
| XNOR2xp5 | B | A=1 | 86 | 32.2 s | 16.6 s | 15.6 s | 0.059 (fall slew) |

No output crossed a threshold more than once at any training point or centre.

## SL at ss

Arc runs, models and tables from `obringdelay characterise --flavour SL --corner ss` at commit 232236f; the kit median from `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ss` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_SL/B2 is left out: AOI22xp5_ASAP7_75t_SL B2 fall_transition table against the model -3.87% at 125 ps, 1.71 fF, 7.73 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_SL/B1 is left out: AOI22xp5_ASAP7_75t_SL B1 fall_transition table against the model -3.23% at 115 ps, 1.71 fF, 6.46 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 14 x 17 | 0.969 | 5.69 | 1.57 |
| INVx2 | A | none | negative_unate | rise_transition | 13 x 15 | 0.906 | 2.98 | 1.15 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 19 | 0.921 | 7.51 | 2.62 |
| INVx2 | A | none | negative_unate | fall_transition | 11 x 15 | 0.870 | 2.98 | 1.38 |
| INVx8 | A | none | negative_unate | cell_rise | 14 x 17 | 0.993 | 5.51 | 1.81 |
| INVx8 | A | none | negative_unate | rise_transition | 12 x 17 | 0.887 | 2.59 | 1.46 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 20 | 0.898 | 7.35 | 2.51 |
| INVx8 | A | none | negative_unate | fall_transition | 11 x 17 | 0.972 | 2.48 | 1.50 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 13 x 12 | 0.954 | 4.66 | 0.95 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 11 x 12 | 0.967 | 2.64 | 0.97 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 12 x 14 | 0.989 | 6.86 | 1.14 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 11 | 0.816 | 2.35 | 0.82 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 15 x 13 | 0.941 | 5.37 | 1.09 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 11 x 12 | 0.920 | 2.95 | 0.92 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 15 x 14 | 0.995 | 6.64 | 1.48 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 11 x 13 | 0.918 | 2.47 | 0.92 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 12 x 12 | 0.934 | 3.78 | 0.93 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 11 x 9 | 0.995 | 2.19 | 0.99 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 16 | 1.000 | 7.47 | 1.65 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 11 x 13 | 0.919 | 2.92 | 0.92 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 10 x 12 | 0.936 | 3.52 | 0.94 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 11 x 8 | 0.973 | 1.71 | 0.97 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 15 | 0.976 | 6.87 | 1.49 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 11 x 12 | 0.957 | 2.88 | 0.96 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 9 x 12 | 0.990 | 3.96 | 0.99 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 10 | 0.867 | 1.71 | 0.87 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 14 | 0.953 | 6.28 | 1.36 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 11 x 11 | 0.900 | 2.87 | 0.90 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.806 | 3.97 | 0.81 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 11 x 11 | 0.897 | 2.18 | 0.90 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 13 x 11 | 0.969 | 5.11 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.784 | 2.28 | 0.78 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 9 x 11 | 0.952 | 3.30 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 11 x 11 | 0.872 | 2.05 | 0.87 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 14 x 13 | 0.973 | 5.65 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 11 | 0.824 | 2.39 | 0.82 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 9 x 11 | 0.886 | 3.15 | 0.89 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.944 | 2.01 | 0.94 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 14 x 11 | 0.982 | 5.48 | 0.94 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.824 | 2.35 | 0.82 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 9 x 11 | 0.886 | 3.15 | 0.89 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 11 x 10 | 0.944 | 2.01 | 0.94 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 13 x 11 | 0.969 | 5.11 | 0.97 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 11 | 0.784 | 2.28 | 0.78 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 12 | 0.954 | 4.88 | 0.95 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 11 x 11 | 0.972 | 2.13 | 0.97 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 13 | 0.939 | 5.35 | 1.07 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 12 x 11 | 0.997 | 2.15 | 1.00 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 11 x 12 | 0.893 | 4.12 | 0.89 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 11 x 11 | 0.978 | 2.06 | 0.98 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.814 | 5.65 | 1.13 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 12 x 10 | 0.967 | 2.27 | 0.97 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 11 x 12 | 0.849 | 4.01 | 0.85 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.982 | 2.02 | 0.98 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 13 | 0.981 | 5.58 | 1.11 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 12 x 10 | 0.946 | 2.24 | 0.95 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 11 x 12 | 0.849 | 4.01 | 0.85 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 11 x 10 | 0.982 | 2.02 | 0.98 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 14 x 13 | 0.939 | 5.35 | 1.07 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 12 x 11 | 0.997 | 2.15 | 1.00 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 13 | 0.956 | 5.29 | 1.14 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 12 | 0.917 | 2.39 | 0.92 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.907 | 5.93 | 1.18 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.860 | 2.20 | 0.86 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.848 | 4.51 | 0.85 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 12 x 11 | 0.913 | 2.31 | 0.91 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.928 | 6.45 | 1.36 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 12 x 12 | 0.976 | 2.23 | 0.98 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.890 | 4.61 | 0.89 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 12 | 0.907 | 2.01 | 0.91 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.980 | 6.56 | 1.41 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.904 | 2.29 | 0.90 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 13 x 12 | 0.961 | 4.46 | 0.96 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 12 | 0.833 | 2.10 | 0.83 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.910 | 5.96 | 0.98 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 11 | 0.866 | 2.35 | 0.87 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 12 x 13 | 0.975 | 3.83 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 11 x 10 | 0.970 | 2.09 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.969 | 6.51 | 1.06 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 11 | 0.951 | 2.34 | 0.95 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 12 x 12 | 0.978 | 3.90 | 0.98 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 10 | 0.986 | 1.86 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.998 | 6.74 | 1.09 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 11 | 0.871 | 2.40 | 0.87 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 9 x 11 | 0.940 | 3.29 | 0.94 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 11 x 10 | 0.978 | 2.00 | 0.98 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 14 x 13 | 0.965 | 5.56 | 0.97 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 11 | 0.830 | 2.35 | 0.83 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 10 x 9 | 0.933 | 2.79 | 0.93 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.602 | 0.60 | 0.60 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 10 x 7 | 0.743 | 1.86 | 0.74 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.730 | 0.73 | 0.73 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 12 x 13 | 0.990 | 3.85 | 0.99 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 11 x 10 | 0.954 | 2.06 | 0.95 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 12 x 14 | 0.983 | 6.52 | 1.09 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 11 | 0.978 | 2.32 | 0.98 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 10 x 8 | 0.930 | 2.71 | 0.93 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.951 | 0.95 | 0.95 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 7 | 0.802 | 1.98 | 0.80 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.820 | 0.82 | 0.82 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 181 | 24.4 s | 11.8 s | 12.6 s | 0.162 (fall delay) |
| INVx8 | A | none | 188 | 72.3 s | 35.0 s | 37.2 s | 0.153 (fall delay) |
| NAND2xp5 | A | B=1 | 85 | 12.4 s | 6.0 s | 6.4 s | 0.135 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 12.0 s | 5.8 s | 6.2 s | 0.146 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 111 | 27.3 s | 13.4 s | 13.9 s | 0.248 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 114 | 26.7 s | 13.1 s | 13.6 s | 0.206 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 115 | 27.5 s | 13.4 s | 14.0 s | 0.119 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 22.6 s | 11.0 s | 11.6 s | 0.072 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 101 | 31.3 s | 15.3 s | 16.0 s | 0.074 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 108 | 28.3 s | 13.8 s | 14.5 s | 0.073 (rise delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 21.7 s | 10.5 s | 11.1 s | 0.099 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 100 | 26.2 s | 12.8 s | 13.4 s | 0.129 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 101 | 31.5 s | 15.4 s | 16.2 s | 0.111 (rise slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 21.4 s | 10.4 s | 11.0 s | 0.124 (rise slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 105 | 29.0 s | 14.1 s | 14.8 s | 0.252 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 101 | 25.5 s | 12.4 s | 13.0 s | 0.183 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 23.3 s | 11.3 s | 12.0 s | 0.103 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 110 | 28.5 s | 13.9 s | 14.6 s | 0.161 (rise slew) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 103 | 30.8 s | 15.0 s | 15.8 s | 0.187 (rise slew) |
| XNOR2xp5 | A | B=0 | 101 | 35.5 s | 17.3 s | 18.2 s | 0.076 (rise delay) |
| XNOR2xp5 | A | B=1 | 86 | 31.6 s | 16.2 s | 15.4 s | 0.040 (rise delay) |
| XNOR2xp5 | B | A=0 | 107 | 38.7 s | 18.9 s | 19.8 s | 0.155 (rise slew) |
| XNOR2xp5 | B | A=1 | 86 | 31.5 s | 16.2 s | 15.3 s | 0.059 (fall slew) |

No output crossed a threshold more than once at any training point or centre.

## SL at ff

Arc runs, models and tables from `obringdelay characterise --flavour SL --corner ff` at commit 232236f; the kit median from `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ff` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_SL/B2 is left out: AOI22xp5_ASAP7_75t_SL B2 fall_transition table against the model -2.31 ps at 77.5 ps, 0.72 fF, 11.54 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_SL/B1 is left out: AOI22xp5_ASAP7_75t_SL B1 fall_transition table against the model -1.41 ps at 67.5 ps, 0.5175 fF, 7.05 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 14 x 14 | 0.999 | 4.67 | 1.49 |
| INVx2 | A | none | negative_unate | rise_transition | 11 x 14 | 0.845 | 2.62 | 0.88 |
| INVx2 | A | none | negative_unate | cell_fall | 14 x 17 | 0.920 | 6.24 | 1.39 |
| INVx2 | A | none | negative_unate | fall_transition | 11 x 14 | 0.867 | 2.01 | 1.04 |
| INVx8 | A | none | negative_unate | cell_rise | 13 x 14 | 0.998 | 4.50 | 1.38 |
| INVx8 | A | none | negative_unate | rise_transition | 12 x 14 | 0.883 | 2.42 | 1.05 |
| INVx8 | A | none | negative_unate | cell_fall | 13 x 17 | 0.975 | 5.97 | 1.30 |
| INVx8 | A | none | negative_unate | fall_transition | 12 x 14 | 0.987 | 2.67 | 0.99 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 13 x 11 | 0.834 | 3.75 | 0.83 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 11 x 10 | 0.922 | 2.46 | 0.92 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 12 x 13 | 0.883 | 6.56 | 0.88 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 10 | 0.974 | 2.63 | 0.97 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 13 x 12 | 0.993 | 4.45 | 0.99 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 11 x 12 | 0.927 | 2.33 | 0.93 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 13 x 13 | 0.999 | 5.90 | 1.00 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 11 x 10 | 0.978 | 1.84 | 0.98 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 10 x 12 | 0.982 | 3.22 | 0.98 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 11 x 9 | 0.975 | 1.69 | 0.98 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 15 | 0.897 | 7.66 | 1.17 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 11 x 12 | 0.809 | 2.41 | 0.81 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 11 x 11 | 0.925 | 3.97 | 0.92 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 11 x 8 | 0.973 | 1.69 | 0.97 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 14 x 13 | 0.995 | 6.57 | 1.02 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 12 x 9 | 0.961 | 2.05 | 0.96 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 11 x 10 | 0.829 | 4.26 | 0.83 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 11 | 0.829 | 1.87 | 0.83 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 14 x 13 | 0.925 | 5.42 | 0.92 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 12 x 9 | 0.914 | 2.09 | 0.91 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 10 x 11 | 0.953 | 3.71 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.847 | 2.14 | 0.85 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 12 x 11 | 0.953 | 5.11 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 10 | 0.748 | 2.24 | 0.75 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 10 x 11 | 0.965 | 3.50 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 11 x 10 | 0.828 | 2.54 | 0.83 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 12 x 12 | 0.920 | 5.67 | 0.92 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 10 | 0.785 | 2.27 | 0.79 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 10 x 11 | 0.925 | 3.35 | 0.93 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.799 | 2.52 | 0.80 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 12 x 11 | 0.973 | 5.51 | 0.97 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 10 | 0.776 | 2.28 | 0.78 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 10 x 11 | 0.925 | 3.35 | 0.93 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 11 x 10 | 0.799 | 2.52 | 0.80 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 12 x 11 | 0.953 | 5.11 | 0.95 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 10 | 0.748 | 2.24 | 0.75 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 13 x 11 | 0.996 | 5.00 | 1.00 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.898 | 1.93 | 0.90 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 13 x 11 | 0.986 | 4.58 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 11 x 8 | 0.965 | 1.55 | 0.97 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 11 x 11 | 0.904 | 5.01 | 0.90 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 11 x 10 | 0.882 | 2.40 | 0.88 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 14 x 11 | 0.997 | 4.76 | 1.00 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 11 x 9 | 0.950 | 1.63 | 0.95 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 11 x 11 | 0.835 | 4.80 | 0.84 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.779 | 2.40 | 0.78 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 11 | 0.989 | 4.74 | 0.99 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 12 x 8 | 0.998 | 1.62 | 1.00 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 11 x 11 | 0.835 | 4.80 | 0.84 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 11 x 10 | 0.779 | 2.40 | 0.78 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 13 x 11 | 0.986 | 4.58 | 0.99 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 11 x 8 | 0.965 | 1.55 | 0.97 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 11 | 0.989 | 4.73 | 0.99 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 10 | 0.963 | 1.88 | 0.96 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 14 x 13 | 0.964 | 5.27 | 0.96 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 9 | 0.974 | 1.83 | 0.97 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 13 x 11 | 0.920 | 3.97 | 0.92 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 11 x 9 | 0.890 | 2.22 | 0.89 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 13 x 13 | 0.984 | 5.94 | 0.98 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 11 x 10 | 0.965 | 2.22 | 0.97 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.939 | 4.18 | 0.94 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 10 | 0.930 | 2.24 | 0.93 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 13 x 14 | 0.962 | 6.08 | 1.03 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 10 | 0.997 | 2.08 | 1.00 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 13 x 11 | 0.834 | 3.95 | 0.83 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 10 | 0.915 | 1.98 | 0.91 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 11 x 13 | 0.977 | 6.28 | 0.98 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 11 | 0.874 | 2.60 | 0.87 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 12 x 11 | 0.816 | 3.26 | 0.82 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 11 x 9 | 0.892 | 2.26 | 0.89 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 12 x 13 | 0.902 | 6.95 | 0.90 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.830 | 1.95 | 0.83 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 12 x 11 | 0.854 | 3.31 | 0.85 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 9 | 0.960 | 2.29 | 0.96 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 13 | 0.937 | 7.05 | 0.94 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.995 | 2.62 | 1.00 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 10 x 11 | 0.958 | 3.48 | 0.96 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 11 x 10 | 0.795 | 2.51 | 0.79 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 12 x 12 | 0.914 | 5.63 | 0.91 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 10 | 0.783 | 2.29 | 0.78 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 9 x 8 | 0.836 | 2.52 | 0.84 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.564 | 0.56 | 0.56 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 8 x 7 | 0.965 | 1.54 | 0.97 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.992 | 0.99 | 0.99 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 12 x 11 | 0.838 | 3.28 | 0.84 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 11 x 9 | 0.926 | 2.26 | 0.93 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 12 x 13 | 0.920 | 7.01 | 0.92 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 10 | 0.866 | 2.18 | 0.87 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 9 x 7 | 0.828 | 1.83 | 0.83 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.778 | 0.78 | 0.78 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 9 x 7 | 0.901 | 1.80 | 0.90 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 8 x 9 | 0.485 | 1.06 | 0.48 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 176 | 20.5 s | 9.9 s | 10.7 s | 0.098 (fall slew) |
| INVx8 | A | none | 184 | 69.1 s | 33.2 s | 35.9 s | 0.150 (fall slew) |
| NAND2xp5 | A | B=1 | 85 | 11.4 s | 5.5 s | 5.9 s | 0.078 (fall slew) |
| NAND2xp5 | B | A=1 | 85 | 12.2 s | 5.9 s | 6.3 s | 0.088 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 94 | 26.5 s | 12.5 s | 14.0 s | 0.251 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 94 | 28.4 s | 13.8 s | 14.6 s | 0.162 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 95 | 20.1 s | 9.8 s | 10.4 s | 0.089 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 22.5 s | 10.9 s | 11.6 s | 0.064 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 93 | 24.7 s | 12.0 s | 12.7 s | 0.060 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 94 | 23.8 s | 11.5 s | 12.3 s | 0.058 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 20.8 s | 10.0 s | 10.7 s | 0.085 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 92 | 22.1 s | 10.7 s | 11.4 s | 0.102 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 94 | 23.2 s | 11.2 s | 12.0 s | 0.108 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 19.9 s | 9.6 s | 10.3 s | 0.141 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 94 | 21.8 s | 10.6 s | 11.3 s | 0.154 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 92 | 22.7 s | 11.0 s | 11.7 s | 0.138 (fall slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 21.4 s | 10.4 s | 11.1 s | 0.094 (fall slew) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 94 | 22.2 s | 10.8 s | 11.5 s | 0.115 (rise slew) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 93 | 21.7 s | 10.5 s | 11.2 s | 0.135 (rise slew) |
| XNOR2xp5 | A | B=0 | 94 | 29.7 s | 14.4 s | 15.3 s | 0.058 (rise slew) |
| XNOR2xp5 | A | B=1 | 85 | 26.6 s | 13.8 s | 12.9 s | 0.056 (fall slew) |
| XNOR2xp5 | B | A=0 | 94 | 28.9 s | 14.0 s | 14.9 s | 0.104 (rise slew) |
| XNOR2xp5 | B | A=1 | 86 | 31.4 s | 16.3 s | 15.2 s | 0.100 (fall slew) |

No output crossed a threshold more than once at any training point or centre.
