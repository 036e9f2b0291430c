# Ring oscillator period and jitter

The 11-stage FO3 INVx2 ring is predicted as P = 11 (t_DPD + t_DPU) from the chain's fitted stage models and compared with direct ngspice runs of the ring at five supplies with no added load, none of which a fit used. Jitter is the period change for a supply step down of 5% of nominal. This file is written by `obringdelay report` from the parameter files and the ring bench results of signoff, and each section names the runs that made it.

## Summary

Worst ratios over the ring points that no fit used (at most 1 passes) and worst relative jitter error, for both triangle fits.

| variant | period ratio | jitter ratio | jitter worst | constant C_L: period ratio | jitter ratio | jitter worst |
|---|---|---|---|---|---|---|
| R-tt | 0.005 | 0.016 | 0.11% | 0.134 | 1.079 | 7.43% |
| R-ss | 0.011 | 0.097 | 0.49% | 0.236 | 1.266 | 6.33% |
| R-ff | 0.011 | 0.063 | 0.98% | 0.110 | 0.707 | 8.63% |
| L-tt | 0.009 | 0.050 | 0.78% | 0.059 | 0.169 | 2.13% |
| L-ss | 0.005 | 0.018 | 0.17% | 0.060 | 0.248 | 1.91% |
| L-ff | 0.010 | 0.056 | 1.46% | 0.111 | 0.367 | 10.53% |
| SL-tt | 0.007 | 0.034 | 0.91% | 0.205 | 0.755 | 24.72% |
| SL-ss | 0.005 | 0.026 | 0.42% | 0.108 | 0.519 | 10.01% |
| SL-ff | 0.003 | 0.009 | 0.50% | 0.551 | 1.563 | 89.79% |

## Histograms per flavour

### R (tt, ss, ff)

15 period and 9 jitter points, model minus ngspice in percent of ngspice.

| error bin (%) | period, r(V) and C_L(V) | period, constant C_L | jitter, r(V) and C_L(V) | jitter, constant C_L |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 0 | 0 | 0 |
| -2 to -1 | 0 | 1 | 0 | 0 |
| -1 to -0.5 | 0 | 6 | 0 | 0 |
| -0.5 to 0 | 11 | 5 | 3 | 0 |
| 0 to 0.5 | 4 | 2 | 5 | 0 |
| 0.5 to 1 | 0 | 1 | 1 | 1 |
| 1 to 2 | 0 | 0 | 0 | 2 |
| 2 to 5 | 0 | 0 | 0 | 2 |
| 5 to 10 | 0 | 0 | 0 | 4 |
| 10 and above | 0 | 0 | 0 | 0 |

### L (tt, ss, ff)

15 period and 9 jitter points, model minus ngspice in percent of ngspice.

| error bin (%) | period, r(V) and C_L(V) | period, constant C_L | jitter, r(V) and C_L(V) | jitter, constant C_L |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 0 | 0 | 0 |
| -2 to -1 | 0 | 0 | 0 | 0 |
| -1 to -0.5 | 0 | 1 | 0 | 0 |
| -0.5 to 0 | 11 | 11 | 1 | 0 |
| 0 to 0.5 | 4 | 2 | 6 | 2 |
| 0.5 to 1 | 0 | 1 | 1 | 0 |
| 1 to 2 | 0 | 0 | 1 | 3 |
| 2 to 5 | 0 | 0 | 0 | 1 |
| 5 to 10 | 0 | 0 | 0 | 2 |
| 10 and above | 0 | 0 | 0 | 1 |

### SL (tt, ss, ff)

15 period and 9 jitter points, model minus ngspice in percent of ngspice.

| error bin (%) | period, r(V) and C_L(V) | period, constant C_L | jitter, r(V) and C_L(V) | jitter, constant C_L |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 0 | 0 | 0 |
| -2 to -1 | 0 | 1 | 0 | 0 |
| -1 to -0.5 | 0 | 2 | 0 | 0 |
| -0.5 to 0 | 13 | 2 | 1 | 0 |
| 0 to 0.5 | 2 | 5 | 7 | 0 |
| 0.5 to 1 | 0 | 1 | 1 | 0 |
| 1 to 2 | 0 | 3 | 0 | 0 |
| 2 to 5 | 0 | 1 | 0 | 0 |
| 5 to 10 | 0 | 0 | 0 | 2 |
| 10 and above | 0 | 0 | 0 | 7 |

