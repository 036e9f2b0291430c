# OpenSTA timing against ngspice

OpenSTA times nine Verilog netlists against each variant's written library, and the same netlists run in ngspice on signoff's netlist at the header's nominal supply: the 10-stage FO3 INVx2 chain with its two shaping stages, from the input port to stage 10; the 11-stage FO3 INVx2 ring opened between its last and first stage, whose period is the lap that starts with a rising input plus the lap that starts with a falling one, against the period of the closed ring; a path through every cell of the library with its side inputs tied in Verilog; a 6-stage INVx2 chain and an 11-stage INVx2 ring whose nodes drive the next stage alone (FO1); the first design of the mixed path, with fanouts of 1, 2, 3 and 4 in turn; INVx2 into one INVx2 pin whose INVx2 drives eight; NAND2xp5 into one INVx8 pin whose INVx8 drives four; and a 6-stage INVx2 tree of fanout 2 with loaded branches. Errors are OpenSTA minus ngspice in percent of ngspice. The gated figures are the largest magnitude over the two input edges, at most 10% for `sta_chain`, `sta_ring`, `sta_path`, `sta_chain_fo1`, `sta_ring_fo1`, `sta_path_fanouts`, `sta_path_fo8`, `sta_path_invx8` and `sta_tree_fo2` (the reference manual gives the measured cause of the errors under OpenSTA timing). This file is written by `obringdelay report` from the sta bench results of signoff, and each section names the run that made it.

## Summary

| variant | chain, rise / fall | ring | path, rise / fall | FO1 chain, rise / fall | FO1 ring | fanouts path, rise / fall | FO8 path, rise / fall | INVx8 path, rise / fall | FO2 tree, rise / fall | ring passes | largest SDF read-back shift | IOPATH against the table | commit | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| R-tt | +1.24% / +0.94% | -0.44% | +8.71% / +6.54% | +9.47% / +9.26% | +6.17% | +11.24% / +7.66% | +20.21% / +18.98% | +21.46% / +19.38% | +9.23% / +8.92% | 2 | 1.5e-05 ps | 2.3e-06 ps | 705e29f | FAIL |
| R-ss | -0.08% / -0.48% | -1.78% | +8.52% / +5.60% | +7.91% / +7.65% | +4.51% | +10.95% / +7.13% | +21.62% / +18.86% | +22.37% / +19.60% | +7.96% / +7.51% | 2 | 1.5e-05 ps | 1.9e-06 ps | 705e29f | FAIL |
| R-ff | +2.17% / +1.95% | +0.57% | +9.13% / +7.03% | +10.98% / +10.52% | +7.72% | +10.73% / +7.01% | +17.06% / +17.36% | +19.75% / +17.82% | +11.15% / +10.84% | 2 | 4e-06 ps | 1.6e-06 ps | 705e29f | FAIL |
| L-tt | +3.14% / +2.94% | +1.75% | +8.67% / +6.40% | +12.08% / +11.53% | +9.45% | +9.75% / +5.67% | +13.53% / +17.09% | +18.15% / +16.98% | +12.23% / +11.82% | 2 | 4e-06 ps | 7.4e-07 ps | 705e29f | FAIL |
| L-ss | +2.52% / +2.21% | +1.14% | +8.83% / +5.92% | +11.06% / +10.81% | +8.61% | +9.94% / +5.37% | +15.27% / +16.81% | +18.99% / +17.31% | +11.17% / +10.85% | 2 | 1.5e-05 ps | 2.3e-06 ps | 705e29f | FAIL |
| L-ff | +3.68% / +3.51% | +2.41% | +8.31% / +6.43% | +13.72% / +12.81% | +11.45% | +8.93% / +5.17% | +10.10% / +15.68% | +16.43% / +15.20% | +13.51% / +12.91% | 2 | 8e-06 ps | 2.2e-06 ps | 705e29f | FAIL |
| SL-tt | +3.95% / +3.81% | +2.87% | +7.82% / +5.96% | +13.96% / +13.06% | +11.95% | +8.09% / +4.03% | +6.57% / +15.42% | +14.36% / +14.02% | +13.83% / +13.20% | 2 | 8e-06 ps | 3.2e-06 ps | 705e29f | FAIL |
| SL-ss | +3.99% / +3.83% | +2.96% | +8.12% / +5.62% | +13.12% / +12.63% | +11.25% | +8.37% / +3.69% | +7.78% / +15.22% | +14.78% / +14.62% | +12.98% / +12.54% | 2 | 1.5e-05 ps | 2.8e-06 ps | 705e29f | FAIL |
| SL-ff | +4.20% / +4.07% | +3.22% | +7.31% / +5.49% | +15.34% / +14.19% | +13.98% | +7.18% / +3.41% | +5.13% / +13.88% | +12.87% / +12.24% | +14.46% / +13.50% | 2 | 8e-06 ps | 1.7e-06 ps | 705e29f | FAIL |

