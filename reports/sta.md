# OpenSTA timing against ngspice

OpenSTA times twelve Verilog netlists against each variant's written library, and the same netlists run in ngspice on signoff's netlist at the header's nominal supply: the 10-stage FO3 INVx2 chain with its two shaping stages, from the input port to stage 10; the 11-stage FO3 INVx2 ring opened between its last and first stage, whose period is the lap that starts with a rising input plus the lap that starts with a falling one, against the period of the closed ring; a path through every cell of the library with its side inputs tied in Verilog; a 6-stage INVx2 chain and an 11-stage INVx2 ring whose nodes drive the next stage alone (FO1); the first design of the mixed path, with fanouts of 1, 2, 3 and 4 in turn; INVx2 into one INVx2 pin whose INVx2 drives eight; NAND2xp5 into one INVx8 pin whose INVx8 drives four; a 6-stage INVx2 tree of fanout 2 with loaded branches; a 4-stage INVx2 chain of fanout 8; and INVx2 into one INVx2 pin whose INVx2 drives sixteen or 32. The last three are also timed by OpenSTA against the kit's own INVBUF library of the flavour and corner, with the same slew at the input port, against the same ngspice runs. Errors are OpenSTA minus ngspice in percent of ngspice. In ngspice the input port is driven by the library's driver waveform at the slew that OpenSTA gets. The gated figures are the largest magnitude over the two input edges, at most 10% for `sta_chain`, `sta_ring`, `sta_path`, `sta_chain_fo1`, `sta_ring_fo1`, `sta_path_fanouts`, `sta_path_fo8`, `sta_path_invx8`, `sta_tree_fo2` and `sta_chain_fo8`, and at most 20% for `sta_path_fo16` and `sta_path_fo32` (the reference manual gives the library's driver waveform and pin capacitance under Arcs and Liberty). This file is written by `obringdelay report` from the sta bench results of signoff, and each section names the run that made it.

## Summary

| variant | chain, rise / fall | ring | path, rise / fall | FO1 chain, rise / fall | FO1 ring | fanouts path, rise / fall | FO8 path, rise / fall | INVx8 path, rise / fall | FO2 tree, rise / fall | FO8 chain, rise / fall | FO16 path, rise / fall | FO32 path, rise / fall | kit's library on the FO8 chain, rise / fall | kit's library on the FO16 path, rise / fall | kit's library on the FO32 path, rise / fall | ring passes | largest SDF read-back shift | IOPATH against the table | commit | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| R-tt | -5.93% / -6.28% | -7.13% | +1.06% / -0.47% | +5.42% / +5.02% | +3.14% | +3.80% / +1.24% | +5.09% / +5.01% | +3.69% / +2.46% | +2.80% / +2.22% | -10.43% / -11.46% | +1.86% / +3.02% | -2.98% / +0.89% | +1.98% / +0.84% | +18.69% / +17.92% | +15.89% / +18.55% | 2 | 1.5e-05 ps | 3.5e-06 ps | 318e83a | FAIL |
| R-ss | -7.31% / -7.83% | -8.43% | +0.80% / -2.46% | +3.90% / +3.28% | +1.51% | +3.75% / -0.74% | +3.77% / +3.93% | +3.68% / +0.21% | +0.68% / +0.03% | -11.56% / -13.26% | +0.90% / +1.58% | -2.09% / -3.27% | +0.32% / -1.04% | +18.91% / +14.02% | +18.44% / +10.95% | 2 | 7e-06 ps | 2.7e-06 ps | 318e83a | FAIL |
| R-ff | -2.73% / -2.99% | -3.79% | +2.63% / +2.18% | +8.33% / +8.00% | +7.16% | +4.63% / +3.88% | +6.44% / +6.05% | +5.54% / +6.12% | +6.41% / +6.06% | -7.72% / -7.92% | +1.59% / +3.72% | -11.41% / +1.63% | +2.86% / +2.14% | +13.65% / +17.62% | +1.05% / +18.51% | 2 | 1.5e-05 ps | 3e-06 ps | 318e83a | PASS |
| L-tt | -0.78% / -0.91% | -1.59% | +4.03% / +2.59% | +9.73% / +9.68% | +8.95% | +5.65% / +4.57% | +5.77% / +6.51% | +5.90% / +9.11% | +8.48% / +8.21% | -6.71% / -6.00% | -4.61% / +3.78% | -17.60% / +1.50% | +1.43% / +1.36% | +2.51% / +16.23% | -10.24% / +16.81% | 2 | 1.5e-05 ps | 4.3e-06 ps | 318e83a | PASS |
| L-ss | -2.69% / -3.01% | -3.53% | +3.15% / +0.08% | +8.09% / +7.68% | +6.58% | +5.18% / +1.66% | +3.99% / +5.29% | +5.30% / +5.54% | +5.67% / +5.15% | -8.34% / -8.74% | -1.98% / +2.66% | -10.53% / -0.21% | +0.03% / -0.86% | +9.02% / +13.64% | +1.13% / +12.79% | 2 | 3e-05 ps | 2e-06 ps | 318e83a | PASS |
| L-ff | +2.39% / +2.40% | +1.82% | +5.24% / +5.47% | +12.82% / +12.76% | +13.02% | +6.73% / +6.91% | +7.10% / +7.61% | +7.61% / +12.82% | +11.74% / +11.68% | -4.43% / -2.62% | -5.64% / +4.56% | -14.55% / +2.02% | +1.25% / +1.68% | -3.16% / +15.31% | -11.47% / +15.80% | 2 | 4e-06 ps | 7.5e-07 ps | 318e83a | FAIL |
| SL-tt | +3.39% / +3.46% | +2.97% | +6.17% / +5.20% | +13.40% / +13.39% | +13.49% | +7.23% / +6.30% | +5.51% / +7.85% | +6.88% / +13.87% | +12.93% / +12.76% | -4.14% / -1.54% | -5.99% / +4.49% | -12.13% / +1.76% | +0.21% / +1.36% | -5.67% / +14.50% | -11.58% / +14.41% | 2 | 8e-06 ps | 2.6e-06 ps | 318e83a | FAIL |
| SL-ss | +1.67% / +1.62% | +1.22% | +5.13% / +2.75% | +11.50% / +11.37% | +11.09% | +6.44% / +4.02% | +3.56% / +6.71% | +5.73% / +10.87% | +10.43% / +10.12% | -5.62% / -4.04% | -6.05% / +3.58% | -13.40% / +0.85% | -0.76% / -0.46% | -2.88% / +12.93% | -9.85% / +12.14% | 2 | 7e-06 ps | 3.2e-06 ps | 318e83a | FAIL |
| SL-ff | +4.82% / +4.95% | +4.50% | +6.60% / +6.53% | +15.16% / +14.94% | +15.73% | +7.43% / +6.88% | +6.56% / +8.18% | +7.51% / +14.11% | +14.02% / +13.95% | -2.88% / -0.25% | -3.33% / +4.67% | -8.24% / +1.86% | +0.27% / +1.63% | -5.10% / +13.56% | -9.97% / +13.32% | 2 | 1.5e-05 ps | 1.9e-06 ps | 318e83a | FAIL |