## R at tt

Parameters from `obringdelay characterise --flavour R --corner tt` at commit 249aba4; ngspice results from the ring bench of `signoff run signoff/obringdelay.toml -D flavour=R -D corners=tt` (verdict PASS).

| supply | period, ngspice | period, r(V) and C_L(V) | error | period, constant C_L | error | frequency, ngspice | frequency, r(V) and C_L(V) |
|---|---|---|---|---|---|---|---|
| 0.6475 V | 340.63 ps | 340.57 ps | -0.02% | 342.09 ps | +0.43% | 2.9357 GHz | 2.9363 GHz |
| 0.6825 V | 311.56 ps | 311.53 ps | -0.01% | 310.86 ps | -0.23% | 3.2096 GHz | 3.2100 GHz |
| 0.7000 V | 299.44 ps | 299.41 ps | -0.01% | 298.12 ps | -0.44% | 3.3396 GHz | 3.3399 GHz |
| 0.7175 V | 288.63 ps | 288.58 ps | -0.02% | 286.93 ps | -0.59% | 3.4647 GHz | 3.4652 GHz |
| 0.7525 V | 270.25 ps | 270.18 ps | -0.02% | 268.44 ps | -0.67% | 3.7003 GHz | 3.7012 GHz |

| supply step | jitter, ngspice | jitter, r(V) and C_L(V) | error | jitter, constant C_L | error |
|---|---|---|---|---|---|
| 0.6825 to 0.6475 V | 29.069 ps | 29.037 ps | -0.11% | 31.228 ps | +7.43% |
| 0.7175 to 0.6825 V | 22.932 ps | 22.948 ps | +0.07% | 23.925 ps | +4.33% |
| 0.7525 to 0.7175 V | 18.382 ps | 18.401 ps | +0.10% | 18.498 ps | +0.63% |

Errors of every stage model over the ring points. Only the first row is gated.

| model | period worst | period median | period ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, r and C_L quadratic in V | 0.02% | 0.02% | 0.005 | 0.11% | 0.09% | 0.016 |
| triangle current, constant C_L | 0.67% | 0.44% | 0.134 | 7.43% | 4.13% | 1.079 |
| weighted Idsat | 3.68% | 2.29% | 0.736 | 19.98% | 16.59% | 1.949 |
| effective drive current | 0.38% | 0.13% | 0.076 | 2.78% | 1.25% | 0.256 |

## R at ss

Parameters from `obringdelay characterise --flavour R --corner ss` at commit 249aba4; ngspice results from the ring bench of `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ss` (verdict PASS).

| supply | period, ngspice | period, r(V) and C_L(V) | error | period, constant C_L | error | frequency, ngspice | frequency, r(V) and C_L(V) |
|---|---|---|---|---|---|---|---|
| 0.5827 V | 524.32 ps | 524.02 ps | -0.06% | 524.56 ps | +0.05% | 1.9072 GHz | 1.9083 GHz |
| 0.6142 V | 474.57 ps | 474.41 ps | -0.03% | 471.66 ps | -0.61% | 2.1072 GHz | 2.1079 GHz |
| 0.6300 V | 453.63 ps | 453.59 ps | -0.01% | 449.85 ps | -0.83% | 2.2044 GHz | 2.2047 GHz |
| 0.6458 V | 434.84 ps | 434.88 ps | +0.01% | 430.51 ps | -1.00% | 2.2997 GHz | 2.2995 GHz |
| 0.6773 V | 402.62 ps | 402.64 ps | +0.01% | 397.87 ps | -1.18% | 2.4838 GHz | 2.4836 GHz |

| supply step | jitter, ngspice | jitter, r(V) and C_L(V) | error | jitter, constant C_L | error |
|---|---|---|---|---|---|
| 0.6142 to 0.5827 V | 49.750 ps | 49.614 ps | -0.27% | 52.900 ps | +6.33% |
| 0.6458 to 0.6142 V | 39.727 ps | 39.532 ps | -0.49% | 41.147 ps | +3.57% |
| 0.6773 to 0.6458 V | 32.223 ps | 32.235 ps | +0.04% | 32.646 ps | +1.31% |