## The chain's first three stages

Stage delay by OpenSTA against ngspice for a rising and a falling input at the port. The first shaping stage is driven by the ideal input ramp (16 ps between the slew thresholds); each stage drives three INVx2 pins.

| variant | stage | rise: OpenSTA | ngspice | error | fall: OpenSTA | ngspice | error |
|---|---|---|---|---|---|---|---|
| R-tt | to ns1 | 12.712 ps | 10.939 ps | +16.20% | 14.124 ps | 12.004 ps | +17.66% |
| R-tt | to n0 | 13.667 ps | 12.874 ps | +6.16% | 13.392 ps | 13.426 ps | -0.25% |
| R-tt | to n1 | 13.336 ps | 13.751 ps | -3.02% | 13.762 ps | 13.430 ps | +2.47% |
| R-ss | to ns1 | 16.339 ps | 13.743 ps | +18.89% | 18.867 ps | 15.560 ps | +21.25% |
| R-ss | to n0 | 19.966 ps | 19.047 ps | +4.83% | 19.962 ps | 20.790 ps | -3.98% |
| R-ss | to n1 | 20.039 ps | 21.219 ps | -5.56% | 20.389 ps | 19.950 ps | +2.20% |
| R-ff | to ns1 | 10.343 ps | 9.117 ps | +13.45% | 11.252 ps | 9.894 ps | +13.73% |
| R-ff | to n0 | 10.203 ps | 9.490 ps | +7.51% | 9.906 ps | 9.586 ps | +3.34% |
| R-ff | to n1 | 9.745 ps | 9.860 ps | -1.16% | 10.116 ps | 9.805 ps | +3.18% |
| L-tt | to ns1 | 10.584 ps | 9.245 ps | +14.48% | 11.982 ps | 10.458 ps | +14.58% |
| L-tt | to n0 | 11.385 ps | 10.609 ps | +7.31% | 10.751 ps | 10.422 ps | +3.16% |
| L-tt | to n1 | 10.659 ps | 10.654 ps | +0.05% | 11.421 ps | 10.999 ps | +3.84% |
| L-ss | to ns1 | 13.267 ps | 11.351 ps | +16.88% | 15.448 ps | 13.069 ps | +18.20% |
| L-ss | to n0 | 15.757 ps | 14.828 ps | +6.26% | 15.144 ps | 15.234 ps | -0.59% |
| L-ss | to n1 | 15.186 ps | 15.500 ps | -2.03% | 16.112 ps | 15.464 ps | +4.19% |
| L-ff | to ns1 | 8.777 ps | 7.701 ps | +13.96% | 9.771 ps | 8.768 ps | +11.44% |
| L-ff | to n0 | 8.902 ps | 8.367 ps | +6.40% | 8.373 ps | 7.929 ps | +5.59% |
| L-ff | to n1 | 8.239 ps | 8.067 ps | +2.14% | 8.793 ps | 8.481 ps | +3.68% |
| SL-tt | to ns1 | 9.139 ps | 8.012 ps | +14.07% | 10.450 ps | 9.443 ps | +10.67% |
| SL-tt | to n0 | 9.939 ps | 9.392 ps | +5.82% | 9.134 ps | 8.624 ps | +5.91% |
| SL-tt | to n1 | 9.054 ps | 8.806 ps | +2.81% | 9.937 ps | 9.602 ps | +3.49% |
| SL-ss | to ns1 | 11.297 ps | 9.871 ps | +14.45% | 13.254 ps | 11.584 ps | +14.42% |
| SL-ss | to n0 | 13.333 ps | 12.520 ps | +6.49% | 12.369 ps | 12.042 ps | +2.72% |
| SL-ss | to n1 | 12.380 ps | 12.209 ps | +1.40% | 13.614 ps | 13.060 ps | +4.24% |
| SL-ff | to ns1 | 7.681 ps | 6.775 ps | +13.36% | 8.716 ps | 8.004 ps | +8.89% |
| SL-ff | to n0 | 8.046 ps | 7.668 ps | +4.93% | 7.382 ps | 6.926 ps | +6.58% |
| SL-ff | to n1 | 7.278 ps | 6.988 ps | +4.15% | 7.941 ps | 7.676 ps | +3.45% |

