# Liberty arcs

Every input and side state of the six cells is run in ngspice with a straight input ramp and a lumped load on the 7 x 7 grid of the header's delay template, the load axis scaled by the drive in the cell's name. A bicubic surface over log slew and log load is fitted to log(d + T/2) and to log slew, and checked at the 36 arithmetic centres of the index intervals, which no fit used. Each side state of an input with several (AOI22xp5, XNOR2xp5) is a timing group of its own with its when condition. A ratio is the worst, over the centres, of each point's error over its allowance: the model's share of 4.5% or 1.8 ps against ngspice, and the whole 5% or 2 ps for the table as an NLDM reader interpolates it (bilinearly). The kit median is the median error of every table entry against the kit's own tables, from signoff's reference check. This file is written by `obringdelay report` from the arc results of characterisation and signoff's report, and each section names the runs that made it.

## Summary

Each cell gives the worst ratio with its error and, after the slash, the median error in percent of ngspice, over every unseen centre of every cell, input and side state.

| variant | cells written | model delay | model slew | table delay | table slew | kit median |
|---|---|---|---|---|---|---|
| R-tt | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.162 (+0.73% at 240 ps, 2.16 fF) / 0.06% | 0.223 (+1.00% at 240 ps, 1.08 fF) / 0.07% | 0.146 (+0.73% at 240 ps, 2.16 fF) / 0.06% | 0.201 (+1.00% at 240 ps, 1.08 fF) / 0.08% | 2.65% |
| R-ss | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.180 (+0.81% at 240 ps, 2.16 fF) / 0.04% | 0.444 (+2.00% at 240 ps, 0.54 fF) / 0.06% | 0.162 (+0.81% at 240 ps, 2.16 fF) / 0.05% | 0.399 (+2.00% at 240 ps, 0.54 fF) / 0.05% | 3.40% |
| R-ff | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.140 (+0.63% at 240 ps, 4.32 fF) / 0.08% | 0.208 (-0.37 ps at 60 ps, 0.54 fF) / 0.10% | 0.126 (+0.63% at 240 ps, 4.32 fF) / 0.08% | 0.187 (-0.37 ps at 60 ps, 0.54 fF) / 0.12% | 2.20% |
| L-tt | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.153 (+0.69% at 240 ps, 17.28 fF) / 0.09% | 0.306 (-1.38% at 240 ps, 0.54 fF) / 0.09% | 0.138 (+0.69% at 240 ps, 17.28 fF) / 0.10% | 0.275 (-1.38% at 240 ps, 0.54 fF) / 0.13% | 2.10% |
| L-ss | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.176 (+0.79% at 240 ps, 4.32 fF) / 0.07% | 0.288 (-1.30% at 240 ps, 0.54 fF) / 0.07% | 0.159 (+0.79% at 240 ps, 4.32 fF) / 0.08% | 0.260 (-1.30% at 240 ps, 0.54 fF) / 0.08% | 2.68% |
| L-ff | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.110 (+0.50% at 240 ps, 4.32 fF) / 0.09% | 0.211 (-0.95% at 240 ps, 1.08 fF) / 0.10% | 0.104 (-0.21 ps at 60 ps, 2.16 fF) / 0.11% | 0.204 (-0.41 ps at 60 ps, 1.08 fF) / 0.16% | 1.86% |
| SL-tt | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.107 (+0.48% at 240 ps, 8.64 fF) / 0.09% | 0.222 (-0.40 ps at 60 ps, 0.54 fF) / 0.09% | 0.104 (-0.21 ps at 60 ps, 1.08 fF) / 0.13% | 0.200 (-0.40 ps at 60 ps, 0.54 fF) / 0.14% | 2.24% |
| SL-ss | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.162 (+0.73% at 240 ps, 17.28 fF) / 0.08% | 0.250 (-0.45 ps at 60 ps, 0.54 fF) / 0.07% | 0.145 (+0.73% at 240 ps, 17.28 fF) / 0.11% | 0.225 (-0.45 ps at 60 ps, 0.54 fF) / 0.09% | 2.71% |
| SL-ff | INVx2, INVx8, NAND2xp5, NOR3xp33, AOI22xp5, XNOR2xp5 | 0.088 (+0.39% at 240 ps, 2.16 fF) / 0.09% | 0.251 (-0.45 ps at 60 ps, 1.08 fF) / 0.09% | 0.096 (-0.19 ps at 60 ps, 1.08 fF) / 0.15% | 0.226 (-0.45 ps at 60 ps, 1.08 fF) / 0.15% | 1.97% |

## Histograms per flavour

### R (tt, ss, ff)

9936 model and 9936 table entries at the unseen centres, model or table minus ngspice in percent of ngspice.

| error bin (%) | delay, model | slew, model | delay, table | slew, table |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 0 | 0 | 0 |
| -2 to -1 | 0 | 9 | 25 | 10 |
| -1 to -0.5 | 7 | 87 | 92 | 90 |
| -0.5 to 0 | 2513 | 2334 | 2629 | 2068 |
| 0 to 0.5 | 2387 | 2455 | 2164 | 2543 |
| 0.5 to 1 | 61 | 79 | 58 | 247 |
| 1 to 2 | 0 | 3 | 0 | 9 |
| 2 to 5 | 0 | 1 | 0 | 1 |
| 5 to 10 | 0 | 0 | 0 | 0 |
| 10 and above | 0 | 0 | 0 | 0 |

### L (tt, ss, ff)

9936 model and 9936 table entries at the unseen centres, model or table minus ngspice in percent of ngspice.

| error bin (%) | delay, model | slew, model | delay, table | slew, table |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 0 | 0 | 0 |
| -2 to -1 | 0 | 18 | 92 | 15 |
| -1 to -0.5 | 16 | 93 | 220 | 81 |
| -0.5 to 0 | 2439 | 2372 | 2344 | 1916 |
| 0 to 0.5 | 2457 | 2391 | 2275 | 2645 |
| 0.5 to 1 | 54 | 88 | 37 | 301 |
| 1 to 2 | 2 | 6 | 0 | 10 |
| 2 to 5 | 0 | 0 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 0 |
| 10 and above | 0 | 0 | 0 | 0 |

### SL (tt, ss, ff)

9936 model and 9936 table entries at the unseen centres, model or table minus ngspice in percent of ngspice.

| error bin (%) | delay, model | slew, model | delay, table | slew, table |
|---|---|---|---|---|
| below -10 | 0 | 0 | 5 | 0 |
| -10 to -5 | 0 | 0 | 2 | 0 |
| -5 to -2 | 0 | 0 | 11 | 1 |
| -2 to -1 | 0 | 29 | 183 | 22 |
| -1 to -0.5 | 40 | 92 | 375 | 57 |
| -0.5 to 0 | 2330 | 2374 | 2022 | 1851 |
| 0 to 0.5 | 2529 | 2372 | 2355 | 2595 |
| 0.5 to 1 | 57 | 98 | 15 | 401 |
| 1 to 2 | 4 | 3 | 0 | 41 |
| 2 to 5 | 5 | 0 | 0 | 0 |
| 5 to 10 | 2 | 0 | 0 | 0 |
| 10 and above | 1 | 0 | 0 | 0 |

## R at tt

