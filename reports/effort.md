# Logical effort

Every input of the six kit cells is driven through two copies of the same cell in the same side state, and every loaded stage carries h times the pin's input capacitance in all. The delay, the mean of the rising and falling output, is fitted as d = tau (g h + p) over h = 1, 2, 3, 4, 6, with tau from INVx2 (g = 1). The long-channel g for a mobility ratio of 2 is given as a comparison only. This file is written by `obringdelay report` from the parameter files and the effort bench results of signoff, and each section names the runs that made it.

## Summary

The playback ratio is the worst, over every input held and h = 1.5, 2.5, 5, of each point's error over its allowance (5% or 2 ps, whichever is larger). At most 1 passes.

| variant | tau | inputs held | left out | playback ratio | playback worst |
|---|---|---|---|---|---|
| R-tt | 4.003 ps | 13 | 0 | 0.036 | 0.29% |
| R-ss | 6.033 ps | 13 | 0 | 0.060 | 0.31% |
| R-ff | 2.898 ps | 13 | 0 | 0.026 | 0.29% |
| L-tt | 3.181 ps | 13 | 0 | 0.028 | 0.30% |
| L-ss | 4.540 ps | 13 | 0 | 0.043 | 0.30% |
| L-ff | 2.424 ps | 13 | 0 | 0.099 | 0.95% |
| SL-tt | 2.683 ps | 13 | 0 | 0.093 | 0.81% |
| SL-ss | 3.685 ps | 13 | 0 | 0.131 | 0.83% |
| SL-ff | 2.128 ps | 13 | 0 | 0.067 | 0.74% |

## Histograms per flavour

### R (tt, ss, ff)

117 playback points, model minus ngspice in percent of ngspice.

| error bin (%) | delay |
|---|---|
| below -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to -1 | 0 |
| -1 to -0.5 | 0 |
| -0.5 to 0 | 93 |
| 0 to 0.5 | 24 |
| 0.5 to 1 | 0 |
| 1 to 2 | 0 |
| 2 to 5 | 0 |
| 5 to 10 | 0 |
| 10 and above | 0 |

### L (tt, ss, ff)

117 playback points, model minus ngspice in percent of ngspice.

| error bin (%) | delay |
|---|---|
| below -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to -1 | 0 |
| -1 to -0.5 | 1 |
| -0.5 to 0 | 92 |
| 0 to 0.5 | 24 |
| 0.5 to 1 | 0 |
| 1 to 2 | 0 |
| 2 to 5 | 0 |
| 5 to 10 | 0 |
| 10 and above | 0 |

### SL (tt, ss, ff)

117 playback points, model minus ngspice in percent of ngspice.

| error bin (%) | delay |
|---|---|
| below -10 | 0 |
| -10 to -5 | 0 |
| -5 to -2 | 0 |
| -2 to -1 | 0 |
| -1 to -0.5 | 3 |
| -0.5 to 0 | 79 |
| 0 to 0.5 | 35 |
| 0.5 to 1 | 0 |
| 1 to 2 | 0 |
| 2 to 5 | 0 |
| 5 to 10 | 0 |
| 10 and above | 0 |

## R at tt

Parameters from `obringdelay characterise --flavour R --corner tt` at commit 249aba4; ngspice results from the effort bench of `signoff run signoff/obringdelay.toml -D flavour=R -D corners=tt` (verdict PASS).

tau is 4.003 ps. The characterisation column gives the worst of the fit's own unseen fanouts (h = 1.5, 2.5, 5) and the playback column the worst of the same fanouts run again by signoff, model minus ngspice in percent of ngspice.

