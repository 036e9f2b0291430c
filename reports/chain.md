# Chain delay and jitter

The 10-stage FO3 INVx2 chain is predicted by four stage models from the device sweeps and compared with direct ngspice runs at supply and load points that no fit used. The triangle current model with C_L quadratic in supply is the gated one, and the paper's constant C_L is fitted beside it. This file is written by `obringdelay report` from the parameter files and the chain bench results of signoff, and each section names the runs that made it.

## Summary

Worst ratios over the chain points that no fit used (at most 1 passes) and worst relative jitter error, for both triangle fits.

| variant | delay ratio | jitter ratio | jitter worst | constant C_L: delay ratio | jitter ratio | jitter worst |
|---|---|---|---|---|---|---|
| R-tt | 0.064 | 0.114 | 2.70% | 0.176 | 0.492 | 7.45% |
| R-ss | 0.044 | 0.132 | 1.49% | 0.346 | 0.718 | 6.35% |
| R-ff | 0.084 | 0.118 | 4.47% | 0.108 | 0.322 | 8.66% |
| L-tt | 0.088 | 0.131 | 4.47% | 0.137 | 0.196 | 5.17% |
| L-ss | 0.087 | 0.138 | 2.74% | 0.132 | 0.215 | 3.34% |
| L-ff | 0.074 | 0.104 | 6.01% | 0.110 | 0.169 | 10.41% |
| SL-tt | 0.029 | 0.066 | 3.18% | 0.257 | 0.346 | 24.93% |
| SL-ss | 0.035 | 0.077 | 2.33% | 0.133 | 0.237 | 10.06% |
| SL-ff | 0.031 | 0.076 | 9.38% | 0.737 | 0.807 | 89.73% |

## Histograms per flavour

### R (tt, ss, ff)

51 delay and 27 jitter points, model minus ngspice in percent of ngspice.

| error bin (%) | delay, C_L(V) | delay, constant C_L | jitter, C_L(V) | jitter, constant C_L |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 1 |
| -5 to -2 | 0 | 0 | 1 | 4 |
| -2 to -1 | 0 | 12 | 4 | 0 |
| -1 to -0.5 | 0 | 16 | 4 | 2 |
| -0.5 to 0 | 17 | 17 | 6 | 2 |
| 0 to 0.5 | 34 | 5 | 4 | 0 |
| 0.5 to 1 | 0 | 1 | 2 | 1 |
| 1 to 2 | 0 | 0 | 2 | 6 |
| 2 to 5 | 0 | 0 | 4 | 7 |
| 5 to 10 | 0 | 0 | 0 | 4 |
| 10 and above | 0 | 0 | 0 | 0 |

### L (tt, ss, ff)

51 delay and 27 jitter points, model minus ngspice in percent of ngspice.

| error bin (%) | delay, C_L(V) | delay, constant C_L | jitter, C_L(V) | jitter, constant C_L |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 1 |
| -5 to -2 | 0 | 0 | 4 | 7 |
| -2 to -1 | 0 | 0 | 5 | 2 |
| -1 to -0.5 | 0 | 1 | 0 | 2 |
| -0.5 to 0 | 17 | 21 | 6 | 1 |
| 0 to 0.5 | 34 | 26 | 2 | 4 |
| 0.5 to 1 | 0 | 3 | 0 | 0 |
| 1 to 2 | 0 | 0 | 1 | 4 |
| 2 to 5 | 0 | 0 | 8 | 3 |
| 5 to 10 | 0 | 0 | 1 | 2 |
| 10 and above | 0 | 0 | 0 | 1 |

### SL (tt, ss, ff)

51 delay and 27 jitter points, model minus ngspice in percent of ngspice.

| error bin (%) | delay, C_L(V) | delay, constant C_L | jitter, C_L(V) | jitter, constant C_L |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 1 | 0 |
| -5 to -2 | 0 | 3 | 1 | 0 |
| -2 to -1 | 0 | 4 | 2 | 0 |
| -1 to -0.5 | 0 | 8 | 2 | 0 |
| -0.5 to 0 | 39 | 17 | 7 | 0 |
| 0 to 0.5 | 12 | 11 | 5 | 1 |
| 0.5 to 1 | 0 | 3 | 1 | 0 |
| 1 to 2 | 0 | 4 | 2 | 0 |
| 2 to 5 | 0 | 1 | 5 | 5 |
| 5 to 10 | 0 | 0 | 1 | 5 |
| 10 and above | 0 | 0 | 0 | 16 |

