# OpenSTA timing against ngspice

OpenSTA times three Verilog netlists against each variant's written library, and the same netlists run in ngspice on signoff's netlist at the header's nominal supply: the 10-stage FO3 INVx2 chain with its two shaping stages, from the input port to stage 10; the 11-stage FO3 INVx2 ring opened between its last and first stage, whose period is the lap that starts with a rising input plus the lap that starts with a falling one, against the period of the closed ring; and a path through every cell of the library with its side inputs tied in Verilog. Errors are OpenSTA minus ngspice in percent of ngspice. The gated figures are the largest magnitude over the two input edges, at most 10%. This file is written by `obringdelay report` from the sta bench results of signoff, and each section names the run that made it.

## Summary

| variant | chain, rise / fall | ring | path, rise / fall | ring passes | largest SDF read-back shift | IOPATH against the table | commit | verdict |
|---|---|---|---|---|---|---|---|---|
| R-tt | +1.26% / +0.96% | -0.42% | +8.74% / +6.69% | 2 | 1.6e-05 ps | 3.2e-06 ps | 2e69309 | PASS |
| R-ss | -0.07% / -0.48% | -1.77% | +8.53% / +5.63% | 2 | 0 ps | 4.8e-06 ps | 07039f8 | PASS |
| R-ff | +2.18% / +1.96% | +0.59% | +9.10% / +7.01% | 2 | 0 ps | 1.9e-06 ps | 2e69309 | PASS |
| L-tt | +3.15% / +2.94% | +1.76% | +8.63% / +6.37% | 2 | 1.5e-05 ps | 1.7e-06 ps | 2e69309 | PASS |
| L-ss | +2.54% / +2.22% | +1.15% | +8.79% / +5.92% | 2 | 0 ps | 6.1e-06 ps | 2e69309 | PASS |
| L-ff | +3.68% / +3.51% | +2.40% | +8.31% / +6.41% | 2 | 0 ps | 1.8e-06 ps | 07039f8 | PASS |
| SL-tt | +3.96% / +3.83% | +2.88% | +7.80% / +5.93% | 2 | 8e-06 ps | 3.9e-06 ps | 2e69309 | PASS |
| SL-ss | +3.98% / +3.82% | +2.95% | +8.08% / +5.61% | 2 | 0 ps | 2.9e-06 ps | 2e69309 | PASS |
| SL-ff | +4.23% / +4.11% | +3.26% | +7.32% / +5.50% | 2 | 0 ps | 1.3e-06 ps | 07039f8 | PASS |

## The chain's first three stages

Stage delay by OpenSTA against ngspice for a rising and a falling input at the port. The first shaping stage is driven by the ideal input ramp (16 ps between the slew thresholds); each stage drives three INVx2 pins.