| cell | pin | side state | sense | C_in | g | p | g, long channel | characterisation | playback |
|---|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | 1.1740 fF | 1.000 | 0.384 | 1.000 | -0.14% at h = 2.5 | -0.14% at h = 2.5 |
| INVx8 | A | none | negative_unate | 4.5388 fF | 1.011 | 0.458 | 1.000 | -0.19% at h = 2.5 | -0.18% at h = 2.5 |
| NAND2xp5 | A | B=1 | negative_unate | 0.4833 fF | 1.227 | 1.164 | 1.333 | -0.13% at h = 2.5 | -0.13% at h = 2.5 |
| NAND2xp5 | B | A=1 | negative_unate | 0.5153 fF | 1.398 | 0.856 | 1.333 | -0.14% at h = 2.5 | -0.14% at h = 2.5 |
| NOR3xp33 | A | B=0 C=0 | negative_unate | 0.5102 fF | 1.838 | 1.469 | 2.333 | -0.12% at h = 2.5 | -0.12% at h = 2.5 |
| NOR3xp33 | B | A=0 C=0 | negative_unate | 0.4544 fF | 1.600 | 1.922 | 2.333 | -0.15% at h = 2.5 | -0.18% at h = 2.5 |
| NOR3xp33 | C | A=0 B=0 | negative_unate | 0.4668 fF | 1.615 | 2.142 | 2.333 | -0.24% at h = 2.5 | -0.29% at h = 2.5 |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | negative_unate | 0.4994 fF | 1.340 | 2.135 | 2.000 | -0.12% at h = 2.5 | -0.16% at h = 2.5 |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | negative_unate | 0.5363 fF | 1.552 | 1.909 | 2.000 | -0.13% at h = 2.5 | -0.16% at h = 2.5 |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | negative_unate | 0.5744 fF | 1.738 | 1.563 | 2.000 | -0.12% at h = 2.5 | -0.13% at h = 2.5 |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | negative_unate | 0.5379 fF | 1.514 | 1.802 | 2.000 | -0.09% at h = 2.5 | -0.11% at h = 2.5 |
| XNOR2xp5 | A | B=0 | negative_unate | 0.8929 fF | 2.379 | 2.014 |  | -0.09% at h = 2.5 | -0.11% at h = 2.5 |
| XNOR2xp5 | B | A=0 | negative_unate | 0.8272 fF | 2.323 | 1.825 |  | -0.12% at h = 2.5 | -0.12% at h = 2.5 |

No input was left out.

Side states at h = 4, mean of the rising and falling output delay. The slowest is used.

| cell | pin | side state | delay |
|---|---|---|---|
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 26.605 ps |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 28.784 ps |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 (used) | 30.015 ps |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 28.799 ps |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 31.235 ps |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 (used) | 32.512 ps |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 28.562 ps |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 (used) | 34.098 ps |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 32.731 ps |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 26.370 ps |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 (used) | 31.466 ps |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 30.141 ps |
| XNOR2xp5 | A | B=0 (used) | 46.170 ps |
| XNOR2xp5 | A | B=1 | 45.408 ps |
| XNOR2xp5 | B | A=0 (used) | 44.515 ps |
| XNOR2xp5 | B | A=1 | 41.346 ps |

## R at ss

Parameters from `obringdelay characterise --flavour R --corner ss` at commit 249aba4; ngspice results from the effort bench of `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ss` (verdict PASS).

tau is 6.033 ps. The characterisation column gives the worst of the fit's own unseen fanouts (h = 1.5, 2.5, 5) and the playback column the worst of the same fanouts run again by signoff, model minus ngspice in percent of ngspice.

| cell | pin | side state | sense | C_in | g | p | g, long channel | characterisation | playback |
|---|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | 1.0920 fF | 1.000 | 0.398 | 1.000 | -0.09% at h = 2.5 | -0.09% at h = 2.5 |
| INVx8 | A | none | negative_unate | 4.2115 fF | 0.992 | 0.443 | 1.000 | -0.12% at h = 2.5 | -0.12% at h = 2.5 |
| NAND2xp5 | A | B=1 | negative_unate | 0.4494 fF | 1.238 | 1.178 | 1.333 | -0.12% at h = 2.5 | -0.13% at h = 2.5 |
| NAND2xp5 | B | A=1 | negative_unate | 0.4803 fF | 1.403 | 0.897 | 1.333 | -0.12% at h = 2.5 | -0.12% at h = 2.5 |
| NOR3xp33 | A | B=0 C=0 | negative_unate | 0.4767 fF | 1.876 | 1.581 | 2.333 | -0.10% at h = 2.5 | -0.11% at h = 2.5 |
| NOR3xp33 | B | A=0 C=0 | negative_unate | 0.4245 fF | 1.637 | 2.022 | 2.333 | -0.15% at h = 2.5 | -0.18% at h = 2.5 |
| NOR3xp33 | C | A=0 B=0 | negative_unate | 0.4359 fF | 1.658 | 2.242 | 2.333 | -0.25% at h = 2.5 | -0.31% at h = 2.5 |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | negative_unate | 0.4613 fF | 1.354 | 2.128 | 2.000 | -0.12% at h = 2.5 | -0.17% at h = 2.5 |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | negative_unate | 0.4975 fF | 1.563 | 1.931 | 2.000 | -0.13% at h = 2.5 | -0.17% at h = 2.5 |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | negative_unate | 0.5334 fF | 1.742 | 1.584 | 2.000 | -0.11% at h = 2.5 | -0.12% at h = 2.5 |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | negative_unate | 0.4975 fF | 1.521 | 1.794 | 2.000 | -0.10% at h = 2.5 | -0.11% at h = 2.5 |
| XNOR2xp5 | A | B=0 | negative_unate | 0.8250 fF | 2.403 | 2.050 |  | -0.08% at h = 2.5 | -0.10% at h = 2.5 |
| XNOR2xp5 | B | A=0 | negative_unate | 0.7728 fF | 2.357 | 1.858 |  | -0.11% at h = 2.5 | -0.11% at h = 2.5 |

