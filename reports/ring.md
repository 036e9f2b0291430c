# Ring oscillator period and jitter

The 11-stage FO3 INVx2 ring is predicted as P = 11 (t_DPD + t_DPU) from the chain's fitted stage models and compared with direct ngspice runs of the ring at five supplies with no added load, none of which a fit used. Jitter is the period change for a supply step down of 5% of nominal. This file is written by `obringdelay report` from the parameter files and the ring bench results of signoff, and each section names the runs that made it.

## Summary

Worst ratios over the ring points that no fit used (at most 1 passes) and worst relative jitter error, for both triangle fits.

| variant | period ratio | jitter ratio | jitter worst | constant C_L: period ratio | jitter ratio | jitter worst |
|---|---|---|---|---|---|---|
| R-tt | 0.062 | 0.246 | 2.67% | 0.134 | 1.089 | 7.49% |
| R-ss | 0.031 | 0.239 | 1.49% | 0.236 | 1.271 | 6.35% |
| R-ff | 0.087 | 0.256 | 4.45% | 0.110 | 0.707 | 8.63% |
| L-tt | 0.090 | 0.285 | 4.41% | 0.058 | 0.169 | 2.13% |
| L-ss | 0.086 | 0.291 | 2.73% | 0.061 | 0.249 | 1.92% |
| L-ff | 0.076 | 0.225 | 5.92% | 0.112 | 0.369 | 10.58% |
| SL-tt | 0.030 | 0.142 | 3.11% | 0.205 | 0.754 | 24.65% |
| SL-ss | 0.038 | 0.166 | 2.27% | 0.108 | 0.517 | 9.98% |
| SL-ff | 0.030 | 0.162 | 9.33% | 0.551 | 1.564 | 89.81% |

## Histograms per flavour

### R (tt, ss, ff)

15 period and 9 jitter points, model minus ngspice in percent of ngspice.

| error bin (%) | period, C_L(V) | period, constant C_L | jitter, C_L(V) | jitter, constant C_L |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 0 | 0 | 0 |
| -2 to -1 | 0 | 1 | 0 | 0 |
| -1 to -0.5 | 0 | 6 | 0 | 0 |
| -0.5 to 0 | 12 | 5 | 1 | 0 |
| 0 to 0.5 | 3 | 2 | 1 | 0 |
| 0.5 to 1 | 0 | 1 | 1 | 1 |
| 1 to 2 | 0 | 0 | 2 | 2 |
| 2 to 5 | 0 | 0 | 4 | 2 |
| 5 to 10 | 0 | 0 | 0 | 4 |
| 10 and above | 0 | 0 | 0 | 0 |

### L (tt, ss, ff)

15 period and 9 jitter points, model minus ngspice in percent of ngspice.

| error bin (%) | period, C_L(V) | period, constant C_L | jitter, C_L(V) | jitter, constant C_L |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 0 | 0 | 0 |
| -2 to -1 | 0 | 0 | 0 | 0 |
| -1 to -0.5 | 0 | 1 | 0 | 0 |
| -0.5 to 0 | 10 | 11 | 0 | 0 |
| 0 to 0.5 | 5 | 2 | 0 | 2 |
| 0.5 to 1 | 0 | 1 | 0 | 0 |
| 1 to 2 | 0 | 0 | 0 | 3 |
| 2 to 5 | 0 | 0 | 8 | 1 |
| 5 to 10 | 0 | 0 | 1 | 2 |
| 10 and above | 0 | 0 | 0 | 1 |

### SL (tt, ss, ff)

15 period and 9 jitter points, model minus ngspice in percent of ngspice.

| error bin (%) | period, C_L(V) | period, constant C_L | jitter, C_L(V) | jitter, constant C_L |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 1 | 0 |
| -5 to -2 | 0 | 0 | 1 | 0 |
| -2 to -1 | 0 | 1 | 0 | 0 |
| -1 to -0.5 | 0 | 2 | 0 | 0 |
| -0.5 to 0 | 12 | 2 | 0 | 0 |
| 0 to 0.5 | 3 | 5 | 1 | 0 |
| 0.5 to 1 | 0 | 1 | 0 | 0 |
| 1 to 2 | 0 | 3 | 2 | 0 |
| 2 to 5 | 0 | 1 | 4 | 0 |
| 5 to 10 | 0 | 0 | 0 | 3 |
| 10 and above | 0 | 0 | 0 | 6 |

