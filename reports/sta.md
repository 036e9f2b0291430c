# OpenSTA timing against ngspice

OpenSTA times twelve Verilog netlists against each variant's written library, and the same netlists run in ngspice on signoff's netlist at the header's nominal supply: the 10-stage FO3 INVx2 chain with its two shaping stages, from the input port to stage 10; the 11-stage FO3 INVx2 ring opened between its last and first stage, whose period is the lap that starts with a rising input plus the lap that starts with a falling one, against the period of the closed ring; a path through every cell of the library with its side inputs tied in Verilog; a 6-stage INVx2 chain and an 11-stage INVx2 ring whose nodes drive the next stage alone (FO1); the first design of the mixed path, with fanouts of 1, 2, 3 and 4 in turn; INVx2 into one INVx2 pin whose INVx2 drives eight; NAND2xp5 into one INVx8 pin whose INVx8 drives four; a 6-stage INVx2 tree of fanout 2 with loaded branches; a 4-stage INVx2 chain of fanout 8; and INVx2 into one INVx2 pin whose INVx2 drives sixteen or 32. The FO1 chain, the FO8 path, the tree and the last three are also timed by OpenSTA against the kit's own INVBUF library of the flavour and corner, with the same slew at the input port, against the same ngspice runs. Errors are OpenSTA minus ngspice in percent of ngspice. In ngspice the input port is driven by the library's driver waveform at the slew that OpenSTA gets. The gated figures are the largest magnitude over the two input edges, at most 10% for `sta_chain`, `sta_ring`, `sta_path` and `sta_chain_fo8`, and at most 20% for `sta_chain_fo1`, `sta_ring_fo1`, `sta_path_fanouts`, `sta_path_fo8`, `sta_path_invx8`, `sta_tree_fo2`, `sta_path_fo16` and `sta_path_fo32` (the reference manual gives the library's driver waveform and pin capacitance under Arcs and Liberty). This file is written by `obringdelay report` from the sta bench results of signoff, and each section names the run that made it.

## Summary

| variant | chain, rise / fall | ring | path, rise / fall | FO1 chain, rise / fall | FO1 ring | fanouts path, rise / fall | FO8 path, rise / fall | INVx8 path, rise / fall | FO2 tree, rise / fall | FO8 chain, rise / fall | FO16 path, rise / fall | FO32 path, rise / fall | kit's library on the FO1 chain, rise / fall | kit's library on the FO8 path, rise / fall | kit's library on the FO2 tree, rise / fall | kit's library on the FO8 chain, rise / fall | kit's library on the FO16 path, rise / fall | kit's library on the FO32 path, rise / fall | ring passes | largest SDF read-back shift | IOPATH against the table | commit | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| R-tt | +3.69% / +3.29% | +2.85% | +7.47% / +5.75% | +12.70% / +12.17% | +11.25% | +9.52% / +6.60% | +14.24% / +13.92% | +13.98% / +11.88% | +11.79% / +11.05% | -0.48% / -1.69% | +12.08% / +13.31% | +7.76% / +12.01% | +12.98% / +13.02% | +18.60% / +16.57% | +12.18% / +11.67% | +1.98% / +0.84% | +18.69% / +17.87% | +15.89% / +18.22% | 2 | 7e-06 ps | 1.3e-06 ps | e92b402-dirty | PASS |
| R-ss | +2.96% / +2.41% | +2.14% | +7.52% / +4.52% | +11.55% / +10.94% | +10.05% | +9.64% / +5.33% | +14.02% / +13.28% | +14.58% / +10.89% | +10.25% / +9.65% | -0.92% / -2.71% | +12.49% / +12.04% | +10.33% / +7.40% | +9.32% / +9.36% | +17.98% / +13.55% | +9.43% / +9.15% | +0.32% / -1.03% | +18.91% / +13.89% | +18.44% / +10.40% | 2 | 3.1e-05 ps | 7e-06 ps | e92b402-dirty | PASS |
| R-ff | +4.95% / +4.59% | +4.17% | +8.22% / +7.10% | +14.42% / +13.78% | +13.70% | +9.73% / +7.84% | +13.55% / +13.67% | +14.08% / +12.92% | +13.87% / +13.20% | +0.32% / -0.14% | +9.10% / +12.61% | -4.35% / +11.42% | +14.74% / +14.56% | +15.95% / +16.61% | +15.30% / +14.71% | +2.86% / +2.14% | +13.65% / +17.59% | +1.05% / +18.33% | 2 | 7e-06 ps | 6e-07 ps | e92b402-dirty | PASS |
| L-tt | +5.77% / +5.51% | +5.15% | +8.66% / +6.98% | +15.01% / +14.56% | +14.49% | +10.11% / +7.75% | +11.09% / +13.57% | +13.53% / +14.36% | +14.83% / +14.21% | +0.16% / +0.52% | +0.43% / +12.22% | -13.09% / +10.93% | +14.36% / +14.28% | +11.74% / +15.35% | +14.44% / +13.72% | +1.43% / +1.36% | +2.51% / +16.21% | -10.24% / +16.69% | 2 | 1.5e-05 ps | 7.1e-07 ps | e92b402-dirty | PASS |
| L-ss | +4.91% / +4.50% | +4.26% | +8.29% / +5.27% | +13.92% / +13.30% | +12.98% | +9.80% / +6.02% | +10.95% / +12.65% | +13.52% / +12.56% | +13.00% / +12.38% | -0.48% / -1.02% | +5.32% / +11.15% | -3.38% / +8.91% | +13.81% / +13.56% | +13.16% / +13.63% | +12.49% / +11.94% | +0.03% / -0.86% | +9.02% / +13.58% | +1.13% / +12.51% | 2 | 1.6e-05 ps | 2.2e-06 ps | e92b402-dirty | PASS |
| L-ff | +7.06% / +6.89% | +6.57% | +9.11% / +8.23% | +16.76% / +16.14% | +16.95% | +10.40% / +8.68% | +10.06% / +13.34% | +13.70% / +15.27% | +16.43% / +15.87% | +0.41% / +1.82% | -3.28% / +11.64% | -12.57% / +10.14% | +15.86% / +15.20% | +8.83% / +14.50% | +16.18% / +15.41% | +1.25% / +1.68% | -3.16% / +15.31% | -11.47% / +15.76% | 2 | 8e-06 ps | 2.7e-06 ps | e92b402-dirty | PASS |
| SL-tt | +7.19% / +7.09% | +6.81% | +9.07% / +7.58% | +16.62% / +16.12% | +16.69% | +10.20% / +7.68% | +7.23% / +13.15% | +12.08% / +15.28% | +16.69% / +16.12% | -0.16% / +2.03% | -4.84% / +11.14% | -11.31% / +9.42% | +15.50% / +15.26% | +5.38% / +14.47% | +15.87% / +15.09% | +0.21% / +1.36% | -5.67% / +14.50% | -11.58% / +14.40% | 2 | 4e-06 ps | 2.1e-06 ps | e92b402-dirty | PASS |
| SL-ss | +6.35% / +6.17% | +5.97% | +8.53% / +6.12% | +15.39% / +14.94% | +15.18% | +9.76% / +6.36% | +6.73% / +12.46% | +11.62% / +14.00% | +15.12% / +14.57% | -0.68% / +0.67% | -3.20% / +10.49% | -10.78% / +8.56% | +15.11% / +14.98% | +6.08% / +13.57% | +13.89% / +13.21% | -0.76% / -0.46% | -2.88% / +12.91% | -9.85% / +12.07% | 2 | 1.6e-05 ps | 1.4e-06 ps | e92b402-dirty | PASS |
| SL-ff | +7.47% / +7.42% | +7.14% | +8.87% / +7.85% | +17.49% / +16.74% | +17.90% | +9.70% / +7.51% | +7.01% / +12.47% | +11.64% / +14.39% | +16.86% / +16.30% | -0.12% / +2.12% | -3.49% / +10.15% | -8.77% / +8.25% | +15.83% / +15.16% | +4.43% / +13.68% | +16.31% / +15.49% | +0.27% / +1.64% | -5.10% / +13.56% | -9.97% / +13.33% | 2 | 8e-06 ps | 2.1e-06 ps | e92b402-dirty | PASS |