No input was left out.

Side states at h = 4, mean of the rising and falling output delay. The slowest is used.

| cell | pin | side state | delay |
|---|---|---|---|
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 40.111 ps |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 43.852 ps |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 (used) | 45.537 ps |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 43.485 ps |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 47.640 ps |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 (used) | 49.390 ps |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 43.283 ps |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 (used) | 51.612 ps |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 49.750 ps |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 39.891 ps |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 (used) | 47.556 ps |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 45.755 ps |
| XNOR2xp5 | A | B=0 (used) | 70.371 ps |
| XNOR2xp5 | A | B=1 | 68.858 ps |
| XNOR2xp5 | B | A=0 (used) | 68.111 ps |
| XNOR2xp5 | B | A=1 | 62.746 ps |

## R at ff

Parameters from `obringdelay characterise --flavour R --corner ff` at commit 249aba4; ngspice results from the effort bench of `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ff` (verdict PASS).

tau is 2.898 ps. The characterisation column gives the worst of the fit's own unseen fanouts (h = 1.5, 2.5, 5) and the playback column the worst of the same fanouts run again by signoff, model minus ngspice in percent of ngspice.

| cell | pin | side state | sense | C_in | g | p | g, long channel | characterisation | playback |
|---|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | 1.2996 fF | 1.000 | 0.380 | 1.000 | +0.18% at h = 1.5 | +0.18% at h = 1.5 |
| INVx8 | A | none | negative_unate | 5.0419 fF | 1.033 | 0.483 | 1.000 | -0.22% at h = 2.5 | -0.22% at h = 2.5 |
| NAND2xp5 | A | B=1 | negative_unate | 0.5358 fF | 1.217 | 1.150 | 1.333 | -0.13% at h = 2.5 | -0.14% at h = 2.5 |
| NAND2xp5 | B | A=1 | negative_unate | 0.5681 fF | 1.395 | 0.807 | 1.333 | -0.18% at h = 2.5 | -0.18% at h = 2.5 |
| NOR3xp33 | A | B=0 C=0 | negative_unate | 0.5622 fF | 1.802 | 1.347 | 2.333 | -0.16% at h = 2.5 | -0.16% at h = 2.5 |
| NOR3xp33 | B | A=0 C=0 | negative_unate | 0.5062 fF | 1.574 | 1.840 | 2.333 | -0.15% at h = 2.5 | -0.18% at h = 2.5 |
| NOR3xp33 | C | A=0 B=0 | negative_unate | 0.5188 fF | 1.573 | 2.088 | 2.333 | -0.25% at h = 2.5 | -0.29% at h = 2.5 |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | negative_unate | 0.5614 fF | 1.328 | 2.172 | 2.000 | -0.12% at h = 2.5 | -0.15% at h = 2.5 |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | negative_unate | 0.5987 fF | 1.548 | 1.918 | 2.000 | -0.13% at h = 2.5 | -0.15% at h = 2.5 |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | negative_unate | 0.6375 fF | 1.744 | 1.548 | 2.000 | -0.14% at h = 2.5 | -0.15% at h = 2.5 |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | negative_unate | 0.6005 fF | 1.510 | 1.821 | 2.000 | -0.12% at h = 2.5 | -0.13% at h = 2.5 |
| XNOR2xp5 | A | B=0 | negative_unate | 1.0042 fF | 2.361 | 1.974 |  | -0.07% at h = 2.5 | -0.09% at h = 2.5 |
| XNOR2xp5 | B | A=0 | negative_unate | 0.9111 fF | 2.286 | 1.784 |  | -0.16% at h = 2.5 | -0.16% at h = 2.5 |

No input was left out.

Side states at h = 4, mean of the rising and falling output delay. The slowest is used.

| cell | pin | side state | delay |
|---|---|---|---|
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 19.382 ps |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 20.679 ps |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 (used) | 21.702 ps |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 20.977 ps |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 22.450 ps |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 (used) | 23.519 ps |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 20.616 ps |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 (used) | 24.721 ps |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 23.557 ps |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 19.041 ps |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 (used) | 22.795 ps |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 21.681 ps |
| XNOR2xp5 | A | B=0 (used) | 33.100 ps |
| XNOR2xp5 | A | B=1 | 32.619 ps |
| XNOR2xp5 | B | A=0 (used) | 31.682 ps |
| XNOR2xp5 | B | A=1 | 29.511 ps |