## R at tt

Parameters from `obringdelay characterise --flavour R --corner tt` at commit b527151; ngspice results from the chain bench of `signoff run signoff/obringdelay.toml -D flavour=R -D corners=tt` (verdict PASS).

| parameter | C_L quadratic in V | constant C_L |
|---|---|---|
| r | 1.0197 | 1.0354 |
| C_L at V_nom | 3.932 fF | 4.006 fF |
| gamma_1, gamma_2 | 0.0577, -0.7081 | 0, 0 |

C_L,meas (charge out of the stage 5 output pin at 0.7 V, no added load) is 3.522 fF, and k_weight is 0.9155. At 0.7 V, V_TA is 351.7 mV (NMOS) and 356.4 mV (PMOS), with 6 and 6 fins.

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. A ratio is the worst, over the points, of each point's error over its allowance (5% or 2 ps, whichever is larger). Only the first row is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, C_L quadratic in V | 0.32% | 0.03% | 0.064 | 2.70% | 0.96% | 0.114 |
| triangle current, constant C_L | 0.88% | 0.62% | 0.176 | 7.45% | 3.09% | 0.492 |
| weighted Idsat | 4.11% | 1.62% | 0.821 | 20.15% | 16.61% | 1.393 |
| effective drive current | 4.19% | 2.25% | 0.838 | 2.79% | 1.22% | 0.168 |
| paper (HSPICE, 10-stage chain) | 0.6% | | | 2.8% | | |

The jitter pair at 0.7175 V and 0.6825 V with 2 fF moved by 0.002 ps when run again at reltol 1e-5 and a 0.2 ps step.

Threshold definition, stages 5 (pull-down) and 6 (pull-up), with no added load. t_DPD runs from the input crossing V_TAN to the output crossing V - V_TAP, t_DPU from V - V_TAP to V_TAN, and both are measured again at the delay threshold (50%). Over all 27 chain runs of the fit and of the bench, the two sums differ by at most 0.021%.

| supply | t_DPD at V_TA | t_DPU at V_TA | t_DPD at 50% | t_DPU at 50% | sum difference |
|---|---|---|---|---|---|
| 0.6300 V | 16.432 ps | 16.127 ps | 16.534 ps | 16.026 ps | -0.003% |
| 0.6475 V | 15.661 ps | 15.306 ps | 15.714 ps | 15.253 ps | +0.000% |
| 0.6650 V | 14.983 ps | 14.582 ps | 14.985 ps | 14.578 ps | +0.005% |
| 0.6825 V | 14.386 ps | 13.936 ps | 14.345 ps | 13.981 ps | -0.014% |
| 0.7000 V | 13.864 ps | 13.362 ps | 13.774 ps | 13.452 ps | -0.001% |
| 0.7175 V | 13.394 ps | 12.841 ps | 13.258 ps | 12.979 ps | -0.011% |
| 0.7350 V | 12.978 ps | 12.379 ps | 12.802 ps | 12.560 ps | -0.021% |
| 0.7525 V | 12.609 ps | 11.958 ps | 12.384 ps | 12.183 ps | +0.005% |
| 0.7700 V | 12.275 ps | 11.582 ps | 12.009 ps | 11.849 ps | -0.005% |

## R at ss

Parameters from `obringdelay characterise --flavour R --corner ss` at commit b527151; ngspice results from the chain bench of `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ss` (verdict PASS).

| parameter | C_L quadratic in V | constant C_L |
|---|---|---|
| r | 1.0272 | 1.0528 |
| C_L at V_nom | 3.688 fF | 3.794 fF |
| gamma_1, gamma_2 | 0.0854, -0.6201 | 0, 0 |