## The chain's first three stages

Stage delay by OpenSTA against ngspice for a rising and a falling input at the port. The first shaping stage is driven by the library's driver waveform at 16 ps between the slew thresholds; each stage drives three INVx2 pins.

| variant | stage | rise: OpenSTA | ngspice | error | fall: OpenSTA | ngspice | error |
|---|---|---|---|---|---|---|---|
| R-tt | to ns1 | 13.086 ps | 11.935 ps | +9.64% | 14.680 ps | 13.264 ps | +10.67% |
| R-tt | to n0 | 14.176 ps | 13.226 ps | +7.18% | 13.757 ps | 13.737 ps | +0.15% |
| R-tt | to n1 | 13.645 ps | 13.757 ps | -0.81% | 14.340 ps | 13.436 ps | +6.73% |
| R-ss | to ns1 | 16.944 ps | 15.257 ps | +11.06% | 19.247 ps | 17.210 ps | +11.84% |
| R-ss | to n0 | 20.449 ps | 19.208 ps | +6.46% | 20.398 ps | 20.860 ps | -2.22% |
| R-ss | to n1 | 20.601 ps | 21.219 ps | -2.91% | 21.218 ps | 19.950 ps | +6.36% |
| R-ff | to ns1 | 10.567 ps | 9.728 ps | +8.62% | 11.721 ps | 10.663 ps | +9.93% |
| R-ff | to n0 | 10.688 ps | 9.829 ps | +8.74% | 10.230 ps | 9.997 ps | +2.33% |
| R-ff | to n1 | 10.012 ps | 9.881 ps | +1.32% | 10.601 ps | 9.832 ps | +7.82% |
| L-tt | to ns1 | 10.780 ps | 9.864 ps | +9.29% | 12.535 ps | 11.286 ps | +11.06% |
| L-tt | to n0 | 11.876 ps | 10.921 ps | +8.75% | 11.023 ps | 10.719 ps | +2.83% |
| L-tt | to n1 | 10.888 ps | 10.663 ps | +2.11% | 11.943 ps | 11.018 ps | +8.39% |
| L-ss | to ns1 | 13.587 ps | 12.304 ps | +10.42% | 15.939 ps | 14.229 ps | +12.02% |
| L-ss | to n0 | 16.220 ps | 15.050 ps | +7.78% | 15.421 ps | 15.380 ps | +0.27% |
| L-ss | to n1 | 15.472 ps | 15.500 ps | -0.18% | 16.721 ps | 15.468 ps | +8.10% |
| L-ff | to ns1 | 8.904 ps | 8.199 ps | +8.60% | 10.335 ps | 9.349 ps | +10.55% |
| L-ff | to n0 | 9.390 ps | 8.539 ps | +9.96% | 8.603 ps | 8.170 ps | +5.30% |
| L-ff | to n1 | 8.433 ps | 8.080 ps | +4.36% | 9.305 ps | 8.500 ps | +9.47% |
| SL-tt | to ns1 | 9.239 ps | 8.472 ps | +9.05% | 11.054 ps | 9.967 ps | +10.90% |
| SL-tt | to n0 | 10.458 ps | 9.572 ps | +9.25% | 9.341 ps | 8.865 ps | +5.37% |
| SL-tt | to n1 | 9.233 ps | 8.818 ps | +4.70% | 10.490 ps | 9.627 ps | +8.96% |
| SL-ss | to ns1 | 11.437 ps | 10.407 ps | +9.89% | 13.801 ps | 12.387 ps | +11.42% |
| SL-ss | to n0 | 13.812 ps | 12.814 ps | +7.79% | 12.571 ps | 12.196 ps | +3.08% |
| SL-ss | to n1 | 12.573 ps | 12.208 ps | +2.99% | 14.155 ps | 13.070 ps | +8.30% |
| SL-ff | to ns1 | 7.763 ps | 7.169 ps | +8.28% | 9.238 ps | 8.415 ps | +9.78% |
| SL-ff | to n0 | 8.464 ps | 7.730 ps | +9.49% | 7.533 ps | 7.056 ps | +6.76% |
| SL-ff | to n1 | 7.408 ps | 6.998 ps | +5.87% | 8.386 ps | 7.690 ps | +9.06% |