## R at tt

Parameters from `obringdelay characterise --flavour R --corner tt` at commit b551ec4; ngspice results from the ring bench of `signoff run signoff/obringdelay.toml -D flavour=R -D corners=tt` (verdict PASS).

| supply | period, ngspice | period, C_L(V) | error | period, constant C_L | error | frequency, ngspice | frequency, C_L(V) |
|---|---|---|---|---|---|---|---|
| 0.6475 V | 340.60 ps | 340.78 ps | +0.05% | 342.08 ps | +0.43% | 2.9360 GHz | 2.9344 GHz |
| 0.6825 V | 311.55 ps | 311.55 ps | -0.00% | 310.85 ps | -0.23% | 3.2097 GHz | 3.2098 GHz |
| 0.7000 V | 299.44 ps | 299.29 ps | -0.05% | 298.12 ps | -0.44% | 3.3396 GHz | 3.3413 GHz |
| 0.7175 V | 288.63 ps | 288.28 ps | -0.12% | 286.93 ps | -0.59% | 3.4647 GHz | 3.4688 GHz |
| 0.7525 V | 270.24 ps | 269.41 ps | -0.31% | 268.43 ps | -0.67% | 3.7004 GHz | 3.7119 GHz |

| supply step | jitter, ngspice | jitter, C_L(V) | error | jitter, constant C_L | error |
|---|---|---|---|---|---|
| 0.6825 to 0.6475 V | 29.050 ps | 29.230 ps | +0.62% | 31.227 ps | +7.49% |
| 0.7175 to 0.6825 V | 22.926 ps | 23.268 ps | +1.49% | 23.924 ps | +4.35% |
| 0.7525 to 0.7175 V | 18.385 ps | 18.877 ps | +2.67% | 18.497 ps | +0.61% |

Errors of every stage model over the ring points. Only the first row is gated.

| model | period worst | period median | period ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, C_L quadratic in V | 0.31% | 0.05% | 0.062 | 2.67% | 1.60% | 0.246 |
| triangle current, constant C_L | 0.67% | 0.44% | 0.134 | 7.49% | 4.15% | 1.089 |
| weighted Idsat | 3.67% | 2.29% | 0.735 | 19.99% | 16.57% | 1.946 |
| effective drive current | 0.38% | 0.13% | 0.076 | 2.77% | 1.27% | 0.254 |

## R at ss

Parameters from `obringdelay characterise --flavour R --corner ss` at commit b551ec4; ngspice results from the ring bench of `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ss` (verdict PASS).

| supply | period, ngspice | period, C_L(V) | error | period, constant C_L | error | frequency, ngspice | frequency, C_L(V) |
|---|---|---|---|---|---|---|---|
| 0.5827 V | 524.27 ps | 524.00 ps | -0.05% | 524.54 ps | +0.05% | 1.9074 GHz | 1.9084 GHz |
| 0.6142 V | 474.53 ps | 474.43 ps | -0.02% | 471.64 ps | -0.61% | 2.1073 GHz | 2.1078 GHz |
| 0.6300 V | 453.61 ps | 453.53 ps | -0.02% | 449.84 ps | -0.83% | 2.2046 GHz | 2.2049 GHz |
| 0.6458 V | 434.82 ps | 434.68 ps | -0.03% | 430.50 ps | -0.99% | 2.2998 GHz | 2.3005 GHz |
| 0.6773 V | 402.60 ps | 401.98 ps | -0.15% | 397.86 ps | -1.18% | 2.4838 GHz | 2.4877 GHz |

| supply step | jitter, ngspice | jitter, C_L(V) | error | jitter, constant C_L | error |
|---|---|---|---|---|---|
| 0.6142 to 0.5827 V | 49.737 ps | 49.567 ps | -0.34% | 52.897 ps | +6.35% |
| 0.6458 to 0.6142 V | 39.710 ps | 39.753 ps | +0.11% | 41.144 ps | +3.61% |
| 0.6773 to 0.6458 V | 32.220 ps | 32.699 ps | +1.49% | 32.644 ps | +1.32% |