## The chain's first three stages

Stage delay by OpenSTA against ngspice for a rising and a falling input at the port. The first shaping stage is driven by the library's driver waveform at 16 ps between the slew thresholds; each stage drives three INVx2 pins.

| variant | stage | rise: OpenSTA | ngspice | error | fall: OpenSTA | ngspice | error |
|---|---|---|---|---|---|---|---|
| R-tt | to ns1 | 12.331 ps | 11.935 ps | +3.31% | 13.857 ps | 13.265 ps | +4.46% |
| R-tt | to n0 | 12.962 ps | 13.226 ps | -1.99% | 12.526 ps | 13.737 ps | -8.82% |
| R-tt | to n1 | 12.321 ps | 13.757 ps | -10.43% | 13.011 ps | 13.435 ps | -3.16% |
| R-ss | to ns1 | 15.931 ps | 15.257 ps | +4.42% | 17.925 ps | 17.210 ps | +4.15% |
| R-ss | to n0 | 18.449 ps | 19.208 ps | -3.95% | 18.447 ps | 20.858 ps | -11.56% |
| R-ss | to n1 | 18.543 ps | 21.219 ps | -12.61% | 19.038 ps | 19.954 ps | -4.59% |
| R-ff | to ns1 | 10.014 ps | 9.728 ps | +2.94% | 11.247 ps | 10.663 ps | +5.48% |
| R-ff | to n0 | 9.990 ps | 9.829 ps | +1.64% | 9.489 ps | 9.997 ps | -5.08% |
| R-ff | to n1 | 9.225 ps | 9.881 ps | -6.64% | 9.852 ps | 9.832 ps | +0.21% |
| L-tt | to ns1 | 10.209 ps | 9.864 ps | +3.50% | 12.173 ps | 11.286 ps | +7.86% |
| L-tt | to n0 | 11.267 ps | 10.921 ps | +3.17% | 10.294 ps | 10.719 ps | -3.97% |
| L-tt | to n1 | 10.109 ps | 10.663 ps | -5.19% | 11.291 ps | 11.019 ps | +2.47% |
| L-ss | to ns1 | 12.870 ps | 12.304 ps | +4.59% | 15.221 ps | 14.229 ps | +6.97% |
| L-ss | to n0 | 15.136 ps | 15.050 ps | +0.58% | 14.316 ps | 15.380 ps | -6.92% |
| L-ss | to n1 | 14.300 ps | 15.500 ps | -7.74% | 15.527 ps | 15.468 ps | +0.38% |
| L-ff | to ns1 | 8.456 ps | 8.199 ps | +3.14% | 10.221 ps | 9.349 ps | +9.32% |
| L-ff | to n0 | 9.115 ps | 8.539 ps | +6.74% | 8.133 ps | 8.170 ps | -0.45% |
| L-ff | to n1 | 7.942 ps | 8.080 ps | -1.71% | 9.021 ps | 8.500 ps | +6.12% |
| SL-tt | to ns1 | 8.790 ps | 8.472 ps | +3.75% | 11.017 ps | 9.967 ps | +10.53% |
| SL-tt | to n0 | 10.256 ps | 9.572 ps | +7.14% | 8.877 ps | 8.865 ps | +0.14% |
| SL-tt | to n1 | 8.743 ps | 8.818 ps | -0.85% | 10.284 ps | 9.628 ps | +6.82% |
| SL-ss | to ns1 | 10.901 ps | 10.407 ps | +4.74% | 13.564 ps | 12.387 ps | +9.50% |
| SL-ss | to n0 | 13.348 ps | 12.814 ps | +4.17% | 11.925 ps | 12.196 ps | -2.22% |
| SL-ss | to n1 | 11.888 ps | 12.208 ps | -2.62% | 13.664 ps | 13.069 ps | +4.55% |
| SL-ff | to ns1 | 7.416 ps | 7.169 ps | +3.45% | 9.297 ps | 8.416 ps | +10.46% |
| SL-ff | to n0 | 8.411 ps | 7.730 ps | +8.80% | 7.211 ps | 7.055 ps | +2.21% |
| SL-ff | to n1 | 7.075 ps | 6.998 ps | +1.11% | 8.338 ps | 7.690 ps | +8.42% |

## The ring