Errors of every stage model over the ring points. Only the first row is gated.

| model | period worst | period median | period ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, r and C_L quadratic in V | 0.06% | 0.01% | 0.011 | 0.49% | 0.27% | 0.097 |
| triangle current, constant C_L | 1.18% | 0.83% | 0.236 | 6.33% | 3.74% | 1.266 |
| weighted Idsat | 3.50% | 2.42% | 0.699 | 13.29% | 11.78% | 2.429 |
| effective drive current | 3.50% | 3.34% | 0.700 | 4.54% | 3.94% | 0.909 |

## R at ff

Parameters from `obringdelay characterise --flavour R --corner ff` at commit 249aba4; ngspice results from the ring bench of `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ff` (verdict PASS).

| supply | period, ngspice | period, r(V) and C_L(V) | error | period, constant C_L | error | frequency, ngspice | frequency, r(V) and C_L(V) |
|---|---|---|---|---|---|---|---|
| 0.7123 V | 239.89 ps | 239.95 ps | +0.03% | 241.09 ps | +0.50% | 4.1686 GHz | 4.1676 GHz |
| 0.7508 V | 223.50 ps | 223.55 ps | +0.02% | 223.29 ps | -0.10% | 4.4743 GHz | 4.4733 GHz |
| 0.7700 V | 216.65 ps | 216.63 ps | -0.01% | 215.97 ps | -0.31% | 4.6158 GHz | 4.6161 GHz |
| 0.7893 V | 210.53 ps | 210.45 ps | -0.04% | 209.54 ps | -0.47% | 4.7499 GHz | 4.7518 GHz |
| 0.8277 V | 200.14 ps | 200.03 ps | -0.06% | 199.03 ps | -0.55% | 4.9966 GHz | 4.9994 GHz |

| supply step | jitter, ngspice | jitter, r(V) and C_L(V) | error | jitter, constant C_L | error |
|---|---|---|---|---|---|
| 0.7508 to 0.7123 V | 16.385 ps | 16.400 ps | +0.09% | 17.800 ps | +8.63% |
| 0.7893 to 0.7508 V | 12.972 ps | 13.099 ps | +0.98% | 13.747 ps | +5.98% |
| 0.8277 to 0.7893 V | 10.391 ps | 10.422 ps | +0.30% | 10.507 ps | +1.12% |

Errors of every stage model over the ring points. Only the first row is gated.

| model | period worst | period median | period ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, r and C_L quadratic in V | 0.06% | 0.03% | 0.011 | 0.98% | 0.45% | 0.063 |
| triangle current, constant C_L | 0.55% | 0.47% | 0.110 | 8.63% | 5.24% | 0.707 |
| weighted Idsat | 3.70% | 2.16% | 0.739 | 29.45% | 23.06% | 1.530 |
| effective drive current | 2.43% | 1.69% | 0.486 | 12.68% | 10.66% | 0.748 |

## L at tt

Parameters from `obringdelay characterise --flavour L --corner tt` at commit 249aba4; ngspice results from the ring bench of `signoff run signoff/obringdelay.toml -D flavour=L -D corners=tt` (verdict PASS).

| supply | period, ngspice | period, r(V) and C_L(V) | error | period, constant C_L | error | frequency, ngspice | frequency, r(V) and C_L(V) |
|---|---|---|---|---|---|---|---|
| 0.6475 V | 261.23 ps | 261.27 ps | +0.01% | 261.21 ps | -0.01% | 3.8280 GHz | 3.8275 GHz |
| 0.6825 V | 245.30 ps | 245.33 ps | +0.01% | 244.94 ps | -0.15% | 4.0766 GHz | 4.0762 GHz |
| 0.7000 V | 238.52 ps | 238.49 ps | -0.01% | 238.01 ps | -0.21% | 4.1925 GHz | 4.1930 GHz |
| 0.7175 V | 232.40 ps | 232.32 ps | -0.03% | 231.78 ps | -0.27% | 4.3030 GHz | 4.3044 GHz |
| 0.7525 V | 221.85 ps | 221.75 ps | -0.04% | 221.20 ps | -0.29% | 4.5075 GHz | 4.5095 GHz |