Errors of every stage model over the ring points. Only the first row is gated.

| model | period worst | period median | period ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, C_L quadratic in V | 0.15% | 0.03% | 0.031 | 1.49% | 0.64% | 0.239 |
| triangle current, constant C_L | 1.18% | 0.83% | 0.236 | 6.35% | 3.76% | 1.271 |
| weighted Idsat | 3.49% | 2.41% | 0.698 | 13.29% | 11.76% | 2.421 |
| effective drive current | 3.50% | 3.34% | 0.699 | 4.52% | 3.92% | 0.905 |

## R at ff

Parameters from `obringdelay characterise --flavour R --corner ff` at commit b551ec4; ngspice results from the ring bench of `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ff` (verdict PASS).

| supply | period, ngspice | period, C_L(V) | error | period, constant C_L | error | frequency, ngspice | frequency, C_L(V) |
|---|---|---|---|---|---|---|---|
| 0.7123 V | 239.88 ps | 240.39 ps | +0.21% | 241.08 ps | +0.50% | 4.1687 GHz | 4.1599 GHz |
| 0.7508 V | 223.50 ps | 223.60 ps | +0.05% | 223.28 ps | -0.10% | 4.4744 GHz | 4.4722 GHz |
| 0.7700 V | 216.64 ps | 216.50 ps | -0.07% | 215.96 ps | -0.31% | 4.6159 GHz | 4.6190 GHz |
| 0.7893 V | 210.52 ps | 210.12 ps | -0.19% | 209.54 ps | -0.47% | 4.7500 GHz | 4.7592 GHz |
| 0.8277 V | 200.13 ps | 199.27 ps | -0.43% | 199.03 ps | -0.55% | 4.9967 GHz | 5.0184 GHz |

| supply step | jitter, ngspice | jitter, C_L(V) | error | jitter, constant C_L | error |
|---|---|---|---|---|---|
| 0.7508 to 0.7123 V | 16.385 ps | 16.785 ps | +2.44% | 17.799 ps | +8.63% |
| 0.7893 to 0.7508 V | 12.971 ps | 13.482 ps | +3.94% | 13.747 ps | +5.98% |
| 0.8277 to 0.7893 V | 10.391 ps | 10.853 ps | +4.45% | 10.507 ps | +1.11% |

Errors of every stage model over the ring points. Only the first row is gated.

| model | period worst | period median | period ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, C_L quadratic in V | 0.43% | 0.19% | 0.087 | 4.45% | 3.61% | 0.256 |
| triangle current, constant C_L | 0.55% | 0.47% | 0.110 | 8.63% | 5.24% | 0.707 |
| weighted Idsat | 3.70% | 2.15% | 0.739 | 29.45% | 23.07% | 1.530 |
| effective drive current | 2.43% | 1.69% | 0.486 | 12.67% | 10.66% | 0.748 |

## L at tt

Parameters from `obringdelay characterise --flavour L --corner tt` at commit b551ec4; ngspice results from the ring bench of `signoff run signoff/obringdelay.toml -D flavour=L -D corners=tt` (verdict PASS).

| supply | period, ngspice | period, C_L(V) | error | period, constant C_L | error | frequency, ngspice | frequency, C_L(V) |
|---|---|---|---|---|---|---|---|
| 0.6475 V | 261.23 ps | 261.80 ps | +0.22% | 261.21 ps | -0.01% | 3.8280 GHz | 3.8197 GHz |
| 0.6825 V | 245.30 ps | 245.31 ps | +0.00% | 244.94 ps | -0.15% | 4.0766 GHz | 4.0765 GHz |
| 0.7000 V | 238.52 ps | 238.23 ps | -0.12% | 238.01 ps | -0.21% | 4.1926 GHz | 4.1976 GHz |
| 0.7175 V | 232.39 ps | 231.83 ps | -0.24% | 231.78 ps | -0.26% | 4.3030 GHz | 4.3135 GHz |
| 0.7525 V | 221.85 ps | 220.85 ps | -0.45% | 221.20 ps | -0.29% | 4.5075 GHz | 4.5280 GHz |