## The ring

| variant | lap from a rising input | lap from a falling input | period, OpenSTA | period, ngspice | error | input slews, rise / fall |
|---|---|---|---|---|---|---|
| R-tt | 148.859 ps | 149.267 ps | 298.125 ps | 299.440 ps | -0.44% | 18.042 / 14.830 ps |
| R-ss | 222.630 ps | 222.939 ps | 445.569 ps | 453.630 ps | -1.78% | 27.340 / 20.993 ps |
| R-ff | 108.765 ps | 109.120 ps | 217.885 ps | 216.649 ps | +0.57% | 13.648 / 11.948 ps |
| L-tt | 120.981 ps | 121.721 ps | 242.703 ps | 238.522 ps | +1.75% | 16.331 / 13.824 ps |
| L-ss | 172.096 ps | 172.993 ps | 345.089 ps | 341.200 ps | +1.14% | 23.597 / 18.615 ps |
| L-ff | 93.054 ps | 93.589 ps | 186.643 ps | 182.259 ps | +2.41% | 12.959 / 11.576 ps |
| SL-tt | 103.857 ps | 104.720 ps | 208.577 ps | 202.765 ps | +2.87% | 15.473 / 13.505 ps |
| SL-ss | 142.705 ps | 143.917 ps | 286.622 ps | 278.378 ps | +2.96% | 21.588 / 17.646 ps |
| SL-ff | 83.007 ps | 83.648 ps | 166.656 ps | 161.457 ps | +3.22% | 12.732 / 11.584 ps |

## The mixed path

Each stage drives the next stage's pin and copies of it, between 1 and 4 pins, as many as put its electrical effort nearest 3. The first of AOI22xp5 and XNOR2xp5 that the library holds is tied to a side state that is not its slowest, every other cell with several side states to its slowest. A cell that the library does not hold is named under left out and is not in the path.

### R-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 4 | +13.78% | +9.04% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 3 | +17.06% | +4.32% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -5.31% | -0.46% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +2.51% | +2.06% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 2 | +21.24% | +16.51% |
| u6 | INVx2_ASAP7_75t_R | A | none | 1 | +6.75% | +2.00% |
| u7 | INVx8_ASAP7_75t_R | A | none | 4 | +7.27% | +13.43% |

Whole path: OpenSTA 149.578 ps against 137.593 ps from a rising input, 137.507 ps against 129.065 ps from a falling one.

### R-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 4 | +15.42% | +13.04% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 3 | +16.70% | +1.13% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -6.46% | -1.35% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +3.05% | +0.35% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 2 | +21.52% | +16.91% |
| u6 | INVx2_ASAP7_75t_R | A | none | 1 | +6.88% | +0.65% |
| u7 | INVx8_ASAP7_75t_R | A | none | 4 | +6.74% | +12.16% |