## The ring

| variant | lap from a rising input | lap from a falling input | period, OpenSTA | period, ngspice | error | input slews, rise / fall |
|---|---|---|---|---|---|---|
| R-tt | 153.666 ps | 154.309 ps | 307.975 ps | 299.440 ps | +2.85% | 17.825 / 14.975 ps |
| R-ss | 231.419 ps | 231.932 ps | 463.351 ps | 453.630 ps | +2.14% | 26.740 / 21.564 ps |
| R-ff | 112.560 ps | 113.117 ps | 225.677 ps | 216.649 ps | +4.17% | 13.717 / 11.960 ps |
| L-tt | 124.901 ps | 125.914 ps | 250.815 ps | 238.522 ps | +5.15% | 16.481 / 13.751 ps |
| L-ss | 177.271 ps | 178.468 ps | 355.739 ps | 341.200 ps | +4.26% | 23.406 / 18.723 ps |
| L-ff | 96.694 ps | 97.536 ps | 194.230 ps | 182.259 ps | +6.57% | 13.344 / 11.447 ps |
| SL-tt | 107.674 ps | 108.897 ps | 216.571 ps | 202.765 ps | +6.81% | 15.961 / 13.339 ps |
| SL-ss | 146.728 ps | 148.270 ps | 294.999 ps | 278.378 ps | +5.97% | 21.979 / 17.564 ps |
| SL-ff | 86.015 ps | 86.965 ps | 172.980 ps | 161.457 ps | +7.14% | 13.226 / 11.419 ps |

## The mixed path

Each stage drives the next stage's pin and copies of it, between 1 and 4 pins, as many as put its electrical effort nearest 3. The first of AOI22xp5 and XNOR2xp5 that the library holds is tied to a side state that is not its slowest, every other cell with several side states to its slowest. A cell that the library does not hold is named under left out and is not in the path.

### R-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 4 | +10.55% | +6.56% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 3 | +13.79% | +6.71% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -5.48% | +7.69% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +8.25% | +5.47% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 3 | +19.07% | +14.98% |
| u6 | INVx2_ASAP7_75t_R | A | none | 1 | -1.60% | -10.75% |
| u7 | INVx8_ASAP7_75t_R | A | none | 4 | +8.92% | +16.22% |

Whole path: OpenSTA 161.295 ps against 150.088 ps from a rising input, 153.672 ps against 145.315 ps from a falling one.

### R-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 4 | +11.54% | +7.99% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 3 | +12.78% | +4.34% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -6.34% | +5.92% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +9.11% | +4.57% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 3 | +19.91% | +14.77% |
| u6 | INVx2_ASAP7_75t_R | A | none | 1 | -1.18% | -11.83% |
| u7 | INVx8_ASAP7_75t_R | A | none | 4 | +8.93% | +14.50% |

Whole path: OpenSTA 244.098 ps against 227.022 ps from a rising input, 228.740 ps against 218.850 ps from a falling one.

### R-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 4 | +10.79% | +6.46% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 3 | +11.93% | +8.77% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -1.63% | +7.20% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +8.19% | +6.81% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 3 | +17.84% | +14.47% |
| u6 | INVx2_ASAP7_75t_R | A | none | 1 | +0.69% | -6.79% |
| u7 | INVx8_ASAP7_75t_R | A | none | 4 | +9.77% | +16.96% |

Whole path: OpenSTA 116.750 ps against 107.886 ps from a rising input, 113.108 ps against 105.610 ps from a falling one.

### L-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 4 | +11.99% | +8.52% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 3 | +7.70% | +7.75% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | +3.15% | +4.77% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +8.00% | +6.53% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 3 | +19.24% | +12.23% |
| u6 | INVx2_ASAP7_75t_L | A | none | 1 | +1.50% | -3.18% |
| u7 | INVx8_ASAP7_75t_L | A | none | 4 | +9.11% | +15.50% |

Whole path: OpenSTA 125.862 ps against 115.835 ps from a rising input, 122.741 ps against 114.734 ps from a falling one.

### L-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 4 | +12.47% | +9.68% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 3 | +6.95% | +5.18% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | +0.89% | +3.46% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +8.85% | +5.68% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 3 | +19.85% | +12.32% |
| u6 | INVx2_ASAP7_75t_L | A | none | 1 | +1.30% | -7.67% |
| u7 | INVx8_ASAP7_75t_L | A | none | 4 | +7.48% | +13.50% |

Whole path: OpenSTA 179.453 ps against 165.713 ps from a rising input, 171.915 ps against 163.306 ps from a falling one.

### L-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 4 | +12.22% | +8.66% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 3 | +8.43% | +8.67% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | +3.71% | +5.44% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +9.18% | +6.88% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 3 | +17.06% | +11.04% |
| u6 | INVx2_ASAP7_75t_L | A | none | 1 | +3.06% | +2.89% |
| u7 | INVx8_ASAP7_75t_L | A | none | 4 | +10.65% | +17.20% |

Whole path: OpenSTA 96.119 ps against 88.097 ps from a rising input, 95.365 ps against 88.111 ps from a falling one.

### SL-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 4 | +11.89% | +10.20% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 3 | +8.49% | +8.23% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | +3.98% | +4.16% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +10.21% | +6.15% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 3 | +16.50% | +8.30% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 1 | +2.71% | +5.76% |
| u7 | INVx8_ASAP7_75t_SL | A | none | 4 | +10.22% | +14.92% |

Whole path: OpenSTA 104.615 ps against 95.916 ps from a rising input, 104.152 ps against 96.812 ps from a falling one.

