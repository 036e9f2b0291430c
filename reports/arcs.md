# Liberty arcs

Every input and side state of the six cells is run in ngspice behind the library's driver waveform, the measured edge of an inner node of the FO3 chain, and into a lumped load on the 7 x 7 grid of the header's delay template, the load axis scaled by the drive in the cell's name, and INVx2 and INVx8 with the smallest input pin capacitance of the cells as a first load and the geometric middle between it and the kit's first load as a second, nine loads in all. A bicubic surface over log slew and log load is fitted to log(d + T_in), T_in the input edge's time to its threshold, and to log slew, and checked at the arithmetic centres of the index intervals, which no fit used. Each side state of an input with several (AOI22xp5, XNOR2xp5) is a timing group of its own with its when condition, and where the states of an input share a sense (AOI22xp5) one more group without when holds the slowest state point by point, its delay and that same state's slew, and is left out alone where it misses. Every edge is timed at its final transition, the last crossing of each threshold inside the edge's window, and an edge whose output crossed a threshold more than once is counted as a glitch. A ratio is the worst, over the centres, of each point's error over its allowance: the model's share of 4.5% or 1.8 ps against ngspice, and the whole 5% or 2 ps for the table as an NLDM reader interpolates it (bilinearly). The kit median is the median error of every table entry against the kit's own tables, from signoff's reference check. This file is written by `obringdelay report` from the arc results of characterisation and signoff's report, and each section names the runs that made it.

## Summary

Each cell gives the worst ratio with its error and, after the slash, the median error in percent of ngspice, over every unseen centre of every cell, input and side state.

| variant | cells written | model delay | model slew | table delay | table slew | kit median | points with a glitch |
|---|---|---|---|---|---|---|---|
| R-tt | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.129 (+0.23 ps at 240 ps, 0.905314 fF) / 0.05% | 0.103 (+0.46% at 240 ps, 1.08 fF) / 0.06% | 0.116 (+0.23 ps at 240 ps, 0.905314 fF) / 0.06% | 0.120 (+0.60% at 30 ps, 2.16 fF) / 0.11% | 4.38% | 0 |
| R-ss | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.114 (+0.51% at 240 ps, 1.08 fF) / 0.05% | 0.133 (+0.60% at 60 ps, 0.354828 fF) / 0.07% | 0.107 (-0.54% at 240 ps, 17.28 fF) / 0.06% | 0.137 (+0.69% at 30 ps, 0.54 fF) / 0.13% | 5.74% | 0 |
| R-ff | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.109 (+0.49% at 240 ps, 4.32 fF) / 0.06% | 0.077 (-0.14 ps at 240 ps, 0.54 fF) / 0.05% | 0.100 (-0.20 ps at 30 ps, 2.16 fF) / 0.08% | 0.111 (-0.22 ps at 30 ps, 0.54 fF) / 0.11% | 3.73% | 0 |
| L-tt | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.113 (+0.51% at 240 ps, 4.32 fF) / 0.06% | 0.078 (+0.35% at 240 ps, 1.08 fF) / 0.05% | 0.110 (-0.22 ps at 240 ps, 1.08 fF) / 0.09% | 0.099 (-0.20 ps at 30 ps, 1.0909 fF) / 0.12% | 4.44% | 0 |
| L-ss | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.116 (+0.52% at 240 ps, 2.16 fF) / 0.06% | 0.143 (-0.26 ps at 30 ps, 0.356899 fF) / 0.07% | 0.118 (-0.24 ps at 240 ps, 0.54 fF) / 0.08% | 0.153 (-0.31 ps at 30 ps, 0.356899 fF) / 0.12% | 5.03% | 0 |
| L-ff | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.090 (+0.40% at 240 ps, 69.12 fF) / 0.06% | 0.076 (-0.14 ps at 15 ps, 0.54 fF) / 0.04% | 0.103 (-0.21 ps at 240 ps, 3.6639 fF) / 0.11% | 0.092 (-0.46% at 240 ps, 8.64 fF) / 0.14% | 4.53% | 0 |
| SL-tt | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.091 (+0.41% at 240 ps, 17.28 fF) / 0.05% | 0.156 (-0.70% at 240 ps, 0.960073 fF) / 0.04% | 0.107 (-0.21 ps at 60 ps, 1.08 fF) / 0.09% | 0.140 (-0.70% at 240 ps, 0.960073 fF) / 0.15% | 4.23% | 0 |
| SL-ss | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.116 (+0.52% at 240 ps, 4.32 fF) / 0.05% | 0.124 (-0.56% at 240 ps, 0.91656 fF) / 0.05% | 0.104 (+0.52% at 240 ps, 4.32 fF) / 0.08% | 0.127 (+0.63% at 30 ps, 2.16 fF) / 0.12% | 4.11% | 0 |
| SL-ff | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.091 (+0.41% at 240 ps, 4.32 fF) / 0.05% | 0.254 (+1.14% at 240 ps, 1.02823 fF) / 0.05% | 0.106 (-0.21 ps at 60 ps, 1.08 fF) / 0.12% | 0.228 (+1.14% at 240 ps, 1.02823 fF) / 0.17% | 4.15% | 0 |

## Light-load band

Where the lightest input pin of the library leads a cell's load axis (INVx2 and INVx8), the interval from it to the kit's first load holds a training load at its geometric middle. Each cell is also run at 4 loads in geometric steps inside that interval, at every index slew and slew centre, none of which a fit uses. The table gives the worst ratio over these points, for the delays and slews of both edges, of the written table's error against ngspice, as an NLDM reader interpolates it, to the whole 5% or 2 ps. The column without the middle load judges the tables that the training grid without it gives, made from the same runs, which are the tables that the flow wrote before the middle load was added.