Arc runs, models and tables from `obringdelay characterise --flavour R --corner tt` at commit 8b4152b; the kit median from `signoff run signoff/obringdelay.toml -D flavour=R -D corners=tt` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the header's 7 x 7 points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | 7 x 7 | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 16 x 20 | 0.844 | 6.76 | 1.63 |
| INVx2 | A | none | negative_unate | rise_transition | 14 x 16 | 0.892 | 6.16 | 1.71 |
| INVx2 | A | none | negative_unate | cell_fall | 16 x 20 | 0.836 | 7.05 | 1.88 |
| INVx2 | A | none | negative_unate | fall_transition | 15 x 17 | 0.756 | 4.92 | 1.32 |
| INVx8 | A | none | negative_unate | cell_rise | 16 x 20 | 0.844 | 6.75 | 1.62 |
| INVx8 | A | none | negative_unate | rise_transition | 14 x 16 | 0.877 | 5.95 | 1.62 |
| INVx8 | A | none | negative_unate | cell_fall | 16 x 20 | 0.826 | 6.91 | 1.86 |
| INVx8 | A | none | negative_unate | fall_transition | 14 x 17 | 0.928 | 4.46 | 1.24 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 16 x 18 | 0.785 | 6.68 | 1.24 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 15 x 18 | 0.780 | 5.57 | 1.55 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 13 x 16 | 0.895 | 5.83 | 1.18 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 13 | 0.790 | 2.67 | 0.79 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 15 x 19 | 0.999 | 6.91 | 1.37 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 15 x 18 | 0.794 | 5.81 | 1.57 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 16 x 19 | 0.859 | 7.24 | 1.43 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 15 x 14 | 0.884 | 4.41 | 1.24 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 14 x 16 | 0.887 | 6.55 | 1.17 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 14 x 12 | 0.941 | 5.23 | 1.32 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 14 x 17 | 0.997 | 6.88 | 1.37 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 14 x 14 | 0.871 | 4.93 | 1.02 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 13 x 13 | 0.940 | 5.06 | 0.94 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 13 x 9 | 0.946 | 3.99 | 0.95 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 14 x 17 | 0.935 | 6.69 | 1.26 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 13 x 12 | 0.992 | 4.78 | 0.99 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 12 x 12 | 0.879 | 4.08 | 0.88 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 8 | 0.922 | 2.29 | 0.92 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 16 | 0.914 | 6.54 | 1.18 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 14 x 12 | 0.892 | 4.62 | 1.03 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 14 x 17 | 0.827 | 5.94 | 1.09 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 14 x 12 | 0.884 | 4.28 | 1.14 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 13 x 14 | 0.897 | 4.80 | 0.90 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 12 x 12 | 0.831 | 2.61 | 0.83 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 13 x 14 | 0.938 | 4.84 | 0.94 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 12 x 13 | 0.948 | 3.65 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 13 x 15 | 0.963 | 4.94 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 12 x 12 | 0.874 | 2.65 | 0.87 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 13 x 13 | 0.858 | 4.68 | 0.86 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 13 x 13 | 0.742 | 3.59 | 0.74 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 13 x 14 | 0.942 | 4.91 | 0.94 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 10 x 11 | 0.991 | 2.39 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 16 | 0.872 | 6.10 | 1.18 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 15 x 12 | 0.896 | 4.37 | 1.12 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 15 x 17 | 0.875 | 6.61 | 1.14 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 15 x 12 | 0.942 | 4.33 | 1.06 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 13 x 16 | 0.816 | 5.00 | 1.03 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 12 x 13 | 0.991 | 3.49 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 14 x 17 | 0.915 | 6.73 | 1.20 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 15 x 12 | 0.942 | 4.25 | 1.08 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 14 | 0.931 | 4.81 | 0.93 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 12 x 13 | 0.973 | 3.53 | 0.97 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 17 | 0.904 | 6.71 | 1.18 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 13 x 12 | 0.979 | 4.11 | 0.98 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 16 x 19 | 0.820 | 7.16 | 1.36 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 13 | 0.981 | 5.45 | 1.32 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 14 x 17 | 0.984 | 6.92 | 1.32 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 15 x 14 | 0.841 | 4.40 | 1.23 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 15 x 16 | 0.983 | 6.38 | 1.20 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 15 x 15 | 0.859 | 4.82 | 1.41 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 14 x 17 | 0.978 | 6.94 | 1.31 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 15 x 12 | 0.856 | 4.23 | 0.98 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 18 | 0.907 | 6.55 | 1.30 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 14 | 0.974 | 4.93 | 1.42 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 14 x 17 | 0.990 | 6.97 | 1.32 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 15 x 14 | 0.824 | 4.35 | 1.21 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 14 x 17 | 0.959 | 6.96 | 1.26 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.923 | 5.35 | 1.35 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 13 x 16 | 0.775 | 5.20 | 1.08 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 12 x 13 | 0.748 | 3.08 | 0.75 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 15 x 16 | 0.908 | 6.17 | 1.26 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.900 | 4.56 | 1.34 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 13 x 16 | 0.764 | 5.17 | 1.06 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 10 x 11 | 0.987 | 2.64 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 16 | 0.976 | 6.35 | 1.19 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.919 | 4.69 | 1.36 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 13 x 16 | 0.795 | 5.34 | 1.09 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 12 x 13 | 0.714 | 2.94 | 0.71 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 13 x 14 | 0.908 | 4.77 | 0.91 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 13 x 12 | 0.929 | 3.61 | 0.93 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 13 x 15 | 0.947 | 4.91 | 0.95 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 12 | 0.904 | 2.46 | 0.90 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 11 x 7 | 0.954 | 3.47 | 0.95 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.872 | 0.87 | 0.87 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 12 x 7 | 0.777 | 2.86 | 0.78 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.637 | 0.64 | 0.64 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 15 x 16 | 0.939 | 6.27 | 1.16 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 14 x 13 | 0.890 | 4.54 | 1.33 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 13 x 16 | 0.766 | 5.25 | 1.03 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 12 | 0.940 | 2.55 | 0.94 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 12 x 7 | 0.947 | 3.51 | 0.95 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 8 | 0.823 | 1.20 | 0.82 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 12 x 7 | 0.791 | 2.76 | 0.79 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.780 | 0.78 | 0.78 |