| variant | lap from a rising input | lap from a falling input | period, OpenSTA | period, ngspice | error | input slews, rise / fall |
|---|---|---|---|---|---|---|
| R-tt | 138.720 ps | 139.359 ps | 278.079 ps | 299.440 ps | -7.13% | 15.967 / 13.360 ps |
| R-ss | 207.473 ps | 207.909 ps | 415.382 ps | 453.630 ps | -8.43% | 23.702 / 19.138 ps |
| R-ff | 103.926 ps | 104.518 ps | 208.444 ps | 216.649 ps | -3.79% | 12.631 / 10.850 ps |
| L-tt | 116.802 ps | 117.936 ps | 234.739 ps | 238.522 ps | -1.59% | 15.536 / 12.596 ps |
| L-ss | 163.989 ps | 165.160 ps | 329.149 ps | 341.200 ps | -3.53% | 21.652 / 17.092 ps |
| L-ff | 92.268 ps | 93.310 ps | 185.578 ps | 182.259 ps | +1.82% | 12.964 / 10.662 ps |
| SL-tt | 103.641 ps | 105.141 ps | 208.782 ps | 202.765 ps | +2.97% | 15.702 / 12.536 ps |
| SL-ss | 140.018 ps | 141.745 ps | 281.764 ps | 278.378 ps | +1.22% | 21.232 / 16.445 ps |
| SL-ff | 83.747 ps | 84.974 ps | 168.722 ps | 161.457 ps | +4.50% | 13.204 / 10.859 ps |

## The mixed path

Each stage drives the next stage's pin and copies of it, between 1 and 4 pins, as many as put its electrical effort nearest 3. The first of AOI22xp5 and XNOR2xp5 that the library holds is tied to a side state that is not its slowest, every other cell with several side states to its slowest. A cell that the library does not hold is named under left out and is not in the path.

### R-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 4 | +6.03% | +3.08% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 3 | +7.97% | +1.76% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -8.96% | +4.06% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +4.67% | +2.91% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 3 | +10.18% | +6.45% |
| u6 | INVx2_ASAP7_75t_R | A | none | 1 | -10.59% | -19.04% |
| u7 | INVx8_ASAP7_75t_R | A | none | 4 | +0.11% | +6.71% |

Whole path: OpenSTA 151.682 ps against 150.088 ps from a rising input, 144.618 ps against 145.306 ps from a falling one.

### R-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 4 | +7.14% | +3.35% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 3 | +6.75% | -1.50% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -10.06% | +2.02% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +5.17% | +1.68% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 3 | +10.96% | +5.06% |
| u6 | INVx2_ASAP7_75t_R | A | none | 1 | -11.01% | -20.68% |
| u7 | INVx8_ASAP7_75t_R | A | none | 4 | -0.34% | +4.55% |

Whole path: OpenSTA 228.829 ps against 227.022 ps from a rising input, 213.460 ps against 218.834 ps from a falling one.

### R-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 4 | +5.74% | +3.84% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 3 | +6.84% | +4.77% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -4.87% | +4.37% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +5.25% | +4.69% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 3 | +9.78% | +8.18% |
| u6 | INVx2_ASAP7_75t_R | A | none | 1 | -6.54% | -14.35% |
| u7 | INVx8_ASAP7_75t_R | A | none | 4 | +2.74% | +9.97% |

Whole path: OpenSTA 110.720 ps against 107.886 ps from a rising input, 107.913 ps against 105.606 ps from a falling one.

### L-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 4 | +7.13% | +6.08% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 3 | +4.17% | +3.42% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | +0.44% | +1.99% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +5.76% | +4.21% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 3 | +11.36% | +7.78% |
| u6 | INVx2_ASAP7_75t_L | A | none | 1 | -3.57% | -10.84% |
| u7 | INVx8_ASAP7_75t_L | A | none | 4 | +2.68% | +9.74% |

Whole path: OpenSTA 120.498 ps against 115.835 ps from a rising input, 117.698 ps against 114.730 ps from a falling one.

### L-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 4 | +8.19% | +6.00% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 3 | +3.01% | +0.12% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | -2.12% | +0.22% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +6.00% | +2.96% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 3 | +12.07% | +5.93% |
| u6 | INVx2_ASAP7_75t_L | A | none | 1 | -5.58% | -14.61% |
| u7 | INVx8_ASAP7_75t_L | A | none | 4 | +0.61% | +6.77% |

Whole path: OpenSTA 170.935 ps against 165.713 ps from a rising input, 163.441 ps against 163.304 ps from a falling one.

### L-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 4 | +6.53% | +7.60% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 3 | +5.85% | +5.35% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | +1.38% | +3.39% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +7.57% | +4.93% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 3 | +10.13% | +9.16% |
| u6 | INVx2_ASAP7_75t_L | A | none | 1 | -0.50% | -3.07% |
| u7 | INVx8_ASAP7_75t_L | A | none | 4 | +4.91% | +14.14% |

Whole path: OpenSTA 92.712 ps against 88.097 ps from a rising input, 92.926 ps against 88.109 ps from a falling one.

### SL-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 4 | +6.58% | +9.47% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 3 | +7.72% | +4.50% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | +2.11% | +2.16% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +9.30% | +4.00% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 3 | +9.96% | +7.48% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 1 | +0.81% | -0.05% |
| u7 | INVx8_ASAP7_75t_SL | A | none | 4 | +4.79% | +12.82% |

Whole path: OpenSTA 101.836 ps against 95.916 ps from a rising input, 101.846 ps against 96.811 ps from a falling one.

### SL-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 4 | +7.04% | +9.39% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 3 | +5.42% | +1.70% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | +0.24% | +0.90% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +8.44% | +2.93% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 3 | +10.72% | +5.26% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 1 | -1.10% | -4.86% |
| u7 | INVx8_ASAP7_75t_SL | A | none | 4 | +4.37% | +9.10% |

