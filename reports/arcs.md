# Liberty arcs

Every input and side state of the six cells is run in ngspice with a straight input ramp and a lumped load on the 7 x 7 grid of the header's delay template, the load axis scaled by the drive in the cell's name, and INVx2 and INVx8 with the smallest input pin capacitance of the cells as an eighth, first load. A bicubic surface over log slew and log load is fitted to log(d + T/2) and to log slew, and checked at the arithmetic centres of the index intervals, which no fit used. Each side state of an input with several (AOI22xp5, XNOR2xp5) is a timing group of its own with its when condition, and where the states of an input share a sense (AOI22xp5) one more group without when holds the slowest state point by point, its delay and that same state's slew, and is left out alone where it misses. Every edge is timed at its final transition, the last crossing of each threshold inside the edge's window, and an edge whose output crossed a threshold more than once is counted as a glitch. A ratio is the worst, over the centres, of each point's error over its allowance: the model's share of 4.5% or 1.8 ps against ngspice, and the whole 5% or 2 ps for the table as an NLDM reader interpolates it (bilinearly). The kit median is the median error of every table entry against the kit's own tables, from signoff's reference check. This file is written by `obringdelay report` from the arc results of characterisation and signoff's report, and each section names the runs that made it.

## Summary

Each cell gives the worst ratio with its error and, after the slash, the median error in percent of ngspice, over every unseen centre of every cell, input and side state.

| variant | cells written | model delay | model slew | table delay | table slew | kit median | points with a glitch |
|---|---|---|---|---|---|---|---|
| R-tt | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.197 (-0.36 ps at 240 ps, 3.10722 fF) / 0.07% | 0.235 (+0.42 ps at 240 ps, 3.10722 fF) / 0.07% | 0.178 (-0.36 ps at 240 ps, 3.10722 fF) / 0.07% | 0.211 (+0.42 ps at 240 ps, 3.10722 fF) / 0.09% | 2.66% | 0 |
| R-ss | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.188 (-0.34 ps at 240 ps, 3.09226 fF) / 0.04% | 0.444 (+2.00% at 240 ps, 0.54 fF) / 0.06% | 0.169 (-0.34 ps at 240 ps, 3.09226 fF) / 0.05% | 0.399 (+2.00% at 240 ps, 0.54 fF) / 0.05% | 3.40% | 1 (XNOR2xp5) |
| R-ff | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.140 (+0.63% at 240 ps, 4.32 fF) / 0.08% | 0.208 (-0.37 ps at 60 ps, 0.54 fF) / 0.10% | 0.126 (+0.63% at 240 ps, 4.32 fF) / 0.08% | 0.187 (-0.37 ps at 60 ps, 0.54 fF) / 0.14% | 2.22% | 0 |
| L-tt | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.153 (+0.69% at 240 ps, 17.28 fF) / 0.09% | 0.306 (-1.38% at 240 ps, 0.54 fF) / 0.09% | 0.138 (+0.69% at 240 ps, 17.28 fF) / 0.10% | 0.275 (-1.38% at 240 ps, 0.54 fF) / 0.16% | 2.16% | 0 |
| L-ss | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.176 (+0.79% at 240 ps, 4.32 fF) / 0.07% | 0.303 (+1.36% at 240 ps, 3.10242 fF) / 0.07% | 0.159 (+0.79% at 240 ps, 4.32 fF) / 0.08% | 0.273 (+1.36% at 240 ps, 3.10242 fF) / 0.09% | 2.65% | 0 |
| L-ff | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.110 (+0.50% at 240 ps, 4.32 fF) / 0.09% | 0.211 (-0.95% at 240 ps, 1.08 fF) / 0.11% | 0.111 (-0.22 ps at 30 ps, 1.08 fF) / 0.13% | 0.190 (-0.95% at 240 ps, 1.08 fF) / 0.18% | 1.87% | 0 |
| SL-tt | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.112 (+0.20 ps at 240 ps, 3.13049 fF) / 0.09% | 0.295 (-1.33% at 240 ps, 3.13049 fF) / 0.09% | 0.104 (-0.21 ps at 60 ps, 1.08 fF) / 0.14% | 0.266 (-1.33% at 240 ps, 3.13049 fF) / 0.15% | 2.23% | 0 |
| SL-ss | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.161 (+0.73% at 240 ps, 17.28 fF) / 0.08% | 0.250 (-0.45 ps at 60 ps, 0.54 fF) / 0.07% | 0.145 (+0.73% at 240 ps, 17.28 fF) / 0.11% | 0.225 (-0.45 ps at 60 ps, 0.54 fF) / 0.09% | 2.74% | 0 |
| SL-ff | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.088 (+0.39% at 240 ps, 2.16 fF) / 0.09% | 0.251 (-0.45 ps at 60 ps, 1.08 fF) / 0.09% | 0.096 (-0.19 ps at 60 ps, 1.08 fF) / 0.15% | 0.226 (-0.45 ps at 60 ps, 1.08 fF) / 0.16% | 2.05% | 0 |

## Histograms per flavour

### R (tt, ss, ff)

11808 model and 11808 table entries at the unseen centres, model or table minus ngspice in percent of ngspice.

| error bin (%) | delay, model | slew, model | delay, table | slew, table |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 6 | 0 | 1 |
| -2 to -1 | 4 | 16 | 44 | 20 |
| -1 to -0.5 | 16 | 113 | 142 | 127 |
| -0.5 to 0 | 2972 | 2767 | 3059 | 2274 |
| 0 to 0.5 | 2820 | 2885 | 2580 | 3045 |
| 0.5 to 1 | 83 | 102 | 72 | 402 |
| 1 to 2 | 6 | 13 | 5 | 33 |
| 2 to 5 | 3 | 2 | 2 | 2 |
| 5 to 10 | 0 | 0 | 0 | 0 |
| 10 and above | 0 | 0 | 0 | 0 |

### L (tt, ss, ff)

10944 model and 10944 table entries at the unseen centres, model or table minus ngspice in percent of ngspice.

| error bin (%) | delay, model | slew, model | delay, table | slew, table |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 5 | 1 | 1 |
| -2 to -1 | 4 | 26 | 133 | 27 |
| -1 to -0.5 | 22 | 106 | 321 | 95 |
| -0.5 to 0 | 2660 | 2598 | 2547 | 1939 |
| 0 to 0.5 | 2712 | 2627 | 2420 | 3021 |
| 0.5 to 1 | 62 | 96 | 43 | 376 |
| 1 to 2 | 9 | 13 | 4 | 12 |
| 2 to 5 | 3 | 1 | 3 | 1 |
| 5 to 10 | 0 | 0 | 0 | 0 |
| 10 and above | 0 | 0 | 0 | 0 |

### SL (tt, ss, ff)

10944 model and 10944 table entries at the unseen centres, model or table minus ngspice in percent of ngspice.

| error bin (%) | delay, model | slew, model | delay, table | slew, table |
|---|---|---|---|---|
| below -10 | 0 | 0 | 6 | 0 |
| -10 to -5 | 0 | 0 | 2 | 0 |
| -5 to -2 | 0 | 5 | 19 | 1 |
| -2 to -1 | 1 | 35 | 241 | 36 |
| -1 to -0.5 | 42 | 111 | 480 | 71 |
| -0.5 to 0 | 2554 | 2599 | 2158 | 1979 |
| 0 to 0.5 | 2783 | 2600 | 2542 | 2870 |
| 0.5 to 1 | 68 | 115 | 17 | 467 |
| 1 to 2 | 11 | 7 | 3 | 48 |
| 2 to 5 | 9 | 0 | 3 | 0 |
| 5 to 10 | 2 | 0 | 0 | 0 |
| 10 and above | 2 | 0 | 1 | 0 |

## R at tt