## L at tt

Parameters from `obringdelay characterise --flavour L --corner tt` at commit 249aba4; ngspice results from the effort bench of `signoff run signoff/obringdelay.toml -D flavour=L -D corners=tt` (verdict PASS).

tau is 3.181 ps. The characterisation column gives the worst of the fit's own unseen fanouts (h = 1.5, 2.5, 5) and the playback column the worst of the same fanouts run again by signoff, model minus ngspice in percent of ngspice.

| cell | pin | side state | sense | C_in | g | p | g, long channel | characterisation | playback |
|---|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | 1.2200 fF | 1.000 | 0.381 | 1.000 | -0.10% at h = 2.5 | -0.11% at h = 2.5 |
| INVx8 | A | none | negative_unate | 4.7226 fF | 1.017 | 0.464 | 1.000 | -0.19% at h = 2.5 | -0.19% at h = 2.5 |
| NAND2xp5 | A | B=1 | negative_unate | 0.5056 fF | 1.202 | 1.152 | 1.333 | -0.14% at h = 2.5 | -0.14% at h = 2.5 |
| NAND2xp5 | B | A=1 | negative_unate | 0.5347 fF | 1.380 | 0.822 | 1.333 | -0.20% at h = 2.5 | -0.20% at h = 2.5 |
| NOR3xp33 | A | B=0 C=0 | negative_unate | 0.5291 fF | 1.781 | 1.385 | 2.333 | -0.14% at h = 2.5 | -0.14% at h = 2.5 |
| NOR3xp33 | B | A=0 C=0 | negative_unate | 0.4777 fF | 1.554 | 1.863 | 2.333 | -0.14% at h = 2.5 | -0.17% at h = 2.5 |
| NOR3xp33 | C | A=0 B=0 | negative_unate | 0.4900 fF | 1.553 | 2.105 | 2.333 | -0.25% at h = 2.5 | -0.30% at h = 2.5 |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | negative_unate | 0.5267 fF | 1.292 | 2.128 | 2.000 | -0.11% at h = 2.5 | -0.14% at h = 2.5 |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | negative_unate | 0.5620 fF | 1.508 | 1.911 | 2.000 | -0.16% at h = 2.5 | -0.18% at h = 2.5 |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | negative_unate | 0.5974 fF | 1.697 | 1.556 | 2.000 | -0.19% at h = 2.5 | -0.19% at h = 2.5 |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | negative_unate | 0.5625 fF | 1.469 | 1.788 | 2.000 | -0.13% at h = 2.5 | -0.14% at h = 2.5 |
| XNOR2xp5 | A | B=0 | negative_unate | 0.9418 fF | 2.303 | 1.921 |  | -0.09% at h = 2.5 | -0.11% at h = 2.5 |
| XNOR2xp5 | B | A=0 | negative_unate | 0.8569 fF | 2.234 | 1.755 |  | -0.12% at h = 2.5 | -0.13% at h = 2.5 |

No input was left out.

Side states at h = 4, mean of the rising and falling output delay. The slowest is used.

| cell | pin | side state | delay |
|---|---|---|---|
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 20.672 ps |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 22.135 ps |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 (used) | 23.219 ps |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 22.483 ps |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 24.144 ps |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 (used) | 25.281 ps |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 22.216 ps |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 (used) | 26.562 ps |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 25.333 ps |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 20.413 ps |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 (used) | 24.388 ps |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 23.214 ps |
| XNOR2xp5 | A | B=0 (used) | 35.420 ps |
| XNOR2xp5 | A | B=1 | 35.401 ps |
| XNOR2xp5 | B | A=0 (used) | 34.021 ps |
| XNOR2xp5 | B | A=1 | 32.046 ps |

## L at ss

Parameters from `obringdelay characterise --flavour L --corner ss` at commit 249aba4; ngspice results from the effort bench of `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ss` (verdict PASS).

tau is 4.540 ps. The characterisation column gives the worst of the fit's own unseen fanouts (h = 1.5, 2.5, 5) and the playback column the worst of the same fanouts run again by signoff, model minus ngspice in percent of ngspice.