Whole path: OpenSTA 138.718 ps against 131.950 ps from a rising input, 135.889 ps against 132.248 ps from a falling one.

### SL-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 4 | +4.74% | +9.68% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 3 | +9.99% | +6.20% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | +2.16% | +3.29% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | +9.93% | +4.35% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 3 | +8.42% | +7.98% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 1 | +1.88% | +3.67% |
| u7 | INVx8_ASAP7_75t_SL | A | none | 4 | +6.67% | +14.88% |

Whole path: OpenSTA 81.306 ps against 76.269 ps from a rising input, 82.681 ps against 77.616 ps from a falling one.

## The path of fixed fanouts

The first design of the mixed path runs through INVx2, NOR3xp33, NAND2xp5, AOI22xp5, XNOR2xp5 and INVx8. Its stages drive 1, 2, 3 and 4 pins in turn by their place in that order, so XNOR2xp5 drives one INVx8 pin and INVx8 two INVx2 pins. Side states and cells left out follow the mixed path.

### R-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +3.28% | +0.78% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 2 | +8.50% | +6.54% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -4.16% | +5.14% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +3.45% | +1.66% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 1 | +11.99% | +6.77% |
| u6 | INVx8_ASAP7_75t_R | A | none | 2 | -13.41% | -25.17% |

Whole path: OpenSTA 139.442 ps against 134.338 ps from a rising input, 133.402 ps against 131.765 ps from a falling one.

### R-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +3.08% | +0.63% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 2 | +7.80% | +5.03% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -5.47% | +3.73% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +3.35% | +0.17% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 1 | +12.83% | +5.04% |
| u6 | INVx8_ASAP7_75t_R | A | none | 2 | -14.53% | -26.87% |

Whole path: OpenSTA 210.890 ps against 203.266 ps from a rising input, 196.662 ps against 198.130 ps from a falling one.

### R-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +4.51% | +1.91% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 2 | +8.27% | +7.20% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -1.84% | +5.89% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +3.11% | +2.51% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 1 | +12.93% | +9.72% |
| u6 | INVx8_ASAP7_75t_R | A | none | 2 | -11.37% | -19.12% |

Whole path: OpenSTA 101.101 ps against 96.628 ps from a rising input, 99.904 ps against 96.173 ps from a falling one.

### L-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +5.67% | +3.44% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 2 | +5.78% | +6.65% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | +2.19% | +3.18% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +4.41% | +2.27% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 1 | +13.42% | +9.88% |
| u6 | INVx8_ASAP7_75t_L | A | none | 2 | -8.95% | -12.52% |

Whole path: OpenSTA 110.343 ps against 104.442 ps from a rising input, 109.136 ps against 104.365 ps from a falling one.

### L-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +4.74% | +2.57% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 2 | +4.91% | +5.90% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | +0.83% | +1.19% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +4.08% | +1.29% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 1 | +13.67% | +6.23% |
| u6 | INVx8_ASAP7_75t_L | A | none | 2 | -11.34% | -18.99% |

Whole path: OpenSTA 157.281 ps against 149.539 ps from a rising input, 150.711 ps against 148.243 ps from a falling one.

### L-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +5.84% | +5.09% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 2 | +7.36% | +7.97% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | +3.78% | +4.65% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +5.75% | +2.73% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 1 | +12.65% | +12.56% |
| u6 | INVx8_ASAP7_75t_L | A | none | 2 | -4.39% | -4.39% |

Whole path: OpenSTA 85.164 ps against 79.797 ps from a rising input, 86.314 ps against 80.732 ps from a falling one.

### SL-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +6.14% | +6.03% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 2 | +9.08% | +7.99% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | +3.53% | +3.41% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +7.24% | +2.04% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 1 | +11.82% | +10.24% |
| u6 | INVx8_ASAP7_75t_SL | A | none | 2 | -3.31% | +2.86% |

Whole path: OpenSTA 93.737 ps against 87.414 ps from a rising input, 94.285 ps against 88.694 ps from a falling one.

### SL-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +5.77% | +5.46% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 2 | +7.05% | +6.80% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | +2.87% | +1.82% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +6.35% | +1.27% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 1 | +11.89% | +6.55% |
| u6 | INVx8_ASAP7_75t_SL | A | none | 2 | -5.38% | -0.96% |

Whole path: OpenSTA 128.135 ps against 120.380 ps from a rising input, 125.349 ps against 120.502 ps from a falling one.

### SL-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +5.57% | +6.64% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 2 | +11.15% | +9.03% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | +4.03% | +4.58% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | +7.56% | +2.23% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 1 | +10.41% | +10.68% |
| u6 | INVx8_ASAP7_75t_SL | A | none | 2 | -1.89% | +4.40% |

Whole path: OpenSTA 74.928 ps against 69.746 ps from a rising input, 76.654 ps against 71.717 ps from a falling one.

## INVx2 into one pin, then eight

INVx2 drives one INVx2 pin, and that INVx2 drives eight INVx2 pins with open outputs.

### R-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +0.43% | +1.47% |
| u2 | INVx2_ASAP7_75t_R | A | none | 8 | +7.00% | +6.82% |

Whole path: OpenSTA 28.288 ps against 26.918 ps from a rising input, 27.000 ps against 25.711 ps from a falling one.

### R-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +1.67% | +1.33% |
| u2 | INVx2_ASAP7_75t_R | A | none | 8 | +4.53% | +5.10% |

Whole path: OpenSTA 39.890 ps against 38.441 ps from a rising input, 37.031 ps against 35.631 ps from a falling one.

### R-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +0.87% | +2.84% |
| u2 | INVx2_ASAP7_75t_R | A | none | 8 | +8.75% | +7.69% |