Whole path: OpenSTA 226.377 ps against 208.612 ps from a rising input, 204.320 ps against 193.483 ps from a falling one.

### R-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 4 | +15.41% | +8.69% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 3 | +13.70% | +4.78% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -2.45% | -0.26% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +3.00% | +3.29% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 2 | +20.18% | +15.25% |
| u6 | INVx2_ASAP7_75t_R | A | none | 1 | +7.91% | +4.35% |
| u7 | INVx8_ASAP7_75t_R | A | none | 4 | +8.74% | +14.27% |

Whole path: OpenSTA 107.741 ps against 98.731 ps from a rising input, 101.110 ps against 94.466 ps from a falling one.

### L-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 4 | +17.02% | +10.55% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 3 | +8.44% | +5.22% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | -0.08% | -1.69% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +2.98% | +3.08% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 2 | +21.43% | +13.50% |
| u6 | INVx2_ASAP7_75t_L | A | none | 1 | +7.60% | +4.21% |
| u7 | INVx8_ASAP7_75t_L | A | none | 4 | +6.78% | +12.22% |

Whole path: OpenSTA 115.267 ps against 106.069 ps from a rising input, 109.090 ps against 102.529 ps from a falling one.

### L-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 4 | +15.77% | +12.22% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 3 | +8.87% | +4.01% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | -1.41% | -2.50% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +4.44% | +2.34% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 2 | +21.99% | +14.39% |
| u6 | INVx2_ASAP7_75t_L | A | none | 1 | +8.56% | +1.99% |
| u7 | INVx8_ASAP7_75t_L | A | none | 4 | +6.09% | +13.12% |

Whole path: OpenSTA 165.771 ps against 152.318 ps from a rising input, 153.681 ps against 145.096 ps from a falling one.

### L-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 4 | +18.60% | +9.97% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 3 | +7.82% | +4.86% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | -0.11% | -0.50% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +4.07% | +3.41% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 2 | +18.62% | +11.46% |
| u6 | INVx2_ASAP7_75t_L | A | none | 1 | +6.31% | +6.55% |
| u7 | INVx8_ASAP7_75t_L | A | none | 4 | +7.59% | +11.40% |

Whole path: OpenSTA 87.095 ps against 80.413 ps from a rising input, 84.259 ps against 79.171 ps from a falling one.

### SL-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 4 | +17.94% | +11.20% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 3 | +6.49% | +5.89% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | -0.96% | -0.91% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +5.31% | +2.98% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 2 | +17.89% | +9.35% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 1 | +6.00% | +6.95% |
| u7 | INVx8_ASAP7_75t_SL | A | none | 4 | +6.60% | +9.86% |

Whole path: OpenSTA 94.446 ps against 87.598 ps from a rising input, 92.088 ps against 86.912 ps from a falling one.

### SL-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 4 | +16.58% | +12.48% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 3 | +6.65% | +5.02% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | -1.92% | -1.62% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +5.99% | +2.37% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 2 | +18.67% | +9.90% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 1 | +7.86% | +5.33% |
| u7 | INVx8_ASAP7_75t_SL | A | none | 4 | +6.83% | +10.54% |

Whole path: OpenSTA 130.893 ps against 121.064 ps from a rising input, 124.758 ps against 118.116 ps from a falling one.

### SL-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 4 | +16.86% | +9.02% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 3 | +6.65% | +5.81% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | -0.99% | -0.36% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +5.41% | +2.92% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 2 | +14.99% | +7.45% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 1 | +5.33% | +7.68% |
| u7 | INVx8_ASAP7_75t_SL | A | none | 4 | +7.36% | +9.47% |

Whole path: OpenSTA 74.540 ps against 69.460 ps from a rising input, 73.850 ps against 70.005 ps from a falling one.

## The path of fixed fanouts