### SL-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 4 | +11.76% | +11.32% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 3 | +7.12% | +6.00% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | +2.24% | +3.29% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +10.02% | +5.43% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 3 | +17.27% | +7.83% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 1 | +2.27% | +1.37% |
| u7 | INVx8_ASAP7_75t_SL | A | none | 4 | +9.55% | +12.77% |

Whole path: OpenSTA 143.208 ps against 131.950 ps from a rising input, 140.338 ps against 132.248 ps from a falling one.

### SL-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 4 | +10.49% | +9.02% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 3 | +9.75% | +9.02% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | +3.82% | +4.54% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +10.32% | +6.09% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 3 | +14.05% | +7.47% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 1 | +2.99% | +8.46% |
| u7 | INVx8_ASAP7_75t_SL | A | none | 4 | +11.17% | +15.56% |

Whole path: OpenSTA 83.037 ps against 76.269 ps from a rising input, 83.713 ps against 77.617 ps from a falling one.

## The path of fixed fanouts

The first design of the mixed path runs through INVx2, NOR3xp33, NAND2xp5, AOI22xp5, XNOR2xp5 and INVx8. Its stages drive 1, 2, 3 and 4 pins in turn by their place in that order, so XNOR2xp5 drives one INVx8 pin and INVx8 two INVx2 pins. Side states and cells left out follow the mixed path.

### R-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +6.25% | +3.03% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 2 | +13.31% | +10.51% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -0.75% | +8.24% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +7.27% | +4.57% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 1 | +21.23% | +15.33% |
| u6 | INVx8_ASAP7_75t_R | A | none | 2 | -7.25% | -19.62% |

Whole path: OpenSTA 147.132 ps against 134.338 ps from a rising input, 140.472 ps against 131.774 ps from a falling one.

### R-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +5.56% | +3.25% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 2 | +12.82% | +9.56% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -1.90% | +7.12% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +7.61% | +3.38% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 1 | +21.94% | +14.89% |
| u6 | INVx8_ASAP7_75t_R | A | none | 2 | -7.98% | -20.82% |

Whole path: OpenSTA 222.859 ps against 203.266 ps from a rising input, 208.704 ps against 198.137 ps from a falling one.

### R-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +7.95% | +3.72% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 2 | +12.53% | +10.47% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | +1.07% | +8.36% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +6.29% | +4.94% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 1 | +21.36% | +15.60% |
| u6 | INVx8_ASAP7_75t_R | A | none | 2 | -6.01% | -14.52% |

Whole path: OpenSTA 106.028 ps against 96.628 ps from a rising input, 103.714 ps against 96.178 ps from a falling one.

### L-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +9.00% | +5.05% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 2 | +8.70% | +10.33% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | +4.77% | +5.55% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +6.79% | +4.93% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 1 | +21.56% | +13.56% |
| u6 | INVx8_ASAP7_75t_L | A | none | 2 | -4.15% | -8.14% |

Whole path: OpenSTA 115.002 ps against 104.442 ps from a rising input, 112.457 ps against 104.370 ps from a falling one.

### L-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +7.54% | +4.90% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 2 | +8.24% | +10.03% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | +3.52% | +4.14% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +7.15% | +4.26% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 1 | +21.53% | +12.26% |
| u6 | INVx8_ASAP7_75t_L | A | none | 2 | -6.65% | -14.47% |

Whole path: OpenSTA 164.187 ps against 149.539 ps from a rising input, 157.166 ps against 148.245 ps from a falling one.

### L-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +9.55% | +5.79% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 2 | +9.41% | +10.94% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | +5.98% | +6.43% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +7.37% | +4.97% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 1 | +19.72% | +13.51% |
| u6 | INVx8_ASAP7_75t_L | A | none | 2 | -0.79% | -0.58% |

Whole path: OpenSTA 88.098 ps against 79.797 ps from a rising input, 87.740 ps against 80.734 ps from a falling one.

### SL-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +9.65% | +6.54% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 2 | +9.59% | +11.35% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | +5.38% | +5.08% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +8.13% | +4.57% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 1 | +18.45% | +10.02% |
| u6 | INVx8_ASAP7_75t_SL | A | none | 2 | -0.24% | +7.34% |

Whole path: OpenSTA 96.334 ps against 87.414 ps from a rising input, 95.503 ps against 88.695 ps from a falling one.

### SL-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +8.86% | +6.66% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 2 | +8.40% | +10.51% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | +4.90% | +4.02% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +7.98% | +4.08% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 1 | +18.44% | +8.21% |
| u6 | INVx8_ASAP7_75t_SL | A | none | 2 | -1.98% | +3.25% |

Whole path: OpenSTA 132.124 ps against 120.380 ps from a rising input, 128.165 ps against 120.502 ps from a falling one.

### SL-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +9.51% | +6.32% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 2 | +10.73% | +11.69% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | +5.70% | +5.59% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +7.87% | +4.32% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 1 | +15.98% | +9.40% |
| u6 | INVx8_ASAP7_75t_SL | A | none | 2 | +0.18% | +8.86% |

Whole path: OpenSTA 76.510 ps against 69.746 ps from a rising input, 77.105 ps against 71.717 ps from a falling one.

## INVx2 into one pin, then eight

INVx2 drives one INVx2 pin, and that INVx2 drives eight INVx2 pins with open outputs.

### R-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +5.06% | +5.96% |
| u2 | INVx2_ASAP7_75t_R | A | none | 8 | +18.00% | +17.97% |

Whole path: OpenSTA 30.751 ps against 26.918 ps from a rising input, 29.289 ps against 25.711 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 31.924 ps (+18.60%) from a rising input, 29.971 ps (+16.57%) from a falling one.

### R-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +6.00% | +6.34% |
| u2 | INVx2_ASAP7_75t_R | A | none | 8 | +16.90% | +16.41% |

Whole path: OpenSTA 43.829 ps against 38.441 ps from a rising input, 40.368 ps against 35.634 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 45.353 ps (+17.98%) from a rising input, 40.462 ps (+13.55%) from a falling one.