| variant | cell | band (fF) | points | without the middle load | with it |
|---|---|---|---|---|---|
| R-tt | INVx2 | 0.432 to 1.21 | 52 | 0.095 (fall delay +0.19 ps at 320 ps, 0.609168 fF) | 0.078 (rise delay -0.16 ps at 15 ps, 0.609168 fF) |
| R-tt | INVx8 | 0.514 to 4.08 | 52 | 0.709 (fall delay +1.42 ps at 320 ps, 1.02449 fF) | 0.126 (rise delay -0.25 ps at 320 ps, 2.04397 fF) |
| R-ss | INVx2 | 0.407 to 1.2 | 52 | 0.233 (rise slew -0.47 ps at 240 ps, 0.583778 fF) | 0.100 (fall slew -0.20 ps at 30 ps, 0.406819 fF) |
| R-ss | INVx8 | 0.484 to 4.04 | 52 | 0.968 (rise slew -1.94 ps at 240 ps, 0.981793 fF) | 0.113 (rise delay -0.23 ps at 320 ps, 1.99242 fF) |
| R-ss | NAND2xp5 | 0.342 to 0.357 | 52 | 0.094 (rise slew +0.19 ps at 15 ps, 0.357386 fF) | 0.094 (rise slew +0.19 ps at 15 ps, 0.357386 fF) |
| R-ss | NOR3xp33 | 0.342 to 0.357 | 52 | 0.121 (rise slew +0.61% at 60 ps, 0.357386 fF) | 0.121 (rise slew +0.61% at 60 ps, 0.357386 fF) |
| R-ss | AOI22xp5 | 0.342 to 0.357 | 52 | 0.106 (rise slew +0.21 ps at 15 ps, 0.342093 fF) | 0.106 (rise slew +0.21 ps at 15 ps, 0.342093 fF) |
| R-ss | XNOR2xp5 | 0.342 to 0.357 | 52 | 0.087 (fall slew +0.44% at 240 ps, 0.357386 fF) | 0.087 (fall slew +0.44% at 240 ps, 0.357386 fF) |
| R-ff | INVx2 | 0.475 to 1.23 | 52 | 0.119 (rise delay +0.24 ps at 320 ps, 0.651623 fF) | 0.073 (fall delay -0.15 ps at 15 ps, 1.22882 fF) |
| R-ff | INVx8 | 0.564 to 4.13 | 52 | 0.618 (rise delay +1.24 ps at 320 ps, 1.09589 fF) | 0.077 (fall slew -0.15 ps at 30 ps, 4.13325 fF) |
| L-tt | INVx2 | 0.451 to 1.22 | 52 | 0.076 (rise slew -0.15 ps at 320 ps, 0.62845 fF) | 0.092 (fall slew -0.18 ps at 30 ps, 1.21996 fF) |
| L-tt | INVx8 | 0.536 to 4.1 | 52 | 0.428 (rise delay +0.86 ps at 320 ps, 1.05692 fF) | 0.099 (rise slew -0.20 ps at 30 ps, 2.08255 fF) |
| L-ss | INVx2 | 0.424 to 1.21 | 52 | 0.214 (rise delay +0.43 ps at 240 ps, 0.601094 fF) | 0.078 (fall slew -0.16 ps at 240 ps, 0.423813 fF) |
| L-ss | INVx8 | 0.504 to 4.07 | 52 | 1.056 (rise delay +2.11 ps at 240 ps, 1.01091 fF) | 0.114 (fall slew -0.23 ps at 240 ps, 2.02767 fF) |
| L-ss | NAND2xp5 | 0.356 to 0.359 | 52 | 0.080 (fall delay -0.16 ps at 30 ps, 0.357412 fF) | 0.080 (fall delay -0.16 ps at 30 ps, 0.357412 fF) |
| L-ss | NOR3xp33 | 0.356 to 0.359 | 52 | 0.153 (rise slew -0.31 ps at 30 ps, 0.356383 fF) | 0.153 (rise slew -0.31 ps at 30 ps, 0.356383 fF) |
| L-ss | AOI22xp5 | 0.356 to 0.359 | 52 | 0.097 (rise slew +0.19 ps at 15 ps, 0.356383 fF) | 0.096 (rise slew +0.19 ps at 15 ps, 0.356383 fF) |
| L-ss | XNOR2xp5 | 0.356 to 0.359 | 52 | 0.103 (fall slew -0.21 ps at 120 ps, 0.357412 fF) | 0.103 (fall slew -0.21 ps at 120 ps, 0.357412 fF) |
| L-ff | INVx2 | 0.497 to 1.24 | 52 | 0.062 (fall slew -0.12 ps at 30 ps, 1.23691 fF) | 0.070 (rise slew -0.14 ps at 30 ps, 1.23691 fF) |
| L-ff | INVx8 | 0.591 to 4.16 | 52 | 0.486 (rise slew -2.43% at 320 ps, 1.13243 fF) | 0.096 (fall delay -0.19 ps at 320 ps, 4.16045 fF) |
| SL-tt | INVx2 | 0.47 to 1.23 | 52 | 0.181 (rise slew -0.91% at 320 ps, 0.647442 fF) | 0.064 (rise slew +0.32% at 320 ps, 1.22724 fF) |
| SL-tt | INVx8 | 0.559 to 4.13 | 52 | 0.660 (fall slew -3.30% at 320 ps, 1.08886 fF) | 0.129 (fall slew -0.65% at 240 ps, 1.08886 fF) |
| SL-ss | INVx2 | 0.44 to 1.22 | 52 | 0.123 (rise slew -0.62% at 320 ps, 0.617043 fF) | 0.086 (rise delay -0.17 ps at 30 ps, 1.21549 fF) |
| SL-ss | INVx8 | 0.523 to 4.09 | 52 | 0.694 (rise slew -3.47% at 240 ps, 1.03774 fF) | 0.126 (fall slew +0.63% at 320 ps, 2.05978 fF) |
| SL-ff | INVx2 | 0.519 to 1.24 | 52 | 0.215 (fall slew -1.08% at 240 ps, 0.694835 fF) | 0.132 (fall slew -0.66% at 240 ps, 0.694835 fF) |
| SL-ff | INVx8 | 0.617 to 4.19 | 52 | 1.221 (fall slew +6.10% at 320 ps, 1.16857 fF) | 0.199 (fall slew +0.99% at 240 ps, 0.617372 fF) |

## Where the arc time goes

ngspice CPU time of the arc runs of each variant, by cell and by the output edge whose window a time step fell in. A session's CPU time is shared between its points by their time steps, and a point's between its two edges the same way; a point taken from the cache keeps the time of the run that made it. The settings check runs the first side state of every cell's first input again at the four corners and the middle of its grid, at reltol 0.0001 and 0.5 times the time step, and every delay and slew must stay within 0.1% or 0.05 ps of the flow's run (reltol 0.0001 and the step bounds of the arc testbench).

| variant | transients | CPU time | rise windows | fall windows | settings check: points, worst ratio, CPU time |
|---|---|---|---|---|---|
| R-tt | 2111 | 466 s | 229 s | 237 s | 30, 0.386 (INVx8 A fall slew, +0.02 ps at 5 ps, 0.363548 fF), 14 s |
| R-ss | 3749 | 843 s | 414 s | 429 s | 30, 0.388 (INVx8 A fall slew, +0.02 ps at 5 ps, 0.339608 fF), 16 s |
| R-ff | 2113 | 466 s | 229 s | 237 s | 30, 0.430 (INVx8 A fall slew, +0.02 ps at 5 ps, 0.404927 fF), 15 s |
| L-tt | 2119 | 456 s | 224 s | 232 s | 30, 0.474 (INVx8 A rise slew, +0.02 ps at 5 ps, 0.382134 fF), 16 s |
| L-ss | 3772 | 803 s | 394 s | 409 s | 30, 0.322 (INVx8 A fall slew, +0.02 ps at 5 ps, 0.355869 fF), 21 s |
| L-ff | 2121 | 465 s | 228 s | 237 s | 30, 0.314 (INVx2 A rise slew, +0.02 ps at 5 ps, 0.426739 fF), 17 s |
| SL-tt | 2174 | 475 s | 233 s | 242 s | 30, 0.526 (INVx8 A fall slew, +0.03 ps at 5 ps, 0.400778 fF), 18 s |
| SL-ss | 2281 | 505 s | 248 s | 257 s | 30, 0.224 (INVx8 A fall slew, +0.01 ps at 5 ps, 0.371096 fF), 18 s |
| SL-ff | 2173 | 497 s | 243 s | 253 s | 30, 0.592 (INVx8 A rise slew, +0.03 ps at 5 ps, 0.448739 fF), 18 s |

By cell, over the variants above:

| cell | transients | CPU time | share | CPU time a transient | rise windows | fall windows |
|---|---|---|---|---|---|---|
| INVx2 | 1501 | 151 s | 3.0% | 0.101 s | 74 s | 77 s |
| INVx8 | 1537 | 548 s | 11.0% | 0.356 s | 267 s | 281 s |
| NAND2xp5 | 1842 | 216 s | 4.3% | 0.117 s | 106 s | 111 s |
| NOR3xp33 | 2824 | 511 s | 10.3% | 0.181 s | 249 s | 262 s |
| AOI22xp5 | 11189 | 2414 s | 48.5% | 0.216 s | 1179 s | 1234 s |
| XNOR2xp5 | 3720 | 1136 s | 22.8% | 0.305 s | 569 s | 568 s |

## Histograms per flavour

### R (tt, ss, ff)

13152 model and 13152 table entries at the unseen centres, model or table minus ngspice in percent of ngspice.