C_L,meas (charge out of the stage 5 output pin at 0.63 V, no added load) is 3.276 fF, and k_weight is 0.9006. At 0.63 V, V_TA is 326.7 mV (NMOS) and 313.6 mV (PMOS), with 6 and 6 fins.

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. A ratio is the worst, over the points, of each point's error over its allowance (5% or 2 ps, whichever is larger). Only the first row is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, C_L quadratic in V | 0.22% | 0.03% | 0.044 | 1.49% | 0.53% | 0.132 |
| triangle current, constant C_L | 1.73% | 1.24% | 0.346 | 6.35% | 2.50% | 0.718 |
| weighted Idsat | 3.80% | 1.37% | 0.760 | 13.28% | 11.01% | 1.548 |
| effective drive current | 3.48% | 0.97% | 0.696 | 4.53% | 3.10% | 0.541 |
| paper (HSPICE, 10-stage chain) | 0.6% | | | 2.8% | | |

The jitter pair at 0.64575 V and 0.61425 V with 2 fF moved by 0.001 ps when run again at reltol 1e-5 and a 0.2 ps step.

Threshold definition, stages 5 (pull-down) and 6 (pull-up), with no added load. t_DPD runs from the input crossing V_TAN to the output crossing V - V_TAP, t_DPU from V - V_TAP to V_TAN, and both are measured again at the delay threshold (50%). Over all 27 chain runs of the fit and of the bench, the two sums differ by at most 0.009%.

| supply | t_DPD at V_TA | t_DPU at V_TA | t_DPD at 50% | t_DPU at 50% | sum difference |
|---|---|---|---|---|---|
| 0.5670 V | 25.293 ps | 25.073 ps | 26.134 ps | 24.235 ps | -0.004% |
| 0.5827 V | 23.932 ps | 23.733 ps | 24.691 ps | 22.973 ps | +0.001% |
| 0.5985 V | 22.731 ps | 22.542 ps | 23.413 ps | 21.860 ps | +0.002% |
| 0.6142 V | 21.666 ps | 21.477 ps | 22.276 ps | 20.868 ps | -0.003% |
| 0.6300 V | 20.721 ps | 20.520 ps | 21.257 ps | 19.984 ps | +0.000% |
| 0.6458 V | 19.873 ps | 19.658 ps | 20.341 ps | 19.190 ps | -0.001% |
| 0.6615 V | 19.115 ps | 18.877 ps | 19.513 ps | 18.480 ps | -0.001% |
| 0.6773 V | 18.431 ps | 18.170 ps | 18.762 ps | 17.839 ps | +0.001% |
| 0.6930 V | 17.815 ps | 17.524 ps | 18.082 ps | 17.260 ps | -0.009% |

## R at ff

Parameters from `obringdelay characterise --flavour R --corner ff` at commit b527151; ngspice results from the chain bench of `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ff` (verdict PASS).

| parameter | C_L quadratic in V | constant C_L |
|---|---|---|
| r | 1.0166 | 1.0241 |
| C_L at V_nom | 4.334 fF | 4.370 fF |
| gamma_1, gamma_2 | 0.0319, -0.5898 | 0, 0 |

C_L,meas (charge out of the stage 5 output pin at 0.77 V, no added load) is 3.899 fF, and k_weight is 0.9391. At 0.77 V, V_TA is 360.9 mV (NMOS) and 377.8 mV (PMOS), with 6 and 6 fins.

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. A ratio is the worst, over the points, of each point's error over its allowance (5% or 2 ps, whichever is larger). Only the first row is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, C_L quadratic in V | 0.42% | 0.05% | 0.084 | 4.47% | 2.01% | 0.118 |
| triangle current, constant C_L | 0.54% | 0.30% | 0.108 | 8.66% | 3.76% | 0.322 |
| weighted Idsat | 4.27% | 1.59% | 0.854 | 31.77% | 24.25% | 1.174 |
| effective drive current | 5.56% | 3.89% | 1.111 | 12.70% | 8.95% | 0.363 |
| paper (HSPICE, 10-stage chain) | 0.6% | | | 2.8% | | |

The jitter pair at 0.78925 V and 0.75075 V with 2 fF moved by 0.002 ps when run again at reltol 1e-5 and a 0.2 ps step.