| supply step | jitter, ngspice | jitter, C_L(V) | error | jitter, constant C_L | error |
|---|---|---|---|---|---|
| 0.6825 to 0.6475 V | 15.929 ps | 16.493 ps | +3.54% | 16.268 ps | +2.13% |
| 0.7175 to 0.6825 V | 12.908 ps | 13.477 ps | +4.41% | 13.158 ps | +1.94% |
| 0.7525 to 0.7175 V | 10.544 ps | 10.982 ps | +4.16% | 10.578 ps | +0.32% |

Errors of every stage model over the ring points. Only the first row is gated.

| model | period worst | period median | period ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, C_L quadratic in V | 0.45% | 0.22% | 0.090 | 4.41% | 4.04% | 0.285 |
| triangle current, constant C_L | 0.29% | 0.21% | 0.058 | 2.13% | 1.46% | 0.169 |
| weighted Idsat | 3.92% | 2.21% | 0.783 | 30.97% | 25.89% | 1.684 |
| effective drive current | 1.21% | 0.49% | 0.242 | 12.08% | 10.94% | 0.822 |

## L at ss

Parameters from `obringdelay characterise --flavour L --corner ss` at commit b551ec4; ngspice results from the ring bench of `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ss` (verdict PASS).

| supply | period, ngspice | period, C_L(V) | error | period, constant C_L | error | frequency, ngspice | frequency, C_L(V) |
|---|---|---|---|---|---|---|---|
| 0.5827 V | 378.37 ps | 378.64 ps | +0.07% | 378.18 ps | -0.05% | 2.6429 GHz | 2.6411 GHz |
| 0.6142 V | 352.40 ps | 352.09 ps | -0.09% | 351.72 ps | -0.19% | 2.8377 GHz | 2.8402 GHz |
| 0.6300 V | 341.20 ps | 340.61 ps | -0.17% | 340.36 ps | -0.25% | 2.9308 GHz | 2.9359 GHz |
| 0.6458 V | 331.00 ps | 330.14 ps | -0.26% | 330.06 ps | -0.28% | 3.0211 GHz | 3.0291 GHz |
| 0.6773 V | 313.18 ps | 311.83 ps | -0.43% | 312.23 ps | -0.30% | 3.1930 GHz | 3.2069 GHz |

| supply step | jitter, ngspice | jitter, C_L(V) | error | jitter, constant C_L | error |
|---|---|---|---|---|---|
| 0.6142 to 0.5827 V | 25.963 ps | 26.545 ps | +2.24% | 26.461 ps | +1.92% |
| 0.6458 to 0.6142 V | 21.403 ps | 21.955 ps | +2.58% | 21.660 ps | +1.20% |
| 0.6773 to 0.6458 V | 17.819 ps | 18.305 ps | +2.73% | 17.832 ps | +0.07% |

Errors of every stage model over the ring points. Only the first row is gated.

| model | period worst | period median | period ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, C_L quadratic in V | 0.43% | 0.17% | 0.086 | 2.73% | 2.52% | 0.291 |
| triangle current, constant C_L | 0.30% | 0.25% | 0.061 | 1.92% | 1.06% | 0.249 |
| weighted Idsat | 3.60% | 2.31% | 0.720 | 19.57% | 17.33% | 1.913 |
| effective drive current | 2.78% | 2.26% | 0.556 | 3.84% | 3.05% | 0.342 |

## L at ff

Parameters from `obringdelay characterise --flavour L --corner ff` at commit b551ec4; ngspice results from the ring bench of `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ff` (verdict PASS).

| supply | period, ngspice | period, C_L(V) | error | period, constant C_L | error | frequency, ngspice | frequency, C_L(V) |
|---|---|---|---|---|---|---|---|
| 0.7123 V | 195.74 ps | 196.25 ps | +0.26% | 196.79 ps | +0.54% | 5.1088 GHz | 5.0957 GHz |
| 0.7508 V | 186.27 ps | 186.32 ps | +0.03% | 186.69 ps | +0.23% | 5.3686 GHz | 5.3670 GHz |
| 0.7700 V | 182.26 ps | 182.07 ps | -0.10% | 182.31 ps | +0.03% | 5.4868 GHz | 5.4923 GHz |
| 0.7893 V | 178.66 ps | 178.26 ps | -0.22% | 178.34 ps | -0.18% | 5.5974 GHz | 5.6097 GHz |
| 0.8277 V | 172.52 ps | 171.86 ps | -0.38% | 171.55 ps | -0.56% | 5.7965 GHz | 5.8188 GHz |