The first design of the mixed path runs through INVx2, NOR3xp33, NAND2xp5, AOI22xp5, XNOR2xp5 and INVx8. Its stages drive 1, 2, 3 and 4 pins in turn by their place in that order, so XNOR2xp5 drives one INVx8 pin and INVx8 two INVx2 pins. Side states and cells left out follow the mixed path.

### R-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +8.30% | +4.95% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 2 | +15.90% | +7.95% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -1.43% | +2.04% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +4.26% | +3.19% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 1 | +24.54% | +17.61% |
| u6 | INVx8_ASAP7_75t_R | A | none | 2 | +4.14% | -6.54% |

Whole path: OpenSTA 149.147 ps against 134.079 ps from a rising input, 141.361 ps against 131.307 ps from a falling one.

### R-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +7.32% | +4.80% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 2 | +15.93% | +8.33% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -2.91% | +1.26% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +4.71% | +1.58% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 1 | +24.19% | +18.26% |
| u6 | INVx8_ASAP7_75t_R | A | none | 2 | +2.97% | -6.65% |

Whole path: OpenSTA 224.902 ps against 202.699 ps from a rising input, 211.335 ps against 197.271 ps from a falling one.

### R-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +9.94% | +5.27% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 2 | +14.71% | +7.08% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | +0.11% | +1.77% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +3.06% | +3.34% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 1 | +24.15% | +15.57% |
| u6 | INVx8_ASAP7_75t_R | A | none | 2 | +1.71% | -7.28% |

Whole path: OpenSTA 106.841 ps against 96.484 ps from a rising input, 102.652 ps against 95.925 ps from a falling one.

### L-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +11.41% | +6.66% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 2 | +9.81% | +7.82% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | +2.13% | +0.14% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +3.33% | +3.44% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 1 | +23.07% | +11.40% |
| u6 | INVx8_ASAP7_75t_L | A | none | 2 | -1.69% | -7.62% |

Whole path: OpenSTA 114.359 ps against 104.197 ps from a rising input, 109.929 ps against 104.034 ps from a falling one.

### L-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +10.16% | +7.36% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 2 | +10.00% | +8.31% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | +1.24% | -0.73% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +4.38% | +2.72% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 1 | +22.79% | +12.48% |
| u6 | INVx8_ASAP7_75t_L | A | none | 2 | -1.46% | -10.28% |

Whole path: OpenSTA 164.046 ps against 149.209 ps from a rising input, 155.717 ps against 147.785 ps from a falling one.

### L-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +12.87% | +6.37% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 2 | +9.31% | +7.67% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | +2.65% | +0.70% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +3.34% | +3.28% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 1 | +20.37% | +8.90% |
| u6 | INVx8_ASAP7_75t_L | A | none | 2 | -2.90% | -3.55% |

Whole path: OpenSTA 86.692 ps against 79.586 ps from a rising input, 84.611 ps against 80.451 ps from a falling one.

### SL-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +12.89% | +7.05% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 2 | +8.25% | +9.11% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | +1.41% | +0.43% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +4.05% | +3.15% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 1 | +18.30% | +4.76% |
| u6 | INVx8_ASAP7_75t_SL | A | none | 2 | -3.21% | +1.79% |

Whole path: OpenSTA 94.233 ps against 87.180 ps from a rising input, 91.972 ps against 88.410 ps from a falling one.

### SL-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +11.71% | +8.13% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 2 | +8.32% | +8.71% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | +1.09% | -0.17% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +4.70% | +2.79% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 1 | +18.47% | +4.96% |
| u6 | INVx8_ASAP7_75t_SL | A | none | 2 | -2.56% | -1.57% |

Whole path: OpenSTA 130.160 ps against 120.108 ps from a rising input, 124.643 ps against 120.203 ps from a falling one.

### SL-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +13.37% | +6.12% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 2 | +8.26% | +9.59% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | +1.87% | +0.52% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +3.56% | +2.92% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 1 | +15.47% | +3.37% |
| u6 | INVx8_ASAP7_75t_SL | A | none | 2 | -3.85% | +1.03% |