Whole path: OpenSTA 22.004 ps against 20.672 ps from a rising input, 21.362 ps against 20.142 ps from a falling one.

### L-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +1.83% | +5.89% |
| u2 | INVx2_ASAP7_75t_L | A | none | 8 | +7.10% | +6.80% |

Whole path: OpenSTA 25.015 ps against 23.650 ps from a rising input, 23.183 ps against 21.766 ps from a falling one.

### L-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +2.85% | +5.07% |
| u2 | INVx2_ASAP7_75t_L | A | none | 8 | +4.35% | +5.38% |

Whole path: OpenSTA 33.600 ps against 32.310 ps from a rising input, 30.336 ps against 28.813 ps from a falling one.

### L-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +3.24% | +8.84% |
| u2 | INVx2_ASAP7_75t_L | A | none | 8 | +8.36% | +7.05% |

Whole path: OpenSTA 20.325 ps against 18.978 ps from a rising input, 19.141 ps against 17.787 ps from a falling one.

### SL-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +4.08% | +10.66% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 8 | +5.91% | +6.66% |

Whole path: OpenSTA 23.220 ps against 22.007 ps from a rising input, 20.991 ps against 19.462 ps from a falling one.

### SL-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +3.78% | +9.41% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 8 | +3.50% | +5.62% |

Whole path: OpenSTA 30.323 ps against 29.281 ps from a rising input, 26.551 ps against 24.882 ps from a falling one.

### SL-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +5.17% | +11.63% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 8 | +6.93% | +6.74% |

Whole path: OpenSTA 19.116 ps against 17.940 ps from a rising input, 17.814 ps against 16.466 ps from a falling one.

## NAND2xp5 into one INVx8 pin, then four

NAND2xp5 A, with B tied high, drives one INVx8 pin, and that INVx8 drives four INVx8 pins with open outputs.

### R-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_R | A | B=1 | 1 | +4.93% | +5.87% |
| u2 | INVx8_ASAP7_75t_R | A | none | 4 | +2.27% | -1.92% |

Whole path: OpenSTA 55.963 ps against 53.973 ps from a rising input, 57.275 ps against 55.901 ps from a falling one.

### R-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_R | A | B=1 | 1 | +6.40% | +4.51% |
| u2 | INVx8_ASAP7_75t_R | A | none | 4 | +0.71% | -4.66% |

Whole path: OpenSTA 79.896 ps against 77.058 ps from a rising input, 83.020 ps against 82.849 ps from a falling one.

### R-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_R | A | B=1 | 1 | +5.13% | +8.81% |
| u2 | INVx8_ASAP7_75t_R | A | none | 4 | +6.03% | +2.24% |

Whole path: OpenSTA 43.339 ps against 41.065 ps from a rising input, 44.374 ps against 41.816 ps from a falling one.

### L-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_L | A | B=1 | 1 | +5.95% | +13.82% |
| u2 | INVx8_ASAP7_75t_L | A | none | 4 | +5.84% | +2.01% |

Whole path: OpenSTA 46.628 ps against 44.029 ps from a rising input, 49.671 ps against 45.523 ps from a falling one.

### L-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_L | A | B=1 | 1 | +7.22% | +10.63% |
| u2 | INVx8_ASAP7_75t_L | A | none | 4 | +3.13% | -1.31% |

Whole path: OpenSTA 62.617 ps against 59.466 ps from a rising input, 67.300 ps against 63.769 ps from a falling one.

### L-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_L | A | B=1 | 1 | +6.39% | +16.63% |
| u2 | INVx8_ASAP7_75t_L | A | none | 4 | +9.11% | +6.48% |

Whole path: OpenSTA 37.931 ps against 35.249 ps from a rising input, 40.431 ps against 35.838 ps from a falling one.

### SL-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 1 | +7.07% | +18.98% |
| u2 | INVx8_ASAP7_75t_SL | A | none | 4 | +6.67% | +5.06% |

Whole path: OpenSTA 41.227 ps against 38.572 ps from a rising input, 44.984 ps against 39.506 ps from a falling one.

### SL-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 1 | +7.69% | +16.81% |
| u2 | INVx8_ASAP7_75t_SL | A | none | 4 | +3.52% | +1.50% |

Whole path: OpenSTA 53.452 ps against 50.556 ps from a rising input, 58.796 ps against 53.032 ps from a falling one.

### SL-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 1 | +7.57% | +18.37% |
| u2 | INVx8_ASAP7_75t_SL | A | none | 4 | +7.44% | +6.29% |

Whole path: OpenSTA 34.359 ps against 31.958 ps from a rising input, 36.896 ps against 32.333 ps from a falling one.

## The FO2 tree

Six INVx2 stages each drive the next stage's pin and one INVx2 whose output drives one more INVx2 pin; the last stage drives two such INVx2.

### R-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 2 | +2.60% | +3.77% |
| u2 | INVx2_ASAP7_75t_R | A | none | 2 | +9.90% | +3.98% |
| u3 | INVx2_ASAP7_75t_R | A | none | 2 | -0.69% | +4.71% |
| u4 | INVx2_ASAP7_75t_R | A | none | 2 | +3.32% | -1.28% |
| u5 | INVx2_ASAP7_75t_R | A | none | 2 | -1.51% | +3.12% |
| u6 | INVx2_ASAP7_75t_R | A | none | 2 | +3.31% | -1.36% |

Whole path: OpenSTA 56.946 ps against 55.396 ps from a rising input, 57.848 ps against 56.594 ps from a falling one.