### R-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +5.70% | +6.39% |
| u2 | INVx2_ASAP7_75t_R | A | none | 8 | +16.80% | +17.38% |

Whole path: OpenSTA 23.473 ps against 20.672 ps from a rising input, 22.895 ps against 20.142 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 23.969 ps (+15.95%) from a rising input, 23.488 ps (+16.61%) from a falling one.

### L-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +6.70% | +8.39% |
| u2 | INVx2_ASAP7_75t_L | A | none | 8 | +12.57% | +16.00% |

Whole path: OpenSTA 26.273 ps against 23.650 ps from a rising input, 24.722 ps against 21.767 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 26.427 ps (+11.74%) from a rising input, 25.109 ps (+15.35%) from a falling one.

### L-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +7.19% | +8.22% |
| u2 | INVx2_ASAP7_75t_L | A | none | 8 | +12.13% | +14.56% |

Whole path: OpenSTA 35.848 ps against 32.310 ps from a rising input, 32.460 ps against 28.814 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 36.560 ps (+13.16%) from a rising input, 32.741 ps (+13.63%) from a falling one.

### L-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +8.05% | +9.84% |
| u2 | INVx2_ASAP7_75t_L | A | none | 8 | +10.72% | +14.96% |

Whole path: OpenSTA 20.888 ps against 18.978 ps from a rising input, 20.160 ps against 17.787 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 20.653 ps (+8.83%) from a rising input, 20.367 ps (+14.50%) from a falling one.

### SL-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +8.67% | +10.96% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 8 | +6.83% | +14.09% |

Whole path: OpenSTA 23.597 ps against 22.007 ps from a rising input, 22.022 ps against 19.462 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 23.190 ps (+5.38%) from a rising input, 22.278 ps (+14.47%) from a falling one.

### SL-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +7.92% | +10.85% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 8 | +6.42% | +13.11% |

Whole path: OpenSTA 31.252 ps against 29.281 ps from a rising input, 27.983 ps against 24.882 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 31.061 ps (+6.08%) from a rising input, 28.259 ps (+13.57%) from a falling one.

### SL-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +9.47% | +11.11% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 8 | +6.35% | +13.05% |

Whole path: OpenSTA 19.197 ps against 17.940 ps from a rising input, 18.519 ps against 16.465 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 18.734 ps (+4.43%) from a rising input, 18.717 ps (+13.68%) from a falling one.

## NAND2xp5 into one INVx8 pin, then four

NAND2xp5 A, with B tied high, drives one INVx8 pin, and that INVx8 drives four INVx8 pins with open outputs.

### R-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_R | A | B=1 | 1 | +14.88% | +14.44% |
| u2 | INVx8_ASAP7_75t_R | A | none | 4 | +12.95% | +8.59% |

Whole path: OpenSTA 61.518 ps against 53.973 ps from a rising input, 62.541 ps against 55.901 ps from a falling one.

### R-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_R | A | B=1 | 1 | +16.49% | +15.11% |
| u2 | INVx8_ASAP7_75t_R | A | none | 4 | +12.49% | +6.12% |

Whole path: OpenSTA 88.292 ps against 77.058 ps from a rising input, 91.869 ps against 82.850 ps from a falling one.

### R-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_R | A | B=1 | 1 | +13.88% | +14.39% |
| u2 | INVx8_ASAP7_75t_R | A | none | 4 | +14.33% | +10.80% |

Whole path: OpenSTA 46.849 ps against 41.065 ps from a rising input, 47.220 ps against 41.815 ps from a falling one.

### L-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_L | A | B=1 | 1 | +14.75% | +17.19% |
| u2 | INVx8_ASAP7_75t_L | A | none | 4 | +12.12% | +10.09% |

Whole path: OpenSTA 49.987 ps against 44.029 ps from a rising input, 52.059 ps against 45.523 ps from a falling one.

### L-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_L | A | B=1 | 1 | +15.89% | +16.92% |
| u2 | INVx8_ASAP7_75t_L | A | none | 4 | +10.85% | +6.69% |

Whole path: OpenSTA 67.503 ps against 59.466 ps from a rising input, 71.776 ps against 63.769 ps from a falling one.

### L-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_L | A | B=1 | 1 | +14.08% | +17.05% |
| u2 | INVx8_ASAP7_75t_L | A | none | 4 | +13.24% | +12.32% |

Whole path: OpenSTA 40.078 ps against 35.249 ps from a rising input, 41.313 ps against 35.839 ps from a falling one.

### SL-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 1 | +14.55% | +18.06% |
| u2 | INVx8_ASAP7_75t_SL | A | none | 4 | +9.21% | +10.49% |

Whole path: OpenSTA 43.232 ps against 38.572 ps from a rising input, 45.540 ps against 39.505 ps from a falling one.

### SL-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 1 | +15.19% | +18.10% |
| u2 | INVx8_ASAP7_75t_SL | A | none | 4 | +7.63% | +7.52% |

Whole path: OpenSTA 56.432 ps against 50.556 ps from a rising input, 60.456 ps against 53.033 ps from a falling one.

### SL-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 1 | +13.91% | +16.38% |
| u2 | INVx8_ASAP7_75t_SL | A | none | 4 | +8.90% | +10.73% |

Whole path: OpenSTA 35.678 ps against 31.958 ps from a rising input, 36.986 ps against 32.333 ps from a falling one.

## The FO2 tree

Six INVx2 stages each drive the next stage's pin and one INVx2 whose output drives one more INVx2 pin; the last stage drives two such INVx2.

### R-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 2 | +8.40% | +9.40% |
| u2 | INVx2_ASAP7_75t_R | A | none | 2 | +19.00% | +12.98% |
| u3 | INVx2_ASAP7_75t_R | A | none | 2 | +8.77% | +14.51% |
| u4 | INVx2_ASAP7_75t_R | A | none | 2 | +13.49% | +8.26% |
| u5 | INVx2_ASAP7_75t_R | A | none | 2 | +8.00% | +13.34% |
| u6 | INVx2_ASAP7_75t_R | A | none | 2 | +13.56% | +8.16% |

