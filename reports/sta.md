# OpenSTA timing against ngspice

OpenSTA times three Verilog netlists against each variant's written library, and the same netlists run in ngspice on signoff's netlist at the header's nominal supply: the 10-stage FO3 INVx2 chain with its two shaping stages, from the input port to stage 10; the 11-stage FO3 INVx2 ring opened between its last and first stage, whose period is the lap that starts with a rising input plus the lap that starts with a falling one, against the period of the closed ring; and a path through every cell of the library with its side inputs tied in Verilog. Errors are OpenSTA minus ngspice in percent of ngspice. The gated figures are the largest magnitude over the two input edges, at most 10%. This file is written by `obringdelay report` from the sta bench results of signoff, and each section names the run that made it.

## Summary

| variant | chain, rise / fall | ring | path, rise / fall | ring passes | largest SDF read-back shift | IOPATH against the table | commit | verdict |
|---|---|---|---|---|---|---|---|---|
| R-tt | +1.26% / +0.96% | -0.42% | +8.74% / +6.69% | 2 | 1.6e-05 ps | 1.7e-06 ps | b551ec4 | PASS |
| R-ss | -0.07% / -0.48% | -1.77% | +8.52% / +5.63% | 2 | 0 ps | 3e-06 ps | b551ec4 | PASS |
| R-ff | +2.17% / +1.95% | +0.58% | +9.10% / +7.01% | 2 | 1.6e-05 ps | 2.8e-06 ps | b551ec4 | PASS |
| L-tt | +3.14% / +2.94% | +1.76% | +8.63% / +6.36% | 2 | 1.5e-05 ps | 3.4e-06 ps | b551ec4 | PASS |
| L-ss | +2.54% / +2.22% | +1.15% | +8.79% / +5.92% | 2 | 0 ps | 1.7e-06 ps | b551ec4 | PASS |
| L-ff | +3.68% / +3.51% | +2.40% | +8.30% / +6.41% | 2 | 8e-06 ps | 3.2e-06 ps | b551ec4 | PASS |
| SL-tt | +3.96% / +3.82% | +2.88% | +7.80% / +5.93% | 2 | 0 ps | 9.6e-07 ps | b551ec4 | PASS |
| SL-ss | +3.98% / +3.82% | +2.95% | +8.08% / +5.61% | 2 | 3.1e-05 ps | 3e-06 ps | b551ec4 | PASS |
| SL-ff | +4.24% / +4.11% | +3.27% | +7.32% / +5.50% | 2 | 2.3e-05 ps | 1.1e-06 ps | b551ec4 | PASS |

## The chain's first three stages

Stage delay by OpenSTA against ngspice for a rising and a falling input at the port. The first shaping stage is driven by the ideal input ramp (16 ps between the slew thresholds); each stage drives three INVx2 pins.