### R-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 2 | +3.77% | +3.83% |
| u2 | INVx2_ASAP7_75t_R | A | none | 2 | +5.89% | +0.86% |
| u3 | INVx2_ASAP7_75t_R | A | none | 2 | -3.20% | +1.46% |
| u4 | INVx2_ASAP7_75t_R | A | none | 2 | +0.73% | -3.36% |
| u5 | INVx2_ASAP7_75t_R | A | none | 2 | -3.47% | +0.75% |
| u6 | INVx2_ASAP7_75t_R | A | none | 2 | +0.98% | -3.36% |

Whole path: OpenSTA 81.878 ps against 81.325 ps from a rising input, 83.371 ps against 83.347 ps from a falling one.

### R-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 2 | +2.87% | +5.52% |
| u2 | INVx2_ASAP7_75t_R | A | none | 2 | +14.40% | +8.51% |
| u3 | INVx2_ASAP7_75t_R | A | none | 2 | +4.04% | +9.42% |
| u4 | INVx2_ASAP7_75t_R | A | none | 2 | +7.72% | +2.89% |
| u5 | INVx2_ASAP7_75t_R | A | none | 2 | +2.60% | +7.47% |
| u6 | INVx2_ASAP7_75t_R | A | none | 2 | +7.54% | +2.64% |

Whole path: OpenSTA 43.459 ps against 40.841 ps from a rising input, 44.207 ps against 41.682 ps from a falling one.

### L-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 2 | +3.53% | +8.75% |
| u2 | INVx2_ASAP7_75t_L | A | none | 2 | +16.62% | +8.19% |
| u3 | INVx2_ASAP7_75t_L | A | none | 2 | +4.80% | +12.68% |
| u4 | INVx2_ASAP7_75t_L | A | none | 2 | +11.21% | +4.17% |
| u5 | INVx2_ASAP7_75t_L | A | none | 2 | +3.99% | +11.05% |
| u6 | INVx2_ASAP7_75t_L | A | none | 2 | +10.97% | +3.97% |

Whole path: OpenSTA 47.853 ps against 44.113 ps from a rising input, 48.766 ps against 45.067 ps from a falling one.

### L-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 2 | +4.58% | +7.50% |
| u2 | INVx2_ASAP7_75t_L | A | none | 2 | +11.97% | +4.75% |
| u3 | INVx2_ASAP7_75t_L | A | none | 2 | +1.28% | +8.64% |
| u4 | INVx2_ASAP7_75t_L | A | none | 2 | +7.69% | +1.06% |
| u5 | INVx2_ASAP7_75t_L | A | none | 2 | +0.90% | +7.67% |
| u6 | INVx2_ASAP7_75t_L | A | none | 2 | +7.61% | +0.86% |

Whole path: OpenSTA 65.016 ps against 61.527 ps from a rising input, 66.176 ps against 62.937 ps from a falling one.

### L-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 2 | +3.79% | +10.61% |
| u2 | INVx2_ASAP7_75t_L | A | none | 2 | +20.38% | +11.72% |
| u3 | INVx2_ASAP7_75t_L | A | none | 2 | +8.71% | +17.15% |
| u4 | INVx2_ASAP7_75t_L | A | none | 2 | +15.85% | +7.81% |
| u5 | INVx2_ASAP7_75t_L | A | none | 2 | +7.46% | +15.53% |
| u6 | INVx2_ASAP7_75t_L | A | none | 2 | +15.28% | +7.37% |

Whole path: OpenSTA 38.154 ps against 34.146 ps from a rising input, 39.004 ps against 34.924 ps from a falling one.

### SL-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 2 | +4.66% | +12.45% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 2 | +21.65% | +11.16% |
| u3 | INVx2_ASAP7_75t_SL | A | none | 2 | +8.68% | +18.93% |
| u4 | INVx2_ASAP7_75t_SL | A | none | 2 | +17.71% | +8.19% |
| u5 | INVx2_ASAP7_75t_SL | A | none | 2 | +7.97% | +17.51% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 2 | +16.91% | +7.77% |

Whole path: OpenSTA 42.231 ps against 37.396 ps from a rising input, 43.069 ps against 38.194 ps from a falling one.

### SL-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 2 | +5.25% | +11.89% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 2 | +17.95% | +8.25% |
| u3 | INVx2_ASAP7_75t_SL | A | none | 2 | +5.30% | +15.34% |
| u4 | INVx2_ASAP7_75t_SL | A | none | 2 | +14.56% | +5.16% |
| u5 | INVx2_ASAP7_75t_SL | A | none | 2 | +4.95% | +14.48% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 2 | +13.96% | +4.75% |

Whole path: OpenSTA 55.624 ps against 50.372 ps from a rising input, 56.609 ps against 51.405 ps from a falling one.

### SL-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 2 | +4.24% | +12.53% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 2 | +23.01% | +12.74% |
| u3 | INVx2_ASAP7_75t_SL | A | none | 2 | +10.23% | +20.90% |
| u4 | INVx2_ASAP7_75t_SL | A | none | 2 | +19.59% | +9.30% |
| u5 | INVx2_ASAP7_75t_SL | A | none | 2 | +9.03% | +19.30% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 2 | +18.55% | +8.81% |

Whole path: OpenSTA 34.274 ps against 30.059 ps from a rising input, 35.080 ps against 30.786 ps from a falling one.

## The FO8 chain

Four INVx2 stages each drive the next stage's pin and seven more INVx2 pins with open outputs, the FO3 chain's form at fanout 8; the last stage drives eight INVx2 pins.

### R-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 8 | +2.78% | +3.46% |
| u2 | INVx2_ASAP7_75t_R | A | none | 8 | -12.21% | -18.01% |
| u3 | INVx2_ASAP7_75t_R | A | none | 8 | -16.86% | -10.38% |
| u4 | INVx2_ASAP7_75t_R | A | none | 8 | -10.04% | -16.02% |