| supply step | jitter, ngspice | jitter, C_L(V) | error | jitter, constant C_L | error |
|---|---|---|---|---|---|
| 0.7508 to 0.7123 V | 9.475 ps | 9.922 ps | +4.72% | 10.104 ps | +6.64% |
| 0.7893 to 0.7508 V | 7.611 ps | 8.062 ps | +5.92% | 8.349 ps | +9.69% |
| 0.8277 to 0.7893 V | 6.139 ps | 6.404 ps | +4.32% | 6.788 ps | +10.58% |

Errors of every stage model over the ring points. Only the first row is gated.

| model | period worst | period median | period ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, C_L quadratic in V | 0.38% | 0.22% | 0.076 | 5.92% | 4.99% | 0.225 |
| triangle current, constant C_L | 0.56% | 0.23% | 0.112 | 10.58% | 8.97% | 0.369 |
| weighted Idsat | 4.02% | 2.13% | 0.803 | 46.30% | 36.76% | 1.421 |
| effective drive current | 2.53% | 1.18% | 0.505 | 24.26% | 22.07% | 0.972 |

## SL at tt

Parameters from `obringdelay characterise --flavour SL --corner tt` at commit b551ec4; ngspice results from the ring bench of `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=tt` (verdict PASS).

| supply | period, ngspice | period, C_L(V) | error | period, constant C_L | error | frequency, ngspice | frequency, C_L(V) |
|---|---|---|---|---|---|---|---|
| 0.6475 V | 215.79 ps | 216.00 ps | +0.10% | 218.00 ps | +1.02% | 4.6341 GHz | 4.6296 GHz |
| 0.6825 V | 206.68 ps | 206.60 ps | -0.03% | 207.93 ps | +0.61% | 4.8385 GHz | 4.8402 GHz |
| 0.7000 V | 202.76 ps | 202.57 ps | -0.10% | 203.39 ps | +0.31% | 4.9319 GHz | 4.9366 GHz |
| 0.7175 V | 199.22 ps | 198.94 ps | -0.14% | 199.15 ps | -0.03% | 5.0196 GHz | 5.0267 GHz |
| 0.7525 V | 193.11 ps | 192.81 ps | -0.15% | 191.53 ps | -0.82% | 5.1785 GHz | 5.1864 GHz |

| supply step | jitter, ngspice | jitter, C_L(V) | error | jitter, constant C_L | error |
|---|---|---|---|---|---|
| 0.6825 to 0.6475 V | 9.114 ps | 9.398 ps | +3.11% | 10.072 ps | +10.51% |
| 0.7175 to 0.6825 V | 7.455 ps | 7.667 ps | +2.84% | 8.776 ps | +17.72% |
| 0.7525 to 0.7175 V | 6.115 ps | 6.124 ps | +0.15% | 7.623 ps | +24.65% |

Errors of every stage model over the ring points. Only the first row is gated.

| model | period worst | period median | period ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, C_L quadratic in V | 0.15% | 0.10% | 0.030 | 3.11% | 2.03% | 0.142 |
| triangle current, constant C_L | 1.02% | 0.61% | 0.205 | 24.65% | 17.63% | 0.754 |
| weighted Idsat | 4.07% | 2.26% | 0.813 | 46.38% | 38.34% | 1.423 |
| effective drive current | 2.08% | 1.09% | 0.416 | 19.28% | 17.56% | 0.748 |

## SL at ss

Parameters from `obringdelay characterise --flavour SL --corner ss` at commit b551ec4; ngspice results from the ring bench of `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ss` (verdict PASS).