| cell | pin | side state | sense | C_in | g | p | g, long channel | characterisation | playback |
|---|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | 1.1309 fF | 1.000 | 0.384 | 1.000 | -0.15% at h = 2.5 | -0.15% at h = 2.5 |
| INVx8 | A | none | negative_unate | 4.3667 fF | 0.998 | 0.439 | 1.000 | -0.20% at h = 2.5 | -0.21% at h = 2.5 |
| NAND2xp5 | A | B=1 | negative_unate | 0.4683 fF | 1.209 | 1.157 | 1.333 | -0.13% at h = 2.5 | -0.13% at h = 2.5 |
| NAND2xp5 | B | A=1 | negative_unate | 0.4967 fF | 1.382 | 0.858 | 1.333 | -0.17% at h = 2.5 | -0.17% at h = 2.5 |
| NOR3xp33 | A | B=0 C=0 | negative_unate | 0.4928 fF | 1.818 | 1.496 | 2.333 | -0.13% at h = 2.5 | -0.13% at h = 2.5 |
| NOR3xp33 | B | A=0 C=0 | negative_unate | 0.4448 fF | 1.590 | 1.951 | 2.333 | -0.13% at h = 2.5 | -0.14% at h = 2.5 |
| NOR3xp33 | C | A=0 B=0 | negative_unate | 0.4565 fF | 1.596 | 2.191 | 2.333 | -0.26% at h = 2.5 | -0.30% at h = 2.5 |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | negative_unate | 0.4852 fF | 1.303 | 2.107 | 2.000 | -0.10% at h = 2.5 | -0.12% at h = 2.5 |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | negative_unate | 0.5198 fF | 1.516 | 1.914 | 2.000 | -0.13% at h = 2.5 | -0.14% at h = 2.5 |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | negative_unate | 0.5529 fF | 1.698 | 1.570 | 2.000 | -0.16% at h = 2.5 | -0.15% at h = 2.5 |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | negative_unate | 0.5187 fF | 1.472 | 1.776 | 2.000 | -0.11% at h = 2.5 | -0.12% at h = 2.5 |
| XNOR2xp5 | A | B=0 | negative_unate | 0.8674 fF | 2.324 | 1.940 |  | -0.07% at h = 2.5 | -0.09% at h = 2.5 |
| XNOR2xp5 | B | A=0 | negative_unate | 0.7975 fF | 2.261 | 1.781 |  | -0.12% at h = 2.5 | -0.13% at h = 2.5 |

No input was left out.

Side states at h = 4, mean of the rising and falling output delay. The slowest is used.

| cell | pin | side state | delay |
|---|---|---|---|
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 29.396 ps |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 31.855 ps |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 (used) | 33.249 ps |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 32.031 ps |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 34.782 ps |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 (used) | 36.257 ps |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 31.816 ps |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 (used) | 37.986 ps |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 36.410 ps |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 29.179 ps |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 (used) | 34.827 ps |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 33.327 ps |
| XNOR2xp5 | A | B=0 (used) | 51.038 ps |
| XNOR2xp5 | A | B=1 | 50.632 ps |
| XNOR2xp5 | B | A=0 (used) | 49.175 ps |
| XNOR2xp5 | B | A=1 | 45.869 ps |

## L at ff

Parameters from `obringdelay characterise --flavour L --corner ff` at commit 249aba4; ngspice results from the effort bench of `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ff` (verdict PASS).

tau is 2.424 ps. The characterisation column gives the worst of the fit's own unseen fanouts (h = 1.5, 2.5, 5) and the playback column the worst of the same fanouts run again by signoff, model minus ngspice in percent of ngspice.

| cell | pin | side state | sense | C_in | g | p | g, long channel | characterisation | playback |
|---|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | 1.3562 fF | 1.000 | 0.382 | 1.000 | -0.14% at h = 2.5 | -0.14% at h = 2.5 |
| INVx8 | A | none | negative_unate | 5.2688 fF | 1.038 | 0.500 | 1.000 | -0.32% at h = 2.5 | -0.32% at h = 2.5 |
| NAND2xp5 | A | B=1 | negative_unate | 0.5628 fF | 1.195 | 1.140 | 1.333 | -0.09% at h = 2.5 | -0.10% at h = 2.5 |
| NAND2xp5 | B | A=1 | negative_unate | 0.5919 fF | 1.380 | 0.785 | 1.333 | -0.23% at h = 2.5 | -0.23% at h = 2.5 |
| NOR3xp33 | A | B=0 C=0 | negative_unate | 0.5855 fF | 1.757 | 1.284 | 2.333 | -0.20% at h = 2.5 | -0.20% at h = 2.5 |
| NOR3xp33 | B | A=0 C=0 | negative_unate | 0.5334 fF | 1.536 | 1.792 | 2.333 | -0.13% at h = 2.5 | -0.16% at h = 2.5 |
| NOR3xp33 | C | A=0 B=0 | negative_unate | 0.5462 fF | 1.519 | 2.054 | 2.333 | -0.26% at h = 2.5 | -0.30% at h = 2.5 |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | negative_unate | 0.5944 fF | 1.288 | 2.165 | 2.000 | -0.10% at h = 2.5 | -0.12% at h = 2.5 |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | negative_unate | 0.6298 fF | 1.510 | 1.930 | 2.000 | -0.16% at h = 2.5 | -0.17% at h = 2.5 |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | negative_unate | 0.6657 fF | 1.709 | 1.561 | 2.000 | -0.19% at h = 2.5 | -0.19% at h = 2.5 |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | negative_unate | 0.6306 fF | 1.474 | 1.817 | 2.000 | -0.15% at h = 2.5 | -0.15% at h = 2.5 |
| XNOR2xp5 | A | B=1 | positive_unate | 1.1173 fF | 1.726 | 4.172 |  | -0.95% at h = 2.5 | -0.95% at h = 2.5 |
| XNOR2xp5 | B | A=0 | negative_unate | 0.9481 fF | 2.214 | 1.727 |  | -0.16% at h = 2.5 | -0.16% at h = 2.5 |