Whole path: OpenSTA 74.552 ps against 69.559 ps from a rising input, 73.920 ps against 71.481 ps from a falling one.

## INVx2 into one pin, then eight

INVx2 drives one INVx2 pin, and that INVx2 drives eight INVx2 pins with open outputs.

### R-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +9.37% | +9.17% |
| u2 | INVx2_ASAP7_75t_R | A | none | 8 | +24.49% | +23.80% |

Whole path: OpenSTA 31.584 ps against 26.273 ps from a rising input, 29.558 ps against 24.842 ps from a falling one.

### R-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +9.17% | +10.07% |
| u2 | INVx2_ASAP7_75t_R | A | none | 8 | +25.84% | +22.62% |

Whole path: OpenSTA 45.393 ps against 37.325 ps from a rising input, 40.762 ps against 34.295 ps from a falling one.

### R-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +10.20% | +9.61% |
| u2 | INVx2_ASAP7_75t_R | A | none | 8 | +19.80% | +21.14% |

Whole path: OpenSTA 23.736 ps against 20.276 ps from a rising input, 23.043 ps against 19.635 ps from a falling one.

### L-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +11.75% | +10.86% |
| u2 | INVx2_ASAP7_75t_L | A | none | 8 | +14.10% | +19.86% |

Whole path: OpenSTA 26.340 ps against 23.200 ps from a rising input, 24.841 ps against 21.215 ps from a falling one.

### L-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +10.44% | +10.82% |
| u2 | INVx2_ASAP7_75t_L | A | none | 8 | +16.70% | +19.29% |

Whole path: OpenSTA 36.544 ps against 31.704 ps from a rising input, 32.751 ps against 28.039 ps from a falling one.

### L-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +12.90% | +11.13% |
| u2 | INVx2_ASAP7_75t_L | A | none | 8 | +9.24% | +17.65% |

Whole path: OpenSTA 20.496 ps against 18.616 ps from a rising input, 20.092 ps against 17.369 ps from a falling one.

### SL-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +13.56% | +11.72% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 8 | +4.77% | +16.91% |

Whole path: OpenSTA 23.074 ps against 21.652 ps from a rising input, 22.010 ps against 19.070 ps from a falling one.

### SL-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +12.44% | +12.14% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 8 | +6.62% | +16.41% |

Whole path: OpenSTA 31.119 ps against 28.872 ps from a rising input, 28.117 ps against 24.402 ps from a falling one.

### SL-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +13.92% | +10.84% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 8 | +2.90% | +15.08% |

Whole path: OpenSTA 18.570 ps against 17.664 ps from a rising input, 18.402 ps against 16.159 ps from a falling one.

## NAND2xp5 into one INVx8 pin, then four

NAND2xp5 A, with B tied high, drives one INVx8 pin, and that INVx8 drives four INVx8 pins with open outputs.

### R-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_R | A | B=1 | 1 | +25.48% | +24.33% |
| u2 | INVx8_ASAP7_75t_R | A | none | 4 | +17.01% | +13.38% |

Whole path: OpenSTA 64.625 ps against 53.207 ps from a rising input, 64.661 ps against 54.164 ps from a falling one.

### R-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_R | A | B=1 | 1 | +27.20% | +26.78% |
| u2 | INVx8_ASAP7_75t_R | A | none | 4 | +17.19% | +11.83% |

Whole path: OpenSTA 93.188 ps against 76.155 ps from a rising input, 96.980 ps against 81.084 ps from a falling one.

### R-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_R | A | B=1 | 1 | +23.37% | +21.46% |
| u2 | INVx8_ASAP7_75t_R | A | none | 4 | +15.47% | +12.93% |

Whole path: OpenSTA 48.338 ps against 40.366 ps from a rising input, 47.342 ps against 40.181 ps from a falling one.

### L-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_L | A | B=1 | 1 | +24.27% | +21.68% |
| u2 | INVx8_ASAP7_75t_L | A | none | 4 | +11.23% | +10.27% |