| supply | period, ngspice | period, C_L(V) | error | period, constant C_L | error | frequency, ngspice | frequency, C_L(V) |
|---|---|---|---|---|---|---|---|
| 0.5827 V | 299.40 ps | 299.62 ps | +0.08% | 300.87 ps | +0.49% | 3.3401 GHz | 3.3375 GHz |
| 0.6142 V | 284.78 ps | 284.68 ps | -0.04% | 285.40 ps | +0.22% | 3.5114 GHz | 3.5127 GHz |
| 0.6300 V | 278.38 ps | 278.13 ps | -0.09% | 278.51 ps | +0.05% | 3.5922 GHz | 3.5954 GHz |
| 0.6458 V | 272.50 ps | 272.13 ps | -0.14% | 272.12 ps | -0.14% | 3.6697 GHz | 3.6747 GHz |
| 0.6773 V | 262.13 ps | 261.63 ps | -0.19% | 260.72 ps | -0.54% | 3.8149 GHz | 3.8221 GHz |

| supply step | jitter, ngspice | jitter, C_L(V) | error | jitter, constant C_L | error |
|---|---|---|---|---|---|
| 0.6142 to 0.5827 V | 14.612 ps | 14.943 ps | +2.27% | 15.465 ps | +5.84% |
| 0.6458 to 0.6142 V | 12.280 ps | 12.549 ps | +2.20% | 13.276 ps | +8.12% |
| 0.6773 to 0.6458 V | 10.373 ps | 10.497 ps | +1.20% | 11.408 ps | +9.98% |

Errors of every stage model over the ring points. Only the first row is gated.

| model | period worst | period median | period ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, C_L quadratic in V | 0.19% | 0.09% | 0.038 | 2.27% | 1.89% | 0.166 |
| triangle current, constant C_L | 0.54% | 0.22% | 0.108 | 9.98% | 7.98% | 0.517 |
| weighted Idsat | 3.69% | 2.36% | 0.737 | 27.53% | 24.07% | 1.494 |
| effective drive current | 3.96% | 3.32% | 0.792 | 7.45% | 6.75% | 0.472 |

## SL at ff

Parameters from `obringdelay characterise --flavour SL --corner ff` at commit b551ec4; ngspice results from the ring bench of `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ff` (verdict PASS).

| supply | period, ngspice | period, C_L(V) | error | period, constant C_L | error | frequency, ngspice | frequency, C_L(V) |
|---|---|---|---|---|---|---|---|
| 0.7123 V | 169.27 ps | 169.13 ps | -0.09% | 173.94 ps | +2.76% | 5.9076 GHz | 5.9126 GHz |
| 0.7508 V | 163.78 ps | 163.55 ps | -0.13% | 166.63 ps | +1.75% | 6.1059 GHz | 6.1142 GHz |
| 0.7700 V | 161.46 ps | 161.27 ps | -0.12% | 163.13 ps | +1.04% | 6.1937 GHz | 6.2008 GHz |
| 0.7893 V | 159.38 ps | 159.29 ps | -0.06% | 159.71 ps | +0.21% | 6.2743 GHz | 6.2780 GHz |
| 0.8277 V | 155.90 ps | 156.13 ps | +0.15% | 153.11 ps | -1.79% | 6.4144 GHz | 6.4049 GHz |

| supply step | jitter, ngspice | jitter, C_L(V) | error | jitter, constant C_L | error |
|---|---|---|---|---|---|
| 0.7508 to 0.7123 V | 5.499 ps | 5.575 ps | +1.39% | 7.307 ps | +32.89% |
| 0.7893 to 0.7508 V | 4.394 ps | 4.267 ps | -2.90% | 6.919 ps | +57.46% |
| 0.8277 to 0.7893 V | 3.482 ps | 3.157 ps | -9.33% | 6.609 ps | +89.81% |

Errors of every stage model over the ring points. Only the first row is gated.

| model | period worst | period median | period ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, C_L quadratic in V | 0.15% | 0.12% | 0.030 | 9.33% | 4.54% | 0.162 |
| triangle current, constant C_L | 2.76% | 1.75% | 0.551 | 89.81% | 60.05% | 1.564 |
| weighted Idsat | 4.21% | 2.22% | 0.842 | 73.46% | 57.32% | 1.279 |
| effective drive current | 2.10% | 0.77% | 0.421 | 38.48% | 33.88% | 0.834 |