Threshold definition, stages 5 (pull-down) and 6 (pull-up), with no added load. t_DPD runs from the input crossing V_TAN to the output crossing V - V_TAP, t_DPU from V - V_TAP to V_TAN, and both are measured again at the delay threshold (50%). Over all 27 chain runs of the fit and of the bench, the two sums differ by at most 0.038%.

| supply | t_DPD at V_TA | t_DPU at V_TA | t_DPD at 50% | t_DPU at 50% | sum difference |
|---|---|---|---|---|---|
| 0.6930 V | 11.576 ps | 11.130 ps | 11.416 ps | 11.289 ps | +0.002% |
| 0.7123 V | 11.163 ps | 10.649 ps | 10.960 ps | 10.852 ps | +0.004% |
| 0.7315 V | 10.793 ps | 10.226 ps | 10.552 ps | 10.465 ps | +0.003% |
| 0.7508 V | 10.475 ps | 9.840 ps | 10.196 ps | 10.126 ps | -0.038% |
| 0.7700 V | 10.189 ps | 9.501 ps | 9.871 ps | 9.821 ps | -0.008% |
| 0.7893 V | 9.940 ps | 9.200 ps | 9.584 ps | 9.554 ps | +0.009% |
| 0.8085 V | 9.717 ps | 8.925 ps | 9.326 ps | 9.312 ps | +0.030% |
| 0.8277 V | 9.516 ps | 8.676 ps | 9.096 ps | 9.102 ps | -0.030% |
| 0.8470 V | 9.341 ps | 8.455 ps | 8.887 ps | 8.911 ps | -0.007% |

## L at tt

Parameters from `obringdelay characterise --flavour L --corner tt` at commit b527151; ngspice results from the chain bench of `signoff run signoff/obringdelay.toml -D flavour=L -D corners=tt` (verdict PASS).

| parameter | C_L quadratic in V | constant C_L |
|---|---|---|
| r | 1.0419 | 1.0374 |
| C_L at V_nom | 4.072 fF | 4.045 fF |
| gamma_1, gamma_2 | -0.0281, -0.1049 | 0, 0 |

C_L,meas (charge out of the stage 5 output pin at 0.7 V, no added load) is 3.660 fF, and k_weight is 0.9818. At 0.7 V, V_TA is 296.0 mV (NMOS) and 315.0 mV (PMOS), with 6 and 6 fins.

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. A ratio is the worst, over the points, of each point's error over its allowance (5% or 2 ps, whichever is larger). Only the first row is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, C_L quadratic in V | 0.44% | 0.02% | 0.088 | 4.47% | 2.25% | 0.131 |
| triangle current, constant C_L | 0.68% | 0.13% | 0.137 | 5.17% | 2.36% | 0.196 |
| weighted Idsat | 4.34% | 1.67% | 0.868 | 32.48% | 26.62% | 1.268 |
| effective drive current | 4.74% | 2.70% | 0.947 | 12.17% | 9.83% | 0.485 |
| paper (HSPICE, 10-stage chain) | 0.6% | | | 2.8% | | |

The jitter pair at 0.7175 V and 0.6825 V with 2 fF moved by 0.002 ps when run again at reltol 1e-5 and a 0.2 ps step.

Threshold definition, stages 5 (pull-down) and 6 (pull-up), with no added load. t_DPD runs from the input crossing V_TAN to the output crossing V - V_TAP, t_DPU from V - V_TAP to V_TAN, and both are measured again at the delay threshold (50%). Over all 27 chain runs of the fit and of the bench, the two sums differ by at most 0.032%.

