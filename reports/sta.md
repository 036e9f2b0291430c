# OpenSTA timing against ngspice

OpenSTA times nine Verilog netlists against each variant's written library, and the same netlists run in ngspice on signoff's netlist at the header's nominal supply: the 10-stage FO3 INVx2 chain with its two shaping stages, from the input port to stage 10; the 11-stage FO3 INVx2 ring opened between its last and first stage, whose period is the lap that starts with a rising input plus the lap that starts with a falling one, against the period of the closed ring; a path through every cell of the library with its side inputs tied in Verilog; a 6-stage INVx2 chain and an 11-stage INVx2 ring whose nodes drive the next stage alone (FO1); the first design of the mixed path, with fanouts of 1, 2, 3 and 4 in turn; INVx2 into one INVx2 pin whose INVx2 drives eight; NAND2xp5 into one INVx8 pin whose INVx8 drives four; and a 6-stage INVx2 tree of fanout 2 with loaded branches. Errors are OpenSTA minus ngspice in percent of ngspice. In ngspice the input port is driven by the library's driver waveform at the slew that OpenSTA gets. The gated figures are the largest magnitude over the two input edges, at most 10% for `sta_chain`, `sta_ring`, `sta_path`, `sta_chain_fo1`, `sta_ring_fo1`, `sta_path_fanouts`, `sta_path_fo8`, `sta_path_invx8` and `sta_tree_fo2` (the reference manual gives the library's driver waveform and pin capacitance under Arcs and Liberty). This file is written by `obringdelay report` from the sta bench results of signoff, and each section names the run that made it.

## Summary

| variant | chain, rise / fall | ring | path, rise / fall | FO1 chain, rise / fall | FO1 ring | fanouts path, rise / fall | FO8 path, rise / fall | INVx8 path, rise / fall | FO2 tree, rise / fall | ring passes | largest SDF read-back shift | IOPATH against the table | commit | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| R-tt | -5.39% / -5.77% | -6.59% | -1.40% / -2.10% | +6.04% / +5.50% | +3.71% | -1.69% / -4.58% | +5.49% / +5.72% | +4.23% / +2.30% | +3.32% / +2.67% | 2 | 1.6e-05 ps | 4.5e-06 ps | 0a86f1d-dirty | PASS |
| R-ss | -5.66% / -6.16% | -6.72% | -1.28% / -2.85% | +5.12% / +4.56% | +2.91% | -1.56% / -5.15% | +5.72% / +5.16% | +4.51% / +1.78% | +2.21% / +1.63% | 2 | 1.6e-05 ps | 8.2e-06 ps | 0a86f1d-dirty | PASS |
| R-ff | -5.48% / -5.82% | -6.70% | -1.59% / -2.13% | +6.26% / +5.69% | +4.76% | -2.20% / -4.58% | +2.76% / +4.21% | +2.85% / +1.71% | +3.75% / +3.22% | 2 | 1.1e-05 ps | 2.7e-06 ps | 0a86f1d-dirty | PASS |
| L-tt | -6.00% / -6.30% | -7.09% | -1.88% / -2.87% | +5.80% / +5.36% | +4.42% | -2.50% / -5.43% | -1.32% / +3.36% | +1.19% / +0.52% | +3.64% / +3.04% | 2 | 1.5e-05 ps | 3.7e-06 ps | 0a86f1d-dirty | PASS |
| L-ss | -6.05% / -6.42% | -7.02% | -1.96% / -3.50% | +5.52% / +4.99% | +3.64% | -2.48% / -6.08% | -0.09% / +2.91% | +1.53% / +0.20% | +2.53% / +1.86% | 2 | 1.5e-05 ps | 3.3e-06 ps | 0a86f1d-dirty | PASS |
| L-ff | -6.29% / -6.49% | -7.28% | -2.51% / -3.19% | +6.14% / +5.59% | +5.59% | -2.90% / -5.78% | -4.36% / +1.85% | -0.16% / -0.06% | +3.34% / +2.93% | 2 | 8e-06 ps | 1.8e-06 ps | 0a86f1d-dirty | PASS |
| SL-tt | -7.15% / -7.30% | -8.05% | -3.28% / -4.06% | +5.27% / +4.86% | +4.46% | -3.86% / -6.95% | -8.08% / +1.17% | -2.25% / -1.76% | +2.88% / +2.37% | 2 | 1.5e-05 ps | 2.5e-06 ps | 0a86f1d-dirty | PASS |
| SL-ss | -7.14% / -7.34% | -7.95% | -3.16% / -4.74% | +4.65% / +4.34% | +3.36% | -3.85% / -7.48% | -7.27% / +0.90% | -2.64% / -2.06% | +2.08% / +1.44% | 2 | 1.5e-05 ps | 1.5e-06 ps | 0a86f1d-dirty | PASS |
| SL-ff | -7.84% / -7.88% | -8.65% | -4.02% / -5.03% | +5.14% / +4.69% | +4.85% | -4.77% / -7.71% | -9.51% / -0.39% | -3.89% / -3.05% | +1.34% / +1.05% | 2 | 1.5e-05 ps | 7.6e-07 ps | 0a86f1d-dirty | PASS |

## The chain's first three stages

Stage delay by OpenSTA against ngspice for a rising and a falling input at the port. The first shaping stage is driven by the library's driver waveform at 16 ps between the slew thresholds; each stage drives three INVx2 pins.

| variant | stage | rise: OpenSTA | ngspice | error | fall: OpenSTA | ngspice | error |
|---|---|---|---|---|---|---|---|
| R-tt | to ns1 | 12.414 ps | 11.935 ps | +4.01% | 13.862 ps | 13.265 ps | +4.50% |
| R-tt | to n0 | 13.010 ps | 13.226 ps | -1.63% | 12.613 ps | 13.737 ps | -8.18% |
| R-tt | to n1 | 12.417 ps | 13.757 ps | -9.74% | 13.059 ps | 13.435 ps | -2.80% |
| R-ss | to ns1 | 16.036 ps | 15.257 ps | +5.11% | 18.201 ps | 17.210 ps | +5.76% |
| R-ss | to n0 | 18.795 ps | 19.208 ps | -2.15% | 18.733 ps | 20.860 ps | -10.20% |
| R-ss | to n1 | 18.840 ps | 21.219 ps | -11.21% | 19.435 ps | 19.950 ps | -2.58% |
| R-ff | to ns1 | 9.952 ps | 9.728 ps | +2.30% | 10.927 ps | 10.663 ps | +2.48% |
| R-ff | to n0 | 9.662 ps | 9.829 ps | -1.70% | 9.295 ps | 9.997 ps | -7.03% |
| R-ff | to n1 | 9.024 ps | 9.881 ps | -8.67% | 9.491 ps | 9.832 ps | -3.47% |
| L-tt | to ns1 | 10.113 ps | 9.864 ps | +2.53% | 11.493 ps | 11.286 ps | +1.83% |
| L-tt | to n0 | 10.568 ps | 10.921 ps | -3.23% | 9.916 ps | 10.719 ps | -7.49% |
| L-tt | to n1 | 9.718 ps | 10.663 ps | -8.86% | 10.514 ps | 11.019 ps | -4.59% |
| L-ss | to ns1 | 12.713 ps | 12.304 ps | +3.33% | 14.709 ps | 14.229 ps | +3.37% |
| L-ss | to n0 | 14.552 ps | 15.050 ps | -3.31% | 13.930 ps | 15.380 ps | -9.43% |
| L-ss | to n1 | 13.900 ps | 15.500 ps | -10.32% | 14.867 ps | 15.468 ps | -3.89% |
| L-ff | to ns1 | 8.261 ps | 8.199 ps | +0.76% | 9.295 ps | 9.349 ps | -0.57% |
| L-ff | to n0 | 8.182 ps | 8.539 ps | -4.18% | 7.663 ps | 8.170 ps | -6.20% |
| L-ff | to n1 | 7.463 ps | 8.080 ps | -7.64% | 8.014 ps | 8.500 ps | -5.72% |
| SL-tt | to ns1 | 8.538 ps | 8.472 ps | +0.78% | 9.821 ps | 9.968 ps | -1.48% |
| SL-tt | to n0 | 9.010 ps | 9.572 ps | -5.88% | 8.261 ps | 8.864 ps | -6.80% |
| SL-tt | to n1 | 8.110 ps | 8.818 ps | -8.03% | 8.922 ps | 9.628 ps | -7.33% |
| SL-ss | to ns1 | 10.586 ps | 10.407 ps | +1.72% | 12.361 ps | 12.387 ps | -0.21% |
| SL-ss | to n0 | 12.031 ps | 12.814 ps | -6.11% | 11.155 ps | 12.196 ps | -8.54% |
| SL-ss | to n1 | 11.077 ps | 12.208 ps | -9.27% | 12.195 ps | 13.070 ps | -6.69% |
| SL-ff | to ns1 | 7.077 ps | 7.169 ps | -1.28% | 8.115 ps | 8.416 ps | -3.58% |
| SL-ff | to n0 | 7.196 ps | 7.730 ps | -6.91% | 6.621 ps | 7.055 ps | -6.15% |
| SL-ff | to n1 | 6.474 ps | 6.998 ps | -7.48% | 7.039 ps | 7.690 ps | -8.47% |

## The ring

| variant | lap from a rising input | lap from a falling input | period, OpenSTA | period, ngspice | error | input slews, rise / fall |
|---|---|---|---|---|---|---|
| R-tt | 139.557 ps | 140.150 ps | 279.707 ps | 299.440 ps | -6.59% | 16.010 / 13.495 ps |
| R-ss | 211.312 ps | 211.847 ps | 423.159 ps | 453.630 ps | -6.72% | 24.275 / 19.453 ps |
| R-ff | 100.848 ps | 101.285 ps | 202.132 ps | 216.649 ps | -6.70% | 12.021 / 10.613 ps |
| L-tt | 110.421 ps | 111.179 ps | 221.600 ps | 238.522 ps | -7.09% | 14.160 / 12.114 ps |
| L-ss | 158.159 ps | 159.074 ps | 317.233 ps | 341.200 ps | -7.02% | 20.591 / 16.573 ps |
| L-ff | 84.236 ps | 84.760 ps | 168.996 ps | 182.259 ps | -7.28% | 11.190 / 9.964 ps |
| SL-tt | 92.832 ps | 93.615 ps | 186.447 ps | 202.765 ps | -8.05% | 13.216 / 11.521 ps |
| SL-ss | 127.592 ps | 128.662 ps | 256.254 ps | 278.378 ps | -7.95% | 18.554 / 15.229 ps |
| SL-ff | 73.481 ps | 74.010 ps | 147.491 ps | 161.457 ps | -8.65% | 10.810 / 9.759 ps |

## The mixed path

Each stage drives the next stage's pin and copies of it, between 1 and 4 pins, as many as put its electrical effort nearest 3. The first of AOI22xp5 and XNOR2xp5 that the library holds is tied to a side state that is not its slowest, every other cell with several side states to its slowest. A cell that the library does not hold is named under left out and is not in the path.

### R-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 4 | +5.44% | +0.69% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 3 | +3.70% | -2.20% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -16.20% | -5.08% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | -4.67% | -6.72% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 2 | +8.71% | +4.94% |
| u6 | INVx2_ASAP7_75t_R | A | none | 1 | -1.64% | -8.63% |
| u7 | INVx8_ASAP7_75t_R | A | none | 4 | +0.18% | +6.77% |

Whole path: OpenSTA 136.435 ps against 138.370 ps from a rising input, 127.521 ps against 130.258 ps from a falling one.

### R-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 4 | +6.10% | +2.19% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 3 | +3.03% | -4.15% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -16.85% | -6.02% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | -3.76% | -7.68% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 2 | +9.91% | +5.66% |
| u6 | INVx2_ASAP7_75t_R | A | none | 1 | -1.14% | -10.06% |
| u7 | INVx8_ASAP7_75t_R | A | none | 4 | +0.57% | +6.05% |

Whole path: OpenSTA 207.164 ps against 209.861 ps from a rising input, 189.483 ps against 195.044 ps from a falling one.

### R-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 4 | +4.87% | -0.78% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 3 | +1.40% | -1.35% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -13.60% | -5.76% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | -5.21% | -6.02% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 2 | +7.35% | +3.82% |
| u6 | INVx2_ASAP7_75t_R | A | none | 1 | -2.27% | -7.20% |
| u7 | INVx8_ASAP7_75t_R | A | none | 4 | +0.47% | +5.70% |

Whole path: OpenSTA 97.637 ps against 99.216 ps from a rising input, 93.201 ps against 95.225 ps from a falling one.

### L-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 4 | +5.49% | +0.67% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 3 | -3.57% | -1.89% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | -10.24% | -8.16% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | -5.55% | -5.97% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 2 | +8.77% | +1.91% |
| u6 | INVx2_ASAP7_75t_L | A | none | 1 | -2.91% | -6.92% |
| u7 | INVx8_ASAP7_75t_L | A | none | 4 | -0.04% | +4.51% |

Whole path: OpenSTA 104.570 ps against 106.579 ps from a rising input, 100.328 ps against 103.295 ps from a falling one.

### L-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 4 | +6.16% | +2.58% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 3 | -3.77% | -3.94% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | -11.98% | -8.61% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | -4.60% | -6.94% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 2 | +9.53% | +2.93% |
| u6 | INVx2_ASAP7_75t_L | A | none | 1 | -2.22% | -9.16% |
| u7 | INVx8_ASAP7_75t_L | A | none | 4 | -1.50% | +4.18% |

Whole path: OpenSTA 150.006 ps against 153.005 ps from a rising input, 141.011 ps against 146.126 ps from a falling one.

### L-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 4 | +4.89% | -1.02% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 3 | -3.90% | -2.19% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | -9.67% | -7.94% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | -5.61% | -6.20% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 2 | +6.71% | +0.05% |
| u6 | INVx2_ASAP7_75t_L | A | none | 1 | -4.41% | -4.38% |
| u7 | INVx8_ASAP7_75t_L | A | none | 4 | -1.49% | +2.35% |

Whole path: OpenSTA 78.793 ps against 80.824 ps from a rising input, 77.177 ps against 79.722 ps from a falling one.

### SL-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 4 | +4.31% | +0.09% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 3 | -5.31% | -2.09% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | -10.43% | -9.31% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | -4.85% | -6.50% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 2 | +5.85% | -2.33% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 1 | -6.12% | -4.77% |
| u7 | INVx8_ASAP7_75t_SL | A | none | 4 | -1.24% | +1.17% |

Whole path: OpenSTA 85.108 ps against 87.990 ps from a rising input, 83.882 ps against 87.430 ps from a falling one.

### SL-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 4 | +4.77% | +2.00% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 3 | -5.67% | -3.90% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | -11.28% | -9.37% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | -4.67% | -7.30% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 2 | +6.60% | -1.81% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 1 | -4.99% | -7.55% |
| u7 | INVx8_ASAP7_75t_SL | A | none | 4 | -0.92% | -0.09% |

Whole path: OpenSTA 117.667 ps against 121.508 ps from a rising input, 113.151 ps against 118.787 ps from a falling one.

### SL-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 4 | +2.75% | -2.20% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 3 | -5.27% | -2.39% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | -10.24% | -9.55% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 2 | -5.58% | -6.95% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 2 | +3.24% | -4.19% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 1 | -6.91% | -4.79% |
| u7 | INVx8_ASAP7_75t_SL | A | none | 4 | -1.68% | -1.55% |

Whole path: OpenSTA 66.971 ps against 69.773 ps from a rising input, 66.845 ps against 70.382 ps from a falling one.

## The path of fixed fanouts

The first design of the mixed path runs through INVx2, NOR3xp33, NAND2xp5, AOI22xp5, XNOR2xp5 and INVx8. Its stages drive 1, 2, 3 and 4 pins in turn by their place in that order, so XNOR2xp5 drives one INVx8 pin and INVx8 two INVx2 pins. Side states and cells left out follow the mixed path.

### R-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +2.80% | -0.72% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 2 | +4.79% | +3.29% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -11.74% | -4.01% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | -6.97% | -9.41% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 1 | +8.55% | +2.90% |
| u6 | INVx8_ASAP7_75t_R | A | none | 2 | -13.80% | -25.37% |

Whole path: OpenSTA 132.065 ps against 134.338 ps from a rising input, 125.724 ps against 131.756 ps from a falling one.

### R-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +2.51% | -0.02% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 2 | +4.61% | +2.75% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -12.57% | -4.62% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | -6.44% | -10.31% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 1 | +8.89% | +3.71% |
| u6 | INVx8_ASAP7_75t_R | A | none | 2 | -14.12% | -26.30% |

Whole path: OpenSTA 200.098 ps against 203.266 ps from a rising input, 187.902 ps against 198.107 ps from a falling one.

### R-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_R.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +3.74% | -1.18% |
| u2 | NOR3xp33_ASAP7_75t_R | B | A=0 C=0 | 2 | +3.44% | +2.50% |
| u3 | NAND2xp5_ASAP7_75t_R | A | B=1 | 3 | -10.46% | -4.18% |
| u4 | AOI22xp5_ASAP7_75t_R | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | -8.42% | -9.58% |
| u5 | XNOR2xp5_ASAP7_75t_R | A | B=0 (its slowest) | 1 | +7.94% | +1.18% |
| u6 | INVx8_ASAP7_75t_R | A | none | 2 | -14.02% | -21.43% |

Whole path: OpenSTA 94.504 ps against 96.628 ps from a rising input, 91.762 ps against 96.167 ps from a falling one.

### L-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +4.33% | +0.03% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 2 | -1.09% | +2.47% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | -7.99% | -6.93% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | -8.40% | -9.34% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 1 | +7.71% | -2.56% |
| u6 | INVx8_ASAP7_75t_L | A | none | 2 | -13.37% | -15.61% |

Whole path: OpenSTA 101.835 ps against 104.442 ps from a rising input, 98.689 ps against 104.355 ps from a falling one.

### L-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +3.39% | +0.49% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 2 | -1.01% | +2.67% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | -8.60% | -7.86% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | -7.71% | -9.87% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 1 | +7.55% | -1.67% |
| u6 | INVx8_ASAP7_75t_L | A | none | 2 | -14.55% | -21.39% |

Whole path: OpenSTA 145.838 ps against 149.539 ps from a rising input, 139.219 ps against 148.236 ps from a falling one.

### L-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_L.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +4.50% | -0.10% |
| u2 | NOR3xp33_ASAP7_75t_L | B | A=0 C=0 | 2 | -1.31% | +2.31% |
| u3 | NAND2xp5_ASAP7_75t_L | A | B=1 | 3 | -6.81% | -6.65% |
| u4 | AOI22xp5_ASAP7_75t_L | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | -8.87% | -9.78% |
| u5 | XNOR2xp5_ASAP7_75t_L | A | B=0 (its slowest) | 1 | +5.53% | -4.85% |
| u6 | INVx8_ASAP7_75t_L | A | none | 2 | -11.31% | -8.52% |

Whole path: OpenSTA 77.487 ps against 79.797 ps from a rising input, 76.060 ps against 80.724 ps from a falling one.

### SL-tt

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +4.28% | +0.57% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 2 | -2.52% | +3.00% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | -8.22% | -8.02% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | -8.66% | -9.94% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 1 | +3.64% | -8.70% |
| u6 | INVx8_ASAP7_75t_SL | A | none | 2 | -11.63% | +0.78% |

Whole path: OpenSTA 84.037 ps against 87.414 ps from a rising input, 82.526 ps against 88.687 ps from a falling one.

### SL-ss

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +3.99% | +1.11% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 2 | -2.70% | +2.60% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | -8.98% | -8.62% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | -8.13% | -10.23% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 1 | +3.84% | -8.77% |
| u6 | INVx8_ASAP7_75t_SL | A | none | 2 | -12.55% | -4.42% |

Whole path: OpenSTA 115.745 ps against 120.380 ps from a rising input, 111.490 ps against 120.502 ps from a falling one.

### SL-ff

Left out: none. Tied to a state that is not its slowest: AOI22xp5_ASAP7_75t_SL.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +3.66% | -0.34% |
| u2 | NOR3xp33_ASAP7_75t_SL | B | A=0 C=0 | 2 | -2.47% | +2.62% |
| u3 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 3 | -7.92% | -8.27% |
| u4 | AOI22xp5_ASAP7_75t_SL | A1 | A2=1 B2=0 B1=0 (not its slowest) | 4 | -9.49% | -10.47% |
| u5 | XNOR2xp5_ASAP7_75t_SL | A | B=0 (its slowest) | 1 | +1.12% | -10.11% |
| u6 | INVx8_ASAP7_75t_SL | A | none | 2 | -11.50% | +2.11% |

Whole path: OpenSTA 66.417 ps against 69.746 ps from a rising input, 66.179 ps against 71.710 ps from a falling one.

## INVx2 into one pin, then eight

INVx2 drives one INVx2 pin, and that INVx2 drives eight INVx2 pins with open outputs.

### R-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +1.37% | +1.49% |
| u2 | INVx2_ASAP7_75t_R | A | none | 8 | +7.18% | +7.88% |

Whole path: OpenSTA 28.395 ps against 26.918 ps from a rising input, 27.182 ps against 25.711 ps from a falling one.

### R-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +2.10% | +2.36% |
| u2 | INVx2_ASAP7_75t_R | A | none | 8 | +7.02% | +6.42% |

Whole path: OpenSTA 40.638 ps against 38.441 ps from a rising input, 37.471 ps against 35.632 ps from a falling one.

### R-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 1 | +0.25% | +0.41% |
| u2 | INVx2_ASAP7_75t_R | A | none | 8 | +3.80% | +6.15% |

Whole path: OpenSTA 21.242 ps against 20.672 ps from a rising input, 20.989 ps against 20.141 ps from a falling one.

### L-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +0.91% | +1.19% |
| u2 | INVx2_ASAP7_75t_L | A | none | 8 | -2.07% | +4.38% |

Whole path: OpenSTA 23.339 ps against 23.650 ps from a rising input, 22.498 ps against 21.766 ps from a falling one.

### L-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +1.91% | +2.53% |
| u2 | INVx2_ASAP7_75t_L | A | none | 8 | -0.72% | +3.08% |

Whole path: OpenSTA 32.281 ps against 32.310 ps from a rising input, 29.651 ps against 28.812 ps from a falling one.

### L-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 1 | +1.03% | +0.87% |
| u2 | INVx2_ASAP7_75t_L | A | none | 8 | -6.12% | +2.30% |

Whole path: OpenSTA 18.150 ps against 18.978 ps from a rising input, 18.114 ps against 17.786 ps from a falling one.

### SL-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +1.37% | +1.40% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 8 | -10.67% | +1.08% |

Whole path: OpenSTA 20.230 ps against 22.007 ps from a rising input, 19.690 ps against 19.462 ps from a falling one.

### SL-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +1.33% | +2.24% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 8 | -9.53% | +0.36% |

Whole path: OpenSTA 27.151 ps against 29.281 ps from a rising input, 25.104 ps against 24.880 ps from a falling one.

### SL-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 1 | +0.86% | +0.63% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 8 | -12.31% | -0.82% |

Whole path: OpenSTA 16.234 ps against 17.940 ps from a rising input, 16.401 ps against 16.465 ps from a falling one.

## NAND2xp5 into one INVx8 pin, then four

NAND2xp5 A, with B tied high, drives one INVx8 pin, and that INVx8 drives four INVx8 pins with open outputs.

### R-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_R | A | B=1 | 1 | +5.79% | +5.38% |
| u2 | INVx8_ASAP7_75t_R | A | none | 4 | +2.46% | -1.65% |

Whole path: OpenSTA 56.257 ps against 53.973 ps from a rising input, 57.189 ps against 55.901 ps from a falling one.

### R-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_R | A | B=1 | 1 | +6.68% | +6.49% |
| u2 | INVx8_ASAP7_75t_R | A | none | 4 | +2.12% | -3.53% |

Whole path: OpenSTA 80.530 ps against 77.058 ps from a rising input, 84.326 ps against 82.850 ps from a falling one.

### R-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_R | A | B=1 | 1 | +4.02% | +3.48% |
| u2 | INVx8_ASAP7_75t_R | A | none | 4 | +1.41% | -0.83% |

Whole path: OpenSTA 42.235 ps against 41.065 ps from a rising input, 42.532 ps against 41.815 ps from a falling one.

### L-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_L | A | B=1 | 1 | +4.27% | +3.17% |
| u2 | INVx8_ASAP7_75t_L | A | none | 4 | -2.39% | -3.46% |

Whole path: OpenSTA 44.555 ps against 44.029 ps from a rising input, 45.761 ps against 45.523 ps from a falling one.

### L-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_L | A | B=1 | 1 | +4.80% | +4.38% |
| u2 | INVx8_ASAP7_75t_L | A | none | 4 | -2.14% | -5.42% |

Whole path: OpenSTA 60.378 ps against 59.466 ps from a rising input, 63.897 ps against 63.770 ps from a falling one.

### L-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_L | A | B=1 | 1 | +2.71% | +0.87% |
| u2 | INVx8_ASAP7_75t_L | A | none | 4 | -3.67% | -1.60% |

Whole path: OpenSTA 35.191 ps against 35.249 ps from a rising input, 35.818 ps against 35.839 ps from a falling one.

### SL-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 1 | +2.37% | -0.21% |
| u2 | INVx8_ASAP7_75t_SL | A | none | 4 | -7.63% | -4.43% |

Whole path: OpenSTA 37.704 ps against 38.572 ps from a rising input, 38.809 ps against 39.505 ps from a falling one.

### SL-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 1 | +2.80% | +0.97% |
| u2 | INVx8_ASAP7_75t_SL | A | none | 4 | -8.74% | -6.84% |

Whole path: OpenSTA 49.219 ps against 50.556 ps from a rising input, 51.940 ps against 53.032 ps from a falling one.

### SL-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | NAND2xp5_ASAP7_75t_SL | A | B=1 | 1 | +0.66% | -2.29% |
| u2 | INVx8_ASAP7_75t_SL | A | none | 4 | -9.38% | -4.46% |

Whole path: OpenSTA 30.714 ps against 31.958 ps from a rising input, 31.345 ps against 32.333 ps from a falling one.

## The FO2 tree

Six INVx2 stages each drive the next stage's pin and one INVx2 whose output drives one more INVx2 pin; the last stage drives two such INVx2.

### R-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 2 | +3.21% | +3.80% |
| u2 | INVx2_ASAP7_75t_R | A | none | 2 | +10.23% | +4.64% |
| u3 | INVx2_ASAP7_75t_R | A | none | 2 | +0.01% | +5.08% |
| u4 | INVx2_ASAP7_75t_R | A | none | 2 | +3.72% | -0.60% |
| u5 | INVx2_ASAP7_75t_R | A | none | 2 | -0.83% | +3.51% |
| u6 | INVx2_ASAP7_75t_R | A | none | 2 | +3.70% | -0.68% |

Whole path: OpenSTA 57.234 ps against 55.396 ps from a rising input, 58.105 ps against 56.595 ps from a falling one.

### R-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 2 | +4.37% | +5.23% |
| u2 | INVx2_ASAP7_75t_R | A | none | 2 | +7.65% | +2.29% |
| u3 | INVx2_ASAP7_75t_R | A | none | 2 | -1.72% | +3.33% |
| u4 | INVx2_ASAP7_75t_R | A | none | 2 | +2.61% | -1.84% |
| u5 | INVx2_ASAP7_75t_R | A | none | 2 | -1.95% | +2.64% |
| u6 | INVx2_ASAP7_75t_R | A | none | 2 | +2.88% | -1.83% |

Whole path: OpenSTA 83.125 ps against 81.325 ps from a rising input, 84.709 ps against 83.347 ps from a falling one.

### R-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_R | A | none | 2 | +2.21% | +2.68% |
| u2 | INVx2_ASAP7_75t_R | A | none | 2 | +10.87% | +6.69% |
| u3 | INVx2_ASAP7_75t_R | A | none | 2 | +1.78% | +5.58% |
| u4 | INVx2_ASAP7_75t_R | A | none | 2 | +3.92% | +0.55% |
| u5 | INVx2_ASAP7_75t_R | A | none | 2 | +0.26% | +3.64% |
| u6 | INVx2_ASAP7_75t_R | A | none | 2 | +3.71% | +0.29% |

Whole path: OpenSTA 42.371 ps against 40.841 ps from a rising input, 43.025 ps against 41.682 ps from a falling one.

### L-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 2 | +2.55% | +2.94% |
| u2 | INVx2_ASAP7_75t_L | A | none | 2 | +9.77% | +5.01% |
| u3 | INVx2_ASAP7_75t_L | A | none | 2 | +1.60% | +5.24% |
| u4 | INVx2_ASAP7_75t_L | A | none | 2 | +3.80% | +0.84% |
| u5 | INVx2_ASAP7_75t_L | A | none | 2 | +0.59% | +3.58% |
| u6 | INVx2_ASAP7_75t_L | A | none | 2 | +3.51% | +0.56% |

Whole path: OpenSTA 45.719 ps against 44.113 ps from a rising input, 46.439 ps against 45.067 ps from a falling one.

### L-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 2 | +3.46% | +4.33% |
| u2 | INVx2_ASAP7_75t_L | A | none | 2 | +8.11% | +2.14% |
| u3 | INVx2_ASAP7_75t_L | A | none | 2 | -1.42% | +4.52% |
| u4 | INVx2_ASAP7_75t_L | A | none | 2 | +3.55% | -1.73% |
| u5 | INVx2_ASAP7_75t_L | A | none | 2 | -1.90% | +3.49% |
| u6 | INVx2_ASAP7_75t_L | A | none | 2 | +3.44% | -1.94% |

Whole path: OpenSTA 63.083 ps against 61.527 ps from a rising input, 64.108 ps against 62.937 ps from a falling one.

### L-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_L | A | none | 2 | +1.55% | +1.60% |
| u2 | INVx2_ASAP7_75t_L | A | none | 2 | +9.08% | +6.53% |
| u3 | INVx2_ASAP7_75t_L | A | none | 2 | +2.23% | +4.91% |
| u4 | INVx2_ASAP7_75t_L | A | none | 2 | +3.56% | +1.11% |
| u5 | INVx2_ASAP7_75t_L | A | none | 2 | +0.74% | +3.20% |
| u6 | INVx2_ASAP7_75t_L | A | none | 2 | +2.96% | +0.64% |

Whole path: OpenSTA 35.285 ps against 34.146 ps from a rising input, 35.948 ps against 34.924 ps from a falling one.

### SL-tt

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 2 | +1.59% | +1.38% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 2 | +8.02% | +4.80% |
| u3 | INVx2_ASAP7_75t_SL | A | none | 2 | +1.90% | +4.14% |
| u4 | INVx2_ASAP7_75t_SL | A | none | 2 | +2.91% | +0.96% |
| u5 | INVx2_ASAP7_75t_SL | A | none | 2 | +0.64% | +2.66% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 2 | +2.10% | +0.43% |

Whole path: OpenSTA 38.473 ps against 37.396 ps from a rising input, 39.096 ps against 38.193 ps from a falling one.

### SL-ss

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 2 | +2.40% | +2.78% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 2 | +7.15% | +2.00% |
| u3 | INVx2_ASAP7_75t_SL | A | none | 2 | -1.05% | +3.81% |
| u4 | INVx2_ASAP7_75t_SL | A | none | 2 | +3.00% | -1.42% |
| u5 | INVx2_ASAP7_75t_SL | A | none | 2 | -1.64% | +2.88% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 2 | +2.40% | -1.84% |

Whole path: OpenSTA 51.421 ps against 50.372 ps from a rising input, 52.147 ps against 51.405 ps from a falling one.

### SL-ff

Left out: none.

| stage | cell | pin | side inputs | fanout | rise: error | fall: error |
|---|---|---|---|---|---|---|
| u1 | INVx2_ASAP7_75t_SL | A | none | 2 | -0.51% | -0.92% |
| u2 | INVx2_ASAP7_75t_SL | A | none | 2 | +6.17% | +4.80% |
| u3 | INVx2_ASAP7_75t_SL | A | none | 2 | +0.88% | +2.87% |
| u4 | INVx2_ASAP7_75t_SL | A | none | 2 | +1.51% | -0.22% |
| u5 | INVx2_ASAP7_75t_SL | A | none | 2 | -0.53% | +1.15% |
| u6 | INVx2_ASAP7_75t_SL | A | none | 2 | +0.52% | -0.75% |

Whole path: OpenSTA 30.462 ps against 30.059 ps from a rising input, 31.108 ps against 30.786 ps from a falling one.