| variant | stage | rise: OpenSTA | ngspice | error | fall: OpenSTA | ngspice | error |
|---|---|---|---|---|---|---|---|
| R-tt | to ns1 | 12.713 ps | 10.939 ps | +16.21% | 14.132 ps | 12.004 ps | +17.72% |
| R-tt | to n0 | 13.673 ps | 12.874 ps | +6.21% | 13.391 ps | 13.426 ps | -0.26% |
| R-tt | to n1 | 13.335 ps | 13.751 ps | -3.03% | 13.768 ps | 13.430 ps | +2.52% |
| R-ss | to ns1 | 16.341 ps | 13.743 ps | +18.91% | 18.867 ps | 15.560 ps | +21.25% |
| R-ss | to n0 | 19.966 ps | 19.047 ps | +4.83% | 19.964 ps | 20.790 ps | -3.97% |
| R-ss | to n1 | 20.040 ps | 21.219 ps | -5.55% | 20.389 ps | 19.950 ps | +2.20% |
| R-ff | to ns1 | 10.344 ps | 9.117 ps | +13.46% | 11.253 ps | 9.894 ps | +13.73% |
| R-ff | to n0 | 10.205 ps | 9.490 ps | +7.53% | 9.908 ps | 9.586 ps | +3.36% |
| R-ff | to n1 | 9.747 ps | 9.860 ps | -1.15% | 10.119 ps | 9.805 ps | +3.20% |
| L-tt | to ns1 | 10.585 ps | 9.245 ps | +14.48% | 11.983 ps | 10.457 ps | +14.59% |
| L-tt | to n0 | 11.386 ps | 10.609 ps | +7.32% | 10.751 ps | 10.422 ps | +3.16% |
| L-tt | to n1 | 10.660 ps | 10.654 ps | +0.05% | 11.423 ps | 11.000 ps | +3.84% |
| L-ss | to ns1 | 13.268 ps | 11.351 ps | +16.89% | 15.446 ps | 13.068 ps | +18.20% |
| L-ss | to n0 | 15.757 ps | 14.828 ps | +6.26% | 15.145 ps | 15.234 ps | -0.58% |
| L-ss | to n1 | 15.187 ps | 15.500 ps | -2.02% | 16.115 ps | 15.464 ps | +4.21% |
| L-ff | to ns1 | 8.776 ps | 7.701 ps | +13.96% | 9.771 ps | 8.768 ps | +11.44% |
| L-ff | to n0 | 8.903 ps | 8.367 ps | +6.40% | 8.373 ps | 7.929 ps | +5.60% |
| L-ff | to n1 | 8.239 ps | 8.067 ps | +2.13% | 8.794 ps | 8.481 ps | +3.69% |
| SL-tt | to ns1 | 9.140 ps | 8.012 ps | +14.08% | 10.451 ps | 9.444 ps | +10.66% |
| SL-tt | to n0 | 9.940 ps | 9.392 ps | +5.83% | 9.135 ps | 8.623 ps | +5.94% |
| SL-tt | to n1 | 9.054 ps | 8.806 ps | +2.82% | 9.938 ps | 9.603 ps | +3.49% |
| SL-ss | to ns1 | 11.297 ps | 9.871 ps | +14.45% | 13.254 ps | 11.584 ps | +14.42% |
| SL-ss | to n0 | 13.333 ps | 12.520 ps | +6.49% | 12.367 ps | 12.042 ps | +2.70% |
| SL-ss | to n1 | 12.378 ps | 12.209 ps | +1.39% | 13.614 ps | 13.060 ps | +4.24% |
| SL-ff | to ns1 | 7.681 ps | 6.775 ps | +13.36% | 8.715 ps | 8.004 ps | +8.89% |
| SL-ff | to n0 | 8.045 ps | 7.668 ps | +4.92% | 7.386 ps | 6.927 ps | +6.63% |
| SL-ff | to n1 | 7.283 ps | 6.988 ps | +4.22% | 7.942 ps | 7.676 ps | +3.46% |

## The ring

| variant | lap from a rising input | lap from a falling input | period, OpenSTA | period, ngspice | error | input slews, rise / fall |
|---|---|---|---|---|---|---|
| R-tt | 148.885 ps | 149.300 ps | 298.185 ps | 299.440 ps | -0.42% | 18.035 / 14.827 ps |
| R-ss | 222.639 ps | 222.949 ps | 445.588 ps | 453.630 ps | -1.77% | 27.337 / 20.993 ps |
| R-ff | 108.782 ps | 109.137 ps | 217.919 ps | 216.649 ps | +0.59% | 13.648 / 11.948 ps |
| L-tt | 120.989 ps | 121.730 ps | 242.719 ps | 238.522 ps | +1.76% | 16.330 / 13.827 ps |
| L-ss | 172.118 ps | 173.016 ps | 345.134 ps | 341.200 ps | +1.15% | 23.594 / 18.612 ps |
| L-ff | 93.049 ps | 93.585 ps | 186.635 ps | 182.259 ps | +2.40% | 12.956 / 11.571 ps |
| SL-tt | 103.868 ps | 104.731 ps | 208.599 ps | 202.765 ps | +2.88% | 15.476 / 13.505 ps |
| SL-ss | 142.695 ps | 143.908 ps | 286.603 ps | 278.378 ps | +2.95% | 21.580 / 17.647 ps |
| SL-ff | 83.044 ps | 83.682 ps | 166.726 ps | 161.457 ps | +3.26% | 12.775 / 11.596 ps |

## The mixed path

Each stage drives the next stage's pin and copies of it, between 1 and 4 pins, as many as put its electrical effort nearest 3. The first of AOI22xp5 and XNOR2xp5 that the library holds is tied to a side state that is not its slowest, every other cell with several side states to its slowest. A cell that the library does not hold is named under left out and is not in the path.

### R-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 4 | +13.76% | +9.49% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 3 | +17.07% | +4.34% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -5.31% | -0.46% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +2.51% | +2.06% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 2 | +21.24% | +16.51% |
| u6 | INVx2_ASAP7_75t_R | A | none | 1 | +6.74% | +2.00% |
| u7 | INVx8_ASAP7_75t_R | A | none | 4 | +7.70% | +14.95% |