Whole path: OpenSTA 51.166 ps against 43.308 ps from a rising input, 51.576 ps against 44.090 ps from a falling one.

### L-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_L | A | B=1 | 1 | +25.14% | +24.15% |
| u2 | INVx8_ASAP7_75t_L | A | none | 4 | +12.22% | +8.48% |

Whole path: OpenSTA 69.871 ps against 58.722 ps from a rising input, 73.140 ps against 62.346 ps from a falling one.

### L-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_L | A | B=1 | 1 | +22.53% | +18.67% |
| u2 | INVx8_ASAP7_75t_L | A | none | 4 | +9.22% | +9.80% |

Whole path: OpenSTA 40.261 ps against 34.580 ps from a rising input, 39.775 ps against 34.526 ps from a falling one.

### SL-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 1 | +22.79% | +18.00% |
| u2 | INVx8_ASAP7_75t_SL | A | none | 4 | +4.87% | +7.49% |

Whole path: OpenSTA 43.368 ps against 37.921 ps from a rising input, 43.755 ps against 38.374 ps from a falling one.

### SL-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 1 | +23.26% | +20.09% |
| u2 | INVx8_ASAP7_75t_SL | A | none | 4 | +5.51% | +6.30% |

Whole path: OpenSTA 57.249 ps against 49.879 ps from a rising input, 59.448 ps against 51.867 ps from a falling one.

### SL-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 1 | +20.92% | +15.24% |
| u2 | INVx8_ASAP7_75t_SL | A | none | 4 | +3.47% | +7.03% |

Whole path: OpenSTA 35.415 ps against 31.375 ps from a rising input, 35.181 ps against 31.344 ps from a falling one.

## The FO2 tree

Six INVx2 stages each drive the next stage's pin and one INVx2 whose output drives one more INVx2 pin; the last stage drives two such INVx2.

### R-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 2 | +12.76% | +13.76% |
| u2 | INVx2_ASAP7_75t_R | A | none | 2 | +17.13% | +13.36% |
| u3 | INVx2_ASAP7_75t_R | A | none | 2 | +5.29% | +8.74% |
| u4 | INVx2_ASAP7_75t_R | A | none | 2 | +7.87% | +4.70% |
| u5 | INVx2_ASAP7_75t_R | A | none | 2 | +4.60% | +7.82% |
| u6 | INVx2_ASAP7_75t_R | A | none | 2 | +8.06% | +4.73% |

Whole path: OpenSTA 59.369 ps against 54.353 ps from a rising input, 60.214 ps against 55.285 ps from a falling one.

### R-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 2 | +15.48% | +17.69% |
| u2 | INVx2_ASAP7_75t_R | A | none | 2 | +14.18% | +8.33% |
| u3 | INVx2_ASAP7_75t_R | A | none | 2 | +3.22% | +7.15% |
| u4 | INVx2_ASAP7_75t_R | A | none | 2 | +6.73% | +2.96% |
| u5 | INVx2_ASAP7_75t_R | A | none | 2 | +2.93% | +6.72% |
| u6 | INVx2_ASAP7_75t_R | A | none | 2 | +6.98% | +3.05% |

Whole path: OpenSTA 86.183 ps against 79.830 ps from a rising input, 87.849 ps against 81.713 ps from a falling one.

### R-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 2 | +12.62% | +12.57% |
| u2 | INVx2_ASAP7_75t_R | A | none | 2 | +18.09% | +15.65% |
| u3 | INVx2_ASAP7_75t_R | A | none | 2 | +8.49% | +11.48% |
| u4 | INVx2_ASAP7_75t_R | A | none | 2 | +10.01% | +7.56% |
| u5 | INVx2_ASAP7_75t_R | A | none | 2 | +7.45% | +9.90% |
| u6 | INVx2_ASAP7_75t_R | A | none | 2 | +10.09% | +7.53% |

Whole path: OpenSTA 44.673 ps against 40.192 ps from a rising input, 45.270 ps against 40.842 ps from a falling one.