| supply | t_DPD at V_TA | t_DPU at V_TA | t_DPD at 50% | t_DPU at 50% | sum difference |
|---|---|---|---|---|---|
| 0.6300 V | 12.619 ps | 11.982 ps | 12.187 ps | 12.412 ps | +0.012% |
| 0.6475 V | 12.227 ps | 11.520 ps | 11.748 ps | 12.004 ps | -0.022% |
| 0.6650 V | 11.880 ps | 11.106 ps | 11.351 ps | 11.635 ps | -0.001% |
| 0.6825 V | 11.566 ps | 10.737 ps | 10.989 ps | 11.309 ps | +0.019% |
| 0.7000 V | 11.281 ps | 10.403 ps | 10.669 ps | 11.017 ps | -0.012% |
| 0.7175 V | 11.028 ps | 10.101 ps | 10.378 ps | 10.750 ps | +0.005% |
| 0.7350 V | 10.797 ps | 9.827 ps | 10.113 ps | 10.513 ps | -0.009% |
| 0.7525 V | 10.588 ps | 9.582 ps | 9.872 ps | 10.292 ps | +0.032% |
| 0.7700 V | 10.397 ps | 9.356 ps | 9.654 ps | 10.098 ps | +0.010% |

## L at ss

Parameters from `obringdelay characterise --flavour L --corner ss` at commit b527151; ngspice results from the chain bench of `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ss` (verdict PASS).

| parameter | C_L quadratic in V | constant C_L |
|---|---|---|
| r | 1.0415 | 1.0384 |
| C_L at V_nom | 3.779 fF | 3.761 fF |
| gamma_1, gamma_2 | -0.0175, -0.1377 | 0, 0 |

C_L,meas (charge out of the stage 5 output pin at 0.63 V, no added load) is 3.393 fF, and k_weight is 0.9639. At 0.63 V, V_TA is 280.5 mV (NMOS) and 277.4 mV (PMOS), with 6 and 6 fins.

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. A ratio is the worst, over the points, of each point's error over its allowance (5% or 2 ps, whichever is larger). Only the first row is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, C_L quadratic in V | 0.44% | 0.06% | 0.087 | 2.74% | 1.40% | 0.138 |
| triangle current, constant C_L | 0.66% | 0.16% | 0.132 | 3.34% | 1.49% | 0.215 |
| weighted Idsat | 3.91% | 1.40% | 0.783 | 19.56% | 17.21% | 1.353 |
| effective drive current | 2.76% | 0.64% | 0.552 | 4.08% | 3.20% | 0.274 |
| paper (HSPICE, 10-stage chain) | 0.6% | | | 2.8% | | |

The jitter pair at 0.64575 V and 0.61425 V with 2 fF moved by 0.001 ps when run again at reltol 1e-5 and a 0.2 ps step.

Threshold definition, stages 5 (pull-down) and 6 (pull-up), with no added load. t_DPD runs from the input crossing V_TAN to the output crossing V - V_TAP, t_DPU from V - V_TAP to V_TAN, and both are measured again at the delay threshold (50%). Over all 27 chain runs of the fit and of the bench, the two sums differ by at most 0.014%.

| supply | t_DPD at V_TA | t_DPU at V_TA | t_DPD at 50% | t_DPU at 50% | sum difference |
|---|---|---|---|---|---|
| 0.5670 V | 17.970 ps | 17.799 ps | 18.099 ps | 17.672 ps | -0.010% |
| 0.5827 V | 17.318 ps | 17.080 ps | 17.357 ps | 17.041 ps | -0.000% |
| 0.5985 V | 16.727 ps | 16.432 ps | 16.687 ps | 16.472 ps | -0.001% |
| 0.6142 V | 16.195 ps | 15.841 ps | 16.079 ps | 15.958 ps | -0.004% |
| 0.6300 V | 15.709 ps | 15.309 ps | 15.526 ps | 15.492 ps | +0.002% |
| 0.6458 V | 15.271 ps | 14.822 ps | 15.022 ps | 15.071 ps | -0.001% |
| 0.6615 V | 14.868 ps | 14.378 ps | 14.559 ps | 14.682 ps | +0.014% |
| 0.6773 V | 14.501 ps | 13.971 ps | 14.136 ps | 14.334 ps | +0.002% |
| 0.6930 V | 14.165 ps | 13.597 ps | 13.748 ps | 14.012 ps | +0.006% |

## L at ff

Parameters from `obringdelay characterise --flavour L --corner ff` at commit b527151; ngspice results from the chain bench of `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ff` (verdict PASS).