| cell | pin | side state | transients | ngspice CPU time | worst model ratio |
|---|---|---|---|---|---|
| INVx2 | A | none | 85 | 10.3 s | 0.130 (fall delay) |
| INVx8 | A | none | 85 | 35.3 s | 0.122 (fall delay) |
| NAND2xp5 | A | B=1 | 85 | 11.7 s | 0.145 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 10.6 s | 0.156 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 85 | 17.9 s | 0.223 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 85 | 15.4 s | 0.150 (fall delay) |
| NOR3xp33 | C | A=0 B=0 | 85 | 15.3 s | 0.154 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 19.1 s | 0.125 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 20.4 s | 0.095 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 17.8 s | 0.095 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 19.3 s | 0.161 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 19.9 s | 0.159 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 20.0 s | 0.161 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 19.2 s | 0.160 (rise delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 20.2 s | 0.191 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 19.2 s | 0.170 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 20.2 s | 0.161 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 20.3 s | 0.154 (rise slew) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 18.9 s | 0.149 (rise slew) |
| XNOR2xp5 | A | B=0 | 85 | 26.6 s | 0.094 (rise slew) |
| XNOR2xp5 | A | B=1 | 85 | 30.1 s | 0.039 (rise delay) |
| XNOR2xp5 | B | A=0 | 85 | 25.9 s | 0.154 (rise slew) |
| XNOR2xp5 | B | A=1 | 85 | 30.2 s | 0.055 (fall slew) |

## R at ss

Arc runs, models and tables from `obringdelay characterise --flavour R --corner ss` at commit 8b4152b; the kit median from `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ss` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the header's 7 x 7 points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | 7 x 7 | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 16 x 19 | 0.876 | 7.82 | 1.65 |
| INVx2 | A | none | negative_unate | rise_transition | 14 x 15 | 0.953 | 6.06 | 1.71 |
| INVx2 | A | none | negative_unate | cell_fall | 16 x 18 | 0.888 | 7.12 | 1.45 |
| INVx2 | A | none | negative_unate | fall_transition | 14 x 15 | 0.983 | 5.45 | 1.35 |
| INVx8 | A | none | negative_unate | cell_rise | 16 x 19 | 0.873 | 7.73 | 1.64 |
| INVx8 | A | none | negative_unate | rise_transition | 14 x 15 | 0.907 | 5.79 | 1.66 |
| INVx8 | A | none | negative_unate | cell_fall | 16 x 18 | 0.871 | 7.05 | 1.44 |
| INVx8 | A | none | negative_unate | fall_transition | 14 x 14 | 0.975 | 5.13 | 1.26 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 15 x 17 | 0.919 | 7.04 | 1.23 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 14 x 13 | 0.950 | 5.97 | 1.50 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 13 x 15 | 0.828 | 5.18 | 1.01 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 13 | 0.750 | 2.56 | 0.75 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 16 x 18 | 0.842 | 7.30 | 1.38 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 15 x 16 | 0.823 | 6.32 | 1.51 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 15 x 17 | 0.947 | 6.65 | 1.33 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 15 x 14 | 0.890 | 4.37 | 1.28 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 13 x 16 | 0.789 | 6.07 | 1.05 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 14 x 11 | 0.959 | 6.46 | 1.29 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 16 | 0.884 | 6.12 | 1.25 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 14 x 13 | 0.937 | 4.88 | 1.34 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 13 x 12 | 0.835 | 4.58 | 0.84 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 13 x 11 | 0.892 | 5.11 | 0.89 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 14 x 15 | 0.977 | 5.97 | 1.13 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 14 x 13 | 0.883 | 4.70 | 1.15 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 12 x 14 | 0.814 | 3.83 | 0.73 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 12 x 9 | 0.772 | 2.97 | 0.77 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 14 x 15 | 0.920 | 5.90 | 1.04 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 13 x 13 | 0.988 | 4.56 | 0.99 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 13 x 15 | 0.991 | 6.10 | 1.07 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 13 x 12 | 0.876 | 4.64 | 0.88 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.773 | 4.43 | 0.77 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 12 | 0.771 | 2.59 | 0.77 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.870 | 5.23 | 0.87 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 12 x 12 | 0.947 | 3.61 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 13 x 12 | 0.812 | 4.57 | 0.81 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 12 | 0.756 | 2.54 | 0.76 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 13 x 13 | 0.785 | 5.05 | 0.79 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 12 x 11 | 0.902 | 3.67 | 0.90 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 13 x 12 | 0.801 | 4.53 | 0.80 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 12 | 0.701 | 2.35 | 0.70 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 15 x 17 | 0.863 | 6.24 | 1.17 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 14 x 12 | 0.819 | 4.84 | 1.15 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 13 x 14 | 0.995 | 6.03 | 1.11 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 15 x 12 | 0.869 | 4.33 | 1.04 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.949 | 5.40 | 0.95 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 14 x 11 | 0.807 | 3.93 | 1.03 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 13 x 15 | 0.954 | 6.13 | 1.06 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 15 x 13 | 0.769 | 4.21 | 1.06 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.876 | 5.18 | 0.88 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 13 x 12 | 0.706 | 3.79 | 0.71 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 13 x 15 | 0.934 | 6.13 | 1.04 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 13 x 12 | 0.949 | 4.09 | 0.95 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 15 x 17 | 0.993 | 7.16 | 1.38 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 15 x 15 | 0.887 | 5.64 | 1.48 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.859 | 6.26 | 1.20 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 15 x 14 | 0.884 | 4.37 | 1.26 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 15 x 16 | 0.841 | 6.71 | 1.09 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 15 x 13 | 0.818 | 5.08 | 1.34 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.864 | 6.32 | 1.18 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 15 x 13 | 0.855 | 4.29 | 1.10 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 17 | 0.915 | 6.94 | 1.17 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 15 x 13 | 0.879 | 5.34 | 1.36 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 16 | 0.867 | 6.33 | 1.21 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 15 x 14 | 0.902 | 4.32 | 1.24 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 16 x 15 | 0.936 | 6.98 | 1.26 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 14 x 13 | 0.861 | 5.49 | 1.34 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 13 x 13 | 0.907 | 4.69 | 0.91 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 13 | 0.804 | 2.80 | 0.80 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 13 x 14 | 0.949 | 6.51 | 1.03 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 15 x 13 | 0.757 | 4.61 | 1.23 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 13 x 13 | 0.897 | 4.71 | 0.90 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 12 | 0.983 | 2.50 | 0.98 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 16 | 0.842 | 6.67 | 1.08 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 15 x 13 | 0.785 | 4.86 | 1.28 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 13 x 13 | 0.915 | 4.76 | 0.92 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 13 | 0.769 | 2.70 | 0.77 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 13 x 12 | 0.844 | 5.14 | 0.84 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 12 x 11 | 0.930 | 3.63 | 0.93 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 13 x 12 | 0.811 | 4.54 | 0.81 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 12 | 0.680 | 2.30 | 0.68 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 11 x 7 | 0.959 | 2.90 | 0.96 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.720 | 0.72 | 0.72 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 12 x 7 | 0.731 | 2.90 | 0.73 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.648 | 0.65 | 0.65 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 13 x 14 | 0.996 | 6.57 | 1.05 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 15 x 13 | 0.747 | 4.55 | 1.20 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 13 x 12 | 0.872 | 4.72 | 0.87 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 13 | 0.699 | 2.52 | 0.70 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 12 x 7 | 0.797 | 2.97 | 0.80 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 8 | 0.971 | 1.19 | 0.97 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 11 x 7 | 0.972 | 3.10 | 0.97 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 16 x 16 | 0.897 | 30.09 | 2.63 |

| cell | pin | side state | transients | ngspice CPU time | worst model ratio |
|---|---|---|---|---|---|
| INVx2 | A | none | 85 | 11.5 s | 0.157 (rise delay) |
| INVx8 | A | none | 85 | 39.2 s | 0.153 (fall delay) |
| NAND2xp5 | A | B=1 | 85 | 12.6 s | 0.179 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 12.8 s | 0.200 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 85 | 19.6 s | 0.444 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 85 | 19.8 s | 0.295 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 85 | 19.3 s | 0.161 (fall slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 22.2 s | 0.141 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 22.9 s | 0.127 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 21.9 s | 0.132 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 21.6 s | 0.170 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 24.2 s | 0.160 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 21.0 s | 0.162 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 20.7 s | 0.206 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 22.8 s | 0.180 (rise delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 21.4 s | 0.205 (fall slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 22.1 s | 0.176 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 23.2 s | 0.177 (rise delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 21.5 s | 0.176 (rise delay) |
| XNOR2xp5 | A | B=0 | 85 | 33.0 s | 0.124 (rise slew) |
| XNOR2xp5 | A | B=1 | 85 | 33.6 s | 0.049 (rise slew) |
| XNOR2xp5 | B | A=0 | 85 | 28.3 s | 0.178 (rise delay) |
| XNOR2xp5 | B | A=1 | 85 | 31.2 s | 0.380 (fall slew) |

## R at ff

Arc runs, models and tables from `obringdelay characterise --flavour R --corner ff` at commit 8b4152b; the kit median from `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ff` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the header's 7 x 7 points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | 7 x 7 | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 15 x 20 | 0.839 | 6.99 | 1.50 |
| INVx2 | A | none | negative_unate | rise_transition | 14 x 16 | 0.888 | 5.70 | 1.49 |
| INVx2 | A | none | negative_unate | cell_fall | 16 x 19 | 0.841 | 7.07 | 2.01 |
| INVx2 | A | none | negative_unate | fall_transition | 12 x 15 | 0.990 | 4.65 | 1.30 |
| INVx8 | A | none | negative_unate | cell_rise | 15 x 20 | 0.814 | 6.84 | 1.46 |
| INVx8 | A | none | negative_unate | rise_transition | 14 x 16 | 0.860 | 5.19 | 1.32 |
| INVx8 | A | none | negative_unate | cell_fall | 16 x 19 | 0.824 | 6.96 | 1.95 |
| INVx8 | A | none | negative_unate | fall_transition | 13 x 14 | 0.993 | 4.19 | 1.14 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 15 x 16 | 0.889 | 5.91 | 1.40 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 14 x 16 | 0.781 | 5.13 | 1.49 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 12 x 16 | 0.984 | 6.13 | 1.06 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 12 x 13 | 0.735 | 2.95 | 0.73 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 14 x 17 | 0.949 | 6.07 | 1.50 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 14 x 15 | 0.796 | 5.13 | 1.53 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 16 x 17 | 0.901 | 6.81 | 1.91 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 15 x 14 | 0.961 | 4.02 | 1.17 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 14 x 16 | 0.890 | 6.29 | 1.19 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 15 x 15 | 0.979 | 4.59 | 1.12 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 16 x 18 | 0.832 | 6.69 | 1.50 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 15 x 15 | 0.917 | 4.26 | 1.11 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 13 x 15 | 0.957 | 4.78 | 0.96 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 13 x 12 | 0.851 | 3.48 | 0.85 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 14 x 16 | 0.998 | 6.51 | 1.39 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 13 x 14 | 0.913 | 4.14 | 1.11 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 11 x 13 | 0.977 | 3.49 | 0.98 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 10 x 8 | 0.983 | 2.53 | 0.98 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 14 x 15 | 0.975 | 6.36 | 1.70 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 13 x 14 | 0.848 | 4.04 | 1.09 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 14 x 15 | 0.854 | 5.18 | 1.44 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 14 x 12 | 0.697 | 3.76 | 0.91 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 12 x 15 | 0.873 | 4.96 | 0.98 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.945 | 2.63 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 12 x 15 | 0.936 | 4.45 | 1.08 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 12 x 11 | 0.896 | 3.24 | 0.90 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 12 x 15 | 0.909 | 5.18 | 1.05 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 11 | 0.950 | 2.63 | 0.95 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 13 x 13 | 0.864 | 4.33 | 0.86 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 12 x 10 | 0.976 | 3.18 | 0.98 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 12 x 15 | 0.905 | 5.07 | 1.02 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 12 x 11 | 0.828 | 2.63 | 0.83 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 15 | 0.928 | 5.33 | 1.49 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 14 x 14 | 0.769 | 3.68 | 1.07 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.977 | 6.30 | 1.78 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 14 x 14 | 0.795 | 3.87 | 1.07 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 12 x 17 | 0.956 | 4.72 | 1.21 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 12 x 12 | 0.881 | 3.21 | 0.88 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 14 x 15 | 0.998 | 6.40 | 1.80 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 14 x 14 | 0.805 | 3.78 | 1.03 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 15 | 0.808 | 4.54 | 0.94 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 12 x 11 | 0.937 | 3.16 | 0.94 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.992 | 6.36 | 1.79 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 13 x 12 | 0.993 | 3.62 | 0.99 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 16 x 18 | 0.824 | 6.44 | 1.76 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 15 x 16 | 0.929 | 4.76 | 1.35 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 16 x 17 | 0.849 | 6.52 | 1.82 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 15 x 14 | 0.919 | 4.01 | 1.06 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 15 x 16 | 0.886 | 6.21 | 1.26 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 13 x 14 | 1.000 | 4.42 | 1.10 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 16 x 17 | 0.848 | 6.54 | 1.45 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 15 x 13 | 0.834 | 3.77 | 1.02 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 17 | 0.935 | 6.32 | 1.36 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 13 x 14 | 0.990 | 4.42 | 1.37 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 16 x 17 | 0.860 | 6.58 | 1.84 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 15 x 14 | 0.893 | 3.93 | 1.16 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 14 x 15 | 0.990 | 6.27 | 1.72 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 13 x 14 | 0.986 | 4.66 | 1.34 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 16 | 0.921 | 5.55 | 0.97 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 12 x 12 | 0.998 | 2.91 | 1.00 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 14 x 15 | 0.977 | 6.02 | 1.16 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 13 x 13 | 0.982 | 4.38 | 0.98 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.962 | 5.57 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 12 x 11 | 0.925 | 2.75 | 0.92 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 15 x 16 | 0.871 | 6.09 | 1.25 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 13 x 14 | 0.981 | 4.41 | 1.31 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 15 | 0.929 | 5.69 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 12 x 13 | 0.705 | 2.84 | 0.70 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 12 x 15 | 0.933 | 4.40 | 0.91 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 12 x 11 | 0.810 | 3.18 | 0.81 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 12 x 15 | 0.892 | 5.13 | 1.04 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 11 | 0.924 | 2.57 | 0.92 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 11 x 7 | 0.919 | 2.60 | 0.92 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.728 | 0.73 | 0.73 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 10 x 7 | 0.985 | 2.43 | 0.99 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.711 | 0.71 | 0.71 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 15 x 17 | 0.853 | 6.04 | 1.21 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 13 x 13 | 0.972 | 4.35 | 0.97 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 12 x 15 | 0.896 | 5.56 | 0.98 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 13 x 12 | 0.633 | 2.80 | 0.63 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 12 x 7 | 0.936 | 2.84 | 0.94 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.910 | 0.91 | 0.91 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 7 | 0.990 | 2.42 | 0.99 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.917 | 0.92 | 0.92 |

| cell | pin | side state | transients | ngspice CPU time | worst model ratio |
|---|---|---|---|---|---|
| INVx2 | A | none | 85 | 11.0 s | 0.131 (rise delay) |
| INVx8 | A | none | 90 | 38.1 s | 0.127 (rise delay) |
| NAND2xp5 | A | B=1 | 85 | 11.2 s | 0.083 (rise slew) |
| NAND2xp5 | B | A=1 | 85 | 11.6 s | 0.094 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 85 | 21.0 s | 0.208 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 85 | 16.9 s | 0.120 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 85 | 15.9 s | 0.097 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 19.9 s | 0.070 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 19.1 s | 0.055 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 19.9 s | 0.059 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 20.9 s | 0.080 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 18.5 s | 0.080 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 18.8 s | 0.080 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 19.2 s | 0.123 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 19.3 s | 0.138 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 19.0 s | 0.133 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 20.3 s | 0.083 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 18.8 s | 0.140 (rise delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 19.6 s | 0.132 (rise delay) |
| XNOR2xp5 | A | B=0 | 85 | 25.2 s | 0.056 (rise slew) |
| XNOR2xp5 | A | B=1 | 85 | 29.3 s | 0.039 (rise delay) |
| XNOR2xp5 | B | A=0 | 85 | 23.9 s | 0.134 (rise delay) |
| XNOR2xp5 | B | A=1 | 85 | 25.6 s | 0.062 (rise slew) |

## L at tt

Arc runs, models and tables from `obringdelay characterise --flavour L --corner tt` at commit 8b4152b; the kit median from `signoff run signoff/obringdelay.toml -D flavour=L -D corners=tt` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the header's 7 x 7 points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | 7 x 7 | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 14 x 16 | 0.997 | 6.64 | 1.37 |
| INVx2 | A | none | negative_unate | rise_transition | 14 x 15 | 0.983 | 4.86 | 1.23 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 20 | 0.907 | 7.34 | 1.63 |
| INVx2 | A | none | negative_unate | fall_transition | 13 x 15 | 0.906 | 4.05 | 1.16 |
| INVx8 | A | none | negative_unate | cell_rise | 14 x 16 | 0.970 | 6.47 | 1.33 |
| INVx8 | A | none | negative_unate | rise_transition | 13 x 15 | 0.953 | 4.33 | 1.06 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 20 | 0.883 | 7.20 | 1.58 |
| INVx8 | A | none | negative_unate | fall_transition | 13 x 13 | 0.995 | 3.54 | 0.99 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 14 x 15 | 0.916 | 5.37 | 1.17 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 14 x 14 | 0.856 | 4.45 | 1.25 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 12 x 15 | 0.959 | 6.22 | 1.07 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 12 x 13 | 0.730 | 3.19 | 0.73 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 14 x 17 | 0.860 | 5.65 | 1.29 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 14 x 14 | 0.959 | 4.56 | 1.36 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 16 x 17 | 0.899 | 6.60 | 1.65 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 15 x 13 | 0.881 | 3.27 | 1.09 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 13 x 14 | 0.969 | 5.07 | 0.97 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 14 x 13 | 0.991 | 3.66 | 1.29 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 16 x 17 | 0.880 | 6.77 | 1.89 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 12 x 13 | 0.997 | 3.49 | 1.00 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 11 x 13 | 0.964 | 3.65 | 0.96 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 12 x 11 | 0.892 | 2.49 | 0.89 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 14 x 16 | 0.991 | 6.53 | 1.82 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 12 x 13 | 0.939 | 3.27 | 0.94 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 9 x 13 | 0.954 | 3.35 | 0.95 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 10 x 8 | 0.977 | 1.39 | 0.98 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 14 x 15 | 0.938 | 6.32 | 1.76 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 12 x 12 | 0.880 | 3.06 | 0.88 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 12 x 14 | 0.993 | 4.64 | 1.08 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 12 x 12 | 0.852 | 3.07 | 0.85 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 12 x 14 | 0.792 | 4.76 | 0.84 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 12 x 11 | 0.808 | 2.34 | 0.81 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 12 x 13 | 0.849 | 3.75 | 0.85 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 10 x 9 | 0.932 | 2.29 | 0.93 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 12 x 14 | 0.832 | 5.04 | 0.89 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 12 x 11 | 0.807 | 2.33 | 0.81 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 12 x 13 | 0.845 | 3.68 | 0.85 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 10 x 9 | 0.911 | 2.25 | 0.91 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 12 x 14 | 0.808 | 4.89 | 0.86 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 8 | 0.956 | 2.22 | 0.96 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 13 x 15 | 0.935 | 4.89 | 1.10 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 12 x 12 | 0.922 | 3.14 | 0.92 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.882 | 5.92 | 1.23 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 12 x 13 | 0.926 | 2.88 | 0.93 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 13 x 15 | 0.730 | 4.17 | 0.87 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 11 x 12 | 0.978 | 2.42 | 0.98 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 14 x 15 | 0.904 | 6.04 | 1.42 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 11 x 13 | 0.944 | 2.69 | 0.94 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 12 x 13 | 0.965 | 4.06 | 0.97 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 11 x 12 | 0.810 | 2.39 | 0.81 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.881 | 5.99 | 1.38 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 14 x 12 | 0.814 | 2.59 | 0.91 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 15 | 0.954 | 5.89 | 1.36 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 13 x 14 | 0.952 | 3.85 | 1.19 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 14 x 15 | 0.967 | 6.13 | 1.52 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 13 | 0.881 | 3.31 | 1.06 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 14 x 15 | 0.920 | 5.59 | 1.08 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 15 x 13 | 0.853 | 3.70 | 0.86 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 14 x 15 | 0.981 | 6.28 | 1.50 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 12 x 13 | 0.961 | 3.14 | 0.96 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 13 x 16 | 0.985 | 5.68 | 1.16 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 13 | 0.947 | 3.58 | 0.95 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 14 x 16 | 0.979 | 6.32 | 1.54 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 15 x 13 | 0.905 | 3.39 | 1.02 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 14 x 15 | 0.877 | 5.62 | 1.26 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 13 x 14 | 0.797 | 3.62 | 1.11 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.867 | 5.48 | 0.95 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 12 x 13 | 0.642 | 2.82 | 0.64 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 13 x 13 | 0.978 | 5.26 | 0.98 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 13 x 11 | 0.929 | 3.56 | 0.93 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.883 | 5.68 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 12 x 9 | 0.968 | 2.90 | 0.97 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 14 x 15 | 0.851 | 5.31 | 1.04 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 13 x 12 | 0.984 | 3.50 | 0.98 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.916 | 5.86 | 1.00 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 12 x 13 | 0.690 | 2.98 | 0.69 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 12 x 13 | 0.850 | 3.74 | 0.85 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 10 x 9 | 0.886 | 2.24 | 0.89 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 12 x 14 | 0.809 | 4.96 | 0.88 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 12 x 9 | 0.832 | 2.48 | 0.83 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 11 x 7 | 0.966 | 2.69 | 0.97 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.642 | 0.64 | 0.64 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 10 x 7 | 0.835 | 2.02 | 0.83 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.679 | 0.68 | 0.68 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 14 x 15 | 0.829 | 5.27 | 1.01 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 13 x 11 | 0.929 | 3.54 | 0.93 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 12 x 14 | 0.885 | 5.68 | 0.99 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 12 x 13 | 0.762 | 3.14 | 0.76 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 12 x 7 | 0.940 | 2.77 | 0.94 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.934 | 0.93 | 0.93 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 7 | 0.849 | 2.02 | 0.85 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.897 | 0.90 | 0.90 |

| cell | pin | side state | transients | ngspice CPU time | worst model ratio |
|---|---|---|---|---|---|
| INVx2 | A | none | 87 | 12.1 s | 0.153 (rise delay) |
| INVx8 | A | none | 99 | 43.8 s | 0.146 (rise delay) |
| NAND2xp5 | A | B=1 | 85 | 11.2 s | 0.113 (rise slew) |
| NAND2xp5 | B | A=1 | 85 | 11.3 s | 0.119 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 85 | 16.2 s | 0.306 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 85 | 15.6 s | 0.197 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 85 | 16.6 s | 0.093 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 20.1 s | 0.081 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 19.4 s | 0.068 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 20.0 s | 0.073 (rise delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 20.5 s | 0.073 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 19.3 s | 0.082 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 18.8 s | 0.087 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 19.3 s | 0.109 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 18.6 s | 0.149 (rise delay) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 18.7 s | 0.144 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 20.4 s | 0.075 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 19.7 s | 0.152 (rise delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 19.0 s | 0.147 (rise delay) |
| XNOR2xp5 | A | B=0 | 85 | 27.1 s | 0.070 (rise delay) |
| XNOR2xp5 | A | B=1 | 85 | 28.3 s | 0.046 (rise delay) |
| XNOR2xp5 | B | A=0 | 85 | 24.1 s | 0.148 (rise delay) |
| XNOR2xp5 | B | A=1 | 85 | 25.9 s | 0.053 (rise slew) |

## L at ss

Arc runs, models and tables from `obringdelay characterise --flavour L --corner ss` at commit 8b4152b; the kit median from `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ss` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the header's 7 x 7 points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | 7 x 7 | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 15 x 21 | 0.833 | 6.57 | 1.51 |
| INVx2 | A | none | negative_unate | rise_transition | 15 x 16 | 0.786 | 5.21 | 1.48 |
| INVx2 | A | none | negative_unate | cell_fall | 16 x 20 | 0.864 | 7.17 | 1.95 |
| INVx2 | A | none | negative_unate | fall_transition | 14 x 14 | 0.888 | 3.98 | 1.12 |
| INVx8 | A | none | negative_unate | cell_rise | 14 x 17 | 0.990 | 6.51 | 1.48 |
| INVx8 | A | none | negative_unate | rise_transition | 14 x 15 | 0.993 | 4.94 | 1.38 |
| INVx8 | A | none | negative_unate | cell_fall | 16 x 20 | 0.859 | 7.03 | 1.93 |
| INVx8 | A | none | negative_unate | fall_transition | 14 x 14 | 0.820 | 3.56 | 1.03 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 14 x 16 | 0.833 | 6.10 | 1.11 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 15 x 13 | 0.864 | 4.31 | 1.26 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 13 x 16 | 0.841 | 5.85 | 1.10 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 12 x 13 | 0.776 | 3.12 | 0.78 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 14 x 16 | 0.924 | 6.44 | 1.25 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 14 x 14 | 0.905 | 4.64 | 1.33 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 16 x 19 | 0.855 | 7.15 | 1.39 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 12 x 13 | 0.991 | 3.31 | 0.99 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 13 x 12 | 0.971 | 5.09 | 0.97 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 14 x 10 | 0.913 | 3.80 | 1.24 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 16 x 19 | 0.864 | 7.30 | 1.40 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 13 x 13 | 0.959 | 3.79 | 0.96 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 12 x 12 | 0.806 | 4.29 | 0.81 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 12 x 10 | 0.971 | 3.16 | 0.97 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 14 x 17 | 0.962 | 6.99 | 1.29 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 13 x 12 | 0.994 | 3.56 | 0.99 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 10 x 12 | 0.985 | 3.47 | 0.98 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 9 | 0.969 | 1.98 | 0.97 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 15 x 17 | 0.900 | 6.71 | 1.19 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 14 x 12 | 0.821 | 3.33 | 0.82 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 13 x 12 | 0.957 | 5.34 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 13 x 12 | 0.930 | 3.20 | 0.93 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 13 x 14 | 0.870 | 4.69 | 0.87 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.812 | 1.94 | 0.81 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 13 x 13 | 0.744 | 3.88 | 0.74 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 11 x 11 | 0.964 | 2.52 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 13 x 14 | 0.921 | 4.92 | 0.92 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 10 | 0.924 | 1.92 | 0.92 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 13 x 13 | 0.710 | 3.81 | 0.71 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 11 x 12 | 0.784 | 2.52 | 0.78 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 13 x 14 | 0.888 | 4.81 | 0.89 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 10 | 0.910 | 1.88 | 0.91 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 14 x 17 | 0.787 | 5.69 | 1.04 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 13 x 13 | 0.928 | 3.49 | 0.93 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 17 | 0.817 | 6.17 | 1.06 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 11 x 13 | 0.955 | 3.12 | 0.96 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 13 x 14 | 0.862 | 4.19 | 0.86 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 12 x 12 | 0.847 | 2.59 | 0.85 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 14 x 17 | 0.860 | 6.35 | 1.13 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 12 x 13 | 0.877 | 2.92 | 0.88 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 13 x 13 | 0.796 | 4.10 | 0.80 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 12 x 11 | 0.975 | 2.62 | 0.97 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 17 | 0.832 | 6.26 | 1.09 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 11 x 12 | 0.939 | 2.82 | 0.94 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 17 | 0.922 | 6.58 | 1.23 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 17 x 13 | 0.774 | 4.19 | 1.09 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 14 x 17 | 0.919 | 6.52 | 1.23 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 13 x 13 | 0.941 | 3.27 | 0.94 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 15 x 16 | 0.790 | 5.39 | 1.02 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 16 x 14 | 0.762 | 3.72 | 1.07 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 14 x 17 | 0.923 | 6.66 | 1.22 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 12 x 13 | 0.914 | 3.13 | 0.91 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 16 | 0.868 | 5.52 | 1.10 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 15 x 15 | 0.799 | 4.32 | 1.34 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 14 x 17 | 0.956 | 6.76 | 1.27 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 12 x 13 | 0.972 | 3.18 | 0.97 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 14 x 17 | 0.846 | 6.22 | 1.11 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 15 x 13 | 0.728 | 3.91 | 1.04 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 13 x 16 | 0.736 | 5.08 | 0.97 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 12 x 12 | 0.941 | 2.63 | 0.94 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 13 x 12 | 0.985 | 5.06 | 0.98 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 13 x 11 | 0.948 | 3.51 | 0.95 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 13 x 15 | 0.850 | 5.22 | 0.98 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.993 | 2.43 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 13 x 13 | 0.973 | 5.16 | 0.97 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 16 x 14 | 0.709 | 3.51 | 1.00 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 13 x 16 | 0.775 | 5.44 | 1.02 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 12 x 12 | 0.957 | 2.69 | 0.96 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 13 x 13 | 0.732 | 3.88 | 0.73 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 11 x 12 | 0.828 | 2.43 | 0.83 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 13 x 14 | 0.909 | 4.86 | 0.91 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 10 | 0.851 | 1.90 | 0.85 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 12 x 7 | 0.776 | 3.19 | 0.78 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.660 | 0.66 | 0.66 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 10 x 7 | 0.949 | 2.18 | 0.95 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.604 | 0.60 | 0.60 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 13 x 13 | 0.942 | 5.12 | 0.94 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 14 x 11 | 0.939 | 3.50 | 1.12 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 13 x 16 | 0.748 | 5.24 | 1.00 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 11 | 0.902 | 2.56 | 0.90 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 13 x 7 | 0.805 | 3.36 | 0.81 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 8 x 7 | 0.794 | 1.09 | 0.79 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 7 | 0.953 | 2.25 | 0.95 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.942 | 0.94 | 0.94 |

| cell | pin | side state | transients | ngspice CPU time | worst model ratio |
|---|---|---|---|---|---|
| INVx2 | A | none | 94 | 13.1 s | 0.157 (rise slew) |
| INVx8 | A | none | 101 | 48.0 s | 0.149 (rise slew) |
| NAND2xp5 | A | B=1 | 85 | 11.8 s | 0.141 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 11.3 s | 0.164 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 85 | 17.5 s | 0.193 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 88 | 17.8 s | 0.201 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 90 | 18.0 s | 0.176 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 19.9 s | 0.138 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 88 | 22.4 s | 0.093 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 91 | 24.0 s | 0.097 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 19.3 s | 0.161 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 87 | 21.8 s | 0.162 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 89 | 23.4 s | 0.162 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 18.1 s | 0.166 (rise delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 89 | 23.4 s | 0.230 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 87 | 21.5 s | 0.288 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 19.1 s | 0.166 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 91 | 23.1 s | 0.145 (rise slew) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 88 | 22.2 s | 0.194 (rise slew) |
| XNOR2xp5 | A | B=0 | 89 | 30.3 s | 0.089 (rise slew) |
| XNOR2xp5 | A | B=1 | 86 | 32.7 s | 0.042 (rise delay) |
| XNOR2xp5 | B | A=0 | 91 | 30.9 s | 0.144 (rise slew) |
| XNOR2xp5 | B | A=1 | 86 | 28.3 s | 0.066 (fall slew) |

## L at ff

Arc runs, models and tables from `obringdelay characterise --flavour L --corner ff` at commit 8b4152b; the kit median from `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ff` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the header's 7 x 7 points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | 7 x 7 | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 14 x 17 | 0.881 | 5.37 | 1.50 |
| INVx2 | A | none | negative_unate | rise_transition | 13 x 14 | 0.850 | 3.55 | 1.08 |
| INVx2 | A | none | negative_unate | cell_fall | 15 x 20 | 0.803 | 6.68 | 1.55 |
| INVx2 | A | none | negative_unate | fall_transition | 13 x 13 | 0.836 | 3.10 | 0.84 |
| INVx8 | A | none | negative_unate | cell_rise | 14 x 17 | 0.837 | 5.19 | 1.47 |
| INVx8 | A | none | negative_unate | rise_transition | 12 x 13 | 0.995 | 3.00 | 0.99 |
| INVx8 | A | none | negative_unate | cell_fall | 15 x 21 | 0.768 | 6.35 | 1.51 |
| INVx8 | A | none | negative_unate | fall_transition | 11 x 13 | 0.897 | 2.65 | 0.90 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 14 x 14 | 0.937 | 5.14 | 1.04 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 12 x 13 | 0.905 | 3.33 | 0.90 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 12 x 15 | 0.846 | 5.79 | 1.10 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 10 x 11 | 0.884 | 2.76 | 0.88 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 13 x 15 | 0.892 | 5.46 | 1.16 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 12 x 13 | 0.949 | 3.56 | 0.95 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 15 x 20 | 0.838 | 6.76 | 1.47 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 11 x 12 | 0.976 | 3.10 | 0.98 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 13 x 15 | 0.963 | 4.52 | 1.02 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 13 x 12 | 0.981 | 3.06 | 0.98 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 16 x 19 | 0.832 | 6.97 | 1.53 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 12 x 12 | 0.856 | 3.15 | 0.86 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 11 x 12 | 0.944 | 3.36 | 0.94 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 10 x 10 | 0.972 | 1.81 | 0.97 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 16 x 16 | 0.829 | 6.68 | 1.22 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 11 x 12 | 0.984 | 2.67 | 0.98 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 10 x 12 | 0.981 | 3.69 | 0.98 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 9 | 0.807 | 1.48 | 0.81 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 14 x 14 | 0.953 | 6.41 | 1.13 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 11 x 11 | 0.987 | 2.35 | 0.99 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 12 x 12 | 0.960 | 4.39 | 0.96 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.861 | 2.06 | 0.86 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 11 x 14 | 0.951 | 4.77 | 0.79 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 8 | 0.990 | 2.05 | 0.99 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 10 x 12 | 0.977 | 3.37 | 0.98 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 11 x 8 | 0.907 | 1.95 | 0.91 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 12 x 15 | 0.759 | 4.93 | 0.82 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 8 | 0.936 | 1.96 | 0.94 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 11 x 12 | 0.889 | 3.19 | 0.89 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 11 x 8 | 0.844 | 1.89 | 0.84 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 11 x 14 | 0.989 | 4.82 | 0.83 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 8 | 0.889 | 1.81 | 0.89 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 13 x 15 | 0.750 | 4.70 | 1.02 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 12 x 11 | 0.864 | 2.32 | 0.86 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.877 | 5.97 | 1.06 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 11 x 12 | 0.965 | 2.23 | 0.96 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 12 x 15 | 0.801 | 4.21 | 0.83 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 11 x 9 | 0.953 | 2.14 | 0.95 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 14 x 15 | 0.916 | 6.14 | 1.12 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 11 x 12 | 0.899 | 2.17 | 0.90 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 12 x 12 | 0.823 | 4.10 | 0.82 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 12 x 11 | 0.817 | 2.30 | 0.82 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.895 | 6.08 | 1.07 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.888 | 2.01 | 0.89 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 14 x 15 | 0.891 | 6.06 | 1.24 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 12 | 0.956 | 3.13 | 1.06 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 13 x 15 | 0.987 | 6.31 | 1.34 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 12 | 0.907 | 2.97 | 0.93 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 13 x 13 | 0.990 | 4.90 | 0.99 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 14 x 13 | 0.874 | 3.03 | 1.02 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 16 x 18 | 0.806 | 6.44 | 1.36 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 12 x 12 | 0.800 | 2.65 | 0.80 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 13 x 15 | 0.808 | 4.96 | 1.04 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 14 x 13 | 0.848 | 3.08 | 1.01 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 15 x 20 | 0.798 | 6.50 | 1.40 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 14 x 12 | 0.865 | 3.09 | 0.96 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 14 x 14 | 0.944 | 5.72 | 1.11 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 12 | 0.957 | 2.89 | 0.96 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 15 | 0.764 | 5.49 | 1.04 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 10 x 11 | 0.922 | 2.60 | 0.92 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 13 x 13 | 0.866 | 4.50 | 0.87 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 11 x 12 | 0.994 | 2.64 | 0.99 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 12 x 15 | 0.806 | 5.79 | 0.94 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 12 x 12 | 0.649 | 2.65 | 0.65 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 13 x 13 | 0.907 | 4.55 | 0.91 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 13 | 0.921 | 2.64 | 0.92 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 15 | 0.814 | 5.92 | 1.11 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.974 | 2.80 | 0.97 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 10 x 12 | 0.968 | 3.37 | 0.97 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 10 x 8 | 0.991 | 1.90 | 0.99 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 12 x 15 | 0.759 | 4.88 | 0.83 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 8 | 0.907 | 2.04 | 0.91 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 9 x 7 | 0.876 | 2.30 | 0.88 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.528 | 0.53 | 0.53 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 9 x 7 | 0.923 | 1.84 | 0.92 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.683 | 0.68 | 0.68 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 13 x 13 | 0.933 | 4.51 | 0.93 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 11 x 13 | 0.912 | 2.61 | 0.91 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 12 x 15 | 0.826 | 5.80 | 1.00 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 10 | 0.974 | 2.84 | 0.97 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 9 x 7 | 0.909 | 2.20 | 0.91 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.748 | 0.75 | 0.75 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 9 x 7 | 0.963 | 1.95 | 0.96 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.698 | 0.70 | 0.70 |

| cell | pin | side state | transients | ngspice CPU time | worst model ratio |
|---|---|---|---|---|---|
| INVx2 | A | none | 91 | 10.9 s | 0.092 (fall delay) |
| INVx8 | A | none | 102 | 38.4 s | 0.077 (fall delay) |
| NAND2xp5 | A | B=1 | 85 | 10.4 s | 0.097 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 10.0 s | 0.103 (fall delay) |
| NOR3xp33 | A | B=0 C=0 | 85 | 18.1 s | 0.211 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 85 | 16.1 s | 0.158 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 85 | 16.5 s | 0.102 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 21.1 s | 0.068 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 85 | 18.8 s | 0.050 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 85 | 18.4 s | 0.049 (rise delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 17.8 s | 0.107 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 85 | 17.8 s | 0.105 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 85 | 17.0 s | 0.126 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 17.3 s | 0.100 (fall delay) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 85 | 17.4 s | 0.129 (fall slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 85 | 15.9 s | 0.124 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 16.8 s | 0.100 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 85 | 16.9 s | 0.084 (rise delay) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 85 | 17.2 s | 0.096 (rise slew) |
| XNOR2xp5 | A | B=0 | 85 | 23.1 s | 0.049 (rise delay) |
| XNOR2xp5 | A | B=1 | 85 | 26.2 s | 0.029 (rise delay) |
| XNOR2xp5 | B | A=0 | 85 | 21.8 s | 0.082 (rise delay) |
| XNOR2xp5 | B | A=1 | 85 | 23.0 s | 0.049 (fall slew) |

## SL at tt

Arc runs, models and tables from `obringdelay characterise --flavour SL --corner tt` at commit 8b4152b; the kit median from `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=tt` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the header's 7 x 7 points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | 7 x 7 | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 13 x 17 | 0.800 | 4.97 | 1.14 |
| INVx2 | A | none | negative_unate | rise_transition | 11 x 13 | 0.949 | 2.85 | 0.95 |
| INVx2 | A | none | negative_unate | cell_fall | 14 x 20 | 0.813 | 6.37 | 1.25 |
| INVx2 | A | none | negative_unate | fall_transition | 11 x 13 | 0.822 | 2.58 | 0.82 |
| INVx8 | A | none | negative_unate | cell_rise | 13 x 17 | 0.774 | 4.81 | 1.09 |
| INVx8 | A | none | negative_unate | rise_transition | 11 x 13 | 0.728 | 2.28 | 0.73 |
| INVx8 | A | none | negative_unate | cell_fall | 14 x 17 | 0.984 | 6.33 | 1.73 |
| INVx8 | A | none | negative_unate | fall_transition | 11 x 13 | 0.773 | 2.07 | 0.77 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 12 x 13 | 0.981 | 3.99 | 0.98 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 11 x 12 | 0.882 | 2.63 | 0.88 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 12 x 15 | 0.875 | 5.99 | 1.01 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 10 | 0.876 | 2.23 | 0.88 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 13 x 16 | 0.781 | 4.63 | 1.03 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 11 x 13 | 0.883 | 2.73 | 0.88 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 14 x 20 | 0.772 | 6.33 | 1.34 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 11 x 12 | 0.962 | 2.39 | 0.96 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 11 x 13 | 0.906 | 3.67 | 0.91 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 11 x 12 | 0.854 | 1.99 | 0.85 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 14 x 18 | 0.895 | 7.33 | 1.50 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 11 x 12 | 0.923 | 2.63 | 0.92 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 10 x 11 | 0.999 | 3.73 | 1.00 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 10 x 10 | 0.932 | 1.45 | 0.93 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 15 x 17 | 0.826 | 6.71 | 1.34 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 12 x 12 | 0.868 | 2.58 | 0.87 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 11 x 11 | 0.718 | 4.19 | 0.72 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 10 | 0.915 | 1.70 | 0.92 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 14 x 14 | 0.942 | 6.06 | 1.20 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 11 x 10 | 0.928 | 2.62 | 0.93 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 11 x 12 | 0.953 | 3.66 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.861 | 2.63 | 0.86 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 12 x 14 | 0.778 | 5.04 | 0.78 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 10 | 0.742 | 2.33 | 0.74 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 9 x 12 | 0.970 | 3.46 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 11 x 11 | 0.775 | 2.15 | 0.77 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 12 x 14 | 0.830 | 5.26 | 0.83 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 10 | 0.774 | 2.43 | 0.77 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 10 x 12 | 0.840 | 3.24 | 0.84 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 11 x 9 | 0.968 | 2.10 | 0.97 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 12 x 14 | 0.777 | 5.20 | 0.81 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 10 | 0.774 | 2.43 | 0.77 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 13 x 15 | 0.706 | 4.49 | 0.95 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.873 | 2.67 | 0.87 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 13 x 15 | 0.790 | 5.10 | 1.04 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 11 x 9 | 0.944 | 1.98 | 0.94 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 11 x 13 | 0.842 | 4.52 | 0.84 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 11 x 10 | 0.987 | 2.13 | 0.99 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 13 x 15 | 0.839 | 5.35 | 1.09 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 11 x 10 | 0.953 | 2.10 | 0.95 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 11 x 12 | 0.836 | 4.40 | 0.84 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 11 x 11 | 0.826 | 2.06 | 0.83 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.815 | 5.27 | 1.06 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 11 x 9 | 0.977 | 2.09 | 0.98 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 13 x 15 | 0.798 | 5.01 | 1.08 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 11 | 0.992 | 2.61 | 0.99 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 13 x 15 | 0.910 | 5.66 | 1.19 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 12 x 12 | 0.779 | 2.24 | 0.78 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 12 x 13 | 0.923 | 3.99 | 0.92 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 11 x 12 | 0.923 | 2.13 | 0.92 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 13 x 15 | 0.969 | 6.11 | 1.26 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 12 x 12 | 0.868 | 2.24 | 0.87 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 13 x 16 | 0.730 | 4.01 | 0.92 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 11 | 0.993 | 2.34 | 0.99 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 13 x 15 | 0.999 | 6.20 | 1.30 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 12 x 12 | 0.808 | 2.44 | 0.81 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 13 x 13 | 0.886 | 4.42 | 0.89 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 10 | 0.926 | 2.51 | 0.93 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 15 | 0.794 | 5.73 | 0.97 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.885 | 2.35 | 0.89 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 11 x 12 | 0.995 | 3.38 | 0.99 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 11 x 9 | 0.963 | 1.89 | 0.96 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.971 | 6.15 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.827 | 2.40 | 0.83 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 12 x 12 | 0.967 | 3.40 | 0.97 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 9 | 0.987 | 1.94 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 15 | 0.877 | 6.24 | 0.99 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.910 | 2.40 | 0.91 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 9 x 12 | 0.972 | 3.40 | 0.97 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 11 x 10 | 0.960 | 2.10 | 0.96 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 12 x 14 | 0.824 | 5.23 | 0.83 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 10 | 0.781 | 2.45 | 0.78 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 9 x 7 | 0.977 | 2.38 | 0.98 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.488 | 0.49 | 0.49 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 9 x 7 | 0.852 | 1.69 | 0.85 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.803 | 0.80 | 0.80 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 12 x 12 | 0.973 | 3.39 | 0.97 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 11 x 10 | 0.952 | 1.90 | 0.95 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 12 x 15 | 0.878 | 6.16 | 0.99 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 10 | 0.864 | 2.42 | 0.86 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 9 x 7 | 0.874 | 2.16 | 0.87 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.770 | 0.77 | 0.77 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 9 x 7 | 0.959 | 1.82 | 0.96 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.798 | 0.80 | 0.80 |

| cell | pin | side state | transients | ngspice CPU time | worst model ratio |
|---|---|---|---|---|---|
| INVx2 | A | none | 99 | 11.9 s | 0.102 (rise slew) |
| INVx8 | A | none | 105 | 37.4 s | 0.106 (rise slew) |
| NAND2xp5 | A | B=1 | 85 | 11.2 s | 0.076 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 9.9 s | 0.113 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 94 | 17.2 s | 0.222 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 95 | 18.4 s | 0.127 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 95 | 17.3 s | 0.107 (fall delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 18.3 s | 0.064 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 93 | 20.3 s | 0.072 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 94 | 22.0 s | 0.059 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 19.4 s | 0.090 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 92 | 20.2 s | 0.120 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 94 | 20.5 s | 0.117 (rise slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 17.6 s | 0.099 (rise slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 94 | 17.5 s | 0.173 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 92 | 18.3 s | 0.161 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 13.5 s | 0.096 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 94 | 17.5 s | 0.115 (rise slew) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 93 | 19.1 s | 0.131 (rise slew) |
| XNOR2xp5 | A | B=0 | 94 | 31.3 s | 0.060 (rise slew) |
| XNOR2xp5 | A | B=1 | 86 | 24.9 s | 0.038 (rise delay) |
| XNOR2xp5 | B | A=0 | 94 | 28.9 s | 0.127 (rise slew) |
| XNOR2xp5 | B | A=1 | 86 | 23.9 s | 0.061 (fall slew) |

## SL at ss

Arc runs, models and tables from `obringdelay characterise --flavour SL --corner ss` at commit 8b4152b; the kit median from `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ss` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the header's 7 x 7 points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | 7 x 7 | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 13 x 16 | 0.937 | 5.69 | 1.19 |
| INVx2 | A | none | negative_unate | rise_transition | 14 x 13 | 0.843 | 2.95 | 1.02 |
| INVx2 | A | none | negative_unate | cell_fall | 14 x 20 | 0.879 | 7.51 | 1.56 |
| INVx2 | A | none | negative_unate | fall_transition | 11 x 13 | 0.893 | 3.00 | 0.89 |
| INVx8 | A | none | negative_unate | cell_rise | 13 x 16 | 0.909 | 5.51 | 1.15 |
| INVx8 | A | none | negative_unate | rise_transition | 11 x 13 | 0.901 | 2.54 | 0.90 |
| INVx8 | A | none | negative_unate | cell_fall | 14 x 20 | 0.860 | 7.36 | 1.52 |
| INVx8 | A | none | negative_unate | fall_transition | 11 x 13 | 0.831 | 2.48 | 0.83 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 13 x 12 | 0.954 | 4.66 | 0.95 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 11 x 12 | 0.962 | 2.64 | 0.96 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 12 x 14 | 0.990 | 6.85 | 1.14 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 11 | 0.816 | 2.35 | 0.82 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 13 x 16 | 0.987 | 5.37 | 1.09 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 11 x 12 | 0.918 | 2.95 | 0.92 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 13 x 17 | 0.979 | 6.64 | 1.48 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 11 x 13 | 0.919 | 2.47 | 0.92 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 12 x 13 | 0.934 | 3.78 | 0.93 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 12 x 9 | 0.995 | 2.19 | 1.00 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 15 x 18 | 0.848 | 7.47 | 1.65 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 11 x 13 | 0.919 | 2.92 | 0.92 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 10 x 13 | 0.935 | 3.52 | 0.94 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 11 x 8 | 0.974 | 1.71 | 0.97 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 16 x 16 | 0.928 | 6.87 | 1.49 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 11 x 12 | 0.958 | 2.88 | 0.96 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 11 x 11 | 0.820 | 3.99 | 0.82 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 11 | 0.877 | 1.71 | 0.88 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 14 x 16 | 0.961 | 6.28 | 1.36 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 11 x 11 | 0.899 | 2.87 | 0.90 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 12 x 13 | 0.909 | 3.97 | 0.91 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 12 x 11 | 0.678 | 2.18 | 0.68 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 12 x 14 | 0.838 | 5.11 | 0.88 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.784 | 2.28 | 0.78 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 9 x 11 | 0.954 | 3.30 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 12 x 11 | 0.782 | 2.05 | 0.78 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 12 x 14 | 0.901 | 5.64 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 11 | 0.825 | 2.39 | 0.82 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 9 x 11 | 0.886 | 3.15 | 0.89 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.945 | 2.01 | 0.95 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 12 x 14 | 0.879 | 5.48 | 0.94 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 11 | 0.824 | 2.35 | 0.82 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 13 x 14 | 0.810 | 4.87 | 1.00 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 11 x 11 | 0.972 | 2.12 | 0.97 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.879 | 5.35 | 1.10 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 12 x 12 | 0.733 | 2.15 | 0.73 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 12 x 12 | 0.849 | 4.12 | 0.85 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 12 x 12 | 0.817 | 2.06 | 0.82 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 14 x 15 | 0.924 | 5.65 | 1.20 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 12 x 10 | 0.967 | 2.27 | 0.97 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 12 x 12 | 0.757 | 4.01 | 0.76 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 12 x 10 | 0.982 | 2.02 | 0.98 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 14 x 15 | 0.898 | 5.58 | 1.15 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 12 x 10 | 0.945 | 2.24 | 0.95 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 13 x 16 | 0.925 | 5.28 | 1.15 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 12 | 0.916 | 2.39 | 0.92 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 14 x 16 | 0.902 | 5.93 | 1.29 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 12 x 13 | 0.712 | 2.19 | 0.71 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 13 x 12 | 0.847 | 4.51 | 0.85 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 14 x 12 | 0.801 | 2.30 | 1.02 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 14 x 16 | 0.967 | 6.46 | 1.36 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 12 x 12 | 0.976 | 2.23 | 0.98 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 13 x 14 | 0.871 | 4.61 | 0.89 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 12 | 0.906 | 2.01 | 0.91 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 14 x 16 | 0.988 | 6.56 | 1.41 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 12 x 13 | 0.773 | 2.29 | 0.77 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 13 x 13 | 0.939 | 4.45 | 0.94 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 12 | 0.837 | 2.10 | 0.84 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.910 | 5.96 | 1.01 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 11 | 0.857 | 2.35 | 0.86 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 13 x 12 | 0.709 | 3.82 | 0.71 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 11 x 10 | 0.967 | 2.09 | 0.97 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.969 | 6.51 | 1.10 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 11 | 0.942 | 2.34 | 0.94 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 12 x 12 | 0.978 | 3.90 | 0.98 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 10 | 0.984 | 1.86 | 0.98 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 14 | 0.999 | 6.74 | 1.13 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 11 | 0.863 | 2.40 | 0.86 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 9 x 11 | 0.941 | 3.29 | 0.94 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 11 x 10 | 0.981 | 2.00 | 0.98 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 12 x 14 | 0.884 | 5.55 | 0.97 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 12 x 11 | 0.739 | 2.35 | 0.74 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 11 x 7 | 0.935 | 2.77 | 0.93 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.610 | 0.61 | 0.61 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 10 x 7 | 0.745 | 1.87 | 0.75 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.732 | 0.73 | 0.73 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 13 x 12 | 0.728 | 3.85 | 0.73 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 11 x 10 | 0.951 | 2.06 | 0.95 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 12 x 14 | 0.980 | 6.51 | 1.12 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 12 x 11 | 0.748 | 2.32 | 0.75 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 11 x 7 | 0.891 | 2.70 | 0.89 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.949 | 0.95 | 0.95 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 10 x 7 | 0.801 | 1.98 | 0.80 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 7 | 0.826 | 0.83 | 0.83 |

| cell | pin | side state | transients | ngspice CPU time | worst model ratio |
|---|---|---|---|---|---|
| INVx2 | A | none | 103 | 12.8 s | 0.162 (fall delay) |
| INVx8 | A | none | 110 | 40.9 s | 0.154 (fall delay) |
| NAND2xp5 | A | B=1 | 85 | 9.8 s | 0.135 (rise delay) |
| NAND2xp5 | B | A=1 | 85 | 9.9 s | 0.145 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 111 | 24.0 s | 0.248 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 114 | 21.8 s | 0.206 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 115 | 21.3 s | 0.120 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 16.5 s | 0.071 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 101 | 21.2 s | 0.075 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 108 | 23.5 s | 0.073 (rise delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 13.9 s | 0.098 (fall delay) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 100 | 18.9 s | 0.128 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 101 | 21.2 s | 0.110 (rise slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 13.8 s | 0.124 (rise slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 105 | 20.3 s | 0.250 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 101 | 23.6 s | 0.182 (rise slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 18.6 s | 0.103 (rise delay) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 110 | 23.9 s | 0.161 (rise slew) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 103 | 21.0 s | 0.187 (rise slew) |
| XNOR2xp5 | A | B=0 | 101 | 28.1 s | 0.076 (rise delay) |
| XNOR2xp5 | A | B=1 | 86 | 25.8 s | 0.041 (rise delay) |
| XNOR2xp5 | B | A=0 | 107 | 29.5 s | 0.154 (rise slew) |
| XNOR2xp5 | B | A=1 | 86 | 25.5 s | 0.060 (fall slew) |

## SL at ff

Arc runs, models and tables from `obringdelay characterise --flavour SL --corner ff` at commit 8b4152b; the kit median from `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ff` (verdict PASS).

Table sizes, and the worst ratio of bilinear interpolation to the table's share of 0.5% or 0.2 ps against the model on the dense grid: as written, with the header's 7 x 7 points alone, and with at most 13 points an axis.

| cell | pin | when | sense | table | points (slew x load) | as written | 7 x 7 | 13 at most |
|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | cell_rise | 13 x 17 | 0.729 | 4.68 | 1.06 |
| INVx2 | A | none | negative_unate | rise_transition | 11 x 13 | 0.844 | 2.62 | 0.84 |
| INVx2 | A | none | negative_unate | cell_fall | 14 x 18 | 0.778 | 6.24 | 1.36 |
| INVx2 | A | none | negative_unate | fall_transition | 11 x 13 | 0.734 | 1.99 | 0.73 |
| INVx8 | A | none | negative_unate | cell_rise | 12 x 17 | 0.978 | 4.52 | 1.00 |
| INVx8 | A | none | negative_unate | rise_transition | 11 x 12 | 0.759 | 2.32 | 0.76 |
| INVx8 | A | none | negative_unate | cell_fall | 13 x 15 | 0.975 | 5.96 | 1.26 |
| INVx8 | A | none | negative_unate | fall_transition | 11 x 12 | 0.910 | 2.30 | 0.91 |
| NAND2xp5 | A | none | negative_unate | cell_rise | 12 x 12 | 0.793 | 3.75 | 0.79 |
| NAND2xp5 | A | none | negative_unate | rise_transition | 11 x 10 | 0.924 | 2.46 | 0.92 |
| NAND2xp5 | A | none | negative_unate | cell_fall | 12 x 13 | 0.884 | 6.55 | 0.88 |
| NAND2xp5 | A | none | negative_unate | fall_transition | 11 x 12 | 0.795 | 2.62 | 0.79 |
| NAND2xp5 | B | none | negative_unate | cell_rise | 12 x 15 | 0.969 | 4.45 | 0.99 |
| NAND2xp5 | B | none | negative_unate | rise_transition | 11 x 12 | 0.929 | 2.32 | 0.93 |
| NAND2xp5 | B | none | negative_unate | cell_fall | 13 x 15 | 0.844 | 5.90 | 1.00 |
| NAND2xp5 | B | none | negative_unate | fall_transition | 12 x 12 | 0.892 | 1.84 | 0.89 |
| NOR3xp33 | A | none | negative_unate | cell_rise | 11 x 12 | 0.853 | 3.22 | 0.85 |
| NOR3xp33 | A | none | negative_unate | rise_transition | 11 x 9 | 0.998 | 1.70 | 1.00 |
| NOR3xp33 | A | none | negative_unate | cell_fall | 14 x 17 | 0.910 | 7.66 | 1.17 |
| NOR3xp33 | A | none | negative_unate | fall_transition | 11 x 12 | 0.809 | 2.41 | 0.81 |
| NOR3xp33 | B | none | negative_unate | cell_rise | 11 x 12 | 0.674 | 3.96 | 0.67 |
| NOR3xp33 | B | none | negative_unate | rise_transition | 11 x 9 | 0.909 | 1.69 | 0.91 |
| NOR3xp33 | B | none | negative_unate | cell_fall | 13 x 14 | 0.995 | 6.57 | 1.03 |
| NOR3xp33 | B | none | negative_unate | fall_transition | 11 x 9 | 1.000 | 2.05 | 1.00 |
| NOR3xp33 | C | none | negative_unate | cell_rise | 11 x 10 | 0.827 | 4.24 | 0.83 |
| NOR3xp33 | C | none | negative_unate | rise_transition | 11 x 11 | 0.822 | 1.87 | 0.82 |
| NOR3xp33 | C | none | negative_unate | cell_fall | 13 x 13 | 0.924 | 5.42 | 0.92 |
| NOR3xp33 | C | none | negative_unate | fall_transition | 11 x 10 | 0.820 | 2.09 | 0.82 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_rise | 11 x 11 | 0.952 | 3.71 | 0.95 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.848 | 2.14 | 0.85 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | cell_fall | 11 x 13 | 0.812 | 5.11 | 0.81 |
| AOI22xp5 | A1 | A2 * !B2 * !B1 | negative_unate | fall_transition | 11 x 10 | 0.747 | 2.23 | 0.75 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_rise | 10 x 11 | 0.965 | 3.51 | 0.97 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | rise_transition | 11 x 10 | 0.831 | 2.54 | 0.83 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | cell_fall | 11 x 13 | 0.872 | 5.66 | 0.87 |
| AOI22xp5 | A1 | A2 * !B2 * B1 | negative_unate | fall_transition | 11 x 10 | 0.785 | 2.27 | 0.79 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_rise | 10 x 11 | 0.926 | 3.35 | 0.93 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.798 | 2.52 | 0.80 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | cell_fall | 11 x 13 | 0.850 | 5.50 | 0.85 |
| AOI22xp5 | A1 | A2 * B2 * !B1 | negative_unate | fall_transition | 11 x 10 | 0.776 | 2.28 | 0.78 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_rise | 12 x 15 | 0.773 | 5.01 | 0.88 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.898 | 1.93 | 0.90 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | cell_fall | 13 x 13 | 0.765 | 4.58 | 0.77 |
| AOI22xp5 | A2 | A1 * !B2 * !B1 | negative_unate | fall_transition | 10 x 8 | 0.965 | 1.55 | 0.97 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_rise | 10 x 14 | 0.994 | 5.01 | 0.86 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | rise_transition | 11 x 10 | 0.880 | 2.40 | 0.88 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | cell_fall | 12 x 14 | 0.956 | 4.76 | 0.79 |
| AOI22xp5 | A2 | A1 * !B2 * B1 | negative_unate | fall_transition | 10 x 9 | 0.973 | 1.63 | 0.97 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_rise | 10 x 13 | 0.942 | 4.80 | 0.94 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | rise_transition | 11 x 10 | 0.779 | 2.40 | 0.78 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | cell_fall | 13 x 13 | 0.773 | 4.74 | 0.77 |
| AOI22xp5 | A2 | A1 * B2 * !B1 | negative_unate | fall_transition | 10 x 9 | 0.969 | 1.62 | 0.97 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_rise | 12 x 15 | 0.940 | 4.73 | 1.09 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 10 | 0.963 | 1.88 | 0.96 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | cell_fall | 13 x 15 | 0.790 | 5.27 | 0.96 |
| AOI22xp5 | B2 | !A1 * !A2 * B1 | negative_unate | fall_transition | 10 x 10 | 0.954 | 1.83 | 0.95 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_rise | 12 x 13 | 0.992 | 3.96 | 0.99 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | rise_transition | 11 x 9 | 0.891 | 2.22 | 0.89 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | cell_fall | 13 x 15 | 0.867 | 5.94 | 0.98 |
| AOI22xp5 | B2 | !A1 * A2 * B1 | negative_unate | fall_transition | 13 x 11 | 0.892 | 2.22 | 0.89 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_rise | 13 x 14 | 0.889 | 4.18 | 0.89 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | rise_transition | 11 x 10 | 0.931 | 2.24 | 0.93 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | cell_fall | 13 x 15 | 0.881 | 6.08 | 1.03 |
| AOI22xp5 | B2 | A1 * !A2 * B1 | negative_unate | fall_transition | 12 x 11 | 0.928 | 2.08 | 0.93 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_rise | 12 x 12 | 0.846 | 3.95 | 0.85 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 10 | 0.916 | 1.98 | 0.92 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | cell_fall | 11 x 13 | 0.977 | 6.27 | 0.98 |
| AOI22xp5 | B1 | !A1 * !A2 * B2 | negative_unate | fall_transition | 12 x 11 | 0.875 | 2.60 | 0.87 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_rise | 10 x 12 | 0.911 | 3.26 | 0.91 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | rise_transition | 11 x 9 | 0.891 | 2.26 | 0.89 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | cell_fall | 12 x 13 | 0.902 | 6.95 | 0.90 |
| AOI22xp5 | B1 | !A1 * A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.828 | 1.94 | 0.83 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_rise | 10 x 12 | 0.930 | 3.31 | 0.93 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | rise_transition | 11 x 9 | 0.960 | 2.29 | 0.96 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | cell_fall | 12 x 13 | 0.937 | 7.04 | 0.94 |
| AOI22xp5 | B1 | A1 * !A2 * B2 | negative_unate | fall_transition | 11 x 10 | 0.995 | 2.63 | 0.99 |
| XNOR2xp5 | A | !B | negative_unate | cell_rise | 10 x 11 | 0.956 | 3.47 | 0.96 |
| XNOR2xp5 | A | !B | negative_unate | rise_transition | 11 x 10 | 0.795 | 2.51 | 0.80 |
| XNOR2xp5 | A | !B | negative_unate | cell_fall | 11 x 13 | 0.854 | 5.63 | 0.85 |
| XNOR2xp5 | A | !B | negative_unate | fall_transition | 11 x 10 | 0.783 | 2.29 | 0.78 |
| XNOR2xp5 | A | B | positive_unate | cell_rise | 9 x 8 | 0.831 | 2.51 | 0.83 |
| XNOR2xp5 | A | B | positive_unate | rise_transition | 7 x 7 | 0.566 | 0.57 | 0.57 |
| XNOR2xp5 | A | B | positive_unate | cell_fall | 8 x 7 | 0.959 | 1.54 | 0.96 |
| XNOR2xp5 | A | B | positive_unate | fall_transition | 7 x 7 | 0.989 | 0.99 | 0.99 |
| XNOR2xp5 | B | !A | negative_unate | cell_rise | 10 x 12 | 0.926 | 3.28 | 0.93 |
| XNOR2xp5 | B | !A | negative_unate | rise_transition | 11 x 9 | 0.927 | 2.26 | 0.93 |
| XNOR2xp5 | B | !A | negative_unate | cell_fall | 12 x 13 | 0.918 | 6.99 | 0.92 |
| XNOR2xp5 | B | !A | negative_unate | fall_transition | 11 x 10 | 0.863 | 2.15 | 0.86 |
| XNOR2xp5 | B | A | positive_unate | cell_rise | 9 x 7 | 0.825 | 1.82 | 0.82 |
| XNOR2xp5 | B | A | positive_unate | rise_transition | 7 x 7 | 0.780 | 0.78 | 0.78 |
| XNOR2xp5 | B | A | positive_unate | cell_fall | 9 x 7 | 0.897 | 1.81 | 0.90 |
| XNOR2xp5 | B | A | positive_unate | fall_transition | 7 x 9 | 0.689 | 1.06 | 0.69 |

| cell | pin | side state | transients | ngspice CPU time | worst model ratio |
|---|---|---|---|---|---|
| INVx2 | A | none | 98 | 11.4 s | 0.083 (fall delay) |
| INVx8 | A | none | 106 | 38.5 s | 0.080 (rise delay) |
| NAND2xp5 | A | B=1 | 85 | 9.4 s | 0.077 (rise slew) |
| NAND2xp5 | B | A=1 | 85 | 8.9 s | 0.088 (fall slew) |
| NOR3xp33 | A | B=0 C=0 | 94 | 16.2 s | 0.251 (rise slew) |
| NOR3xp33 | B | A=0 C=0 | 94 | 15.8 s | 0.163 (rise slew) |
| NOR3xp33 | C | A=0 B=0 | 95 | 15.8 s | 0.088 (rise delay) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 85 | 18.9 s | 0.063 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 93 | 20.0 s | 0.061 (rise slew) |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | 94 | 18.4 s | 0.058 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 85 | 18.2 s | 0.085 (fall slew) |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 92 | 17.3 s | 0.101 (rise slew) |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | 94 | 18.1 s | 0.108 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 85 | 17.5 s | 0.141 (fall slew) |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | 94 | 18.8 s | 0.155 (rise slew) |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 92 | 18.1 s | 0.138 (fall slew) |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 85 | 14.8 s | 0.094 (fall slew) |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | 94 | 17.2 s | 0.115 (rise slew) |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 93 | 16.6 s | 0.134 (rise slew) |
| XNOR2xp5 | A | B=0 | 94 | 23.9 s | 0.058 (rise slew) |
| XNOR2xp5 | A | B=1 | 85 | 22.8 s | 0.056 (fall slew) |
| XNOR2xp5 | B | A=0 | 94 | 24.7 s | 0.105 (rise slew) |
| XNOR2xp5 | B | A=1 | 86 | 26.0 s | 0.101 (fall slew) |