| error bin (%) | delay, model | slew, model | delay, table | slew, table |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 0 | 7 | 5 |
| -2 to -1 | 0 | 4 | 59 | 23 |
| -1 to -0.5 | 9 | 30 | 329 | 75 |
| -0.5 to 0 | 3382 | 3181 | 3917 | 1835 |
| 0 to 0.5 | 3174 | 3340 | 2260 | 4424 |
| 0.5 to 1 | 8 | 20 | 1 | 208 |
| 1 to 2 | 3 | 1 | 3 | 6 |
| 2 to 5 | 0 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 |
| 10 and above | 0 | 0 | 0 | 0 |

### L (tt, ss, ff)

12720 model and 12720 table entries at the unseen centres, model or table minus ngspice in percent of ngspice.

| error bin (%) | delay, model | slew, model | delay, table | slew, table |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 0 | 10 | 1 |
| -2 to -1 | 0 | 0 | 153 | 36 |
| -1 to -0.5 | 7 | 39 | 455 | 141 |
| -0.5 to 0 | 3206 | 3116 | 3719 | 1805 |
| 0 to 0.5 | 3119 | 3195 | 2008 | 4191 |
| 0.5 to 1 | 27 | 10 | 15 | 179 |
| 1 to 2 | 0 | 0 | 0 | 7 |
| 2 to 5 | 1 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 |
| 10 and above | 0 | 0 | 0 | 0 |

### SL (tt, ss, ff)

11088 model and 11088 table entries at the unseen centres, model or table minus ngspice in percent of ngspice.

| error bin (%) | delay, model | slew, model | delay, table | slew, table |
|---|---|---|---|---|
| below -10 | 1 | 0 | 2 | 0 |
| -10 to -5 | 0 | 0 | 2 | 0 |
| -5 to -2 | 2 | 0 | 28 | 0 |
| -2 to -1 | 2 | 0 | 245 | 9 |
| -1 to -0.5 | 7 | 21 | 484 | 65 |
| -0.5 to 0 | 2706 | 2667 | 2971 | 1347 |
| 0 to 0.5 | 2800 | 2850 | 1807 | 3935 |
| 0.5 to 1 | 22 | 5 | 5 | 187 |
| 1 to 2 | 1 | 1 | 0 | 1 |
| 2 to 5 | 2 | 0 | 0 | 0 |
| 5 to 10 | 1 | 0 | 0 | 0 |
| 10 and above | 0 | 0 | 0 | 0 |

## R at tt