| parameter | C_L quadratic in V | constant C_L |
|---|---|---|
| r | 1.0422 | 1.0471 |
| C_L at V_nom | 4.540 fF | 4.575 fF |
| gamma_1, gamma_2 | 0.0331, 0.1404 | 0, 0 |

C_L,meas (charge out of the stage 5 output pin at 0.77 V, no added load) is 4.070 fF, and k_weight is 1.0062. At 0.77 V, V_TA is 294.5 mV (NMOS) and 327.5 mV (PMOS), with 6 and 6 fins.

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. A ratio is the worst, over the points, of each point's error over its allowance (5% or 2 ps, whichever is larger). Only the first row is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, C_L quadratic in V | 0.37% | 0.05% | 0.074 | 6.01% | 2.74% | 0.104 |
| triangle current, constant C_L | 0.55% | 0.12% | 0.110 | 10.41% | 4.32% | 0.169 |
| weighted Idsat | 4.55% | 1.78% | 0.911 | 49.46% | 38.53% | 1.093 |
| effective drive current | 5.71% | 3.38% | 1.143 | 24.07% | 18.62% | 0.502 |
| paper (HSPICE, 10-stage chain) | 0.6% | | | 2.8% | | |

The jitter pair at 0.78925 V and 0.75075 V with 2 fF moved by 0.000 ps when run again at reltol 1e-5 and a 0.2 ps step.

Threshold definition, stages 5 (pull-down) and 6 (pull-up), with no added load. t_DPD runs from the input crossing V_TAN to the output crossing V - V_TAP, t_DPU from V - V_TAP to V_TAN, and both are measured again at the delay threshold (50%). Over all 27 chain runs of the fit and of the bench, the two sums differ by at most 0.055%.

| supply | t_DPD at V_TA | t_DPU at V_TA | t_DPD at 50% | t_DPU at 50% | sum difference |
|---|---|---|---|---|---|
| 0.6930 V | 9.568 ps | 8.734 ps | 8.960 ps | 9.342 ps | +0.001% |
| 0.7123 V | 9.343 ps | 8.448 ps | 8.701 ps | 9.095 ps | -0.030% |
| 0.7315 V | 9.143 ps | 8.198 ps | 8.469 ps | 8.869 ps | +0.011% |
| 0.7508 V | 8.967 ps | 7.968 ps | 8.266 ps | 8.670 ps | -0.010% |
| 0.7700 V | 8.806 ps | 7.762 ps | 8.077 ps | 8.490 ps | +0.006% |
| 0.7893 V | 8.662 ps | 7.577 ps | 7.913 ps | 8.335 ps | -0.055% |
| 0.8085 V | 8.534 ps | 7.414 ps | 7.757 ps | 8.190 ps | +0.006% |
| 0.8277 V | 8.419 ps | 7.263 ps | 7.628 ps | 8.059 ps | -0.024% |
| 0.8470 V | 8.317 ps | 7.129 ps | 7.505 ps | 7.942 ps | -0.003% |

## SL at tt

Parameters from `obringdelay characterise --flavour SL --corner tt` at commit b527151; ngspice results from the chain bench of `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=tt` (verdict PASS).

| parameter | C_L quadratic in V | constant C_L |
|---|---|---|
| r | 1.0641 | 1.0808 |
| C_L at V_nom | 4.274 fF | 4.376 fF |
| gamma_1, gamma_2 | 0.1131, 0.5016 | 0, 0 |

C_L,meas (charge out of the stage 5 output pin at 0.7 V, no added load) is 3.798 fF, and k_weight is 1.0502. At 0.7 V, V_TA is 232.5 mV (NMOS) and 258.4 mV (PMOS), with 6 and 6 fins.

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. A ratio is the worst, over the points, of each point's error over its allowance (5% or 2 ps, whichever is larger). Only the first row is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, C_L quadratic in V | 0.15% | 0.05% | 0.029 | 3.18% | 1.09% | 0.066 |
| triangle current, constant C_L | 1.29% | 0.36% | 0.257 | 24.93% | 12.55% | 0.346 |
| weighted Idsat | 4.45% | 1.71% | 0.889 | 48.59% | 39.54% | 1.086 |
| effective drive current | 3.65% | 1.57% | 0.730 | 19.54% | 15.26% | 0.413 |
| paper (HSPICE, 10-stage chain) | 0.6% | | | 2.8% | | |