Whole path: OpenSTA 149.619 ps against 137.593 ps from a rising input, 137.703 ps against 129.065 ps from a falling one.

### R-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 4 | +15.33% | +13.03% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 3 | +16.70% | +1.12% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -6.46% | -1.35% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +3.05% | +0.35% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 2 | +21.52% | +16.91% |
| u6 | INVx2_ASAP7_75t_R | A | none | 1 | +6.93% | +0.65% |
| u7 | INVx8_ASAP7_75t_R | A | none | 4 | +6.85% | +12.60% |

Whole path: OpenSTA 226.402 ps against 208.612 ps from a rising input, 204.382 ps against 193.481 ps from a falling one.

### R-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 4 | +15.39% | +8.68% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 3 | +13.69% | +4.76% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -2.45% | -0.27% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +3.00% | +3.30% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 2 | +20.18% | +15.25% |
| u6 | INVx2_ASAP7_75t_R | A | none | 1 | +7.91% | +4.35% |
| u7 | INVx8_ASAP7_75t_R | A | none | 4 | +8.44% | +14.04% |

Whole path: OpenSTA 107.717 ps against 98.731 ps from a rising input, 101.088 ps against 94.466 ps from a falling one.

### L-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 4 | +17.00% | +10.54% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 3 | +8.43% | +5.23% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | -0.08% | -1.68% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +2.98% | +3.08% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 2 | +21.43% | +13.50% |
| u6 | INVx2_ASAP7_75t_L | A | none | 1 | +7.60% | +4.21% |
| u7 | INVx8_ASAP7_75t_L | A | none | 4 | +6.22% | +11.79% |

Whole path: OpenSTA 115.224 ps against 106.069 ps from a rising input, 109.057 ps against 102.529 ps from a falling one.

### L-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 4 | +15.75% | +12.61% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 3 | +8.88% | +4.02% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | -1.41% | -2.50% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +4.44% | +2.33% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 2 | +21.99% | +14.39% |
| u6 | INVx2_ASAP7_75t_L | A | none | 1 | +8.54% | +1.99% |
| u7 | INVx8_ASAP7_75t_L | A | none | 4 | +5.59% | +12.86% |

Whole path: OpenSTA 165.714 ps against 152.318 ps from a rising input, 153.693 ps against 145.097 ps from a falling one.

### L-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 4 | +18.61% | +9.94% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 3 | +7.82% | +4.86% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | -0.11% | -0.51% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +4.07% | +3.41% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 2 | +18.62% | +11.46% |
| u6 | INVx2_ASAP7_75t_L | A | none | 1 | +6.31% | +6.55% |
| u7 | INVx8_ASAP7_75t_L | A | none | 4 | +7.51% | +11.29% |

Whole path: OpenSTA 87.092 ps against 80.413 ps from a rising input, 84.249 ps against 79.171 ps from a falling one.

### SL-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 4 | +17.92% | +11.17% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 3 | +6.49% | +5.87% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | -0.96% | -0.92% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +5.31% | +2.97% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 2 | +17.89% | +9.35% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 1 | +6.00% | +6.95% |
| u7 | INVx8_ASAP7_75t_SL | A | none | 4 | +6.38% | +9.60% |

Whole path: OpenSTA 94.433 ps against 87.598 ps from a rising input, 92.065 ps against 86.912 ps from a falling one.

### SL-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 4 | +16.55% | +12.48% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 3 | +6.65% | +5.05% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | -1.92% | -1.61% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +5.99% | +2.37% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 2 | +18.67% | +9.90% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 1 | +7.86% | +5.33% |
| u7 | INVx8_ASAP7_75t_SL | A | none | 4 | +6.31% | +10.36% |

Whole path: OpenSTA 130.851 ps against 121.064 ps from a rising input, 124.749 ps against 118.117 ps from a falling one.

### SL-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 4 | +16.86% | +9.00% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 3 | +6.65% | +5.81% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | -0.99% | -0.35% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +5.41% | +2.92% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 2 | +14.99% | +7.45% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 1 | +5.33% | +7.68% |
| u7 | INVx8_ASAP7_75t_SL | A | none | 4 | +7.43% | +9.56% |

Whole path: OpenSTA 74.543 ps against 69.460 ps from a rising input, 73.854 ps against 70.005 ps from a falling one.