Whole path: OpenSTA 61.928 ps against 55.396 ps from a rising input, 62.851 ps against 56.595 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 62.143 ps (+12.18%) from a rising input, 63.199 ps (+11.67%) from a falling one.

### R-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 2 | +9.39% | +10.41% |
| u2 | INVx2_ASAP7_75t_R | A | none | 2 | +15.81% | +10.49% |
| u3 | INVx2_ASAP7_75t_R | A | none | 2 | +6.95% | +11.82% |
| u4 | INVx2_ASAP7_75t_R | A | none | 2 | +11.23% | +6.96% |
| u5 | INVx2_ASAP7_75t_R | A | none | 2 | +6.89% | +11.30% |
| u6 | INVx2_ASAP7_75t_R | A | none | 2 | +11.56% | +7.03% |

Whole path: OpenSTA 89.657 ps against 81.325 ps from a rising input, 91.392 ps against 83.346 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 88.991 ps (+9.43%) from a rising input, 90.976 ps (+9.15%) from a falling one.

### R-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 2 | +8.12% | +9.44% |
| u2 | INVx2_ASAP7_75t_R | A | none | 2 | +21.77% | +15.88% |
| u3 | INVx2_ASAP7_75t_R | A | none | 2 | +12.40% | +17.24% |
| u4 | INVx2_ASAP7_75t_R | A | none | 2 | +15.63% | +11.36% |
| u5 | INVx2_ASAP7_75t_R | A | none | 2 | +11.07% | +15.41% |
| u6 | INVx2_ASAP7_75t_R | A | none | 2 | +15.50% | +11.13% |

Whole path: OpenSTA 46.508 ps against 40.841 ps from a rising input, 47.184 ps against 41.682 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 47.089 ps (+15.30%) from a rising input, 47.813 ps (+14.71%) from a falling one.

### L-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 2 | +9.19% | +11.57% |
| u2 | INVx2_ASAP7_75t_L | A | none | 2 | +22.03% | +15.29% |
| u3 | INVx2_ASAP7_75t_L | A | none | 2 | +12.17% | +18.81% |
| u4 | INVx2_ASAP7_75t_L | A | none | 2 | +17.45% | +11.49% |
| u5 | INVx2_ASAP7_75t_L | A | none | 2 | +11.32% | +17.26% |
| u6 | INVx2_ASAP7_75t_L | A | none | 2 | +17.20% | +11.32% |

Whole path: OpenSTA 50.655 ps against 44.113 ps from a rising input, 51.469 ps against 45.067 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 50.484 ps (+14.44%) from a rising input, 51.250 ps (+13.72%) from a falling one.

### L-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 2 | +9.90% | +12.14% |
| u2 | INVx2_ASAP7_75t_L | A | none | 2 | +19.12% | +12.33% |
| u3 | INVx2_ASAP7_75t_L | A | none | 2 | +9.28% | +16.17% |
| u4 | INVx2_ASAP7_75t_L | A | none | 2 | +15.33% | +9.19% |
| u5 | INVx2_ASAP7_75t_L | A | none | 2 | +9.06% | +15.33% |
| u6 | INVx2_ASAP7_75t_L | A | none | 2 | +15.30% | +9.04% |

Whole path: OpenSTA 69.528 ps against 61.527 ps from a rising input, 70.729 ps against 62.937 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 69.212 ps (+12.49%) from a rising input, 70.452 ps (+11.94%) from a falling one.

### L-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 2 | +8.92% | +11.73% |
| u2 | INVx2_ASAP7_75t_L | A | none | 2 | +23.82% | +17.45% |
| u3 | INVx2_ASAP7_75t_L | A | none | 2 | +14.88% | +20.70% |
| u4 | INVx2_ASAP7_75t_L | A | none | 2 | +19.50% | +13.97% |
| u5 | INVx2_ASAP7_75t_L | A | none | 2 | +13.63% | +19.19% |
| u6 | INVx2_ASAP7_75t_L | A | none | 2 | +18.94% | +13.53% |

Whole path: OpenSTA 39.757 ps against 34.146 ps from a rising input, 40.467 ps against 34.924 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 39.672 ps (+16.18%) from a rising input, 40.304 ps (+15.41%) from a falling one.

### SL-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 2 | +9.64% | +12.77% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 2 | +23.65% | +16.53% |
| u3 | INVx2_ASAP7_75t_SL | A | none | 2 | +14.19% | +21.21% |
| u4 | INVx2_ASAP7_75t_SL | A | none | 2 | +20.10% | +13.65% |
| u5 | INVx2_ASAP7_75t_SL | A | none | 2 | +13.43% | +19.89% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 2 | +19.28% | +13.23% |

Whole path: OpenSTA 43.639 ps against 37.396 ps from a rising input, 44.350 ps against 38.194 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 43.331 ps (+15.87%) from a rising input, 43.956 ps (+15.09%) from a falling one.

### SL-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 2 | +10.29% | +13.61% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 2 | +21.43% | +14.12% |
| u3 | INVx2_ASAP7_75t_SL | A | none | 2 | +11.44% | +18.95% |
| u4 | INVx2_ASAP7_75t_SL | A | none | 2 | +18.27% | +11.34% |
| u5 | INVx2_ASAP7_75t_SL | A | none | 2 | +11.15% | +18.23% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 2 | +17.69% | +10.94% |

Whole path: OpenSTA 57.986 ps against 50.372 ps from a rising input, 58.896 ps against 51.404 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 57.371 ps (+13.89%) from a rising input, 58.194 ps (+13.21%) from a falling one.

### SL-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 2 | +9.10% | +11.88% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 2 | +23.81% | +17.64% |
| u3 | INVx2_ASAP7_75t_SL | A | none | 2 | +15.20% | +21.60% |
| u4 | INVx2_ASAP7_75t_SL | A | none | 2 | +20.35% | +14.23% |
| u5 | INVx2_ASAP7_75t_SL | A | none | 2 | +13.93% | +20.03% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 2 | +19.31% | +13.70% |