| supply step | jitter, ngspice | jitter, r(V) and C_L(V) | error | jitter, constant C_L | error |
|---|---|---|---|---|---|
| 0.6825 to 0.6475 V | 15.930 ps | 15.943 ps | +0.09% | 16.268 ps | +2.13% |
| 0.7175 to 0.6825 V | 12.906 ps | 13.006 ps | +0.78% | 13.158 ps | +1.96% |
| 0.7525 to 0.7175 V | 10.544 ps | 10.565 ps | +0.20% | 10.578 ps | +0.32% |

Errors of every stage model over the ring points. Only the first row is gated.

| model | period worst | period median | period ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, r and C_L quadratic in V | 0.04% | 0.01% | 0.009 | 0.78% | 0.35% | 0.050 |
| triangle current, constant C_L | 0.29% | 0.21% | 0.059 | 2.13% | 1.47% | 0.169 |
| weighted Idsat | 3.92% | 2.21% | 0.783 | 30.97% | 25.88% | 1.683 |
| effective drive current | 1.21% | 0.49% | 0.243 | 12.07% | 10.95% | 0.822 |

## L at ss

Parameters from `obringdelay characterise --flavour L --corner ss` at commit 249aba4; ngspice results from the ring bench of `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ss` (verdict PASS).

| supply | period, ngspice | period, r(V) and C_L(V) | error | period, constant C_L | error | frequency, ngspice | frequency, r(V) and C_L(V) |
|---|---|---|---|---|---|---|---|
| 0.5827 V | 378.36 ps | 378.32 ps | -0.01% | 378.19 ps | -0.05% | 2.6430 GHz | 2.6433 GHz |
| 0.6142 V | 352.40 ps | 352.36 ps | -0.01% | 351.73 ps | -0.19% | 2.8377 GHz | 2.8380 GHz |
| 0.6300 V | 341.20 ps | 341.14 ps | -0.02% | 340.37 ps | -0.24% | 2.9308 GHz | 2.9313 GHz |
| 0.6458 V | 331.00 ps | 330.92 ps | -0.02% | 330.07 ps | -0.28% | 3.0211 GHz | 3.0218 GHz |
| 0.6773 V | 313.18 ps | 313.10 ps | -0.03% | 312.24 ps | -0.30% | 3.1930 GHz | 3.1939 GHz |

| supply step | jitter, ngspice | jitter, r(V) and C_L(V) | error | jitter, constant C_L | error |
|---|---|---|---|---|---|
| 0.6142 to 0.5827 V | 25.963 ps | 25.960 ps | -0.01% | 26.459 ps | +1.91% |
| 0.6458 to 0.6142 V | 21.400 ps | 21.436 ps | +0.17% | 21.659 ps | +1.21% |
| 0.6773 to 0.6458 V | 17.819 ps | 17.825 ps | +0.03% | 17.831 ps | +0.06% |

Errors of every stage model over the ring points. Only the first row is gated.

| model | period worst | period median | period ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, r and C_L quadratic in V | 0.03% | 0.02% | 0.005 | 0.17% | 0.07% | 0.018 |
| triangle current, constant C_L | 0.30% | 0.24% | 0.060 | 1.91% | 1.06% | 0.248 |
| weighted Idsat | 3.60% | 2.31% | 0.720 | 19.57% | 17.33% | 1.913 |
| effective drive current | 2.78% | 2.26% | 0.556 | 3.84% | 3.05% | 0.342 |

## L at ff

Parameters from `obringdelay characterise --flavour L --corner ff` at commit 249aba4; ngspice results from the ring bench of `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ff` (verdict PASS).

| supply | period, ngspice | period, r(V) and C_L(V) | error | period, constant C_L | error | frequency, ngspice | frequency, r(V) and C_L(V) |
|---|---|---|---|---|---|---|---|
| 0.7123 V | 195.74 ps | 195.80 ps | +0.03% | 196.80 ps | +0.54% | 5.1087 GHz | 5.1071 GHz |
| 0.7508 V | 186.27 ps | 186.32 ps | +0.02% | 186.69 ps | +0.23% | 5.3685 GHz | 5.3672 GHz |
| 0.7700 V | 182.26 ps | 182.25 ps | -0.01% | 182.31 ps | +0.03% | 5.4867 GHz | 5.4871 GHz |
| 0.7893 V | 178.66 ps | 178.59 ps | -0.04% | 178.34 ps | -0.18% | 5.5973 GHz | 5.5994 GHz |
| 0.8277 V | 172.52 ps | 172.43 ps | -0.05% | 171.56 ps | -0.56% | 5.7965 GHz | 5.7995 GHz |