Arc runs, models and tables from `obringdelay characterise --flavour R --corner tt` at commit b551ec4; the kit median from `signoff run signoff/obringdelay.toml -D flavour=R -D corners=tt` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 16 x 17 | 1.000 | 6.75 | 2.38 |
| INVx2 | A | none | negative_unate | rise_transition | 15 x 18 | 0.894 | 6.54 | 2.08 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 19 | 1.000 | 7.05 | 2.49 |
| INVx2 | A | none | negative_unate | fall_transition | 15 x 16 | 0.940 | 4.91 | 1.84 |
| INVx8 | A | none | negative_unate | cell_rise | 23 x 20 | 0.998 | 7.10 | 3.03 |
| INVx8 | A | none | negative_unate | rise_transition | 16 x 21 | 0.955 | 11.59 | 2.61 |
| INVx8 | A | none | negative_unate | cell_fall | 16 x 22 | 0.881 | 7.58 | 2.91 |
| INVx8 | A | none | negative_unate | fall_transition | 16 x 17 | 0.999 | 8.77 | 2.11 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 15 x 16 | 0.887 | 6.68 | 1.21 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 15 x 14 | 0.835 | 5.57 | 1.23 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 14 x 15 | 0.915 | 5.83 | 1.18 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 10 x 13 | 0.979 | 2.67 | 0.98 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 15 x 16 | 0.994 | 6.91 | 1.37 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 15 x 14 | 0.882 | 5.81 | 1.38 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 15 x 16 | 0.981 | 7.24 | 1.43 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 14 x 13 | 0.892 | 4.41 | 1.14 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 15 x 14 | 0.899 | 6.55 | 1.17 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 14 x 12 | 0.941 | 5.23 | 1.13 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 16 | 0.941 | 6.88 | 1.37 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 14 x 13 | 0.902 | 4.93 | 1.02 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 13 x 12 | 0.940 | 5.06 | 0.94 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 12 x 10 | 0.972 | 3.99 | 0.97 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 14 | 0.959 | 6.69 | 1.26 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 13 x 13 | 0.986 | 4.78 | 0.99 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 12 x 12 | 0.879 | 4.08 | 0.88 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 8 | 0.922 | 2.29 | 0.92 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 14 | 0.995 | 6.54 | 1.18 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 13 x 13 | 0.946 | 4.62 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 14 x 14 | 0.923 | 5.94 | 1.05 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 13 x 13 | 0.842 | 4.28 | 0.84 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.897 | 4.80 | 0.90 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 10 x 12 | 0.986 | 2.61 | 0.99 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 13 x 13 | 0.938 | 4.84 | 0.94 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 11 x 12 | 0.948 | 3.65 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 13 x 12 | 0.963 | 4.94 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 10 x 12 | 0.981 | 2.65 | 0.98 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 13 x 13 | 0.858 | 4.68 | 0.86 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 11 x 11 | 0.911 | 3.59 | 0.91 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.942 | 4.91 | 0.94 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 10 x 10 | 0.991 | 2.39 | 0.99 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 13 x 13 | 0.858 | 4.68 | 0.86 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 11 x 11 | 0.911 | 3.59 | 0.91 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 13 x 12 | 0.897 | 4.80 | 0.90 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 10 x 12 | 0.986 | 2.61 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 15 | 0.974 | 6.10 | 1.13 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 13 x 13 | 0.898 | 4.37 | 0.90 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.914 | 6.61 | 1.14 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 14 x 13 | 0.775 | 4.33 | 1.03 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 14 x 13 | 0.930 | 5.00 | 1.03 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 12 x 12 | 0.994 | 3.49 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.967 | 6.73 | 1.19 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.770 | 4.25 | 1.04 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 13 | 0.931 | 4.81 | 0.93 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 11 x 12 | 0.979 | 3.53 | 0.98 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.957 | 6.71 | 1.17 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 12 x 13 | 0.979 | 4.11 | 0.98 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 13 x 13 | 0.931 | 4.81 | 0.93 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 11 x 12 | 0.979 | 3.53 | 0.98 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 14 x 15 | 0.914 | 6.61 | 1.14 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 14 x 13 | 0.775 | 4.33 | 1.03 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 16 | 0.985 | 7.16 | 1.36 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 13 | 0.981 | 5.45 | 1.32 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.938 | 6.92 | 1.32 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.873 | 4.40 | 1.16 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 14 x 14 | 0.975 | 6.38 | 1.20 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 14 x 14 | 0.956 | 4.82 | 1.19 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.930 | 6.94 | 1.31 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 14 x 12 | 0.983 | 4.23 | 1.01 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 16 | 0.932 | 6.55 | 1.30 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 13 | 0.981 | 4.93 | 1.42 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.942 | 6.97 | 1.32 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.860 | 4.35 | 1.13 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_rise | 14 x 14 | 0.975 | 6.38 | 1.20 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | rise_transition | 14 x 14 | 0.956 | 4.82 | 1.19 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_fall | 15 x 16 | 0.930 | 6.94 | 1.31 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | fall_transition | 14 x 12 | 0.983 | 4.23 | 1.01 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 16 | 0.920 | 6.96 | 1.26 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.923 | 5.35 | 1.29 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 13 | 0.977 | 5.20 | 1.08 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 10 x 13 | 0.994 | 3.08 | 0.99 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 14 x 14 | 0.910 | 6.17 | 1.13 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.900 | 4.56 | 1.11 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 14 x 13 | 0.962 | 5.17 | 1.06 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 10 x 11 | 0.987 | 2.64 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 14 x 14 | 0.957 | 6.35 | 1.19 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.919 | 4.69 | 1.17 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 13 | 0.987 | 5.34 | 1.09 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 13 | 0.842 | 2.94 | 0.84 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_rise | 14 x 14 | 0.910 | 6.17 | 1.13 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | rise_transition | 14 x 13 | 0.900 | 4.56 | 1.11 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_fall | 14 x 13 | 0.962 | 5.17 | 1.06 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | fall_transition | 10 x 11 | 0.987 | 2.64 | 0.99 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 13 x 13 | 0.908 | 4.77 | 0.91 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 11 x 11 | 0.929 | 3.61 | 0.93 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 13 x 12 | 0.947 | 4.91 | 0.95 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 10 x 11 | 0.969 | 2.46 | 0.97 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 11 x 10 | 0.736 | 3.47 | 0.74 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.872 | 0.87 | 0.87 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 10 x 9 | 0.993 | 2.86 | 0.99 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.637 | 0.64 | 0.64 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 14 x 14 | 0.985 | 6.27 | 1.16 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 14 x 13 | 0.890 | 4.54 | 1.13 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 14 x 13 | 0.936 | 5.25 | 1.00 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 12 | 0.940 | 2.55 | 0.94 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 12 x 7 | 0.947 | 3.51 | 0.95 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 8 x 7 | 0.950 | 1.20 | 0.95 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 9 | 0.969 | 2.76 | 0.97 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.780 | 0.78 | 0.78 |