No input was left out.

Side states at h = 4, mean of the rising and falling output delay. The slowest is used.

| cell | pin | side state | delay |
|---|---|---|---|
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 15.916 ps |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 16.828 ps |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 (used) | 17.744 ps |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 17.312 ps |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 18.358 ps |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 (used) | 19.332 ps |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 16.961 ps |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 (used) | 20.377 ps |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 19.310 ps |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 15.593 ps |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 (used) | 18.708 ps |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 17.700 ps |
| XNOR2xp5 | A | B=0 | 26.906 ps |
| XNOR2xp5 | A | B=1 (used) | 27.015 ps |
| XNOR2xp5 | B | A=0 (used) | 25.678 ps |
| XNOR2xp5 | B | A=1 | 24.307 ps |

## SL at tt

Parameters from `obringdelay characterise --flavour SL --corner tt` at commit 249aba4; ngspice results from the effort bench of `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=tt` (verdict PASS).

tau is 2.683 ps. The characterisation column gives the worst of the fit's own unseen fanouts (h = 1.5, 2.5, 5) and the playback column the worst of the same fanouts run again by signoff, model minus ngspice in percent of ngspice.

| cell | pin | side state | sense | C_in | g | p | g, long channel | characterisation | playback |
|---|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | 1.2661 fF | 1.000 | 0.388 | 1.000 | -0.12% at h = 2.5 | -0.12% at h = 2.5 |
| INVx8 | A | none | negative_unate | 4.9072 fF | 1.021 | 0.483 | 1.000 | -0.27% at h = 2.5 | -0.27% at h = 2.5 |
| NAND2xp5 | A | B=1 | negative_unate | 0.5268 fF | 1.187 | 1.128 | 1.333 | -0.12% at h = 2.5 | -0.13% at h = 2.5 |
| NAND2xp5 | B | A=1 | negative_unate | 0.5539 fF | 1.367 | 0.808 | 1.333 | -0.25% at h = 2.5 | -0.24% at h = 2.5 |
| NOR3xp33 | A | B=0 C=0 | negative_unate | 0.5483 fF | 1.740 | 1.341 | 2.333 | -0.15% at h = 2.5 | -0.15% at h = 2.5 |
| NOR3xp33 | B | A=0 C=0 | negative_unate | 0.5010 fF | 1.523 | 1.804 | 2.333 | -0.13% at h = 2.5 | -0.14% at h = 2.5 |
| NOR3xp33 | C | A=0 B=0 | negative_unate | 0.5135 fF | 1.508 | 2.044 | 2.333 | -0.22% at h = 2.5 | -0.25% at h = 2.5 |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | negative_unate | 0.5540 fF | 1.263 | 2.090 | 2.000 | -0.08% at h = 2.5 | -0.10% at h = 2.5 |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | negative_unate | 0.5878 fF | 1.478 | 1.897 | 2.000 | -0.14% at h = 2.5 | -0.15% at h = 2.5 |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | negative_unate | 0.6205 fF | 1.668 | 1.555 | 2.000 | -0.18% at h = 2.5 | -0.18% at h = 2.5 |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | negative_unate | 0.5870 fF | 1.438 | 1.771 | 2.000 | -0.13% at h = 2.5 | -0.13% at h = 2.5 |
| XNOR2xp5 | A | B=1 | positive_unate | 1.0436 fF | 1.743 | 4.136 |  | -0.80% at h = 2.5 | -0.81% at h = 2.5 |
| XNOR2xp5 | B | A=0 | negative_unate | 0.8867 fF | 2.173 | 1.704 |  | -0.17% at h = 2.5 | -0.17% at h = 2.5 |