| supply step | jitter, ngspice | jitter, r(V) and C_L(V) | error | jitter, constant C_L | error |
|---|---|---|---|---|---|
| 0.7508 to 0.7123 V | 9.471 ps | 9.489 ps | +0.19% | 10.104 ps | +6.68% |
| 0.7893 to 0.7508 V | 7.615 ps | 7.726 ps | +1.46% | 8.349 ps | +9.65% |
| 0.8277 to 0.7893 V | 6.142 ps | 6.160 ps | +0.30% | 6.788 ps | +10.53% |

Errors of every stage model over the ring points. Only the first row is gated.

| model | period worst | period median | period ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, r and C_L quadratic in V | 0.05% | 0.03% | 0.010 | 1.46% | 0.65% | 0.056 |
| triangle current, constant C_L | 0.56% | 0.23% | 0.111 | 10.53% | 8.95% | 0.367 |
| weighted Idsat | 4.02% | 2.13% | 0.803 | 46.33% | 36.77% | 1.423 |
| effective drive current | 2.53% | 1.19% | 0.505 | 24.21% | 22.05% | 0.974 |

## SL at tt

Parameters from `obringdelay characterise --flavour SL --corner tt` at commit 249aba4; ngspice results from the ring bench of `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=tt` (verdict PASS).

| supply | period, ngspice | period, r(V) and C_L(V) | error | period, constant C_L | error | frequency, ngspice | frequency, r(V) and C_L(V) |
|---|---|---|---|---|---|---|---|
| 0.6475 V | 215.79 ps | 215.82 ps | +0.01% | 218.00 ps | +1.02% | 4.6341 GHz | 4.6336 GHz |
| 0.6825 V | 206.68 ps | 206.69 ps | +0.01% | 207.93 ps | +0.61% | 4.8384 GHz | 4.8381 GHz |
| 0.7000 V | 202.77 ps | 202.74 ps | -0.01% | 203.39 ps | +0.31% | 4.9318 GHz | 4.9324 GHz |
| 0.7175 V | 199.22 ps | 199.17 ps | -0.03% | 199.16 ps | -0.03% | 5.0195 GHz | 5.0210 GHz |
| 0.7525 V | 193.11 ps | 193.05 ps | -0.03% | 191.53 ps | -0.82% | 5.1784 GHz | 5.1801 GHz |

| supply step | jitter, ngspice | jitter, r(V) and C_L(V) | error | jitter, constant C_L | error |
|---|---|---|---|---|---|
| 0.6825 to 0.6475 V | 9.111 ps | 9.124 ps | +0.14% | 10.072 ps | +10.54% |
| 0.7175 to 0.6825 V | 7.459 ps | 7.527 ps | +0.91% | 8.776 ps | +17.66% |
| 0.7525 to 0.7175 V | 6.112 ps | 6.119 ps | +0.12% | 7.623 ps | +24.72% |

Errors of every stage model over the ring points. Only the first row is gated.

| model | period worst | period median | period ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, r and C_L quadratic in V | 0.03% | 0.01% | 0.007 | 0.91% | 0.39% | 0.034 |
| triangle current, constant C_L | 1.02% | 0.61% | 0.205 | 24.72% | 17.64% | 0.755 |
| weighted Idsat | 4.07% | 2.26% | 0.813 | 46.35% | 38.34% | 1.425 |
| effective drive current | 2.08% | 1.10% | 0.416 | 19.35% | 17.58% | 0.749 |

## SL at ss

Parameters from `obringdelay characterise --flavour SL --corner ss` at commit 249aba4; ngspice results from the ring bench of `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ss` (verdict PASS).