Whole path: OpenSTA 109.599 ps against 122.355 ps from a rising input, 111.975 ps against 126.472 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 124.776 ps (+1.98%) from a rising input, 127.538 ps (+0.84%) from a falling one.

### R-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 8 | +4.00% | +2.84% |
| u2 | INVx2_ASAP7_75t_R | A | none | 8 | -13.34% | -20.60% |
| u3 | INVx2_ASAP7_75t_R | A | none | 8 | -18.87% | -10.80% |
| u4 | INVx2_ASAP7_75t_R | A | none | 8 | -10.27% | -17.74% |

Whole path: OpenSTA 158.161 ps against 178.829 ps from a rising input, 163.697 ps against 188.726 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 179.400 ps (+0.32%) from a rising input, 186.772 ps (-1.04%) from a falling one.

### R-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 8 | +2.49% | +4.11% |
| u2 | INVx2_ASAP7_75t_R | A | none | 8 | -9.73% | -13.04% |
| u3 | INVx2_ASAP7_75t_R | A | none | 8 | -12.37% | -7.99% |
| u4 | INVx2_ASAP7_75t_R | A | none | 8 | -7.99% | -11.86% |

Whole path: OpenSTA 84.559 ps against 91.636 ps from a rising input, 85.907 ps against 93.296 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 94.253 ps (+2.86%) from a rising input, 95.293 ps (+2.14%) from a falling one.

### L-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 8 | +2.57% | +4.70% |
| u2 | INVx2_ASAP7_75t_L | A | none | 8 | -9.02% | -10.64% |
| u3 | INVx2_ASAP7_75t_L | A | none | 8 | -9.67% | -6.79% |
| u4 | INVx2_ASAP7_75t_L | A | none | 8 | -7.40% | -9.06% |

Whole path: OpenSTA 94.309 ps against 101.087 ps from a rising input, 96.281 ps against 102.428 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 102.530 ps (+1.43%) from a rising input, 103.819 ps (+1.36%) from a falling one.

### L-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 8 | +3.39% | +3.45% |
| u2 | INVx2_ASAP7_75t_L | A | none | 8 | -10.50% | -14.69% |
| u3 | INVx2_ASAP7_75t_L | A | none | 8 | -13.10% | -7.90% |
| u4 | INVx2_ASAP7_75t_L | A | none | 8 | -8.18% | -12.30% |

Whole path: OpenSTA 127.968 ps against 139.616 ps from a rising input, 131.896 ps against 144.528 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 139.661 ps (+0.03%) from a rising input, 143.285 ps (-0.86%) from a falling one.

### L-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 8 | +2.29% | +5.56% |
| u2 | INVx2_ASAP7_75t_L | A | none | 8 | -6.99% | -5.42% |
| u3 | INVx2_ASAP7_75t_L | A | none | 8 | -4.56% | -5.04% |
| u4 | INVx2_ASAP7_75t_L | A | none | 8 | -6.22% | -4.31% |

Whole path: OpenSTA 76.052 ps against 79.577 ps from a rising input, 77.350 ps against 79.429 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 80.570 ps (+1.25%) from a rising input, 80.766 ps (+1.68%) from a falling one.

### SL-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 8 | +2.58% | +4.84% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 8 | -7.57% | -3.21% |
| u3 | INVx2_ASAP7_75t_SL | A | none | 8 | -1.81% | -5.16% |
| u4 | INVx2_ASAP7_75t_SL | A | none | 8 | -6.74% | -1.44% |

Whole path: OpenSTA 84.905 ps against 88.567 ps from a rising input, 86.511 ps against 87.868 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 88.750 ps (+0.21%) from a rising input, 89.066 ps (+1.36%) from a falling one.

### SL-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 8 | +2.92% | +3.64% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 8 | -8.96% | -7.43% |
| u3 | INVx2_ASAP7_75t_SL | A | none | 8 | -5.60% | -5.99% |
| u4 | INVx2_ASAP7_75t_SL | A | none | 8 | -7.20% | -4.92% |

Whole path: OpenSTA 111.345 ps against 117.977 ps from a rising input, 114.290 ps against 119.099 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 117.076 ps (-0.76%) from a rising input, 118.556 ps (-0.46%) from a falling one.

### SL-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 8 | +2.34% | +5.02% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 8 | -6.00% | -1.29% |
| u3 | INVx2_ASAP7_75t_SL | A | none | 8 | +0.02% | -3.91% |
| u4 | INVx2_ASAP7_75t_SL | A | none | 8 | -5.56% | +0.07% |

Whole path: OpenSTA 69.768 ps against 71.839 ps from a rising input, 70.540 ps against 70.719 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 72.030 ps (+0.27%) from a rising input, 71.875 ps (+1.63%) from a falling one.

## INVx2 into one pin, then sixteen

INVx2 drives one INVx2 pin, and that INVx2 drives sixteen INVx2 pins with open outputs.

### R-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +0.18% | +1.22% |
| u2 | INVx2_ASAP7_75t_R | A | none | 16 | +2.24% | +3.55% |

Whole path: OpenSTA 43.568 ps against 42.773 ps from a rising input, 39.670 ps against 38.507 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 50.766 ps (+18.69%) from a rising input, 45.409 ps (+17.92%) from a falling one.

### R-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +1.43% | +1.05% |
| u2 | INVx2_ASAP7_75t_R | A | none | 16 | +0.79% | +1.72% |

Whole path: OpenSTA 62.566 ps against 62.010 ps from a rising input, 55.139 ps against 54.279 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 73.737 ps (+18.91%) from a rising input, 61.889 ps (+14.02%) from a falling one.

### R-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +0.61% | +2.58% |
| u2 | INVx2_ASAP7_75t_R | A | none | 16 | +1.80% | +4.05% |