| variant | stage | rise: OpenSTA | ngspice | error | fall: OpenSTA | ngspice | error |
|---|---|---|---|---|---|---|---|
| R-tt | to ns1 | 12.713 ps | 10.939 ps | +16.21% | 14.132 ps | 12.005 ps | +17.72% |
| R-tt | to n0 | 13.674 ps | 12.874 ps | +6.21% | 13.391 ps | 13.425 ps | -0.25% |
| R-tt | to n1 | 13.335 ps | 13.751 ps | -3.03% | 13.768 ps | 13.430 ps | +2.52% |
| R-ss | to ns1 | 16.341 ps | 13.743 ps | +18.91% | 18.866 ps | 15.560 ps | +21.25% |
| R-ss | to n0 | 19.965 ps | 19.047 ps | +4.82% | 19.963 ps | 20.790 ps | -3.98% |
| R-ss | to n1 | 20.040 ps | 21.219 ps | -5.56% | 20.389 ps | 19.950 ps | +2.20% |
| R-ff | to ns1 | 10.342 ps | 9.117 ps | +13.44% | 11.253 ps | 9.894 ps | +13.74% |
| R-ff | to n0 | 10.205 ps | 9.490 ps | +7.53% | 9.907 ps | 9.586 ps | +3.35% |
| R-ff | to n1 | 9.745 ps | 9.860 ps | -1.16% | 10.118 ps | 9.806 ps | +3.19% |
| L-tt | to ns1 | 10.584 ps | 9.245 ps | +14.48% | 11.983 ps | 10.458 ps | +14.58% |
| L-tt | to n0 | 11.386 ps | 10.609 ps | +7.32% | 10.750 ps | 10.422 ps | +3.15% |
| L-tt | to n1 | 10.659 ps | 10.654 ps | +0.04% | 11.423 ps | 10.999 ps | +3.85% |
| L-ss | to ns1 | 13.268 ps | 11.351 ps | +16.89% | 15.446 ps | 13.068 ps | +18.20% |
| L-ss | to n0 | 15.757 ps | 14.828 ps | +6.26% | 15.145 ps | 15.234 ps | -0.58% |
| L-ss | to n1 | 15.187 ps | 15.500 ps | -2.02% | 16.115 ps | 15.465 ps | +4.20% |
| L-ff | to ns1 | 8.776 ps | 7.701 ps | +13.96% | 9.770 ps | 8.768 ps | +11.43% |
| L-ff | to n0 | 8.902 ps | 8.367 ps | +6.40% | 8.373 ps | 7.929 ps | +5.60% |
| L-ff | to n1 | 8.239 ps | 8.067 ps | +2.13% | 8.794 ps | 8.481 ps | +3.69% |
| SL-tt | to ns1 | 9.140 ps | 8.012 ps | +14.08% | 10.450 ps | 9.443 ps | +10.67% |
| SL-tt | to n0 | 9.940 ps | 9.392 ps | +5.83% | 9.135 ps | 8.624 ps | +5.92% |
| SL-tt | to n1 | 9.054 ps | 8.806 ps | +2.82% | 9.938 ps | 9.602 ps | +3.50% |
| SL-ss | to ns1 | 11.297 ps | 9.871 ps | +14.45% | 13.254 ps | 11.584 ps | +14.41% |
| SL-ss | to n0 | 13.333 ps | 12.520 ps | +6.49% | 12.367 ps | 12.042 ps | +2.70% |
| SL-ss | to n1 | 12.378 ps | 12.209 ps | +1.39% | 13.613 ps | 13.060 ps | +4.24% |
| SL-ff | to ns1 | 7.681 ps | 6.775 ps | +13.36% | 8.716 ps | 7.996 ps | +9.00% |
| SL-ff | to n0 | 8.045 ps | 7.668 ps | +4.92% | 7.386 ps | 6.934 ps | +6.53% |
| SL-ff | to n1 | 7.283 ps | 6.988 ps | +4.22% | 7.942 ps | 7.676 ps | +3.46% |

## The ring

| variant | lap from a rising input | lap from a falling input | period, OpenSTA | period, ngspice | error | input slews, rise / fall |
|---|---|---|---|---|---|---|
| R-tt | 148.887 ps | 149.303 ps | 298.189 ps | 299.437 ps | -0.42% | 18.035 / 14.827 ps |
| R-ss | 222.632 ps | 222.942 ps | 445.574 ps | 453.607 ps | -1.77% | 27.336 / 20.993 ps |
| R-ff | 108.772 ps | 109.129 ps | 217.901 ps | 216.641 ps | +0.58% | 13.648 / 11.947 ps |
| L-tt | 120.982 ps | 121.724 ps | 242.706 ps | 238.518 ps | +1.76% | 16.329 / 13.826 ps |
| L-ss | 172.117 ps | 173.016 ps | 345.133 ps | 341.200 ps | +1.15% | 23.594 / 18.612 ps |
| L-ff | 93.048 ps | 93.584 ps | 186.632 ps | 182.256 ps | +2.40% | 12.956 / 11.571 ps |
| SL-tt | 103.866 ps | 104.729 ps | 208.595 ps | 202.761 ps | +2.88% | 15.475 / 13.504 ps |
| SL-ss | 142.690 ps | 143.903 ps | 286.593 ps | 278.381 ps | +2.95% | 21.579 / 17.646 ps |
| SL-ff | 83.045 ps | 83.682 ps | 166.728 ps | 161.455 ps | +3.27% | 12.775 / 11.596 ps |

## The mixed path

Each stage drives the next stage's pin and copies of it, between 1 and 4 pins, as many as put its electrical effort nearest 3. The first of AOI22xp5 and XNOR2xp5 that the library holds is tied to a side state that is not its slowest, every other cell with several side states to its slowest. A cell that the library does not hold is named under left out and is not in the path.

### R-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 4 | +13.76% | +9.48% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 3 | +17.05% | +4.35% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -5.32% | -0.46% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +2.51% | +2.06% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 2 | +21.24% | +16.51% |
| u6 | INVx2_ASAP7_75t_R | A | none | 1 | +6.74% | +2.00% |
| u7 | INVx8_ASAP7_75t_R | A | none | 4 | +7.71% | +14.93% |