The jitter pair at 0.7175 V and 0.6825 V with 2 fF moved by 0.000 ps when run again at reltol 1e-5 and a 0.2 ps step.

Threshold definition, stages 5 (pull-down) and 6 (pull-up), with no added load. t_DPD runs from the input crossing V_TAN to the output crossing V - V_TAP, t_DPU from V - V_TAP to V_TAN, and both are measured again at the delay threshold (50%). Over all 27 chain runs of the fit and of the bench, the two sums differ by at most 0.027%.

| supply | t_DPD at V_TA | t_DPU at V_TA | t_DPD at 50% | t_DPU at 50% | sum difference |
|---|---|---|---|---|---|
| 0.6300 V | 10.537 ps | 9.561 ps | 9.667 ps | 10.434 ps | -0.016% |
| 0.6475 V | 10.315 ps | 9.303 ps | 9.418 ps | 10.197 ps | +0.011% |
| 0.6650 V | 10.112 ps | 9.070 ps | 9.199 ps | 9.986 ps | -0.016% |
| 0.6825 V | 9.929 ps | 8.861 ps | 8.999 ps | 9.796 ps | -0.027% |
| 0.7000 V | 9.761 ps | 8.672 ps | 8.820 ps | 9.615 ps | -0.011% |
| 0.7175 V | 9.606 ps | 8.505 ps | 8.652 ps | 9.460 ps | -0.009% |
| 0.7350 V | 9.465 ps | 8.354 ps | 8.503 ps | 9.316 ps | +0.003% |
| 0.7525 V | 9.335 ps | 8.220 ps | 8.370 ps | 9.187 ps | -0.009% |
| 0.7700 V | 9.215 ps | 8.101 ps | 8.252 ps | 9.068 ps | -0.023% |

## SL at ss

Parameters from `obringdelay characterise --flavour SL --corner ss` at commit b527151; ngspice results from the chain bench of `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ss` (verdict PASS).

| parameter | C_L quadratic in V | constant C_L |
|---|---|---|
| r | 1.0645 | 1.0737 |
| C_L at V_nom | 3.961 fF | 4.010 fF |
| gamma_1, gamma_2 | 0.0540, 0.1885 | 0, 0 |

C_L,meas (charge out of the stage 5 output pin at 0.63 V, no added load) is 3.510 fF, and k_weight is 1.0270. At 0.63 V, V_TA is 226.9 mV (NMOS) and 229.2 mV (PMOS), with 6 and 6 fins.

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. A ratio is the worst, over the points, of each point's error over its allowance (5% or 2 ps, whichever is larger). Only the first row is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, C_L quadratic in V | 0.18% | 0.03% | 0.035 | 2.33% | 1.04% | 0.077 |
| triangle current, constant C_L | 0.66% | 0.23% | 0.133 | 10.06% | 5.00% | 0.237 |
| weighted Idsat | 3.96% | 1.43% | 0.791 | 28.07% | 24.33% | 1.094 |
| effective drive current | 3.95% | 1.05% | 0.790 | 7.54% | 6.39% | 0.307 |
| paper (HSPICE, 10-stage chain) | 0.6% | | | 2.8% | | |

The jitter pair at 0.64575 V and 0.61425 V with 2 fF moved by 0.000 ps when run again at reltol 1e-5 and a 0.2 ps step.

Threshold definition, stages 5 (pull-down) and 6 (pull-up), with no added load. t_DPD runs from the input crossing V_TAN to the output crossing V - V_TAP, t_DPU from V - V_TAP to V_TAN, and both are measured again at the delay threshold (50%). Over all 27 chain runs of the fit and of the bench, the two sums differ by at most 0.018%.