No input was left out.

Side states at h = 4, mean of the rising and falling output delay. The slowest is used.

| cell | pin | side state | delay |
|---|---|---|---|
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 17.157 ps |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 18.229 ps |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 (used) | 19.165 ps |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 18.732 ps |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 19.959 ps |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 (used) | 20.967 ps |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 18.477 ps |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 (used) | 22.091 ps |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 20.998 ps |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 16.922 ps |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 (used) | 20.197 ps |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 19.177 ps |
| XNOR2xp5 | A | B=0 | 29.177 ps |
| XNOR2xp5 | A | B=1 (used) | 29.948 ps |
| XNOR2xp5 | B | A=0 (used) | 27.902 ps |
| XNOR2xp5 | B | A=1 | 26.934 ps |

## SL at ss

Parameters from `obringdelay characterise --flavour SL --corner ss` at commit 249aba4; ngspice results from the effort bench of `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ss` (verdict PASS).

tau is 3.685 ps. The characterisation column gives the worst of the fit's own unseen fanouts (h = 1.5, 2.5, 5) and the playback column the worst of the same fanouts run again by signoff, model minus ngspice in percent of ngspice.

| cell | pin | side state | sense | C_in | g | p | g, long channel | characterisation | playback |
|---|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | 1.1701 fF | 1.000 | 0.384 | 1.000 | -0.18% at h = 2.5 | -0.18% at h = 2.5 |
| INVx8 | A | none | negative_unate | 4.5232 fF | 1.003 | 0.449 | 1.000 | -0.26% at h = 2.5 | -0.25% at h = 2.5 |
| NAND2xp5 | A | B=1 | negative_unate | 0.4865 fF | 1.191 | 1.133 | 1.333 | -0.12% at h = 2.5 | -0.12% at h = 2.5 |
| NAND2xp5 | B | A=1 | negative_unate | 0.5130 fF | 1.367 | 0.841 | 1.333 | -0.22% at h = 2.5 | -0.22% at h = 2.5 |
| NOR3xp33 | A | B=0 C=0 | negative_unate | 0.5090 fF | 1.775 | 1.450 | 2.333 | -0.15% at h = 2.5 | -0.15% at h = 2.5 |
| NOR3xp33 | B | A=0 C=0 | negative_unate | 0.4639 fF | 1.555 | 1.867 | 2.333 | -0.09% at h = 2.5 | -0.09% at h = 2.5 |
| NOR3xp33 | C | A=0 B=0 | negative_unate | 0.4764 fF | 1.549 | 2.092 | 2.333 | -0.16% at h = 2.5 | -0.17% at h = 2.5 |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | negative_unate | 0.5074 fF | 1.271 | 2.051 | 2.000 | -0.06% at h = 2.5 | -0.06% at h = 2.5 |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | negative_unate | 0.5408 fF | 1.486 | 1.883 | 2.000 | -0.13% at h = 2.5 | -0.13% at h = 2.5 |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | negative_unate | 0.5724 fF | 1.668 | 1.568 | 2.000 | -0.16% at h = 2.5 | -0.16% at h = 2.5 |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | negative_unate | 0.5393 fF | 1.440 | 1.758 | 2.000 | -0.11% at h = 2.5 | -0.11% at h = 2.5 |
| XNOR2xp5 | A | B=1 | positive_unate | 0.9612 fF | 1.719 | 4.204 |  | -0.83% at h = 2.5 | -0.83% at h = 2.5 |
| XNOR2xp5 | B | A=0 | negative_unate | 0.8220 fF | 2.194 | 1.729 |  | -0.14% at h = 2.5 | -0.14% at h = 2.5 |

No input was left out.

Side states at h = 4, mean of the rising and falling output delay. The slowest is used.

| cell | pin | side state | delay |
|---|---|---|---|
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 23.369 ps |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 25.126 ps |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 (used) | 26.304 ps |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 25.597 ps |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 27.593 ps |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 (used) | 28.858 ps |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 25.463 ps |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 (used) | 30.389 ps |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 29.033 ps |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 23.254 ps |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 (used) | 27.718 ps |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 26.450 ps |
| XNOR2xp5 | A | B=0 | 40.361 ps |
| XNOR2xp5 | A | B=1 (used) | 41.052 ps |
| XNOR2xp5 | B | A=0 (used) | 38.732 ps |
| XNOR2xp5 | B | A=1 | 36.904 ps |