Arc runs, models and tables from `obringdelay characterise --flavour R --corner tt` at commit 0a86f1d; the kit median from `signoff run signoff/obringdelay.toml -D flavour=R -D corners=tt` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 15 x 21 | 1.000 | 7.69 | 2.03 |
| INVx2 | A | none | negative_unate | rise_transition | 15 x 17 | 0.967 | 6.92 | 1.88 |
| INVx2 | A | none | negative_unate | cell_fall | 16 x 21 | 0.863 | 7.21 | 2.03 |
| INVx2 | A | none | negative_unate | fall_transition | 15 x 19 | 0.931 | 6.46 | 1.81 |
| INVx8 | A | none | negative_unate | cell_rise | 16 x 22 | 0.998 | 7.62 | 2.48 |
| INVx8 | A | none | negative_unate | rise_transition | 15 x 18 | 0.971 | 6.71 | 2.14 |
| INVx8 | A | none | negative_unate | cell_fall | 16 x 22 | 0.965 | 7.17 | 3.05 |
| INVx8 | A | none | negative_unate | fall_transition | 15 x 17 | 0.999 | 6.09 | 1.89 |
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
| INVx2 | A | none | 163 | 16.0 s | 7.8 s | 8.2 s | 0.080 (rise delay) |
| INVx8 | A | none | 163 | 57.5 s | 28.0 s | 29.5 s | 0.129 (fall delay) |
| NAND2xp5 | A | B=1 | 85 | 9.8 s | 4.8 s | 5.0 s | 0.102 (rise slew) |
| NAND2xp5 | B | A=1 | 85 | 10.1 s | 4.9 s | 5.1 s | 0.095 (rise slew) |
| NOR3xp33 | A | B=0 C=0 | 85 | 16.0 s | 7.8 s | 8.1 s | 0.100 (rise delay) |
| NOR3xp33 | B | A=0 C=0 | 85 | 13.7 s | 6.7 s | 7.0 s | 0.093 (fall slew) |
| NOR3xp33 | C | A=0 B=0 | 85 | 13.8 s | 6.8 s | 7.0 s | 0.099 (fall slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 17.2 s | 8.4 s | 8.8 s | 0.096 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 17.5 s | 8.6 s | 8.9 s | 0.090 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 18.8 s | 9.2 s | 9.6 s | 0.095 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 19.0 s | 9.3 s | 9.7 s | 0.084 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 19.0 s | 9.3 s | 9.7 s | 0.088 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 20.4 s | 10.0 s | 10.4 s | 0.103 (rise slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 20.5 s | 10.0 s | 10.5 s | 0.066 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 20.3 s | 9.9 s | 10.4 s | 0.100 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 19.3 s | 9.4 s | 9.8 s | 0.093 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 19.3 s | 9.5 s | 9.9 s | 0.075 (fall slew) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 19.4 s | 9.5 s | 9.9 s | 0.098 (rise delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 19.5 s | 9.6 s | 10.0 s | 0.095 (rise delay) |
| XNOR2xp5 | A | B=0 | 85 | 24.5 s | 12.0 s | 12.5 s | 0.083 (rise slew) |
| XNOR2xp5 | A | B=1 | 85 | 26.6 s | 13.6 s | 13.0 s | 0.030 (rise delay) |
| XNOR2xp5 | B | A=0 | 85 | 24.0 s | 11.7 s | 12.2 s | 0.097 (rise delay) |
| XNOR2xp5 | B | A=1 | 85 | 24.0 s | 12.3 s | 11.8 s | 0.038 (rise delay) |

No output crossed a threshold more than once at any training point or centre.

## R at ss

Arc runs, models and tables from `obringdelay characterise --flavour R --corner ss` at commit 0a86f1d-dirty; the kit median from `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ss` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 17 x 21 | 0.893 | 7.49 | 2.14 |
| INVx2 | A | none | negative_unate | rise_transition | 15 x 19 | 0.938 | 6.63 | 1.83 |
| INVx2 | A | none | negative_unate | cell_fall | 16 x 20 | 0.959 | 7.14 | 2.14 |
| INVx2 | A | none | negative_unate | fall_transition | 14 x 19 | 0.957 | 6.86 | 1.82 |
| INVx8 | A | none | negative_unate | cell_rise | 17 x 22 | 0.988 | 7.43 | 3.10 |
| INVx8 | A | none | negative_unate | rise_transition | 15 x 21 | 0.935 | 7.39 | 2.08 |
| INVx8 | A | none | negative_unate | cell_fall | 16 x 23 | 0.952 | 7.10 | 2.91 |
| INVx8 | A | none | negative_unate | fall_transition | 15 x 20 | 0.936 | 6.66 | 1.78 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 15 x 17 | 0.978 | 6.80 | 1.76 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 15 x 15 | 0.923 | 6.10 | 1.53 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 14 x 16 | 0.929 | 6.24 | 1.45 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 13 | 0.960 | 4.93 | 0.96 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 15 x 18 | 0.932 | 7.18 | 2.01 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 15 x 16 | 0.888 | 6.44 | 1.58 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 15 x 18 | 0.905 | 6.93 | 1.79 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 14 x 15 | 0.979 | 5.66 | 1.44 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 14 x 15 | 0.993 | 5.95 | 1.26 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 14 x 12 | 0.959 | 4.19 | 0.96 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 17 | 0.986 | 6.65 | 1.80 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 15 x 15 | 0.957 | 6.16 | 1.50 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 13 x 14 | 0.925 | 5.17 | 1.48 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 10 x 12 | 0.849 | 3.65 | 0.85 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 17 | 0.865 | 6.27 | 1.57 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 13 x 14 | 0.967 | 5.82 | 1.74 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 12 x 13 | 1.000 | 4.04 | 1.00 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 9 x 11 | 0.850 | 2.62 | 0.85 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 14 x 16 | 0.968 | 5.98 | 1.55 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 12 x 14 | 0.959 | 5.40 | 1.27 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 14 x 16 | 0.969 | 6.35 | 1.32 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 13 x 14 | 0.976 | 4.80 | 1.06 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 13 x 14 | 0.910 | 5.40 | 1.18 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 13 | 0.915 | 4.35 | 0.91 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 13 x 14 | 0.953 | 5.42 | 1.25 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 10 x 12 | 0.985 | 3.92 | 0.99 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 13 x 14 | 0.976 | 5.59 | 1.24 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.928 | 4.40 | 0.93 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 13 x 14 | 0.865 | 5.18 | 1.11 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 10 x 12 | 0.955 | 3.82 | 0.95 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 13 x 14 | 0.953 | 5.54 | 1.21 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 13 | 0.961 | 4.04 | 0.96 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 13 x 14 | 0.865 | 5.18 | 1.11 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 10 x 12 | 0.955 | 3.82 | 0.95 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 13 x 14 | 0.910 | 5.40 | 1.18 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 13 | 0.915 | 4.35 | 0.91 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 16 | 0.985 | 6.57 | 1.39 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 14 x 14 | 0.789 | 4.95 | 1.16 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.999 | 5.91 | 1.49 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 13 x 14 | 0.935 | 5.17 | 1.38 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 14 x 15 | 0.954 | 5.62 | 1.36 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 12 x 12 | 0.994 | 4.14 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 14 x 17 | 0.936 | 6.11 | 1.54 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 13 x 14 | 0.914 | 5.21 | 1.38 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 14 | 0.937 | 5.34 | 1.24 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 11 x 12 | 0.999 | 4.08 | 1.00 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 16 | 0.983 | 6.06 | 1.53 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 13 x 14 | 0.928 | 4.83 | 1.17 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 13 x 14 | 0.937 | 5.34 | 1.24 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 11 x 12 | 0.999 | 4.08 | 1.00 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 14 x 15 | 0.999 | 5.91 | 1.49 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 13 x 14 | 0.935 | 5.17 | 1.38 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 16 x 18 | 0.954 | 7.08 | 1.83 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 15 x 14 | 0.967 | 5.58 | 1.74 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 14 x 17 | 0.986 | 6.45 | 1.66 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 14 | 0.968 | 5.54 | 1.33 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 14 x 16 | 0.889 | 6.20 | 1.52 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 14 x 13 | 0.996 | 4.95 | 1.24 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 14 x 17 | 0.980 | 6.45 | 1.69 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 13 x 14 | 0.997 | 5.20 | 1.33 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 16 | 0.996 | 6.51 | 1.74 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 15 x 13 | 0.938 | 5.10 | 1.27 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 17 | 0.947 | 6.51 | 1.69 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 14 | 0.980 | 5.59 | 1.33 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_rise | 14 x 16 | 0.889 | 6.20 | 1.52 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | rise_transition | 14 x 13 | 0.996 | 4.95 | 1.24 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_fall | 14 x 17 | 0.980 | 6.45 | 1.69 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | fall_transition | 13 x 14 | 0.997 | 5.20 | 1.33 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 17 | 0.931 | 6.81 | 1.73 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 14 | 0.965 | 5.45 | 1.56 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 16 | 0.846 | 5.86 | 1.34 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 13 | 0.951 | 4.69 | 0.95 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 14 x 15 | 0.937 | 5.91 | 1.35 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 12 x 13 | 0.982 | 4.64 | 0.98 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 14 x 15 | 0.997 | 5.86 | 1.34 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 13 | 0.934 | 4.33 | 0.93 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 14 x 16 | 0.902 | 6.22 | 1.51 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.950 | 4.79 | 1.01 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 16 | 0.855 | 5.91 | 1.35 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 13 | 0.953 | 4.69 | 0.95 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_rise | 14 x 15 | 0.937 | 5.91 | 1.35 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | rise_transition | 12 x 13 | 0.982 | 4.64 | 0.98 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_fall | 14 x 15 | 0.997 | 5.86 | 1.34 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | fall_transition | 11 x 13 | 0.934 | 4.33 | 0.93 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 13 x 14 | 0.920 | 5.28 | 1.21 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 10 x 12 | 0.982 | 3.69 | 0.98 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 13 x 14 | 0.944 | 5.48 | 1.21 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 13 | 0.904 | 4.18 | 0.90 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 10 x 12 | 0.949 | 2.74 | 0.95 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 9 | 0.921 | 0.92 | 0.92 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 11 x 11 | 0.983 | 3.12 | 0.98 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 8 x 9 | 0.579 | 1.52 | 0.58 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 14 x 15 | 0.965 | 6.03 | 1.43 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 12 x 13 | 0.991 | 4.51 | 0.99 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 14 x 15 | 0.972 | 5.73 | 1.31 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 13 | 0.943 | 4.44 | 0.94 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 11 x 11 | 0.971 | 2.83 | 0.97 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 8 x 9 | 0.828 | 1.29 | 0.83 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 11 | 0.975 | 2.80 | 0.97 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 8 x 9 | 0.516 | 1.00 | 0.52 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 163 | 17.4 s | 8.5 s | 8.9 s | 0.078 (rise delay) |
| INVx8 | A | none | 163 | 65.1 s | 31.8 s | 33.3 s | 0.117 (rise slew) |
| NAND2xp5 | A | B=1 | 163 | 22.5 s | 11.0 s | 11.5 s | 0.111 (fall slew) |
| NAND2xp5 | B | A=1 | 163 | 20.3 s | 9.9 s | 10.4 s | 0.097 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 163 | 34.9 s | 17.0 s | 17.9 s | 0.133 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 163 | 29.8 s | 14.6 s | 15.2 s | 0.109 (fall slew) |
| NOR3xp33 | C | A=0 B=0 | 163 | 28.2 s | 13.8 s | 14.4 s | 0.112 (fall slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 163 | 35.5 s | 17.3 s | 18.2 s | 0.107 (fall slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 163 | 33.6 s | 16.4 s | 17.2 s | 0.090 (fall slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 163 | 32.6 s | 15.9 s | 16.7 s | 0.100 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 163 | 35.7 s | 17.4 s | 18.3 s | 0.095 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 163 | 37.0 s | 18.1 s | 18.9 s | 0.091 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 163 | 33.6 s | 16.4 s | 17.2 s | 0.097 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 163 | 34.4 s | 16.8 s | 17.6 s | 0.094 (rise delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 163 | 33.6 s | 16.4 s | 17.2 s | 0.109 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 163 | 33.5 s | 16.4 s | 17.1 s | 0.092 (fall slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 163 | 35.3 s | 17.3 s | 18.1 s | 0.100 (fall slew) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 163 | 34.9 s | 17.1 s | 17.9 s | 0.102 (rise delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 163 | 40.1 s | 19.6 s | 20.5 s | 0.100 (fall slew) |
| XNOR2xp5 | A | B=0 | 163 | 53.8 s | 26.3 s | 27.5 s | 0.113 (fall slew) |
| XNOR2xp5 | A | B=1 | 163 | 54.0 s | 27.6 s | 26.4 s | 0.030 (fall delay) |
| XNOR2xp5 | B | A=0 | 163 | 46.2 s | 22.6 s | 23.6 s | 0.107 (fall slew) |
| XNOR2xp5 | B | A=1 | 163 | 50.8 s | 26.0 s | 24.8 s | 0.044 (rise slew) |

No output crossed a threshold more than once at any training point or centre.

## R at ff

Arc runs, models and tables from `obringdelay characterise --flavour R --corner ff` at commit 0a86f1d; the kit median from `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ff` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 16 x 19 | 0.882 | 7.59 | 2.10 |
| INVx2 | A | none | negative_unate | rise_transition | 15 x 17 | 0.921 | 6.50 | 1.70 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 18 | 0.996 | 7.84 | 2.00 |
| INVx2 | A | none | negative_unate | fall_transition | 15 x 16 | 0.931 | 5.80 | 1.54 |
| INVx8 | A | none | negative_unate | cell_rise | 16 x 21 | 0.876 | 7.44 | 2.33 |
| INVx8 | A | none | negative_unate | rise_transition | 15 x 18 | 0.824 | 6.05 | 1.59 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 19 | 0.987 | 7.74 | 2.46 |
| INVx8 | A | none | negative_unate | fall_transition | 14 x 17 | 0.881 | 5.30 | 1.71 |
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
| INVx2 | A | none | 163 | 16.3 s | 7.9 s | 8.3 s | 0.085 (rise delay) |
| INVx8 | A | none | 165 | 57.6 s | 28.0 s | 29.6 s | 0.087 (rise delay) |
| NAND2xp5 | A | B=1 | 85 | 9.8 s | 4.8 s | 5.0 s | 0.101 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 9.5 s | 4.6 s | 4.8 s | 0.107 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 85 | 15.6 s | 7.6 s | 8.0 s | 0.104 (rise delay) |
| NOR3xp33 | B | A=0 C=0 | 85 | 14.1 s | 6.9 s | 7.2 s | 0.103 (fall delay) |
| NOR3xp33 | C | A=0 B=0 | 85 | 14.5 s | 7.1 s | 7.4 s | 0.103 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 19.6 s | 9.6 s | 10.0 s | 0.104 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 17.8 s | 8.7 s | 9.1 s | 0.101 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 17.9 s | 8.7 s | 9.1 s | 0.103 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 19.4 s | 9.5 s | 9.9 s | 0.107 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 17.5 s | 8.6 s | 9.0 s | 0.109 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 17.4 s | 8.5 s | 8.9 s | 0.108 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 16.8 s | 8.2 s | 8.6 s | 0.106 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 17.3 s | 8.5 s | 8.9 s | 0.108 (fall delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 18.2 s | 8.9 s | 9.3 s | 0.108 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 18.8 s | 9.2 s | 9.6 s | 0.100 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 19.5 s | 9.5 s | 10.0 s | 0.097 (fall delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 19.1 s | 9.4 s | 9.8 s | 0.104 (rise delay) |
| XNOR2xp5 | A | B=0 | 85 | 27.1 s | 13.3 s | 13.9 s | 0.101 (fall delay) |
| XNOR2xp5 | A | B=1 | 85 | 28.9 s | 14.8 s | 14.1 s | 0.057 (rise delay) |
| XNOR2xp5 | B | A=0 | 85 | 25.2 s | 12.3 s | 12.9 s | 0.098 (rise delay) |
| XNOR2xp5 | B | A=1 | 85 | 28.0 s | 14.3 s | 13.7 s | 0.056 (rise delay) |

No output crossed a threshold more than once at any training point or centre.

## L at tt

Arc runs, models and tables from `obringdelay characterise --flavour L --corner tt` at commit 0a86f1d; the kit median from `signoff run signoff/obringdelay.toml -D flavour=L -D corners=tt` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_L/B1 is left out: AOI22xp5_ASAP7_75t_L B1 fall_transition table against the model +5.07% at 310 ps, 1.125 fF, 10.15 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 15 x 18 | 0.972 | 6.56 | 1.84 |
| INVx2 | A | none | negative_unate | rise_transition | 15 x 15 | 0.937 | 4.72 | 1.31 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 18 | 0.985 | 7.61 | 2.32 |
| INVx2 | A | none | negative_unate | fall_transition | 14 x 15 | 0.980 | 5.05 | 1.31 |
| INVx8 | A | none | negative_unate | cell_rise | 15 x 19 | 0.955 | 6.41 | 2.20 |
| INVx8 | A | none | negative_unate | rise_transition | 14 x 15 | 0.936 | 4.27 | 1.54 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 19 | 0.977 | 7.50 | 2.27 |
| INVx8 | A | none | negative_unate | fall_transition | 14 x 16 | 0.966 | 4.59 | 1.20 |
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
| INVx2 | A | none | 164 | 15.6 s | 7.6 s | 8.0 s | 0.091 (fall delay) |
| INVx8 | A | none | 170 | 57.2 s | 27.9 s | 29.3 s | 0.092 (fall delay) |
| NAND2xp5 | A | B=1 | 85 | 9.7 s | 4.7 s | 4.9 s | 0.101 (fall delay) |
| NAND2xp5 | B | A=1 | 85 | 10.0 s | 4.9 s | 5.1 s | 0.113 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 85 | 14.1 s | 6.9 s | 7.2 s | 0.110 (fall delay) |
| NOR3xp33 | B | A=0 C=0 | 85 | 13.9 s | 6.8 s | 7.1 s | 0.109 (fall delay) |
| NOR3xp33 | C | A=0 B=0 | 85 | 14.0 s | 6.9 s | 7.1 s | 0.107 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 18.0 s | 8.8 s | 9.2 s | 0.098 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 17.5 s | 8.6 s | 8.9 s | 0.100 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 17.1 s | 8.4 s | 8.8 s | 0.100 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 16.8 s | 8.2 s | 8.6 s | 0.101 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 17.1 s | 8.4 s | 8.7 s | 0.103 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 17.7 s | 8.7 s | 9.1 s | 0.103 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 17.8 s | 8.7 s | 9.1 s | 0.102 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 18.8 s | 9.2 s | 9.6 s | 0.106 (fall delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 19.5 s | 9.5 s | 10.0 s | 0.106 (fall delay) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 19.8 s | 9.7 s | 10.1 s | 0.096 (fall delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 20.9 s | 10.2 s | 10.7 s | 0.100 (fall delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 18.6 s | 9.1 s | 9.5 s | 0.100 (fall delay) |
| XNOR2xp5 | A | B=0 | 85 | 24.7 s | 12.1 s | 12.6 s | 0.099 (fall delay) |
| XNOR2xp5 | A | B=1 | 85 | 26.3 s | 13.4 s | 12.9 s | 0.043 (rise delay) |
| XNOR2xp5 | B | A=0 | 85 | 24.6 s | 12.0 s | 12.6 s | 0.101 (fall delay) |
| XNOR2xp5 | B | A=1 | 85 | 25.9 s | 13.2 s | 12.6 s | 0.044 (rise delay) |

No output crossed a threshold more than once at any training point or centre.

## L at ss

Arc runs, models and tables from `obringdelay characterise --flavour L --corner ss` at commit 0a86f1d; the kit median from `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ss` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 15 x 19 | 0.901 | 7.02 | 1.78 |
| INVx2 | A | none | negative_unate | rise_transition | 15 x 16 | 0.911 | 5.11 | 1.68 |
| INVx2 | A | none | negative_unate | cell_fall | 17 x 21 | 0.833 | 7.42 | 2.06 |
| INVx2 | A | none | negative_unate | fall_transition | 15 x 16 | 0.980 | 5.11 | 1.50 |
| INVx8 | A | none | negative_unate | cell_rise | 15 x 21 | 0.872 | 6.93 | 2.27 |
| INVx8 | A | none | negative_unate | rise_transition | 15 x 17 | 0.860 | 4.86 | 1.48 |
| INVx8 | A | none | negative_unate | cell_fall | 17 x 23 | 0.826 | 7.37 | 2.79 |
| INVx8 | A | none | negative_unate | fall_transition | 14 x 16 | 0.965 | 4.87 | 1.61 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 15 x 17 | 0.880 | 5.67 | 1.54 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 13 x 14 | 0.983 | 4.03 | 1.40 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 14 x 18 | 0.826 | 6.28 | 1.61 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 12 | 0.847 | 3.10 | 0.85 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 15 x 17 | 0.972 | 6.13 | 1.72 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 14 x 14 | 0.988 | 4.43 | 1.72 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 15 x 18 | 0.985 | 7.03 | 1.73 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 13 x 14 | 0.984 | 4.00 | 1.04 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 13 x 14 | 0.952 | 4.92 | 1.16 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 11 x 12 | 0.940 | 2.66 | 0.94 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 18 | 0.983 | 7.13 | 2.01 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 14 x 14 | 0.949 | 4.53 | 1.17 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 13 x 14 | 0.816 | 4.19 | 0.88 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 9 x 10 | 0.939 | 2.20 | 0.94 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 18 | 0.899 | 6.68 | 2.05 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 13 x 14 | 0.936 | 4.21 | 1.09 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 11 x 13 | 0.942 | 3.15 | 0.94 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 8 x 9 | 0.953 | 2.04 | 0.95 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 17 | 0.961 | 6.28 | 1.97 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 12 x 14 | 0.918 | 3.90 | 1.06 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 14 x 15 | 0.962 | 5.36 | 1.48 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 11 x 14 | 0.888 | 3.52 | 1.03 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.865 | 5.48 | 1.25 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 12 | 0.974 | 3.13 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 13 x 13 | 0.860 | 4.32 | 0.86 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 9 x 12 | 0.963 | 2.79 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 14 x 15 | 0.908 | 5.70 | 1.30 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 10 x 11 | 0.993 | 2.99 | 0.99 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 12 x 13 | 0.975 | 4.25 | 0.97 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 9 x 12 | 0.942 | 2.67 | 0.94 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.883 | 5.59 | 1.26 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 10 x 12 | 0.962 | 2.87 | 0.96 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 12 x 13 | 0.975 | 4.25 | 0.97 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 9 x 12 | 0.942 | 2.67 | 0.94 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 14 x 15 | 0.865 | 5.48 | 1.25 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 12 | 0.974 | 3.13 | 0.97 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 15 x 15 | 0.969 | 5.78 | 1.62 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 11 x 14 | 0.954 | 3.71 | 0.97 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 16 | 0.976 | 5.82 | 1.80 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 11 x 14 | 0.931 | 3.60 | 1.00 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 13 x 13 | 0.974 | 4.67 | 0.97 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 11 x 12 | 0.872 | 2.99 | 0.87 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 15 x 17 | 0.924 | 6.09 | 1.87 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 11 x 14 | 0.939 | 3.60 | 1.01 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 13 | 0.896 | 4.61 | 0.90 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 9 x 12 | 0.991 | 2.91 | 0.99 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 15 x 16 | 0.973 | 5.94 | 1.78 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 11 x 14 | 0.935 | 3.34 | 1.02 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 13 x 13 | 0.896 | 4.61 | 0.90 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 9 x 12 | 0.991 | 2.91 | 0.99 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 14 x 16 | 0.976 | 5.82 | 1.80 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 11 x 14 | 0.931 | 3.60 | 1.00 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 18 | 0.861 | 6.19 | 1.74 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 16 x 14 | 0.867 | 4.12 | 1.15 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 18 | 0.891 | 6.40 | 1.57 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 14 | 0.981 | 3.88 | 1.02 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 14 x 16 | 0.946 | 5.48 | 1.07 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 11 x 14 | 0.998 | 3.22 | 1.03 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 18 | 0.890 | 6.47 | 1.57 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 11 x 14 | 0.988 | 3.82 | 0.99 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 17 | 0.810 | 5.64 | 1.16 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 14 | 0.983 | 3.28 | 1.21 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 18 | 0.925 | 6.64 | 1.60 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 14 | 0.982 | 4.02 | 1.02 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_rise | 14 x 16 | 0.946 | 5.48 | 1.07 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | rise_transition | 11 x 14 | 0.998 | 3.22 | 1.03 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_fall | 15 x 18 | 0.890 | 6.47 | 1.57 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | fall_transition | 11 x 14 | 0.988 | 3.82 | 0.99 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 15 | 0.975 | 5.73 | 1.79 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 14 | 0.994 | 3.81 | 0.99 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 15 | 0.963 | 5.87 | 1.37 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 12 | 0.837 | 3.32 | 0.84 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 13 x 14 | 0.973 | 5.00 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 11 x 14 | 0.949 | 2.92 | 0.96 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 14 x 15 | 0.965 | 5.96 | 1.38 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 12 | 0.835 | 3.20 | 0.84 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 14 x 13 | 0.992 | 5.17 | 1.02 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 14 | 0.878 | 3.10 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 15 | 0.992 | 6.07 | 1.42 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 12 | 0.973 | 3.30 | 0.97 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_rise | 13 x 14 | 0.973 | 5.00 | 0.97 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | rise_transition | 11 x 14 | 0.949 | 2.92 | 0.96 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_fall | 14 x 15 | 0.965 | 5.96 | 1.38 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | fall_transition | 11 x 12 | 0.835 | 3.20 | 0.84 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 13 x 13 | 0.838 | 4.33 | 0.84 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 9 x 12 | 0.995 | 2.86 | 0.99 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 14 x 15 | 0.899 | 5.62 | 1.30 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 9 x 11 | 0.991 | 2.88 | 0.99 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 10 x 9 | 0.901 | 1.94 | 0.90 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 9 | 0.439 | 0.44 | 0.44 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 10 x 9 | 0.978 | 2.35 | 0.98 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 8 x 9 | 0.623 | 1.38 | 0.62 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 13 x 14 | 0.983 | 5.08 | 1.01 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 11 x 14 | 0.949 | 2.97 | 0.95 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 14 x 15 | 0.965 | 5.95 | 1.41 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 10 x 12 | 0.997 | 3.20 | 1.00 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 11 x 9 | 0.983 | 2.20 | 0.98 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 9 | 0.709 | 0.71 | 0.71 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 9 | 0.940 | 2.38 | 0.94 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 9 | 0.881 | 0.88 | 0.88 |

| cell | pin | side state | transients | ngspice CPU time | rise windows | fall windows | worst model ratio |
|---|---|---|---|---|---|---|---|
| INVx2 | A | none | 167 | 17.1 s | 8.3 s | 8.7 s | 0.100 (fall delay) |
| INVx8 | A | none | 173 | 63.4 s | 30.9 s | 32.4 s | 0.100 (fall delay) |
| NAND2xp5 | A | B=1 | 163 | 17.4 s | 8.5 s | 8.9 s | 0.100 (rise delay) |
| NAND2xp5 | B | A=1 | 163 | 16.7 s | 8.2 s | 8.6 s | 0.105 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 163 | 32.7 s | 15.8 s | 16.9 s | 0.143 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 163 | 26.5 s | 12.9 s | 13.5 s | 0.115 (fall delay) |
| NOR3xp33 | C | A=0 B=0 | 163 | 28.8 s | 14.0 s | 14.7 s | 0.115 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 163 | 37.1 s | 18.1 s | 19.0 s | 0.098 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 164 | 37.0 s | 18.1 s | 19.0 s | 0.095 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 164 | 36.2 s | 17.7 s | 18.5 s | 0.098 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 163 | 34.1 s | 16.6 s | 17.5 s | 0.113 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 164 | 34.0 s | 16.6 s | 17.4 s | 0.114 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 164 | 34.1 s | 16.6 s | 17.5 s | 0.116 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 163 | 29.4 s | 14.3 s | 15.0 s | 0.105 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 164 | 30.6 s | 14.9 s | 15.6 s | 0.115 (fall delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 163 | 32.8 s | 16.0 s | 16.8 s | 0.111 (fall delay) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 163 | 32.7 s | 16.0 s | 16.8 s | 0.100 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 164 | 34.1 s | 16.6 s | 17.5 s | 0.089 (fall delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 164 | 33.5 s | 16.3 s | 17.2 s | 0.085 (rise slew) |
| XNOR2xp5 | A | B=0 | 164 | 43.6 s | 21.3 s | 22.3 s | 0.097 (fall delay) |
| XNOR2xp5 | A | B=1 | 163 | 52.0 s | 26.6 s | 25.4 s | 0.062 (fall slew) |
| XNOR2xp5 | B | A=0 | 164 | 45.8 s | 22.4 s | 23.5 s | 0.092 (fall delay) |
| XNOR2xp5 | B | A=1 | 163 | 53.7 s | 27.5 s | 26.2 s | 0.057 (rise slew) |

No output crossed a threshold more than once at any training point or centre.

## L at ff

Arc runs, models and tables from `obringdelay characterise --flavour L --corner ff` at commit 0a86f1d; the kit median from `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ff` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_L/B2 is left out: AOI22xp5_ASAP7_75t_L B2 fall_transition table against the model +2.74 ps at 200 ps, 0.855 fF, 13.71 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_L/B1 is left out: AOI22xp5_ASAP7_75t_L B1 fall_transition table against the model -2.12 ps at 190 ps, 0.54 fF, 10.59 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 14 x 17 | 0.928 | 5.69 | 1.95 |
| INVx2 | A | none | negative_unate | rise_transition | 11 x 15 | 0.981 | 3.81 | 1.22 |
| INVx2 | A | none | negative_unate | cell_fall | 16 x 19 | 0.934 | 6.78 | 1.97 |
| INVx2 | A | none | negative_unate | fall_transition | 13 x 14 | 0.977 | 3.96 | 1.52 |
| INVx8 | A | none | negative_unate | cell_rise | 14 x 18 | 0.907 | 5.55 | 1.85 |
| INVx8 | A | none | negative_unate | rise_transition | 11 x 15 | 0.894 | 3.27 | 1.08 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 18 | 0.995 | 6.69 | 1.90 |
| INVx8 | A | none | negative_unate | fall_transition | 12 x 16 | 0.953 | 3.35 | 1.35 |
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
| INVx2 | A | none | 165 | 16.3 s | 8.0 s | 8.4 s | 0.089 (fall delay) |
| INVx8 | A | none | 171 | 60.2 s | 29.3 s | 30.9 s | 0.090 (fall delay) |
| NAND2xp5 | A | B=1 | 85 | 10.1 s | 4.9 s | 5.2 s | 0.055 (fall slew) |
| NAND2xp5 | B | A=1 | 85 | 9.7 s | 4.7 s | 4.9 s | 0.082 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 85 | 16.6 s | 8.0 s | 8.5 s | 0.083 (fall delay) |
| NOR3xp33 | B | A=0 C=0 | 85 | 13.6 s | 6.7 s | 7.0 s | 0.087 (fall delay) |
| NOR3xp33 | C | A=0 B=0 | 85 | 14.1 s | 6.9 s | 7.2 s | 0.084 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 18.4 s | 9.0 s | 9.4 s | 0.045 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 18.7 s | 9.1 s | 9.6 s | 0.049 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 18.6 s | 9.1 s | 9.5 s | 0.051 (rise delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 18.4 s | 9.0 s | 9.4 s | 0.074 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 18.5 s | 9.0 s | 9.5 s | 0.078 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 18.0 s | 8.8 s | 9.2 s | 0.078 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 17.2 s | 8.4 s | 8.8 s | 0.074 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 17.4 s | 8.5 s | 8.9 s | 0.080 (fall delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 17.3 s | 8.5 s | 8.9 s | 0.081 (fall delay) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 18.1 s | 8.8 s | 9.2 s | 0.049 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 18.6 s | 9.1 s | 9.5 s | 0.048 (rise delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 20.0 s | 9.8 s | 10.2 s | 0.050 (rise delay) |
| XNOR2xp5 | A | B=0 | 85 | 24.7 s | 12.0 s | 12.6 s | 0.050 (rise delay) |
| XNOR2xp5 | A | B=1 | 85 | 29.4 s | 15.0 s | 14.3 s | 0.029 (fall delay) |
| XNOR2xp5 | B | A=0 | 85 | 25.7 s | 12.6 s | 13.2 s | 0.049 (rise delay) |
| XNOR2xp5 | B | A=1 | 85 | 25.8 s | 13.2 s | 12.6 s | 0.046 (fall slew) |

No output crossed a threshold more than once at any training point or centre.

## SL at tt

Arc runs, models and tables from `obringdelay characterise --flavour SL --corner tt` at commit 0a86f1d; the kit median from `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=tt` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_SL/B2 is left out: AOI22xp5_ASAP7_75t_SL B2 fall_transition table against the model -4.63% at 120 ps, 1.53 fF, 9.25 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_SL/B1 is left out: AOI22xp5_ASAP7_75t_SL B1 fall_transition table against the model +1.44 ps at 120 ps, 0.585 fF, 7.18 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 14 x 16 | 0.983 | 5.23 | 1.64 |
| INVx2 | A | none | negative_unate | rise_transition | 10 x 13 | 0.995 | 2.84 | 1.00 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 18 | 0.973 | 7.06 | 1.93 |
| INVx2 | A | none | negative_unate | fall_transition | 11 x 16 | 0.953 | 3.27 | 1.06 |
| INVx8 | A | none | negative_unate | cell_rise | 14 x 17 | 0.951 | 5.10 | 1.55 |
| INVx8 | A | none | negative_unate | rise_transition | 11 x 15 | 0.940 | 3.15 | 1.27 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 16 | 0.998 | 6.98 | 1.85 |
| INVx8 | A | none | negative_unate | fall_transition | 10 x 16 | 0.908 | 3.39 | 1.39 |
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
| INVx2 | A | none | 170 | 16.8 s | 8.2 s | 8.6 s | 0.091 (fall delay) |
| INVx8 | A | none | 176 | 61.9 s | 30.2 s | 31.8 s | 0.156 (fall slew) |
| NAND2xp5 | A | B=1 | 85 | 10.0 s | 4.9 s | 5.1 s | 0.038 (fall slew) |
| NAND2xp5 | B | A=1 | 85 | 9.5 s | 4.7 s | 4.9 s | 0.076 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 86 | 20.8 s | 9.8 s | 11.0 s | 0.090 (fall delay) |
| NOR3xp33 | B | A=0 C=0 | 87 | 13.8 s | 6.8 s | 7.1 s | 0.091 (fall delay) |
| NOR3xp33 | C | A=0 B=0 | 87 | 14.3 s | 7.0 s | 7.3 s | 0.092 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 17.8 s | 8.7 s | 9.1 s | 0.063 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 89 | 19.2 s | 9.4 s | 9.8 s | 0.058 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 89 | 19.1 s | 9.3 s | 9.8 s | 0.067 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 17.2 s | 8.4 s | 8.8 s | 0.076 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 88 | 18.5 s | 9.0 s | 9.4 s | 0.079 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 89 | 18.4 s | 9.0 s | 9.4 s | 0.080 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 16.6 s | 8.1 s | 8.5 s | 0.079 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 89 | 17.4 s | 8.5 s | 8.9 s | 0.090 (fall delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 88 | 17.5 s | 8.6 s | 8.9 s | 0.088 (fall delay) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 17.0 s | 8.3 s | 8.7 s | 0.052 (fall delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 89 | 19.0 s | 9.3 s | 9.7 s | 0.051 (fall delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 89 | 19.5 s | 9.5 s | 10.0 s | 0.048 (fall delay) |
| XNOR2xp5 | A | B=0 | 89 | 29.0 s | 14.2 s | 14.8 s | 0.061 (fall delay) |
| XNOR2xp5 | A | B=1 | 85 | 27.0 s | 13.8 s | 13.2 s | 0.049 (fall slew) |
| XNOR2xp5 | B | A=0 | 89 | 29.7 s | 14.5 s | 15.2 s | 0.052 (fall delay) |
| XNOR2xp5 | B | A=1 | 85 | 25.2 s | 12.9 s | 12.3 s | 0.054 (fall slew) |

No output crossed a threshold more than once at any training point or centre.

## SL at ss

Arc runs, models and tables from `obringdelay characterise --flavour SL --corner ss` at commit 0a86f1d; the kit median from `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ss` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_SL/B2 is left out: AOI22xp5_ASAP7_75t_SL B2 fall_transition table against the model +4.18% at 140 ps, 0.855 fF, 8.36 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_SL/B1 is left out: AOI22xp5_ASAP7_75t_SL B1 fall_transition table against the model +3.84% at 140 ps, 0.585 fF, 7.68 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 14 x 17 | 0.878 | 5.38 | 1.51 |
| INVx2 | A | none | negative_unate | rise_transition | 12 x 13 | 0.981 | 3.02 | 0.98 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 19 | 0.910 | 7.13 | 1.80 |
| INVx2 | A | none | negative_unate | fall_transition | 12 x 14 | 0.973 | 3.47 | 0.96 |
| INVx8 | A | none | negative_unate | cell_rise | 14 x 18 | 0.805 | 5.30 | 2.21 |
| INVx8 | A | none | negative_unate | rise_transition | 11 x 17 | 0.980 | 2.62 | 1.31 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 19 | 0.999 | 7.04 | 1.73 |
| INVx8 | A | none | negative_unate | fall_transition | 12 x 16 | 0.981 | 3.13 | 1.35 |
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
| INVx2 | A | none | 176 | 17.6 s | 8.6 s | 9.0 s | 0.074 (fall delay) |
| INVx8 | A | none | 180 | 62.8 s | 30.6 s | 32.1 s | 0.124 (fall slew) |
| NAND2xp5 | A | B=1 | 85 | 9.9 s | 4.8 s | 5.0 s | 0.106 (fall delay) |
| NAND2xp5 | B | A=1 | 85 | 9.9 s | 4.9 s | 5.1 s | 0.084 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 101 | 18.6 s | 9.1 s | 9.5 s | 0.111 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 102 | 17.4 s | 8.5 s | 8.8 s | 0.093 (fall delay) |
| NOR3xp33 | C | A=0 B=0 | 101 | 17.5 s | 8.6 s | 8.9 s | 0.081 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 18.8 s | 9.2 s | 9.6 s | 0.103 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 94 | 20.1 s | 9.8 s | 10.2 s | 0.109 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 95 | 19.8 s | 9.7 s | 10.1 s | 0.109 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 17.2 s | 8.4 s | 8.8 s | 0.062 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 94 | 19.5 s | 9.5 s | 9.9 s | 0.079 (rise delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 94 | 20.1 s | 9.9 s | 10.3 s | 0.082 (rise delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 17.9 s | 8.8 s | 9.2 s | 0.071 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 94 | 21.2 s | 10.4 s | 10.8 s | 0.083 (fall delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 94 | 22.1 s | 10.8 s | 11.3 s | 0.081 (fall delay) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 20.6 s | 10.1 s | 10.5 s | 0.106 (fall delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 94 | 22.7 s | 11.1 s | 11.6 s | 0.114 (fall delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 94 | 21.2 s | 10.4 s | 10.8 s | 0.114 (fall delay) |
| XNOR2xp5 | A | B=0 | 94 | 28.9 s | 14.2 s | 14.8 s | 0.109 (fall delay) |
| XNOR2xp5 | A | B=1 | 85 | 27.7 s | 14.1 s | 13.5 s | 0.043 (rise delay) |
| XNOR2xp5 | B | A=0 | 94 | 27.6 s | 13.5 s | 14.1 s | 0.116 (fall delay) |
| XNOR2xp5 | B | A=1 | 85 | 25.9 s | 13.2 s | 12.7 s | 0.045 (rise delay) |

No output crossed a threshold more than once at any training point or centre.

## SL at ff

Arc runs, models and tables from `obringdelay characterise --flavour SL --corner ff` at commit 0a86f1d-dirty; the kit median from `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ff` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_SL/B2 is left out: AOI22xp5_ASAP7_75t_SL B2 fall_transition table against the model +1.47 ps at 90 ps, 0.6075 fF, 7.33 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_SL/B1 is left out: AOI22xp5_ASAP7_75t_SL B1 fall_transition table against the model +1.31 ps at 90 ps, 0.3825 fF, 6.57 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 14 x 15 | 0.941 | 4.96 | 1.57 |
| INVx2 | A | none | negative_unate | rise_transition | 11 x 14 | 0.913 | 2.27 | 0.91 |
| INVx2 | A | none | negative_unate | cell_fall | 14 x 17 | 0.922 | 6.64 | 1.39 |
| INVx2 | A | none | negative_unate | fall_transition | 10 x 14 | 0.995 | 2.68 | 1.00 |
| INVx8 | A | none | negative_unate | cell_rise | 14 x 14 | 0.992 | 4.84 | 1.44 |
| INVx8 | A | none | negative_unate | rise_transition | 11 x 13 | 0.969 | 2.66 | 0.97 |
| INVx8 | A | none | negative_unate | cell_fall | 14 x 17 | 0.903 | 6.61 | 1.30 |
| INVx8 | A | none | negative_unate | fall_transition | 9 x 15 | 0.994 | 3.67 | 1.09 |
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
| INVx2 | A | none | 170 | 17.9 s | 8.7 s | 9.2 s | 0.161 (fall slew) |
| INVx8 | A | none | 176 | 62.3 s | 30.3 s | 31.9 s | 0.254 (fall slew) |
| NAND2xp5 | A | B=1 | 85 | 10.7 s | 5.2 s | 5.5 s | 0.064 (fall slew) |
| NAND2xp5 | B | A=1 | 85 | 10.6 s | 5.2 s | 5.4 s | 0.050 (rise delay) |
| NOR3xp33 | A | B=0 C=0 | 86 | 18.5 s | 8.8 s | 9.7 s | 0.084 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 88 | 19.9 s | 9.7 s | 10.2 s | 0.068 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 88 | 15.0 s | 7.3 s | 7.7 s | 0.091 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 22.1 s | 10.8 s | 11.3 s | 0.065 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 88 | 24.0 s | 11.7 s | 12.3 s | 0.079 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 89 | 22.7 s | 11.1 s | 11.6 s | 0.081 (rise delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 20.4 s | 10.0 s | 10.4 s | 0.061 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 87 | 20.1 s | 9.8 s | 10.3 s | 0.087 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 89 | 20.4 s | 9.9 s | 10.4 s | 0.100 (rise slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 18.8 s | 9.2 s | 9.6 s | 0.061 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 89 | 18.9 s | 9.2 s | 9.7 s | 0.055 (rise delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 87 | 19.6 s | 9.6 s | 10.0 s | 0.054 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 19.0 s | 9.3 s | 9.8 s | 0.100 (fall slew) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 89 | 17.9 s | 8.7 s | 9.1 s | 0.077 (fall slew) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 89 | 17.8 s | 8.7 s | 9.1 s | 0.074 (fall slew) |
| XNOR2xp5 | A | B=0 | 89 | 24.9 s | 12.2 s | 12.7 s | 0.079 (rise delay) |
| XNOR2xp5 | A | B=1 | 85 | 25.8 s | 13.2 s | 12.6 s | 0.083 (fall slew) |
| XNOR2xp5 | B | A=0 | 89 | 24.0 s | 11.7 s | 12.3 s | 0.076 (fall slew) |
| XNOR2xp5 | B | A=1 | 85 | 25.6 s | 13.1 s | 12.5 s | 0.107 (fall slew) |

No output crossed a threshold more than once at any training point or centre.