Whole path: OpenSTA 33.862 ps against 33.333 ps from a rising input, 31.480 ps against 30.350 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 37.882 ps (+13.65%) from a rising input, 35.697 ps (+17.62%) from a falling one.

### L-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +1.58% | +5.66% |
| u2 | INVx2_ASAP7_75t_L | A | none | 16 | -5.65% | +3.28% |

Whole path: OpenSTA 39.749 ps against 41.671 ps from a rising input, 34.536 ps against 33.280 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 42.718 ps (+2.51%) from a rising input, 38.681 ps (+16.23%) from a falling one.

### L-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +2.62% | +4.82% |
| u2 | INVx2_ASAP7_75t_L | A | none | 16 | -2.73% | +2.13% |

Whole path: OpenSTA 53.866 ps against 54.953 ps from a rising input, 45.600 ps against 44.420 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 59.910 ps (+9.02%) from a rising input, 50.479 ps (+13.64%) from a falling one.

### L-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +3.02% | +8.67% |
| u2 | INVx2_ASAP7_75t_L | A | none | 16 | -7.00% | +3.50% |

Whole path: OpenSTA 32.461 ps against 34.402 ps from a rising input, 28.687 ps against 27.436 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 33.315 ps (-3.16%) from a rising input, 31.637 ps (+15.31%) from a falling one.

### SL-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +3.93% | +10.58% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 16 | -7.31% | +3.05% |

Whole path: OpenSTA 37.960 ps against 40.377 ps from a rising input, 31.844 ps against 30.476 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 38.088 ps (-5.67%) from a rising input, 34.896 ps (+14.50%) from a falling one.

### SL-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +3.64% | +9.29% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 16 | -7.31% | +2.30% |

Whole path: OpenSTA 49.856 ps against 53.069 ps from a rising input, 40.421 ps against 39.024 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 51.543 ps (-2.88%) from a rising input, 44.069 ps (+12.93%) from a falling one.

### SL-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +5.10% | +11.65% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 16 | -4.45% | +3.07% |

Whole path: OpenSTA 31.312 ps against 32.390 ps from a rising input, 27.265 ps against 26.048 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 30.738 ps (-5.10%) from a rising input, 29.580 ps (+13.56%) from a falling one.

## INVx2 into one pin, then 32

INVx2 drives one INVx2 pin, and that INVx2 drives 32 INVx2 pins with open outputs.

### R-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +0.03% | +1.08% |
| u2 | INVx2_ASAP7_75t_R | A | none | 32 | -3.32% | +0.87% |

Whole path: OpenSTA 74.057 ps against 76.329 ps from a rising input, 64.976 ps against 64.400 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 88.456 ps (+15.89%) from a rising input, 76.349 ps (+18.55%) from a falling one.

### R-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +1.29% | +0.90% |
| u2 | INVx2_ASAP7_75t_R | A | none | 32 | -2.44% | -3.82% |

Whole path: OpenSTA 107.835 ps against 110.138 ps from a rising input, 91.291 ps against 94.374 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 130.452 ps (+18.44%) from a rising input, 104.708 ps (+10.95%) from a falling one.

### R-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +0.45% | +2.45% |
| u2 | INVx2_ASAP7_75t_R | A | none | 32 | -12.64% | +1.51% |

Whole path: OpenSTA 57.509 ps against 64.917 ps from a rising input, 51.641 ps against 50.810 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 65.601 ps (+1.05%) from a rising input, 60.215 ps (+18.51%) from a falling one.

### L-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +1.42% | +5.54% |
| u2 | INVx2_ASAP7_75t_L | A | none | 32 | -19.06% | +0.93% |

Whole path: OpenSTA 69.146 ps against 83.915 ps from a rising input, 57.216 ps against 56.372 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 75.319 ps (-10.24%) from a rising input, 65.846 ps (+16.81%) from a falling one.

### L-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +2.48% | +4.67% |
| u2 | INVx2_ASAP7_75t_L | A | none | 32 | -11.56% | -0.84% |

Whole path: OpenSTA 94.288 ps against 105.387 ps from a rising input, 76.047 ps against 76.209 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 106.580 ps (+1.13%) from a rising input, 85.953 ps (+12.79%) from a falling one.

### L-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +2.86% | +8.57% |
| u2 | INVx2_ASAP7_75t_L | A | none | 32 | -15.87% | +1.12% |

Whole path: OpenSTA 56.644 ps against 66.287 ps from a rising input, 47.680 ps against 46.736 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_LVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 58.686 ps (-11.47%) from a rising input, 54.120 ps (+15.80%) from a falling one.

### SL-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +3.82% | +10.53% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 32 | -13.19% | +0.66% |

Whole path: OpenSTA 67.452 ps against 76.767 ps from a rising input, 53.490 ps against 52.565 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_TT_nldm_220122.lib.gz) on the same netlist: OpenSTA 67.875 ps (-11.58%) from a rising input, 60.141 ps (+14.41%) from a falling one.

### SL-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +3.54% | +9.23% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 32 | -14.47% | -0.15% |

Whole path: OpenSTA 88.882 ps against 102.635 ps from a rising input, 68.115 ps against 67.543 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_SS_nldm_220122.lib.gz) on the same netlist: OpenSTA 92.521 ps (-9.85%) from a rising input, 75.746 ps (+12.14%) from a falling one.

### SL-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +5.02% | +11.65% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 32 | -9.13% | +0.68% |

Whole path: OpenSTA 55.792 ps against 60.802 ps from a rising input, 46.093 ps against 45.252 ps from a falling one.

The kit's own library (asap7sc7p5t_INVBUF_SLVT_FF_nldm_220122.lib.gz) on the same netlist: OpenSTA 54.739 ps (-9.97%) from a rising input, 51.280 ps (+13.32%) from a falling one.