## SL at ff

Parameters from `obringdelay characterise --flavour SL --corner ff` at commit 249aba4; ngspice results from the effort bench of `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ff` (verdict PASS).

tau is 2.128 ps. The characterisation column gives the worst of the fit's own unseen fanouts (h = 1.5, 2.5, 5) and the playback column the worst of the same fanouts run again by signoff, model minus ngspice in percent of ngspice.

| cell | pin | side state | sense | C_in | g | p | g, long channel | characterisation | playback |
|---|---|---|---|---|---|---|---|---|---|
| INVx2 | A | none | negative_unate | 1.4131 fF | 1.000 | 0.391 | 1.000 | -0.21% at h = 2.5 | -0.26% at h = 1.5 |
| INVx8 | A | none | negative_unate | 5.4945 fF | 1.041 | 0.527 | 1.000 | -0.43% at h = 2.5 | -0.43% at h = 2.5 |
| NAND2xp5 | A | B=1 | negative_unate | 0.5884 fF | 1.182 | 1.121 | 1.333 | -0.12% at h = 2.5 | -0.12% at h = 2.5 |
| NAND2xp5 | B | A=1 | negative_unate | 0.6154 fF | 1.365 | 0.787 | 1.333 | -0.17% at h = 2.5 | -0.17% at h = 2.5 |
| NOR3xp33 | A | B=0 C=0 | negative_unate | 0.6091 fF | 1.723 | 1.254 | 2.333 | -0.24% at h = 2.5 | -0.24% at h = 2.5 |
| NOR3xp33 | B | A=0 C=0 | negative_unate | 0.5609 fF | 1.511 | 1.746 | 2.333 | -0.17% at h = 2.5 | -0.18% at h = 2.5 |
| NOR3xp33 | C | A=0 B=0 | negative_unate | 0.5738 fF | 1.484 | 1.993 | 2.333 | -0.21% at h = 2.5 | -0.23% at h = 2.5 |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 | negative_unate | 0.6266 fF | 1.265 | 2.129 | 2.000 | -0.09% at h = 2.5 | -0.09% at h = 2.5 |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 | negative_unate | 0.6608 fF | 1.486 | 1.922 | 2.000 | -0.15% at h = 2.5 | -0.16% at h = 2.5 |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 | negative_unate | 0.6939 fF | 1.686 | 1.566 | 2.000 | -0.20% at h = 2.5 | -0.20% at h = 2.5 |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 | negative_unate | 0.6603 fF | 1.449 | 1.804 | 2.000 | -0.14% at h = 2.5 | -0.14% at h = 2.5 |
| XNOR2xp5 | A | B=1 | positive_unate | 1.1736 fF | 1.788 | 4.051 |  | -0.74% at h = 2.5 | -0.74% at h = 2.5 |
| XNOR2xp5 | B | A=0 | negative_unate | 0.9851 fF | 2.163 | 1.691 |  | -0.20% at h = 2.5 | -0.20% at h = 2.5 |

No input was left out.

Side states at h = 4, mean of the rising and falling output delay. The slowest is used.

| cell | pin | side state | delay |
|---|---|---|---|
| AOI22xp5 | A1 | A2=1 B2=0 B1=0 | 13.783 ps |
| AOI22xp5 | A1 | A2=1 B2=0 B1=1 | 14.487 ps |
| AOI22xp5 | A1 | A2=1 B2=1 B1=0 (used) | 15.306 ps |
| AOI22xp5 | A2 | A1=1 B2=0 B1=0 | 15.044 ps |
| AOI22xp5 | A2 | A1=1 B2=0 B1=1 | 15.857 ps |
| AOI22xp5 | A2 | A1=1 B2=1 B1=0 (used) | 16.749 ps |
| AOI22xp5 | B2 | A1=0 A2=0 B1=1 | 14.718 ps |
| AOI22xp5 | B2 | A1=0 A2=1 B1=1 (used) | 17.697 ps |
| AOI22xp5 | B2 | A1=1 A2=0 B1=1 | 16.719 ps |
| AOI22xp5 | B1 | A1=0 A2=0 B2=1 | 13.494 ps |
| AOI22xp5 | B1 | A1=0 A2=1 B2=1 (used) | 16.185 ps |
| AOI22xp5 | B1 | A1=1 A2=0 B2=1 | 15.278 ps |
| XNOR2xp5 | A | B=0 | 23.185 ps |
| XNOR2xp5 | A | B=1 (used) | 23.956 ps |
| XNOR2xp5 | B | A=0 (used) | 22.027 ps |
| XNOR2xp5 | B | A=1 | 21.379 ps |