### L-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 2 | +14.14% | +13.80% |
| u2 | INVx2_ASAP7_75t_L | A | none | 2 | +18.32% | +15.38% |
| u3 | INVx2_ASAP7_75t_L | A | none | 2 | +9.20% | +13.05% |
| u4 | INVx2_ASAP7_75t_L | A | none | 2 | +11.71% | +8.44% |
| u5 | INVx2_ASAP7_75t_L | A | none | 2 | +8.36% | +11.59% |
| u6 | INVx2_ASAP7_75t_L | A | none | 2 | +11.49% | +8.33% |

Whole path: OpenSTA 48.776 ps against 43.461 ps from a rising input, 49.461 ps against 44.231 ps from a falling one.

### L-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 2 | +14.01% | +16.26% |
| u2 | INVx2_ASAP7_75t_L | A | none | 2 | +18.14% | +12.82% |
| u3 | INVx2_ASAP7_75t_L | A | none | 2 | +6.88% | +11.72% |
| u4 | INVx2_ASAP7_75t_L | A | none | 2 | +11.02% | +6.62% |
| u5 | INVx2_ASAP7_75t_L | A | none | 2 | +6.54% | +10.99% |
| u6 | INVx2_ASAP7_75t_L | A | none | 2 | +10.95% | +6.50% |

Whole path: OpenSTA 67.373 ps against 60.602 ps from a rising input, 68.516 ps against 61.812 ps from a falling one.

### L-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 2 | +14.54% | +12.77% |
| u2 | INVx2_ASAP7_75t_L | A | none | 2 | +18.17% | +16.00% |
| u3 | INVx2_ASAP7_75t_L | A | none | 2 | +12.03% | +14.25% |
| u4 | INVx2_ASAP7_75t_L | A | none | 2 | +12.84% | +11.06% |
| u5 | INVx2_ASAP7_75t_L | A | none | 2 | +10.78% | +12.58% |
| u6 | INVx2_ASAP7_75t_L | A | none | 2 | +12.39% | +10.77% |

Whole path: OpenSTA 38.218 ps against 33.670 ps from a rising input, 38.779 ps against 34.346 ps from a falling one.

### SL-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 2 | +14.92% | +13.01% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 2 | +18.04% | +15.42% |
| u3 | INVx2_ASAP7_75t_SL | A | none | 2 | +12.00% | +15.10% |
| u4 | INVx2_ASAP7_75t_SL | A | none | 2 | +13.75% | +11.26% |
| u5 | INVx2_ASAP7_75t_SL | A | none | 2 | +11.05% | +13.53% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 2 | +12.92% | +10.81% |

Whole path: OpenSTA 42.049 ps against 36.941 ps from a rising input, 42.621 ps against 37.652 ps from a falling one.

### SL-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 2 | +14.52% | +14.40% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 2 | +18.70% | +15.11% |
| u3 | INVx2_ASAP7_75t_SL | A | none | 2 | +9.46% | +14.29% |
| u4 | INVx2_ASAP7_75t_SL | A | none | 2 | +13.35% | +9.11% |
| u5 | INVx2_ASAP7_75t_SL | A | none | 2 | +9.01% | +13.29% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 2 | +12.81% | +8.76% |

Whole path: OpenSTA 56.248 ps against 49.784 ps from a rising input, 57.033 ps against 50.678 ps from a falling one.

### SL-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 2 | +14.57% | +11.70% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 2 | +19.13% | +16.01% |
| u3 | INVx2_ASAP7_75t_SL | A | none | 2 | +13.12% | +15.73% |
| u4 | INVx2_ASAP7_75t_SL | A | none | 2 | +14.21% | +12.36% |
| u5 | INVx2_ASAP7_75t_SL | A | none | 2 | +12.10% | +13.96% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 2 | +13.32% | +11.67% |

Whole path: OpenSTA 33.997 ps against 29.703 ps from a rising input, 34.500 ps against 30.397 ps from a falling one.