Whole path: OpenSTA 35.127 ps against 30.059 ps from a rising input, 35.804 ps against 30.786 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 34.963 ps (+16.31%) from a rising input, 35.556 ps (+15.49%) from a falling one.

## The FO8 chain

Four INVx2 stages each drive the next stage's pin and seven more INVx2 pins with open outputs, the FO3 chain's form at fanout 8; the last stage drives eight INVx2 pins.

### R-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 8 | +11.32% | +11.84% |
| u2 | INVx2_ASAP7_75t_R | A | none | 8 | -2.20% | -8.37% |
| u3 | INVx2_ASAP7_75t_R | A | none | 8 | -6.92% | +0.18% |
| u4 | INVx2_ASAP7_75t_R | A | none | 8 | +0.68% | -5.96% |

Whole path: OpenSTA 121.763 ps against 122.355 ps from a rising input, 124.332 ps against 126.471 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 124.776 ps (+1.98%) from a rising input, 127.538 ps (+0.84%) from a falling one.

### R-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 8 | +13.12% | +13.21% |
| u2 | INVx2_ASAP7_75t_R | A | none | 8 | -2.48% | -10.63% |
| u3 | INVx2_ASAP7_75t_R | A | none | 8 | -8.63% | +0.71% |
| u4 | INVx2_ASAP7_75t_R | A | none | 8 | +1.37% | -7.40% |

Whole path: OpenSTA 177.179 ps against 178.829 ps from a rising input, 183.610 ps against 188.725 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 179.400 ps (+0.32%) from a rising input, 186.772 ps (-1.03%) from a falling one.

### R-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 8 | +9.85% | +9.90% |
| u2 | INVx2_ASAP7_75t_R | A | none | 8 | -1.93% | -5.01% |
| u3 | INVx2_ASAP7_75t_R | A | none | 8 | -3.94% | +0.29% |
| u4 | INVx2_ASAP7_75t_R | A | none | 8 | +0.37% | -3.33% |

Whole path: OpenSTA 91.932 ps against 91.636 ps from a rising input, 93.169 ps against 93.296 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 94.253 ps (+2.86%) from a rising input, 95.293 ps (+2.14%) from a falling one.

### L-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 8 | +10.14% | +8.78% |
| u2 | INVx2_ASAP7_75t_L | A | none | 8 | -2.96% | -3.14% |
| u3 | INVx2_ASAP7_75t_L | A | none | 8 | -1.65% | -0.71% |
| u4 | INVx2_ASAP7_75t_L | A | none | 8 | -1.25% | -1.09% |

Whole path: OpenSTA 101.245 ps against 101.087 ps from a rising input, 102.959 ps against 102.428 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 102.530 ps (+1.43%) from a rising input, 103.819 ps (+1.36%) from a falling one.

### L-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 8 | +11.07% | +9.95% |
| u2 | INVx2_ASAP7_75t_L | A | none | 8 | -2.84% | -6.87% |
| u3 | INVx2_ASAP7_75t_L | A | none | 8 | -4.94% | -0.07% |
| u4 | INVx2_ASAP7_75t_L | A | none | 8 | -0.30% | -3.95% |

Whole path: OpenSTA 138.942 ps against 139.616 ps from a rising input, 143.048 ps against 144.529 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 139.661 ps (+0.03%) from a rising input, 143.285 ps (-0.86%) from a falling one.

### L-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 8 | +8.88% | +7.05% |
| u2 | INVx2_ASAP7_75t_L | A | none | 8 | -3.50% | +0.61% |
| u3 | INVx2_ASAP7_75t_L | A | none | 8 | +1.91% | -1.50% |
| u4 | INVx2_ASAP7_75t_L | A | none | 8 | -2.63% | +2.18% |

Whole path: OpenSTA 79.902 ps against 79.577 ps from a rising input, 80.876 ps against 79.429 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 80.570 ps (+1.25%) from a rising input, 80.766 ps (+1.68%) from a falling one.

### SL-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 8 | +9.11% | +5.28% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 8 | -5.23% | +2.41% |
| u3 | INVx2_ASAP7_75t_SL | A | none | 8 | +4.25% | -2.90% |
| u4 | INVx2_ASAP7_75t_SL | A | none | 8 | -4.43% | +4.60% |

Whole path: OpenSTA 88.423 ps against 88.567 ps from a rising input, 89.650 ps against 87.868 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 88.750 ps (+0.21%) from a rising input, 89.066 ps (+1.36%) from a falling one.

### SL-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 8 | +9.61% | +5.98% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 8 | -5.10% | -1.37% |
| u3 | INVx2_ASAP7_75t_SL | A | none | 8 | +0.91% | -2.31% |
| u4 | INVx2_ASAP7_75t_SL | A | none | 8 | -3.49% | +1.67% |

Whole path: OpenSTA 117.181 ps against 117.977 ps from a rising input, 119.898 ps against 119.099 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 117.076 ps (-0.76%) from a rising input, 118.556 ps (-0.46%) from a falling one.

### SL-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 8 | +7.95% | +4.19% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 8 | -5.09% | +3.48% |
| u3 | INVx2_ASAP7_75t_SL | A | none | 8 | +5.16% | -3.14% |
| u4 | INVx2_ASAP7_75t_SL | A | none | 8 | -4.73% | +5.19% |

Whole path: OpenSTA 71.753 ps against 71.839 ps from a rising input, 72.217 ps against 70.718 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 72.030 ps (+0.27%) from a rising input, 71.875 ps (+1.64%) from a falling one.

## INVx2 into one pin, then sixteen

INVx2 drives one INVx2 pin, and that INVx2 drives sixteen INVx2 pins with open outputs.

### R-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +4.80% | +5.68% |
| u2 | INVx2_ASAP7_75t_R | A | none | 16 | +13.72% | +15.53% |

Whole path: OpenSTA 47.941 ps against 42.773 ps from a rising input, 43.650 ps against 38.524 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 50.766 ps (+18.69%) from a rising input, 45.409 ps (+17.87%) from a falling one.