| supply | t_DPD at V_TA | t_DPU at V_TA | t_DPD at 50% | t_DPU at 50% | sum difference |
|---|---|---|---|---|---|
| 0.5670 V | 14.173 ps | 13.803 ps | 13.665 ps | 14.311 ps | -0.001% |
| 0.5827 V | 13.819 ps | 13.398 ps | 13.255 ps | 13.960 ps | +0.011% |
| 0.5985 V | 13.492 ps | 13.031 ps | 12.882 ps | 13.640 ps | +0.003% |
| 0.6142 V | 13.191 ps | 12.697 ps | 12.536 ps | 13.353 ps | +0.000% |
| 0.6300 V | 12.914 ps | 12.393 ps | 12.220 ps | 13.084 ps | +0.012% |
| 0.6458 V | 12.655 ps | 12.119 ps | 11.933 ps | 12.838 ps | +0.009% |
| 0.6615 V | 12.416 ps | 11.866 ps | 11.673 ps | 12.614 ps | -0.018% |
| 0.6773 V | 12.192 ps | 11.638 ps | 11.425 ps | 12.405 ps | +0.003% |
| 0.6930 V | 11.985 ps | 11.430 ps | 11.200 ps | 12.213 ps | +0.007% |

## SL at ff

Parameters from `obringdelay characterise --flavour SL --corner ff` at commit b527151; ngspice results from the chain bench of `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ff` (verdict PASS).

| parameter | C_L quadratic in V | constant C_L |
|---|---|---|
| r | 1.0503 | 1.1037 |
| C_L at V_nom | 4.788 fF | 5.142 fF |
| gamma_1, gamma_2 | 0.3452, 1.3516 | 0, 0 |

C_L,meas (charge out of the stage 5 output pin at 0.77 V, no added load) is 4.239 fF, and k_weight is 1.0735. At 0.77 V, V_TA is 219.5 mV (NMOS) and 259.0 mV (PMOS), with 6 and 6 fins.

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. A ratio is the worst, over the points, of each point's error over its allowance (5% or 2 ps, whichever is larger). Only the first row is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, C_L quadratic in V | 0.16% | 0.05% | 0.031 | 9.38% | 2.60% | 0.076 |
| triangle current, constant C_L | 3.69% | 1.43% | 0.737 | 89.73% | 48.63% | 0.807 |
| weighted Idsat | 4.67% | 1.82% | 0.934 | 75.84% | 59.09% | 0.970 |
| effective drive current | 4.14% | 1.89% | 0.828 | 38.42% | 28.13% | 0.421 |
| paper (HSPICE, 10-stage chain) | 0.6% | | | 2.8% | | |

The jitter pair at 0.78925 V and 0.75075 V with 2 fF moved by 0.001 ps when run again at reltol 1e-5 and a 0.2 ps step.

Threshold definition, stages 5 (pull-down) and 6 (pull-up), with no added load. t_DPD runs from the input crossing V_TAN to the output crossing V - V_TAP, t_DPU from V - V_TAP to V_TAN, and both are measured again at the delay threshold (50%). Over all 27 chain runs of the fit and of the bench, the two sums differ by at most 0.042%.

| supply | t_DPD at V_TA | t_DPU at V_TA | t_DPD at 50% | t_DPU at 50% | sum difference |
|---|---|---|---|---|---|
| 0.6930 V | 8.396 ps | 7.287 ps | 7.481 ps | 8.201 ps | +0.004% |
| 0.7123 V | 8.263 ps | 7.125 ps | 7.339 ps | 8.049 ps | +0.000% |
| 0.7315 V | 8.144 ps | 6.980 ps | 7.206 ps | 7.915 ps | +0.023% |
| 0.7508 V | 8.039 ps | 6.850 ps | 7.095 ps | 7.788 ps | +0.037% |
| 0.7700 V | 7.943 ps | 6.734 ps | 6.996 ps | 7.687 ps | -0.042% |
| 0.7893 V | 7.858 ps | 6.631 ps | 6.910 ps | 7.581 ps | -0.005% |
| 0.8085 V | 7.784 ps | 6.538 ps | 6.830 ps | 7.498 ps | -0.032% |
| 0.8277 V | 7.718 ps | 6.455 ps | 6.755 ps | 7.420 ps | -0.019% |
| 0.8470 V | 7.659 ps | 6.382 ps | 6.690 ps | 7.351 ps | -0.004% |