| supply | period, ngspice | period, r(V) and C_L(V) | error | period, constant C_L | error | frequency, ngspice | frequency, r(V) and C_L(V) |
|---|---|---|---|---|---|---|---|
| 0.5827 V | 299.38 ps | 299.38 ps | -0.00% | 300.86 ps | +0.49% | 3.3402 GHz | 3.3402 GHz |
| 0.6142 V | 284.78 ps | 284.76 ps | -0.01% | 285.40 ps | +0.22% | 3.5115 GHz | 3.5117 GHz |
| 0.6300 V | 278.38 ps | 278.34 ps | -0.02% | 278.51 ps | +0.05% | 3.5922 GHz | 3.5928 GHz |
| 0.6458 V | 272.50 ps | 272.43 ps | -0.02% | 272.12 ps | -0.14% | 3.6697 GHz | 3.6706 GHz |
| 0.6773 V | 262.13 ps | 262.06 ps | -0.03% | 260.71 ps | -0.54% | 3.8149 GHz | 3.8159 GHz |

| supply step | jitter, ngspice | jitter, r(V) and C_L(V) | error | jitter, constant C_L | error |
|---|---|---|---|---|---|
| 0.6142 to 0.5827 V | 14.607 ps | 14.617 ps | +0.07% | 15.465 ps | +5.88% |
| 0.6458 to 0.6142 V | 12.276 ps | 12.328 ps | +0.42% | 13.276 ps | +8.15% |
| 0.6773 to 0.6458 V | 10.370 ps | 10.374 ps | +0.04% | 11.407 ps | +10.01% |

Errors of every stage model over the ring points. Only the first row is gated.

| model | period worst | period median | period ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, r and C_L quadratic in V | 0.03% | 0.02% | 0.005 | 0.42% | 0.18% | 0.026 |
| triangle current, constant C_L | 0.54% | 0.22% | 0.108 | 10.01% | 8.01% | 0.519 |
| weighted Idsat | 3.68% | 2.36% | 0.737 | 27.50% | 24.05% | 1.492 |
| effective drive current | 3.96% | 3.31% | 0.792 | 7.48% | 6.78% | 0.475 |

## SL at ff

Parameters from `obringdelay characterise --flavour SL --corner ff` at commit 249aba4; ngspice results from the ring bench of `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ff` (verdict PASS).

| supply | period, ngspice | period, r(V) and C_L(V) | error | period, constant C_L | error | frequency, ngspice | frequency, r(V) and C_L(V) |
|---|---|---|---|---|---|---|---|
| 0.7123 V | 169.28 ps | 169.27 ps | -0.00% | 173.94 ps | +2.76% | 5.9075 GHz | 5.9077 GHz |
| 0.7508 V | 163.78 ps | 163.76 ps | -0.01% | 166.64 ps | +1.75% | 6.1058 GHz | 6.1065 GHz |
| 0.7700 V | 161.46 ps | 161.43 ps | -0.02% | 163.13 ps | +1.04% | 6.1936 GHz | 6.1945 GHz |
| 0.7893 V | 159.38 ps | 159.36 ps | -0.01% | 159.72 ps | +0.21% | 6.2742 GHz | 6.2750 GHz |
| 0.8277 V | 155.90 ps | 155.90 ps | -0.00% | 153.11 ps | -1.79% | 6.4143 GHz | 6.4145 GHz |

| supply step | jitter, ngspice | jitter, r(V) and C_L(V) | error | jitter, constant C_L | error |
|---|---|---|---|---|---|
| 0.7508 to 0.7123 V | 5.498 ps | 5.510 ps | +0.23% | 7.307 ps | +32.91% |
| 0.7893 to 0.7508 V | 4.395 ps | 4.398 ps | +0.07% | 6.919 ps | +57.45% |
| 0.8277 to 0.7893 V | 3.482 ps | 3.465 ps | -0.50% | 6.609 ps | +89.79% |

Errors of every stage model over the ring points. Only the first row is gated.

| model | period worst | period median | period ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, r and C_L quadratic in V | 0.02% | 0.01% | 0.003 | 0.50% | 0.26% | 0.009 |
| triangle current, constant C_L | 2.76% | 1.75% | 0.551 | 89.79% | 60.05% | 1.563 |
| weighted Idsat | 4.21% | 2.21% | 0.842 | 73.46% | 57.32% | 1.279 |
| effective drive current | 2.10% | 0.77% | 0.421 | 38.47% | 33.89% | 0.835 |