### R-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +5.75% | +6.03% |
| u2 | INVx2_ASAP7_75t_R | A | none | 16 | +13.81% | +13.58% |

Whole path: OpenSTA 69.752 ps against 62.010 ps from a rising input, 60.881 ps against 54.340 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 73.737 ps (+18.91%) from a rising input, 61.889 ps (+13.89%) from a falling one.

### R-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +5.43% | +6.11% |
| u2 | INVx2_ASAP7_75t_R | A | none | 16 | +9.92% | +14.50% |

Whole path: OpenSTA 36.367 ps against 33.333 ps from a rising input, 34.185 ps against 30.356 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 37.882 ps (+13.65%) from a rising input, 35.697 ps (+17.59%) from a falling one.

### L-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +6.44% | +8.15% |
| u2 | INVx2_ASAP7_75t_L | A | none | 16 | -0.58% | +13.30% |

Whole path: OpenSTA 41.849 ps against 41.671 ps from a rising input, 37.354 ps against 33.285 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 42.718 ps (+2.51%) from a rising input, 38.681 ps (+16.21%) from a falling one.

### L-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +6.95% | +7.97% |
| u2 | INVx2_ASAP7_75t_L | A | none | 16 | +5.06% | +11.92% |

Whole path: OpenSTA 57.879 ps against 54.953 ps from a rising input, 49.401 ps against 44.445 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 59.910 ps (+9.02%) from a rising input, 50.479 ps (+13.58%) from a falling one.

### L-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +7.81% | +9.68% |
| u2 | INVx2_ASAP7_75t_L | A | none | 16 | -5.02% | +12.15% |

Whole path: OpenSTA 33.274 ps against 34.402 ps from a rising input, 30.631 ps against 27.436 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 33.315 ps (-3.16%) from a rising input, 31.637 ps (+15.31%) from a falling one.

### SL-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +8.51% | +10.89% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 16 | -6.62% | +11.20% |

Whole path: OpenSTA 38.423 ps against 40.377 ps from a rising input, 33.873 ps against 30.477 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 38.088 ps (-5.67%) from a rising input, 34.896 ps (+14.50%) from a falling one.

### SL-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +7.77% | +10.73% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 16 | -4.62% | +10.44% |

Whole path: OpenSTA 51.372 ps against 53.069 ps from a rising input, 43.126 ps against 39.031 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 51.543 ps (-2.88%) from a rising input, 44.069 ps (+12.91%) from a falling one.

### SL-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +9.40% | +11.15% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 16 | -5.21% | +9.92% |

Whole path: OpenSTA 31.260 ps against 32.390 ps from a rising input, 28.692 ps against 26.047 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 30.738 ps (-5.10%) from a rising input, 29.580 ps (+13.56%) from a falling one.

## INVx2 into one pin, then 32

INVx2 drives one INVx2 pin, and that INVx2 drives 32 INVx2 pins with open outputs.

### R-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +4.65% | +5.52% |
| u2 | INVx2_ASAP7_75t_R | A | none | 32 | +8.11% | +13.02% |

Whole path: OpenSTA 82.249 ps against 76.329 ps from a rising input, 72.338 ps against 64.582 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 88.456 ps (+15.89%) from a rising input, 76.349 ps (+18.22%) from a falling one.

### R-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +5.60% | +5.87% |
| u2 | INVx2_ASAP7_75t_R | A | none | 32 | +10.81% | +7.60% |

Whole path: OpenSTA 121.516 ps against 110.138 ps from a rising input, 101.859 ps against 94.843 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 130.452 ps (+18.44%) from a rising input, 104.708 ps (+10.40%) from a falling one.

### R-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +5.27% | +5.97% |
| u2 | INVx2_ASAP7_75t_R | A | none | 32 | -5.35% | +12.27% |

Whole path: OpenSTA 62.091 ps against 64.917 ps from a rising input, 56.699 ps against 50.886 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 65.601 ps (+1.05%) from a rising input, 60.215 ps (+18.33%) from a falling one.

### L-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +6.28% | +8.01% |
| u2 | INVx2_ASAP7_75t_L | A | none | 32 | -14.57% | +11.34% |

Whole path: OpenSTA 72.933 ps against 83.915 ps from a rising input, 62.593 ps against 56.427 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 75.319 ps (-10.24%) from a rising input, 65.846 ps (+16.69%) from a falling one.

### L-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +6.81% | +7.82% |
| u2 | INVx2_ASAP7_75t_L | A | none | 32 | -4.18% | +9.05% |

Whole path: OpenSTA 101.829 ps against 105.387 ps from a rising input, 83.207 ps against 76.397 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 106.580 ps (+1.13%) from a rising input, 85.953 ps (+12.51%) from a falling one.

### L-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +7.65% | +9.56% |
| u2 | INVx2_ASAP7_75t_L | A | none | 32 | -14.10% | +10.22% |

Whole path: OpenSTA 57.957 ps against 66.287 ps from a rising input, 51.490 ps against 46.750 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 58.686 ps (-11.47%) from a rising input, 54.120 ps (+15.76%) from a falling one.

### SL-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +8.40% | +10.83% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 32 | -12.61% | +9.24% |

Whole path: OpenSTA 68.088 ps against 76.767 ps from a rising input, 57.522 ps against 52.571 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 67.875 ps (-11.58%) from a rising input, 60.141 ps (+14.40%) from a falling one.

### SL-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +7.66% | +10.65% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 32 | -11.94% | +8.31% |

Whole path: OpenSTA 91.575 ps against 102.635 ps from a rising input, 73.372 ps against 67.589 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 92.521 ps (-9.85%) from a rising input, 75.746 ps (+12.07%) from a falling one.

### SL-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +9.32% | +11.13% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 32 | -9.99% | +7.91% |

Whole path: OpenSTA 55.468 ps against 60.802 ps from a rising input, 48.983 ps against 45.249 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 54.739 ps (-9.97%) from a rising input, 51.280 ps (+13.33%) from a falling one.