| cell | pin | side state | transients | ngspice CPU time | worst model ratio |
|---|---|---|---|---|---|
| INVx2 | A | none | 98 | 12.1 s | 0.130 (fall delay) |
| INVx8 | A | none | 98 | 38.8 s | 0.235 (rise slew) |
| NAND2xp5 | A | B=1 | 85 | 8.1 s | 0.145 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 9.2 s | 0.156 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 85 | 18.4 s | 0.223 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 85 | 16.2 s | 0.150 (fall delay) |
| NOR3xp33 | C | A=0 B=0 | 85 | 15.0 s | 0.154 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 19.0 s | 0.125 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 22.2 s | 0.095 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 21.7 s | 0.095 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 21.2 s | 0.161 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 19.1 s | 0.159 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 17.0 s | 0.161 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 18.4 s | 0.160 (rise delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 15.8 s | 0.191 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 18.6 s | 0.170 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 19.6 s | 0.161 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 19.2 s | 0.154 (rise slew) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 15.4 s | 0.149 (rise slew) |
| XNOR2xp5 | A | B=0 | 85 | 22.0 s | 0.094 (rise slew) |
| XNOR2xp5 | A | B=1 | 85 | 27.1 s | 0.039 (rise delay) |
| XNOR2xp5 | B | A=0 | 85 | 25.4 s | 0.154 (rise slew) |
| XNOR2xp5 | B | A=1 | 85 | 26.3 s | 0.055 (fall slew) |

No output crossed a threshold more than once at any training point or centre.

## R at ss

Arc runs, models and tables from `obringdelay characterise --flavour R --corner ss` at commit b551ec4; the kit median from `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ss` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 16 x 21 | 0.913 | 7.81 | 2.06 |
| INVx2 | A | none | negative_unate | rise_transition | 16 x 17 | 0.972 | 6.66 | 1.71 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 19 | 0.988 | 7.10 | 1.93 |
| INVx2 | A | none | negative_unate | fall_transition | 15 x 16 | 0.986 | 7.26 | 1.68 |
| INVx8 | A | none | negative_unate | cell_rise | 15 x 23 | 0.947 | 10.95 | 3.24 |
| INVx8 | A | none | negative_unate | rise_transition | 16 x 20 | 0.962 | 12.08 | 2.37 |
| INVx8 | A | none | negative_unate | cell_fall | 16 x 22 | 0.975 | 9.53 | 3.11 |
| INVx8 | A | none | negative_unate | fall_transition | 16 x 19 | 0.963 | 13.75 | 2.20 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 14 x 14 | 0.995 | 7.04 | 1.23 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 14 x 13 | 0.950 | 5.97 | 1.50 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 14 x 12 | 0.930 | 5.18 | 1.00 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 10 x 13 | 0.993 | 2.56 | 0.99 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 16 x 16 | 0.962 | 7.30 | 1.38 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 15 x 15 | 0.993 | 6.32 | 1.51 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 16 x 14 | 0.976 | 6.65 | 1.33 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 14 x 14 | 0.890 | 4.37 | 1.15 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 14 x 13 | 0.985 | 6.07 | 1.05 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 14 x 11 | 0.959 | 6.46 | 1.29 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 16 x 14 | 0.906 | 6.12 | 1.25 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 14 x 13 | 0.937 | 4.88 | 1.33 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 13 x 11 | 0.895 | 4.58 | 0.90 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 13 x 10 | 0.892 | 5.11 | 0.89 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 14 x 13 | 0.973 | 5.97 | 1.13 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 14 x 13 | 0.883 | 4.70 | 1.15 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 13 x 11 | 0.728 | 3.83 | 0.73 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 8 | 0.952 | 2.97 | 0.95 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 14 x 13 | 0.916 | 5.90 | 1.04 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 13 x 13 | 0.988 | 4.56 | 0.99 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 14 x 13 | 0.983 | 6.10 | 1.07 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 13 x 11 | 0.959 | 4.64 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.773 | 4.43 | 0.77 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.958 | 2.59 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.870 | 5.23 | 0.87 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 12 x 11 | 0.997 | 3.61 | 1.00 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 13 x 12 | 0.812 | 4.57 | 0.81 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 11 | 0.956 | 2.54 | 0.96 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.800 | 5.05 | 0.80 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 12 x 10 | 0.968 | 3.67 | 0.97 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.801 | 4.53 | 0.80 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.924 | 2.35 | 0.92 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 13 x 12 | 0.800 | 5.05 | 0.80 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 12 x 10 | 0.968 | 3.67 | 0.97 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 13 x 12 | 0.773 | 4.43 | 0.77 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 11 | 0.958 | 2.59 | 0.96 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 14 | 0.978 | 6.24 | 1.17 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 14 x 13 | 0.782 | 4.84 | 1.00 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 13 x 13 | 0.995 | 6.03 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 14 x 13 | 0.766 | 4.33 | 1.02 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.949 | 5.40 | 0.95 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 13 x 12 | 0.694 | 3.93 | 0.69 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 14 x 13 | 0.971 | 6.13 | 1.06 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.769 | 4.21 | 1.06 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.876 | 5.18 | 0.88 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 13 x 12 | 0.706 | 3.79 | 0.71 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 13 | 0.958 | 6.13 | 1.04 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 12 x 13 | 0.949 | 4.09 | 0.95 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 13 x 12 | 0.876 | 5.18 | 0.88 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 13 x 12 | 0.706 | 3.79 | 0.71 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 13 x 13 | 0.995 | 6.03 | 0.99 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 14 x 13 | 0.766 | 4.33 | 1.02 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 16 x 14 | 0.998 | 7.16 | 1.38 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 14 | 0.968 | 5.64 | 1.29 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.903 | 6.26 | 1.20 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 14 | 0.884 | 4.37 | 1.10 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 14 x 14 | 0.841 | 6.71 | 1.06 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 15 x 12 | 0.947 | 5.08 | 1.08 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.899 | 6.32 | 1.18 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.887 | 4.29 | 1.10 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 14 | 0.959 | 6.94 | 1.17 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 15 x 12 | 0.978 | 5.34 | 1.11 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.911 | 6.33 | 1.21 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 14 | 0.902 | 4.32 | 1.12 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_rise | 14 x 14 | 0.841 | 6.71 | 1.06 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | rise_transition | 15 x 12 | 0.947 | 5.08 | 1.08 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_fall | 15 x 14 | 0.899 | 6.32 | 1.18 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | fall_transition | 14 x 13 | 0.887 | 4.29 | 1.10 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 14 | 0.936 | 6.98 | 1.26 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.861 | 5.49 | 1.22 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 13 x 12 | 0.907 | 4.69 | 0.91 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 13 | 0.804 | 2.80 | 0.80 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 13 x 13 | 0.968 | 6.51 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 13 x 11 | 0.973 | 4.61 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 13 x 12 | 0.897 | 4.71 | 0.90 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 12 | 0.983 | 2.50 | 0.98 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 14 x 14 | 0.842 | 6.67 | 1.07 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 11 | 0.994 | 4.86 | 1.04 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 13 x 12 | 0.915 | 4.76 | 0.92 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 13 | 0.769 | 2.70 | 0.77 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_rise | 13 x 13 | 0.968 | 6.51 | 0.97 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | rise_transition | 13 x 11 | 0.973 | 4.61 | 0.97 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_fall | 13 x 12 | 0.897 | 4.71 | 0.90 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | fall_transition | 11 x 12 | 0.983 | 2.50 | 0.98 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 13 x 12 | 0.844 | 5.14 | 0.84 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 12 x 10 | 0.970 | 3.63 | 0.97 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 13 x 12 | 0.811 | 4.54 | 0.81 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 11 | 0.923 | 2.30 | 0.92 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 10 x 9 | 0.968 | 2.90 | 0.97 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.720 | 0.72 | 0.72 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 11 x 9 | 0.994 | 2.90 | 0.99 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.648 | 0.65 | 0.65 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 13 x 14 | 0.996 | 6.57 | 1.00 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 14 x 11 | 0.981 | 4.55 | 0.98 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 13 x 12 | 0.872 | 4.72 | 0.87 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 13 | 0.699 | 2.52 | 0.70 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 11 x 9 | 0.929 | 2.97 | 0.93 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 8 x 7 | 0.883 | 1.19 | 0.88 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 11 x 8 | 0.907 | 3.10 | 0.91 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.771 | 0.77 | 0.77 |

| cell | pin | side state | transients | ngspice CPU time | worst model ratio |
|---|---|---|---|---|---|
| INVx2 | A | none | 98 | 11.0 s | 0.156 (rise delay) |
| INVx8 | A | none | 98 | 35.6 s | 0.366 (rise slew) |
| NAND2xp5 | A | B=1 | 85 | 10.1 s | 0.179 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 11.3 s | 0.200 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 85 | 14.7 s | 0.444 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 85 | 13.6 s | 0.295 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 85 | 13.5 s | 0.161 (fall slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 17.8 s | 0.141 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 19.2 s | 0.127 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 17.8 s | 0.132 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 15.8 s | 0.170 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 14.1 s | 0.160 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 16.0 s | 0.162 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 17.0 s | 0.206 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 17.3 s | 0.180 (rise delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 15.8 s | 0.205 (fall slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 16.5 s | 0.176 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 20.7 s | 0.177 (rise delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 21.2 s | 0.176 (rise delay) |
| XNOR2xp5 | A | B=0 | 85 | 25.9 s | 0.124 (rise slew) |
| XNOR2xp5 | A | B=1 | 85 | 24.2 s | 0.049 (rise slew) |
| XNOR2xp5 | B | A=0 | 85 | 22.1 s | 0.178 (rise delay) |
| XNOR2xp5 | B | A=1 | 85 | 22.8 s | 0.067 (rise slew) |

Points whose output crossed a threshold more than once inside the edge's window, timed at the final transition:

| cell | pin | side state | output edge | points | slew, load |
|---|---|---|---|---|---|
| XNOR2xp5 | B | A=1 | fall | 1 | 5 ps, 0.36 fF |

## R at ff

Arc runs, models and tables from `obringdelay characterise --flavour R --corner ff` at commit b551ec4; the kit median from `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ff` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 15 x 18 | 0.961 | 6.99 | 1.93 |
| INVx2 | A | none | negative_unate | rise_transition | 15 x 17 | 0.980 | 5.68 | 2.20 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 19 | 0.976 | 7.06 | 2.09 |
| INVx2 | A | none | negative_unate | fall_transition | 15 x 15 | 0.950 | 4.63 | 2.05 |
| INVx8 | A | none | negative_unate | cell_rise | 16 x 20 | 0.935 | 6.84 | 2.68 |
| INVx8 | A | none | negative_unate | rise_transition | 15 x 17 | 0.990 | 5.18 | 2.09 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 20 | 0.991 | 6.96 | 3.15 |
| INVx8 | A | none | negative_unate | fall_transition | 14 x 17 | 0.948 | 4.88 | 1.97 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 15 x 15 | 0.909 | 5.91 | 1.19 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 15 x 14 | 0.893 | 5.13 | 1.29 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 13 x 14 | 0.993 | 6.13 | 1.06 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 10 x 13 | 0.988 | 2.95 | 0.99 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 15 x 16 | 0.947 | 6.07 | 1.26 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 15 x 14 | 0.935 | 5.13 | 1.40 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 15 x 16 | 0.964 | 6.81 | 1.91 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 14 x 13 | 0.897 | 4.02 | 1.05 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 15 x 15 | 0.987 | 6.29 | 1.14 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 14 x 13 | 0.830 | 4.59 | 1.09 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 16 | 0.895 | 6.69 | 1.50 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 14 x 13 | 0.886 | 4.26 | 1.06 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 13 x 12 | 0.957 | 4.78 | 0.96 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 12 x 12 | 0.983 | 3.48 | 0.98 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 15 | 0.943 | 6.51 | 1.39 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 14 x 13 | 0.836 | 4.14 | 1.01 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 11 x 12 | 0.977 | 3.49 | 0.98 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 10 x 8 | 0.983 | 2.53 | 0.98 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 15 | 0.901 | 6.36 | 1.31 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 13 x 12 | 0.972 | 4.04 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 14 x 12 | 0.974 | 5.18 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 13 x 12 | 0.830 | 3.76 | 0.83 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.980 | 4.96 | 0.98 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 10 x 11 | 0.945 | 2.63 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.930 | 4.45 | 0.93 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 10 x 12 | 0.975 | 3.24 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 14 x 12 | 0.974 | 5.18 | 0.91 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 10 x 11 | 0.950 | 2.63 | 0.95 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.864 | 4.33 | 0.86 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 10 x 12 | 0.957 | 3.18 | 0.96 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 14 x 12 | 0.942 | 5.07 | 0.89 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 10 x 11 | 0.913 | 2.63 | 0.91 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 13 x 12 | 0.864 | 4.33 | 0.86 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 10 x 12 | 0.957 | 3.18 | 0.96 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 13 x 12 | 0.980 | 4.96 | 0.98 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 10 x 11 | 0.945 | 2.63 | 0.95 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 15 | 0.991 | 5.33 | 1.02 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 13 x 12 | 0.894 | 3.68 | 0.89 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 15 x 15 | 0.881 | 6.30 | 1.19 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 14 x 13 | 0.788 | 3.87 | 1.07 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 14 x 12 | 0.916 | 4.72 | 0.88 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 10 x 12 | 0.955 | 3.21 | 0.96 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.929 | 6.40 | 1.36 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.782 | 3.78 | 1.03 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.937 | 4.54 | 0.94 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 10 x 12 | 0.921 | 3.16 | 0.92 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 15 x 15 | 0.917 | 6.36 | 1.21 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 13 x 13 | 0.993 | 3.62 | 0.99 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 13 x 12 | 0.937 | 4.54 | 0.94 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 10 x 12 | 0.921 | 3.16 | 0.92 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 15 x 15 | 0.881 | 6.30 | 1.19 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 14 x 13 | 0.788 | 3.87 | 1.07 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 16 x 15 | 0.975 | 6.44 | 1.44 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 15 x 13 | 0.972 | 4.76 | 1.35 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.997 | 6.52 | 1.82 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.860 | 4.01 | 1.06 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 15 x 14 | 0.905 | 6.21 | 1.26 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 14 x 12 | 0.965 | 4.42 | 1.27 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.998 | 6.54 | 1.45 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.834 | 3.77 | 1.02 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 14 | 0.944 | 6.32 | 1.36 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 14 | 0.979 | 4.42 | 1.37 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 16 x 15 | 0.989 | 6.58 | 1.84 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.847 | 3.93 | 1.05 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_rise | 15 x 14 | 0.905 | 6.21 | 1.26 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | rise_transition | 14 x 12 | 0.965 | 4.42 | 1.27 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | cell_fall | 15 x 15 | 0.998 | 6.54 | 1.45 |
| AOI22xp5 | B2 | none (slowest state) | negative_unate | fall_transition | 14 x 13 | 0.834 | 3.77 | 1.02 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 15 | 0.949 | 6.27 | 1.34 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.986 | 4.66 | 1.21 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 13 | 0.974 | 5.55 | 0.97 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 10 x 13 | 0.987 | 2.91 | 0.99 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 14 x 14 | 0.883 | 6.02 | 1.16 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 14 x 12 | 0.899 | 4.38 | 1.17 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 14 x 13 | 0.969 | 5.57 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 12 | 0.948 | 2.75 | 0.95 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 14 | 0.898 | 6.09 | 1.22 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 12 | 0.950 | 4.41 | 1.20 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 13 | 0.993 | 5.69 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 10 x 13 | 0.991 | 2.84 | 0.99 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_rise | 14 x 14 | 0.883 | 6.02 | 1.16 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | rise_transition | 14 x 12 | 0.899 | 4.38 | 1.17 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | cell_fall | 14 x 13 | 0.969 | 5.57 | 0.97 |
| AOI22xp5 | B1 | none (slowest state) | negative_unate | fall_transition | 11 x 12 | 0.948 | 2.75 | 0.95 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 13 x 12 | 0.910 | 4.40 | 0.91 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 10 x 12 | 0.959 | 3.18 | 0.96 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 14 x 12 | 0.968 | 5.13 | 0.91 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 10 x 11 | 0.924 | 2.57 | 0.92 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 10 x 8 | 0.970 | 2.60 | 0.97 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.728 | 0.73 | 0.73 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 10 x 7 | 0.985 | 2.43 | 0.99 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.711 | 0.71 | 0.71 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 15 x 14 | 0.884 | 6.04 | 1.20 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 14 x 12 | 0.896 | 4.35 | 1.17 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 14 x 13 | 0.977 | 5.56 | 0.98 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 10 x 13 | 0.969 | 2.80 | 0.97 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 11 x 9 | 0.993 | 2.84 | 0.99 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.910 | 0.91 | 0.91 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 7 | 0.990 | 2.42 | 0.99 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.917 | 0.92 | 0.92 |

| cell | pin | side state | transients | ngspice CPU time | worst model ratio |
|---|---|---|---|---|---|
| INVx2 | A | none | 98 | 10.8 s | 0.130 (rise delay) |
| INVx8 | A | none | 103 | 37.8 s | 0.127 (rise delay) |
| NAND2xp5 | A | B=1 | 85 | 8.7 s | 0.083 (rise slew) |
| NAND2xp5 | B | A=1 | 85 | 8.4 s | 0.094 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 85 | 16.9 s | 0.208 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 85 | 13.9 s | 0.120 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 85 | 14.5 s | 0.097 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 17.1 s | 0.070 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 15.6 s | 0.055 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 17.0 s | 0.059 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 18.2 s | 0.080 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 18.1 s | 0.080 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 17.7 s | 0.080 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 15.9 s | 0.123 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 15.8 s | 0.138 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 17.3 s | 0.133 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 17.6 s | 0.083 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 17.4 s | 0.140 (rise delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 17.1 s | 0.132 (rise delay) |
| XNOR2xp5 | A | B=0 | 85 | 22.5 s | 0.056 (rise slew) |
| XNOR2xp5 | A | B=1 | 85 | 26.4 s | 0.039 (rise delay) |
| XNOR2xp5 | B | A=0 | 85 | 24.2 s | 0.134 (rise delay) |
| XNOR2xp5 | B | A=1 | 85 | 25.5 s | 0.062 (rise slew) |

No output crossed a threshold more than once at any training point or centre.

## L at tt

Arc runs, models and tables from `obringdelay characterise --flavour L --corner tt` at commit b551ec4; the kit median from `signoff run signoff/obringdelay.toml -D flavour=L -D corners=tt` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_L/B2 is left out: AOI22xp5_ASAP7_75t_L B2 fall_transition table against the model -6.98% at 310 ps, 0.5175 fF, 13.97 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_L/B1 is left out: AOI22xp5_ASAP7_75t_L B1 fall_transition table against the model +5.42% at 260 ps, 0.6075 fF, 10.83 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 15 x 18 | 0.944 | 6.64 | 1.96 |
| INVx2 | A | none | negative_unate | rise_transition | 15 x 15 | 0.934 | 4.86 | 1.63 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 20 | 0.897 | 7.34 | 1.92 |
| INVx2 | A | none | negative_unate | fall_transition | 14 x 15 | 0.910 | 4.03 | 1.59 |
| INVx8 | A | none | negative_unate | cell_rise | 16 x 20 | 0.925 | 6.47 | 2.60 |
| INVx8 | A | none | negative_unate | rise_transition | 14 x 17 | 0.898 | 4.74 | 1.94 |
| INVx8 | A | none | negative_unate | cell_fall | 16 x 20 | 0.993 | 7.20 | 3.03 |
| INVx8 | A | none | negative_unate | fall_transition | 13 x 17 | 0.997 | 4.35 | 1.95 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 15 x 13 | 0.948 | 5.37 | 1.15 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 14 x 12 | 0.977 | 4.45 | 1.03 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 12 x 14 | 0.978 | 6.22 | 1.02 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 12 | 0.993 | 3.19 | 0.99 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 15 x 14 | 0.940 | 5.65 | 1.26 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 14 x 13 | 0.994 | 4.56 | 1.31 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 16 x 16 | 0.899 | 6.60 | 1.65 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 13 x 13 | 0.881 | 3.27 | 0.88 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 13 x 13 | 0.969 | 5.07 | 0.97 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 12 x 13 | 0.991 | 3.66 | 0.99 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 16 | 0.880 | 6.77 | 1.89 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 12 x 13 | 0.997 | 3.49 | 1.00 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 11 x 12 | 0.964 | 3.65 | 0.96 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 10 x 11 | 0.958 | 2.49 | 0.96 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 15 | 0.953 | 6.53 | 1.82 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 12 x 13 | 0.939 | 3.27 | 0.94 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 9 x 12 | 0.954 | 3.35 | 0.95 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 10 x 8 | 0.977 | 1.39 | 0.98 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 15 | 0.904 | 6.32 | 1.19 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 12 x 13 | 0.880 | 3.06 | 0.88 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.993 | 4.64 | 0.99 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 10 x 11 | 0.976 | 3.07 | 0.98 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.952 | 4.76 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 9 | 0.960 | 2.34 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 12 x 12 | 0.972 | 3.75 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 10 x 9 | 0.932 | 2.29 | 0.93 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 14 x 12 | 0.956 | 5.04 | 0.89 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 9 | 0.986 | 2.33 | 0.99 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 12 x 12 | 0.912 | 3.68 | 0.91 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 10 x 9 | 0.911 | 2.25 | 0.91 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 13 x 11 | 0.980 | 4.89 | 0.98 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 8 | 0.956 | 2.22 | 0.96 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 12 x 12 | 0.912 | 3.68 | 0.91 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 10 x 9 | 0.911 | 2.25 | 0.91 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 13 x 12 | 0.952 | 4.76 | 0.95 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 9 | 0.960 | 2.34 | 0.96 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 12 | 0.979 | 4.89 | 0.98 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 12 x 13 | 0.922 | 3.14 | 0.92 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 15 x 13 | 1.000 | 5.92 | 1.16 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 12 x 13 | 0.926 | 2.88 | 0.93 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.871 | 4.17 | 0.87 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 11 x 11 | 0.978 | 2.42 | 0.98 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.885 | 6.04 | 1.19 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.944 | 2.69 | 0.94 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.816 | 4.06 | 0.82 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 11 x 11 | 0.894 | 2.39 | 0.89 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 15 x 15 | 0.862 | 5.99 | 1.17 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 11 x 12 | 0.973 | 2.59 | 0.97 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 13 x 12 | 0.816 | 4.06 | 0.82 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 11 x 11 | 0.894 | 2.39 | 0.89 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 15 x 13 | 1.000 | 5.92 | 1.16 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 12 x 13 | 0.926 | 2.88 | 0.93 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 15 | 0.948 | 5.89 | 1.22 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 13 | 0.952 | 3.85 | 1.19 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.945 | 6.13 | 1.22 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 13 x 13 | 0.881 | 3.31 | 0.88 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 14 x 13 | 0.944 | 5.59 | 1.08 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 14 x 11 | 0.901 | 3.70 | 0.90 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.952 | 6.28 | 1.40 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 12 x 13 | 0.961 | 3.14 | 0.96 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 13 | 0.994 | 5.68 | 1.16 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 11 | 0.947 | 3.58 | 0.95 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.970 | 6.32 | 1.44 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 13 x 13 | 0.905 | 3.39 | 0.90 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 13 | 0.998 | 5.62 | 1.14 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.817 | 3.62 | 1.11 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 13 | 0.947 | 5.48 | 0.95 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 11 | 0.995 | 2.82 | 1.00 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 13 x 13 | 0.978 | 5.26 | 0.98 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 13 x 12 | 0.929 | 3.56 | 0.93 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 13 x 13 | 0.972 | 5.68 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.935 | 2.90 | 0.93 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 14 x 13 | 0.892 | 5.31 | 1.04 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 13 x 11 | 0.984 | 3.50 | 0.98 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.916 | 5.86 | 0.95 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 11 | 0.994 | 2.98 | 0.99 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 12 x 12 | 0.958 | 3.74 | 0.96 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 10 x 9 | 0.886 | 2.24 | 0.89 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 14 x 12 | 0.943 | 4.96 | 0.88 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 9 | 0.940 | 2.48 | 0.94 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 10 x 8 | 0.959 | 2.69 | 0.96 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.642 | 0.64 | 0.64 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 10 x 7 | 0.835 | 2.02 | 0.83 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.679 | 0.68 | 0.68 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 14 x 13 | 0.870 | 5.27 | 1.01 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 13 x 12 | 0.929 | 3.54 | 0.93 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 12 x 13 | 0.986 | 5.68 | 0.99 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 9 | 0.998 | 3.14 | 1.00 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 10 x 8 | 0.989 | 2.77 | 0.99 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.934 | 0.93 | 0.93 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 7 | 0.849 | 2.02 | 0.85 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.897 | 0.90 | 0.90 |

| cell | pin | side state | transients | ngspice CPU time | worst model ratio |
|---|---|---|---|---|---|
| INVx2 | A | none | 100 | 9.4 s | 0.153 (rise delay) |
| INVx8 | A | none | 112 | 34.9 s | 0.146 (rise delay) |
| NAND2xp5 | A | B=1 | 85 | 8.2 s | 0.113 (rise slew) |
| NAND2xp5 | B | A=1 | 85 | 7.5 s | 0.119 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 85 | 11.8 s | 0.306 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 85 | 11.6 s | 0.197 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 85 | 13.1 s | 0.093 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 17.0 s | 0.081 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 17.1 s | 0.068 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 15.1 s | 0.073 (rise delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 15.1 s | 0.073 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 16.0 s | 0.082 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 13.4 s | 0.087 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 13.1 s | 0.109 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 15.5 s | 0.149 (rise delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 14.9 s | 0.144 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 14.4 s | 0.075 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 16.5 s | 0.152 (rise delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 15.1 s | 0.147 (rise delay) |
| XNOR2xp5 | A | B=0 | 85 | 22.2 s | 0.070 (rise delay) |
| XNOR2xp5 | A | B=1 | 85 | 24.2 s | 0.046 (rise delay) |
| XNOR2xp5 | B | A=0 | 85 | 16.1 s | 0.148 (rise delay) |
| XNOR2xp5 | B | A=1 | 85 | 17.1 s | 0.053 (rise slew) |

No output crossed a threshold more than once at any training point or centre.

## L at ss

Arc runs, models and tables from `obringdelay characterise --flavour L --corner ss` at commit b551ec4; the kit median from `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ss` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_L/B2 is left out: AOI22xp5_ASAP7_75t_L B2 fall_transition table against the model -4.47% at 310 ps, 1.035 fF, 8.93 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_L/B1 is left out: AOI22xp5_ASAP7_75t_L B1 fall_transition table against the model -3.58% at 310 ps, 0.495 fF, 7.15 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 18 x 17 | 0.976 | 6.55 | 2.19 |
| INVx2 | A | none | negative_unate | rise_transition | 16 x 17 | 0.879 | 5.22 | 1.51 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 19 | 0.918 | 7.17 | 2.09 |
| INVx2 | A | none | negative_unate | fall_transition | 14 x 16 | 0.887 | 4.75 | 1.50 |
| INVx8 | A | none | negative_unate | cell_rise | 17 x 20 | 0.992 | 6.70 | 2.63 |
| INVx8 | A | none | negative_unate | rise_transition | 16 x 18 | 0.995 | 9.75 | 2.73 |
| INVx8 | A | none | negative_unate | cell_fall | 16 x 21 | 0.912 | 7.03 | 2.65 |
| INVx8 | A | none | negative_unate | fall_transition | 14 x 17 | 0.892 | 8.74 | 1.86 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 14 x 14 | 0.992 | 6.10 | 1.11 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 14 x 13 | 0.864 | 4.31 | 1.12 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 13 x 15 | 0.966 | 5.85 | 1.10 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 12 | 0.989 | 3.12 | 0.99 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 15 x 16 | 0.924 | 6.44 | 1.25 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 14 x 13 | 0.948 | 4.64 | 1.33 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 15 x 16 | 0.983 | 7.15 | 1.39 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 12 x 13 | 0.991 | 3.31 | 0.99 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 13 x 12 | 0.971 | 5.09 | 0.97 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 13 x 10 | 0.913 | 3.80 | 0.91 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 17 | 0.974 | 7.30 | 1.40 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 12 x 13 | 0.959 | 3.79 | 0.96 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 12 x 12 | 0.806 | 4.29 | 0.81 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 11 x 9 | 0.971 | 3.16 | 0.97 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 14 | 0.990 | 6.99 | 1.29 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 12 x 12 | 0.994 | 3.56 | 0.99 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 10 x 11 | 0.985 | 3.47 | 0.98 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 8 | 0.969 | 1.98 | 0.97 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 15 | 0.944 | 6.71 | 1.19 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 12 x 13 | 0.821 | 3.33 | 0.82 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.957 | 5.34 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 13 x 12 | 0.957 | 3.20 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.870 | 4.69 | 0.87 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.812 | 1.94 | 0.81 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.859 | 3.88 | 0.86 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 11 x 11 | 0.964 | 2.52 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 13 x 12 | 0.921 | 4.92 | 0.92 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 10 | 0.924 | 1.92 | 0.92 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 12 x 12 | 0.970 | 3.81 | 0.97 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.989 | 2.52 | 0.99 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.888 | 4.81 | 0.89 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 10 | 0.910 | 1.88 | 0.91 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 12 x 12 | 0.970 | 3.81 | 0.97 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 11 x 10 | 0.989 | 2.52 | 0.99 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 13 x 12 | 0.870 | 4.69 | 0.87 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 11 | 0.812 | 1.94 | 0.81 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 13 | 0.996 | 5.69 | 1.04 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 13 x 13 | 0.928 | 3.49 | 0.93 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.873 | 6.17 | 1.06 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 11 x 13 | 0.955 | 3.12 | 0.96 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.954 | 4.19 | 0.95 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 12 x 12 | 0.847 | 2.59 | 0.85 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.973 | 6.35 | 1.13 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.877 | 2.92 | 0.88 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.909 | 4.10 | 0.91 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 12 x 11 | 0.975 | 2.62 | 0.97 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.886 | 6.26 | 1.09 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 11 x 12 | 0.939 | 2.82 | 0.94 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 13 x 12 | 0.909 | 4.10 | 0.91 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 12 x 11 | 0.975 | 2.62 | 0.97 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 14 x 15 | 0.873 | 6.17 | 1.06 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 11 x 13 | 0.955 | 3.12 | 0.96 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 16 | 0.979 | 6.58 | 1.23 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 13 | 0.917 | 4.19 | 1.09 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.959 | 6.52 | 1.21 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 12 x 13 | 0.941 | 3.27 | 0.94 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 14 x 13 | 0.928 | 5.39 | 1.02 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 14 x 12 | 0.946 | 3.72 | 0.95 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.994 | 6.66 | 1.21 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.914 | 3.13 | 0.91 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 13 | 0.907 | 5.52 | 1.10 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 13 | 0.918 | 4.32 | 1.01 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.924 | 6.76 | 1.27 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.972 | 3.18 | 0.97 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 15 | 0.943 | 6.22 | 1.11 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.861 | 3.91 | 1.04 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 13 x 12 | 0.970 | 5.08 | 0.97 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 12 | 0.872 | 2.63 | 0.87 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 13 x 12 | 0.985 | 5.06 | 0.98 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 13 x 11 | 0.948 | 3.51 | 0.95 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 13 x 12 | 0.984 | 5.22 | 0.98 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.993 | 2.43 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 13 x 13 | 0.973 | 5.16 | 0.97 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 11 | 0.998 | 3.51 | 1.00 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 14 x 14 | 0.911 | 5.44 | 1.01 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 12 | 0.875 | 2.69 | 0.88 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 13 x 12 | 0.832 | 3.88 | 0.83 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 10 x 11 | 0.936 | 2.43 | 0.94 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 13 x 12 | 0.909 | 4.86 | 0.91 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 10 | 0.851 | 1.90 | 0.85 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 10 x 10 | 0.947 | 3.19 | 0.95 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.660 | 0.66 | 0.66 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 10 x 7 | 0.949 | 2.18 | 0.95 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.604 | 0.60 | 0.60 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 13 x 13 | 0.942 | 5.12 | 0.94 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 13 x 11 | 0.982 | 3.50 | 0.98 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 14 x 12 | 0.975 | 5.24 | 0.98 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 11 | 0.902 | 2.56 | 0.90 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 11 x 10 | 0.873 | 3.36 | 0.87 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 8 x 7 | 0.794 | 1.09 | 0.79 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 7 | 0.953 | 2.25 | 0.95 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.942 | 0.94 | 0.94 |

| cell | pin | side state | transients | ngspice CPU time | worst model ratio |
|---|---|---|---|---|---|
| INVx2 | A | none | 107 | 14.3 s | 0.142 (rise slew) |
| INVx8 | A | none | 114 | 44.0 s | 0.303 (rise slew) |
| NAND2xp5 | A | B=1 | 85 | 11.1 s | 0.141 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 9.4 s | 0.164 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 85 | 14.5 s | 0.193 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 88 | 16.5 s | 0.201 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 90 | 16.9 s | 0.176 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 20.8 s | 0.138 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 88 | 24.1 s | 0.093 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 91 | 23.8 s | 0.097 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 18.5 s | 0.161 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 87 | 18.3 s | 0.162 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 89 | 18.3 s | 0.162 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 19.5 s | 0.166 (rise delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 89 | 21.6 s | 0.230 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 87 | 19.9 s | 0.288 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 18.8 s | 0.166 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 91 | 23.1 s | 0.145 (rise slew) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 88 | 20.8 s | 0.194 (rise slew) |
| XNOR2xp5 | A | B=0 | 89 | 26.5 s | 0.089 (rise slew) |
| XNOR2xp5 | A | B=1 | 86 | 29.2 s | 0.042 (rise delay) |
| XNOR2xp5 | B | A=0 | 91 | 27.7 s | 0.144 (rise slew) |
| XNOR2xp5 | B | A=1 | 86 | 20.7 s | 0.066 (fall slew) |

No output crossed a threshold more than once at any training point or centre.

## L at ff

Arc runs, models and tables from `obringdelay characterise --flavour L --corner ff` at commit b551ec4; the kit median from `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ff` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_L/B2 is left out: AOI22xp5_ASAP7_75t_L B2 fall_transition table against the model -7.40% at 180 ps, 0.675 fF, 14.79 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_L/B1 is left out: AOI22xp5_ASAP7_75t_L B1 fall_transition table against the model +2.95 ps at 170 ps, 0.36 fF, 14.74 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 14 x 18 | 0.892 | 5.37 | 1.50 |
| INVx2 | A | none | negative_unate | rise_transition | 14 x 15 | 0.855 | 3.56 | 1.41 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 19 | 0.863 | 6.68 | 1.55 |
| INVx2 | A | none | negative_unate | fall_transition | 12 x 15 | 0.834 | 3.10 | 1.36 |
| INVx8 | A | none | negative_unate | cell_rise | 14 x 19 | 0.957 | 5.19 | 2.18 |
| INVx8 | A | none | negative_unate | rise_transition | 12 x 18 | 0.990 | 4.97 | 1.78 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 19 | 0.988 | 6.35 | 1.81 |
| INVx8 | A | none | negative_unate | fall_transition | 11 x 18 | 0.913 | 3.53 | 1.49 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 15 x 12 | 0.882 | 5.14 | 1.01 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 12 x 12 | 0.905 | 3.33 | 0.90 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 12 x 14 | 0.972 | 5.79 | 1.07 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 10 | 0.884 | 2.76 | 0.88 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 14 x 13 | 0.994 | 5.46 | 1.16 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 12 x 13 | 0.949 | 3.56 | 0.95 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 15 x 15 | 0.863 | 6.76 | 1.47 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 11 x 12 | 0.976 | 3.10 | 0.98 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 14 x 12 | 0.974 | 4.52 | 0.97 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 13 x 10 | 0.981 | 3.06 | 0.98 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 15 | 0.881 | 6.97 | 1.53 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 12 x 13 | 0.856 | 3.15 | 0.86 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 10 x 12 | 0.944 | 3.36 | 0.94 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 11 x 8 | 0.972 | 1.81 | 0.97 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 14 | 0.969 | 6.68 | 1.22 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 11 x 12 | 0.984 | 2.67 | 0.98 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 10 x 11 | 0.981 | 3.69 | 0.98 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 7 | 0.889 | 1.48 | 0.89 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 13 | 0.956 | 6.41 | 1.13 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 11 x 11 | 0.987 | 2.35 | 0.99 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 13 x 11 | 0.984 | 4.39 | 0.98 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.861 | 2.06 | 0.86 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 12 x 11 | 0.924 | 4.77 | 0.92 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 8 | 0.990 | 2.05 | 0.99 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 9 x 12 | 0.977 | 3.37 | 0.98 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 11 x 8 | 0.907 | 1.95 | 0.91 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 12 x 11 | 0.963 | 4.93 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 8 | 0.936 | 1.96 | 0.94 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 9 x 12 | 0.920 | 3.19 | 0.92 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 10 x 8 | 0.962 | 1.89 | 0.96 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 12 x 11 | 0.949 | 4.82 | 0.95 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 8 | 0.889 | 1.81 | 0.89 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 9 x 12 | 0.920 | 3.19 | 0.92 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 10 x 8 | 0.962 | 1.89 | 0.96 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 12 x 11 | 0.924 | 4.77 | 0.92 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 8 | 0.990 | 2.05 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 12 | 0.982 | 4.70 | 0.98 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 11 x 12 | 0.882 | 2.32 | 0.88 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 15 x 13 | 0.852 | 5.97 | 1.06 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 11 x 12 | 0.965 | 2.23 | 0.96 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 12 x 12 | 0.842 | 4.21 | 0.84 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 11 x 9 | 0.953 | 2.14 | 0.95 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 15 x 13 | 0.921 | 6.14 | 1.12 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 11 x 12 | 0.899 | 2.17 | 0.90 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 12 x 12 | 0.823 | 4.10 | 0.82 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 11 x 9 | 0.908 | 2.30 | 0.91 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 15 x 13 | 0.869 | 6.08 | 1.07 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.888 | 2.01 | 0.89 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 12 x 12 | 0.823 | 4.10 | 0.82 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 11 x 9 | 0.908 | 2.30 | 0.91 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 15 x 13 | 0.852 | 5.97 | 1.06 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 11 x 12 | 0.965 | 2.23 | 0.96 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 14 | 0.961 | 6.06 | 1.24 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 12 x 13 | 0.956 | 3.13 | 0.96 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 14 x 15 | 0.987 | 6.31 | 1.34 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.928 | 2.97 | 0.93 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 13 x 13 | 0.990 | 4.90 | 0.99 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 12 x 13 | 0.998 | 3.03 | 1.00 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.814 | 6.44 | 1.24 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.838 | 2.65 | 0.84 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 13 | 0.944 | 4.96 | 1.04 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 12 x 13 | 0.969 | 3.08 | 0.97 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 15 | 0.827 | 6.50 | 1.40 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.964 | 3.09 | 0.96 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 12 | 0.909 | 5.72 | 1.06 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 12 | 0.957 | 2.89 | 0.96 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 13 | 0.964 | 5.49 | 0.96 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.948 | 2.60 | 0.95 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 13 x 11 | 0.930 | 4.50 | 0.93 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 10 x 11 | 0.994 | 2.64 | 0.99 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 12 x 13 | 0.942 | 5.79 | 0.94 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.919 | 2.65 | 0.92 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 13 x 11 | 0.983 | 4.55 | 0.98 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 10 x 12 | 1.000 | 2.64 | 1.00 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.938 | 5.92 | 1.02 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.974 | 2.80 | 0.97 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 9 x 12 | 0.968 | 3.37 | 0.97 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 10 x 8 | 0.991 | 1.90 | 0.99 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 12 x 11 | 0.973 | 4.88 | 0.97 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 8 | 0.907 | 2.04 | 0.91 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 9 x 7 | 0.876 | 2.30 | 0.88 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.528 | 0.53 | 0.53 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 9 x 7 | 0.923 | 1.84 | 0.92 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.683 | 0.68 | 0.68 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 13 x 11 | 0.960 | 4.51 | 0.96 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 10 x 12 | 0.959 | 2.61 | 0.96 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 12 x 13 | 1.000 | 5.80 | 1.00 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 9 | 0.977 | 2.84 | 0.98 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 9 x 7 | 0.909 | 2.20 | 0.91 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.748 | 0.75 | 0.75 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 9 x 7 | 0.963 | 1.95 | 0.96 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.698 | 0.70 | 0.70 |

| cell | pin | side state | transients | ngspice CPU time | worst model ratio |
|---|---|---|---|---|---|
| INVx2 | A | none | 104 | 10.9 s | 0.092 (fall delay) |
| INVx8 | A | none | 115 | 38.4 s | 0.108 (rise slew) |
| NAND2xp5 | A | B=1 | 85 | 10.5 s | 0.097 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 10.2 s | 0.103 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 85 | 17.7 s | 0.211 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 85 | 14.6 s | 0.158 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 85 | 13.9 s | 0.102 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 16.2 s | 0.068 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 15.0 s | 0.050 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 17.1 s | 0.049 (rise delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 15.6 s | 0.107 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 17.5 s | 0.105 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 18.6 s | 0.126 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 18.6 s | 0.100 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 17.3 s | 0.129 (fall slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 17.0 s | 0.124 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 16.8 s | 0.100 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 18.5 s | 0.084 (rise delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 18.7 s | 0.096 (rise slew) |
| XNOR2xp5 | A | B=0 | 85 | 22.4 s | 0.049 (rise delay) |
| XNOR2xp5 | A | B=1 | 85 | 21.8 s | 0.029 (rise delay) |
| XNOR2xp5 | B | A=0 | 85 | 19.7 s | 0.082 (rise delay) |
| XNOR2xp5 | B | A=1 | 85 | 22.5 s | 0.049 (fall slew) |

No output crossed a threshold more than once at any training point or centre.

## SL at tt

Arc runs, models and tables from `obringdelay characterise --flavour SL --corner tt` at commit b551ec4; the kit median from `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=tt` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_SL/B2 is left out: AOI22xp5_ASAP7_75t_SL B2 fall_transition table against the model -2.23 ps at 110 ps, 0.675 fF, 11.16 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_SL/B1 is left out: AOI22xp5_ASAP7_75t_SL B1 fall_transition table against the model -1.71 ps at 95 ps, 0.4725 fF, 8.56 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 14 x 16 | 0.967 | 4.97 | 1.47 |
| INVx2 | A | none | negative_unate | rise_transition | 11 x 16 | 0.955 | 3.07 | 1.56 |
| INVx2 | A | none | negative_unate | cell_fall | 14 x 19 | 0.946 | 6.37 | 1.57 |
| INVx2 | A | none | negative_unate | fall_transition | 12 x 15 | 0.971 | 2.58 | 1.28 |
| INVx8 | A | none | negative_unate | cell_rise | 15 x 18 | 0.978 | 4.83 | 2.38 |
| INVx8 | A | none | negative_unate | rise_transition | 13 x 17 | 0.969 | 9.40 | 1.30 |
| INVx8 | A | none | negative_unate | cell_fall | 14 x 20 | 0.995 | 6.33 | 2.15 |
| INVx8 | A | none | negative_unate | fall_transition | 12 x 17 | 0.995 | 8.90 | 1.11 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 13 x 12 | 0.881 | 3.99 | 0.88 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 11 x 12 | 0.882 | 2.63 | 0.88 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 12 x 14 | 0.989 | 5.99 | 1.01 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 10 | 0.876 | 2.23 | 0.88 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 14 x 13 | 0.870 | 4.63 | 1.01 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 11 x 13 | 0.883 | 2.73 | 0.88 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 14 x 15 | 0.985 | 6.33 | 1.34 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 11 x 12 | 0.962 | 2.39 | 0.96 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 12 x 12 | 0.906 | 3.67 | 0.91 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 10 x 10 | 0.989 | 1.99 | 0.99 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 15 | 0.895 | 7.33 | 1.50 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 11 x 12 | 0.923 | 2.63 | 0.92 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 10 x 11 | 0.999 | 3.73 | 1.00 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 11 x 9 | 0.959 | 1.45 | 0.96 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 14 | 0.989 | 6.71 | 1.34 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 11 x 12 | 0.868 | 2.58 | 0.87 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 11 x 11 | 0.718 | 4.19 | 0.72 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 10 | 0.915 | 1.70 | 0.92 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 14 | 0.818 | 6.06 | 1.20 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 11 x 10 | 0.928 | 2.62 | 0.93 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 12 x 11 | 0.880 | 3.66 | 0.88 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.861 | 2.63 | 0.86 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 11 x 11 | 0.966 | 5.04 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 10 | 0.742 | 2.33 | 0.74 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 9 x 12 | 0.970 | 3.46 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 11 x 10 | 0.985 | 2.15 | 0.99 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 12 x 12 | 0.915 | 5.26 | 0.92 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 10 | 0.774 | 2.43 | 0.77 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 9 x 12 | 0.947 | 3.24 | 0.95 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 11 x 9 | 0.968 | 2.10 | 0.97 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 12 x 11 | 0.983 | 5.20 | 0.98 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 10 | 0.774 | 2.43 | 0.77 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 9 x 12 | 0.947 | 3.24 | 0.95 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 11 x 9 | 0.968 | 2.10 | 0.97 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 11 x 11 | 0.966 | 5.04 | 0.97 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 10 | 0.742 | 2.33 | 0.74 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 13 x 11 | 0.974 | 4.49 | 0.97 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.873 | 2.67 | 0.87 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 12 | 0.912 | 5.10 | 1.02 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 11 x 9 | 0.944 | 1.98 | 0.94 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 11 x 12 | 0.842 | 4.52 | 0.84 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 11 x 10 | 0.987 | 2.13 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 14 x 12 | 0.986 | 5.35 | 1.09 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 12 x 9 | 0.964 | 2.10 | 0.96 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 11 x 12 | 0.836 | 4.40 | 0.84 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.921 | 2.06 | 0.92 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 12 | 0.944 | 5.27 | 1.06 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 11 x 9 | 0.977 | 2.09 | 0.98 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 11 x 12 | 0.836 | 4.40 | 0.84 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 11 x 10 | 0.921 | 2.06 | 0.92 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 14 x 12 | 0.912 | 5.10 | 1.02 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 11 x 9 | 0.944 | 1.98 | 0.94 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 13 | 0.917 | 5.01 | 1.08 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 11 | 0.992 | 2.61 | 0.99 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 14 x 15 | 0.855 | 5.66 | 1.19 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 12 | 0.886 | 2.24 | 0.89 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.873 | 3.99 | 0.87 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 11 x 12 | 0.923 | 2.13 | 0.92 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 14 x 15 | 0.855 | 6.11 | 1.26 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 11 x 10 | 0.987 | 2.24 | 0.99 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.920 | 4.01 | 0.92 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 11 | 0.993 | 2.34 | 0.99 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 13 x 15 | 0.999 | 6.20 | 1.30 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 12 | 0.900 | 2.44 | 0.90 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 13 x 12 | 0.886 | 4.42 | 0.89 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 10 | 0.926 | 2.51 | 0.93 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 13 | 0.966 | 5.73 | 0.97 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.885 | 2.35 | 0.89 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 11 x 12 | 0.995 | 3.38 | 0.99 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 11 x 9 | 0.963 | 1.89 | 0.96 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 12 x 13 | 0.971 | 6.15 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.827 | 2.40 | 0.83 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 12 x 12 | 0.967 | 3.40 | 0.97 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 9 | 0.987 | 1.94 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.992 | 6.24 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.910 | 2.40 | 0.91 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 9 x 12 | 0.972 | 3.40 | 0.97 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 11 x 9 | 0.965 | 2.10 | 0.96 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 12 x 12 | 0.911 | 5.23 | 0.91 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 10 | 0.781 | 2.45 | 0.78 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 9 x 7 | 0.977 | 2.38 | 0.98 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.488 | 0.49 | 0.49 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 9 x 7 | 0.852 | 1.69 | 0.85 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.803 | 0.80 | 0.80 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 12 x 12 | 0.973 | 3.39 | 0.97 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 11 x 9 | 0.984 | 1.90 | 0.98 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 12 x 14 | 0.985 | 6.16 | 0.99 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 10 | 0.864 | 2.42 | 0.86 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 9 x 7 | 0.874 | 2.16 | 0.87 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.770 | 0.77 | 0.77 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 9 x 7 | 0.959 | 1.82 | 0.96 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.798 | 0.80 | 0.80 |

| cell | pin | side state | transients | ngspice CPU time | worst model ratio |
|---|---|---|---|---|---|
| INVx2 | A | none | 112 | 11.9 s | 0.084 (rise delay) |
| INVx8 | A | none | 118 | 42.9 s | 0.295 (rise slew) |
| NAND2xp5 | A | B=1 | 85 | 9.3 s | 0.076 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 9.3 s | 0.113 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 94 | 18.2 s | 0.222 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 95 | 19.9 s | 0.127 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 95 | 18.4 s | 0.107 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 15.5 s | 0.064 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 93 | 17.6 s | 0.072 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 94 | 16.8 s | 0.059 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 15.2 s | 0.090 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 92 | 19.1 s | 0.120 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 94 | 21.0 s | 0.117 (rise slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 14.4 s | 0.099 (rise slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 94 | 17.3 s | 0.173 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 92 | 16.0 s | 0.161 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 13.2 s | 0.096 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 94 | 18.1 s | 0.115 (rise slew) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 93 | 18.6 s | 0.131 (rise slew) |
| XNOR2xp5 | A | B=0 | 94 | 28.8 s | 0.060 (rise slew) |
| XNOR2xp5 | A | B=1 | 86 | 23.2 s | 0.038 (rise delay) |
| XNOR2xp5 | B | A=0 | 94 | 25.4 s | 0.127 (rise slew) |
| XNOR2xp5 | B | A=1 | 86 | 23.2 s | 0.061 (fall slew) |

No output crossed a threshold more than once at any training point or centre.

## SL at ss

Arc runs, models and tables from `obringdelay characterise --flavour SL --corner ss` at commit b551ec4; the kit median from `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ss` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_SL/B2 is left out: AOI22xp5_ASAP7_75t_SL B2 fall_transition table against the model -3.87% at 125 ps, 1.71 fF, 7.73 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_SL/B1 is left out: AOI22xp5_ASAP7_75t_SL B1 fall_transition table against the model -3.54% at 115 ps, 1.62 fF, 7.08 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 14 x 17 | 0.969 | 5.69 | 1.57 |
| INVx2 | A | none | negative_unate | rise_transition | 12 x 16 | 0.980 | 2.97 | 1.36 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 19 | 0.921 | 7.50 | 1.81 |
| INVx2 | A | none | negative_unate | fall_transition | 11 x 15 | 0.877 | 2.99 | 1.42 |
| INVx8 | A | none | negative_unate | cell_rise | 14 x 18 | 0.992 | 5.51 | 2.14 |
| INVx8 | A | none | negative_unate | rise_transition | 11 x 18 | 0.914 | 7.15 | 1.53 |
| INVx8 | A | none | negative_unate | cell_fall | 16 x 22 | 0.897 | 7.35 | 2.95 |
| INVx8 | A | none | negative_unate | fall_transition | 11 x 18 | 0.999 | 9.04 | 1.54 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 13 x 12 | 0.954 | 4.66 | 0.95 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 11 x 12 | 0.962 | 2.64 | 0.96 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 12 x 14 | 0.990 | 6.85 | 1.14 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 11 | 0.816 | 2.35 | 0.82 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 15 x 13 | 0.941 | 5.37 | 1.09 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 11 x 12 | 0.918 | 2.95 | 0.92 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 15 x 14 | 0.995 | 6.64 | 1.48 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 11 x 13 | 0.919 | 2.47 | 0.92 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 12 x 12 | 0.934 | 3.78 | 0.93 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 11 x 9 | 0.995 | 2.19 | 1.00 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 16 | 0.999 | 7.47 | 1.65 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 11 x 13 | 0.919 | 2.92 | 0.92 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 10 x 12 | 0.935 | 3.52 | 0.94 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 11 x 8 | 0.974 | 1.71 | 0.97 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 15 | 0.976 | 6.87 | 1.49 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 11 x 12 | 0.958 | 2.88 | 0.96 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 9 x 12 | 0.996 | 3.99 | 1.00 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 10 | 0.877 | 1.71 | 0.88 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 14 | 0.954 | 6.28 | 1.36 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 11 x 11 | 0.899 | 2.87 | 0.90 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.805 | 3.97 | 0.81 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 11 x 11 | 0.904 | 2.18 | 0.90 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 13 x 11 | 0.969 | 5.11 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.784 | 2.28 | 0.78 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 9 x 11 | 0.954 | 3.30 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 11 x 11 | 0.876 | 2.05 | 0.88 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 14 x 13 | 0.972 | 5.64 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 11 | 0.825 | 2.39 | 0.82 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 9 x 11 | 0.886 | 3.15 | 0.89 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.945 | 2.01 | 0.95 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 14 x 11 | 0.982 | 5.48 | 0.94 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.824 | 2.35 | 0.82 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 9 x 11 | 0.886 | 3.15 | 0.89 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 11 x 10 | 0.945 | 2.01 | 0.95 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 13 x 11 | 0.969 | 5.11 | 0.97 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 11 | 0.784 | 2.28 | 0.78 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 12 | 0.953 | 4.87 | 0.95 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 11 x 11 | 0.972 | 2.12 | 0.97 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 13 | 0.939 | 5.35 | 1.07 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 12 x 11 | 0.997 | 2.15 | 1.00 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 11 x 12 | 0.894 | 4.12 | 0.89 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 11 x 11 | 0.975 | 2.06 | 0.98 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.814 | 5.65 | 1.13 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 12 x 10 | 0.967 | 2.27 | 0.97 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 11 x 12 | 0.849 | 4.01 | 0.85 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.982 | 2.02 | 0.98 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 13 | 0.981 | 5.58 | 1.11 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 12 x 10 | 0.945 | 2.24 | 0.95 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 11 x 12 | 0.849 | 4.01 | 0.85 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 11 x 10 | 0.982 | 2.02 | 0.98 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 14 x 13 | 0.939 | 5.35 | 1.07 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 12 x 11 | 0.997 | 2.15 | 1.00 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 13 | 0.955 | 5.28 | 1.14 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 12 | 0.916 | 2.39 | 0.92 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.907 | 5.93 | 1.18 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.860 | 2.19 | 0.86 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.847 | 4.51 | 0.85 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 12 x 11 | 0.912 | 2.30 | 0.91 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.928 | 6.46 | 1.36 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 12 x 12 | 0.976 | 2.23 | 0.98 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.890 | 4.61 | 0.89 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 12 | 0.906 | 2.01 | 0.91 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 14 | 0.980 | 6.56 | 1.41 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.904 | 2.29 | 0.90 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 13 x 12 | 0.960 | 4.45 | 0.96 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 12 | 0.837 | 2.10 | 0.84 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.910 | 5.96 | 0.98 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 11 | 0.857 | 2.35 | 0.86 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 12 x 13 | 0.974 | 3.82 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 11 x 10 | 0.967 | 2.09 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.969 | 6.51 | 1.06 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 11 | 0.942 | 2.34 | 0.94 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 12 x 12 | 0.978 | 3.90 | 0.98 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 10 | 0.984 | 1.86 | 0.98 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.999 | 6.74 | 1.09 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 11 | 0.863 | 2.40 | 0.86 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 9 x 11 | 0.941 | 3.29 | 0.94 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 11 x 10 | 0.981 | 2.00 | 0.98 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 14 x 13 | 0.966 | 5.55 | 0.97 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 11 | 0.831 | 2.35 | 0.83 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 10 x 9 | 0.934 | 2.77 | 0.93 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.610 | 0.61 | 0.61 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 10 x 7 | 0.745 | 1.87 | 0.75 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.732 | 0.73 | 0.73 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 12 x 13 | 0.991 | 3.85 | 0.99 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 11 x 10 | 0.951 | 2.06 | 0.95 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 12 x 14 | 0.980 | 6.51 | 1.08 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 11 | 0.981 | 2.32 | 0.98 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 10 x 8 | 0.928 | 2.70 | 0.93 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.949 | 0.95 | 0.95 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 7 | 0.801 | 1.98 | 0.80 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.826 | 0.83 | 0.83 |

| cell | pin | side state | transients | ngspice CPU time | worst model ratio |
|---|---|---|---|---|---|
| INVx2 | A | none | 116 | 13.6 s | 0.161 (fall delay) |
| INVx8 | A | none | 123 | 39.6 s | 0.181 (rise slew) |
| NAND2xp5 | A | B=1 | 85 | 8.4 s | 0.135 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 7.9 s | 0.145 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 111 | 20.3 s | 0.248 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 114 | 20.3 s | 0.206 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 115 | 21.0 s | 0.120 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 19.3 s | 0.071 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 101 | 22.8 s | 0.075 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 108 | 21.4 s | 0.073 (rise delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 14.5 s | 0.098 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 100 | 19.1 s | 0.128 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 101 | 20.2 s | 0.110 (rise slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 15.6 s | 0.124 (rise slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 105 | 20.5 s | 0.250 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 101 | 18.4 s | 0.182 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 15.7 s | 0.103 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 110 | 24.4 s | 0.161 (rise slew) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 103 | 21.3 s | 0.187 (rise slew) |
| XNOR2xp5 | A | B=0 | 101 | 27.2 s | 0.076 (rise delay) |
| XNOR2xp5 | A | B=1 | 86 | 25.9 s | 0.041 (rise delay) |
| XNOR2xp5 | B | A=0 | 107 | 29.0 s | 0.154 (rise slew) |
| XNOR2xp5 | B | A=1 | 86 | 24.1 s | 0.060 (fall slew) |

No output crossed a threshold more than once at any training point or centre.

## SL at ff

Arc runs, models and tables from `obringdelay characterise --flavour SL --corner ff` at commit b551ec4; the kit median from `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ff` (verdict PASS).

The group without when of AOI22xp5_ASAP7_75t_SL/B2 is left out: AOI22xp5_ASAP7_75t_SL B2 fall_transition table against the model -2.31 ps at 77.5 ps, 0.72 fF, 11.54 of its share with 25 points an axis at most.

The group without when of AOI22xp5_ASAP7_75t_SL/B1 is left out: AOI22xp5_ASAP7_75t_SL B1 fall_transition table against the model -1.41 ps at 67.5 ps, 0.5175 fF, 7.04 of its share with 25 points an axis at most.

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the training grid's points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | training grid | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 14 x 13 | 0.998 | 4.67 | 1.06 |
| INVx2 | A | none | negative_unate | rise_transition | 12 x 13 | 0.907 | 2.79 | 0.91 |
| INVx2 | A | none | negative_unate | cell_fall | 14 x 16 | 0.919 | 6.24 | 1.36 |
| INVx2 | A | none | negative_unate | fall_transition | 12 x 14 | 0.840 | 2.65 | 1.06 |
| INVx8 | A | none | negative_unate | cell_rise | 13 x 15 | 0.998 | 4.51 | 1.40 |
| INVx8 | A | none | negative_unate | rise_transition | 14 x 16 | 0.860 | 5.56 | 1.16 |
| INVx8 | A | none | negative_unate | cell_fall | 13 x 18 | 0.975 | 5.96 | 1.44 |
| INVx8 | A | none | negative_unate | fall_transition | 13 x 17 | 0.982 | 6.98 | 1.19 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 13 x 11 | 0.833 | 3.75 | 0.83 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 11 x 10 | 0.924 | 2.46 | 0.92 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 12 x 13 | 0.884 | 6.55 | 0.88 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 10 | 0.973 | 2.62 | 0.97 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 13 x 12 | 0.993 | 4.45 | 0.99 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 11 x 12 | 0.929 | 2.32 | 0.93 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 13 x 13 | 0.999 | 5.90 | 1.00 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 11 x 10 | 0.977 | 1.84 | 0.98 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 10 x 12 | 0.980 | 3.22 | 0.98 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 11 x 8 | 0.998 | 1.70 | 1.00 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 15 | 0.897 | 7.66 | 1.17 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 11 x 12 | 0.809 | 2.41 | 0.81 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 11 x 11 | 0.923 | 3.96 | 0.92 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 11 x 8 | 0.976 | 1.69 | 0.98 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 14 x 13 | 0.995 | 6.57 | 1.03 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 11 x 9 | 1.000 | 2.05 | 1.00 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 11 x 10 | 0.827 | 4.24 | 0.83 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 11 | 0.822 | 1.87 | 0.82 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 14 x 13 | 0.924 | 5.42 | 0.92 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 12 x 9 | 0.915 | 2.09 | 0.91 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 10 x 11 | 0.952 | 3.71 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.848 | 2.14 | 0.85 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 12 x 11 | 0.953 | 5.11 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 10 | 0.747 | 2.23 | 0.75 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 10 x 11 | 0.965 | 3.51 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 11 x 10 | 0.831 | 2.54 | 0.83 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 12 x 12 | 0.920 | 5.66 | 0.92 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 10 | 0.785 | 2.27 | 0.79 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 10 x 11 | 0.926 | 3.35 | 0.93 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.798 | 2.52 | 0.80 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 12 x 11 | 0.973 | 5.50 | 0.97 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 10 | 0.776 | 2.28 | 0.78 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_rise | 10 x 11 | 0.926 | 3.35 | 0.93 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | rise_transition | 11 x 10 | 0.798 | 2.52 | 0.80 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | cell_fall | 12 x 11 | 0.953 | 5.11 | 0.95 |
| AOI22xp5 | A1 | none (slowest state) | negative_unate | fall_transition | 11 x 10 | 0.747 | 2.23 | 0.75 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 13 x 11 | 0.996 | 5.01 | 1.00 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.898 | 1.93 | 0.90 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 13 x 11 | 0.986 | 4.58 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 11 x 8 | 0.965 | 1.55 | 0.97 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 11 x 11 | 0.904 | 5.01 | 0.90 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 11 x 10 | 0.880 | 2.40 | 0.88 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 14 x 11 | 0.998 | 4.76 | 1.00 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 11 x 9 | 0.950 | 1.63 | 0.95 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 11 x 11 | 0.835 | 4.80 | 0.84 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.779 | 2.40 | 0.78 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 11 | 0.989 | 4.74 | 0.99 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 12 x 8 | 0.997 | 1.62 | 1.00 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_rise | 11 x 11 | 0.835 | 4.80 | 0.84 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | rise_transition | 11 x 10 | 0.779 | 2.40 | 0.78 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | cell_fall | 13 x 11 | 0.986 | 4.58 | 0.99 |
| AOI22xp5 | A2 | none (slowest state) | negative_unate | fall_transition | 11 x 8 | 0.965 | 1.55 | 0.97 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 11 | 0.988 | 4.73 | 0.99 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 10 | 0.963 | 1.88 | 0.96 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 14 x 13 | 0.964 | 5.27 | 0.96 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 9 | 0.975 | 1.83 | 0.98 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 13 x 11 | 0.919 | 3.96 | 0.92 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 11 x 9 | 0.891 | 2.22 | 0.89 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 13 x 13 | 0.984 | 5.94 | 0.98 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 11 x 10 | 0.965 | 2.22 | 0.97 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.939 | 4.18 | 0.94 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 10 | 0.931 | 2.24 | 0.93 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 13 x 14 | 0.962 | 6.08 | 1.03 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 11 x 10 | 0.997 | 2.08 | 1.00 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 13 x 11 | 0.834 | 3.95 | 0.83 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 10 | 0.916 | 1.98 | 0.92 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 11 x 13 | 0.977 | 6.27 | 0.98 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 11 | 0.875 | 2.60 | 0.87 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 12 x 11 | 0.816 | 3.26 | 0.82 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 11 x 9 | 0.891 | 2.26 | 0.89 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 12 x 13 | 0.902 | 6.95 | 0.90 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.828 | 1.94 | 0.83 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 12 x 11 | 0.855 | 3.31 | 0.85 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 9 | 0.960 | 2.29 | 0.96 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 13 | 0.937 | 7.04 | 0.94 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.995 | 2.63 | 0.99 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 10 x 11 | 0.956 | 3.47 | 0.96 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 11 x 10 | 0.795 | 2.51 | 0.80 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 12 x 12 | 0.915 | 5.63 | 0.91 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 10 | 0.783 | 2.29 | 0.78 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 9 x 8 | 0.831 | 2.51 | 0.83 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.566 | 0.57 | 0.57 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 8 x 7 | 0.959 | 1.54 | 0.96 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.989 | 0.99 | 0.99 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 12 x 11 | 0.840 | 3.28 | 0.84 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 11 x 9 | 0.927 | 2.26 | 0.93 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 12 x 13 | 0.918 | 6.99 | 0.92 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 10 | 0.863 | 2.15 | 0.86 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 9 x 7 | 0.825 | 1.82 | 0.82 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.780 | 0.78 | 0.78 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 9 x 7 | 0.897 | 1.81 | 0.90 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 8 x 9 | 0.482 | 1.06 | 0.48 |

| cell | pin | side state | transients | ngspice CPU time | worst model ratio |
|---|---|---|---|---|---|
| INVx2 | A | none | 111 | 10.9 s | 0.116 (rise slew) |
| INVx8 | A | none | 119 | 32.2 s | 0.193 (rise slew) |
| NAND2xp5 | A | B=1 | 85 | 7.6 s | 0.077 (rise slew) |
| NAND2xp5 | B | A=1 | 85 | 7.4 s | 0.088 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 94 | 14.7 s | 0.251 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 94 | 17.1 s | 0.163 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 95 | 17.3 s | 0.088 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 14.9 s | 0.063 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 93 | 14.8 s | 0.061 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 94 | 16.0 s | 0.058 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 15.1 s | 0.085 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 92 | 15.7 s | 0.101 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 94 | 15.6 s | 0.108 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 12.6 s | 0.141 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 94 | 14.8 s | 0.155 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 92 | 16.0 s | 0.138 (fall slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 17.7 s | 0.094 (fall slew) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 94 | 21.1 s | 0.115 (rise slew) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 93 | 18.8 s | 0.134 (rise slew) |
| XNOR2xp5 | A | B=0 | 94 | 22.6 s | 0.058 (rise slew) |
| XNOR2xp5 | A | B=1 | 85 | 17.9 s | 0.056 (fall slew) |
| XNOR2xp5 | B | A=0 | 94 | 17.2 s | 0.105 (rise slew) |
| XNOR2xp5 | B | A=1 | 86 | 17.3 s | 0.101 (fall slew) |

No output crossed a threshold more than once at any training point or centre.