Whole path: OpenSTA 149.615 ps against 137.593 ps from a rising input, 137.703 ps against 129.066 ps from a falling one.

### R-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 4 | +15.33% | +13.02% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 3 | +16.69% | +1.12% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -6.47% | -1.34% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +3.04% | +0.35% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 2 | +21.52% | +16.92% |
| u6 | INVx2_ASAP7_75t_R | A | none | 1 | +6.94% | +0.66% |
| u7 | INVx8_ASAP7_75t_R | A | none | 4 | +6.85% | +12.58% |

Whole path: OpenSTA 226.392 ps against 208.612 ps from a rising input, 204.382 ps against 193.481 ps from a falling one.

### R-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 4 | +15.37% | +8.67% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 3 | +13.69% | +4.76% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -2.45% | -0.25% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +3.00% | +3.29% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 2 | +20.18% | +15.24% |
| u6 | INVx2_ASAP7_75t_R | A | none | 1 | +7.91% | +4.35% |
| u7 | INVx8_ASAP7_75t_R | A | none | 4 | +8.44% | +14.02% |

Whole path: OpenSTA 107.717 ps against 98.731 ps from a rising input, 101.087 ps against 94.466 ps from a falling one.

### L-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 4 | +17.00% | +10.53% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 3 | +8.43% | +5.23% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | -0.09% | -1.68% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +2.98% | +3.08% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 2 | +21.43% | +13.49% |
| u6 | INVx2_ASAP7_75t_L | A | none | 1 | +7.60% | +4.21% |
| u7 | INVx8_ASAP7_75t_L | A | none | 4 | +6.22% | +11.78% |

Whole path: OpenSTA 115.221 ps against 106.069 ps from a rising input, 109.055 ps against 102.529 ps from a falling one.

### L-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 4 | +15.76% | +12.61% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 3 | +8.87% | +4.02% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | -1.42% | -2.50% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +4.43% | +2.34% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 2 | +21.99% | +14.38% |
| u6 | INVx2_ASAP7_75t_L | A | none | 1 | +8.54% | +1.99% |
| u7 | INVx8_ASAP7_75t_L | A | none | 4 | +5.60% | +12.84% |

Whole path: OpenSTA 165.708 ps against 152.318 ps from a rising input, 153.689 ps against 145.096 ps from a falling one.

### L-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 4 | +18.61% | +9.96% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 3 | +7.82% | +4.85% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | -0.11% | -0.51% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +4.07% | +3.42% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 2 | +18.62% | +11.45% |
| u6 | INVx2_ASAP7_75t_L | A | none | 1 | +6.30% | +6.55% |
| u7 | INVx8_ASAP7_75t_L | A | none | 4 | +7.51% | +11.29% |

Whole path: OpenSTA 87.089 ps against 80.413 ps from a rising input, 84.248 ps against 79.171 ps from a falling one.

### SL-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 4 | +17.92% | +11.18% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 3 | +6.49% | +5.87% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | -0.96% | -0.92% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +5.31% | +2.97% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 2 | +17.89% | +9.35% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 1 | +5.99% | +6.95% |
| u7 | INVx8_ASAP7_75t_SL | A | none | 4 | +6.38% | +9.60% |

Whole path: OpenSTA 94.430 ps against 87.598 ps from a rising input, 92.063 ps against 86.911 ps from a falling one.

### SL-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 4 | +16.55% | +12.48% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 3 | +6.64% | +5.05% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | -1.92% | -1.61% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +5.98% | +2.37% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 2 | +18.67% | +9.90% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 1 | +7.85% | +5.33% |
| u7 | INVx8_ASAP7_75t_SL | A | none | 4 | +6.30% | +10.36% |

Whole path: OpenSTA 130.845 ps against 121.064 ps from a rising input, 124.747 ps against 118.116 ps from a falling one.

### SL-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 4 | +16.86% | +9.02% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 3 | +6.65% | +5.81% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | -0.99% | -0.36% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +5.40% | +2.92% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 2 | +14.99% | +7.45% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 1 | +5.33% | +7.68% |
| u7 | INVx8_ASAP7_75t_SL | A | none | 4 | +7.43% | +9.54% |

Whole path: OpenSTA 74.542 ps against 69.460 ps from a rising input, 73.853 ps against 70.005 ps from a falling one.
