# Chain delay and jitter

The 10-stage FO3 INVx2 chain is predicted by three stage models from the device sweeps and compared with direct ngspice runs at supply and load points that no fit used. This file is written by `obringdelay report` from the parameter files and the chain bench results of signoff.

## R at tt

Parameters from `obringdelay characterise --flavour R --corner tt` at commit f19aae4; unseen points from `signoff run signoff/obringdelay.toml -D flavour=R -D corners=tt` (verdict PASS).

| parameter | value |
|---|---|
| r (fitted) | 1.0354 |
| C_L (fitted, triangle) | 4.006 fF |
| C_L,meas (charge out of the stage 5 output pin, nominal supply, no added load) | 3.522 fF |
| k_weight (fitted) | 0.9156 |
| V_TA nmos, pmos at 0.7 V | 351.7 mV, 356.4 mV |
| W nmos, pmos | 6 fins, 6 fins |

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. The ratio is the worst error over that point's allowance (5% or 2 ps, whichever is larger); only the triangle model is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current | 0.88% | 0.62% | 0.176 | 7.47% | 3.09% | 0.493 |
| weighted Idsat | 4.11% | 1.62% | 0.821 | 20.15% | 16.60% | 1.393 |
| effective drive current | 4.19% | 2.25% | 0.839 | 2.79% | 1.23% | 0.168 |
| paper (HSPICE, 10-stage chain) | 0.6% | | | 2.8% | | |

Histogram of the triangle model's errors at the unseen points (count of points a bin, percent).

| error bin | delay | jitter |
|---|---|---|
| below -10 | 0 | 0 |
| -10 to -5 | 0 | 0 |
| -5 to -2 | 0 | 2 |
| -2 to -1 | 0 | 0 |
| -1 to -0.5 | 12 | 0 |
| -0.5 to 0 | 3 | 1 |
| 0 to 0.5 | 2 | 0 |
| 0.5 to 1 | 0 | 1 |
| 1 to 2 | 0 | 1 |
| 2 to 5 | 0 | 3 |
| 5 to 10 | 0 | 1 |
| 10 and above | 0 | 0 |

The jitter pair at 0.7175 V and 0.6825 V with 2 fF moved by 0.011 ps when rerun at reltol 1e-5 and a 0.2 ps step.

Threshold definition. The sum of one pull-down and one pull-up stage delay (stages 5 and 6), measured from V_TAN crossing to V_TAN crossing and at the header's rising delay threshold (50%), for every chain run of the fit and of the bench.

| run | supply | added load | sum at V_TA | sum at 50% | difference |
|---|---|---|---|---|---|
| training | 0.6300 V | 0 fF | 32.558 ps | 32.559 ps | -0.003% |
| training | 0.6300 V | 2 fF | 49.369 ps | 49.369 ps | +0.001% |
| training | 0.6650 V | 0 fF | 29.565 ps | 29.563 ps | +0.005% |
| training | 0.6650 V | 2 fF | 44.674 ps | 44.673 ps | +0.002% |
| training | 0.7000 V | 0 fF | 27.225 ps | 27.226 ps | -0.001% |
| training | 0.7000 V | 2 fF | 41.002 ps | 41.002 ps | +0.000% |
| training | 0.7350 V | 0 fF | 25.357 ps | 25.362 ps | -0.021% |
| training | 0.7350 V | 2 fF | 38.075 ps | 38.075 ps | -0.001% |
| training | 0.7700 V | 0 fF | 23.857 ps | 23.858 ps | -0.005% |
| training | 0.7700 V | 2 fF | 35.712 ps | 35.713 ps | -0.005% |
| unseen | 0.6300 V | 1 fF | 40.976 ps | 40.976 ps | -0.000% |
| unseen | 0.6475 V | 0 fF | 30.966 ps | 30.966 ps | +0.001% |
| unseen | 0.6475 V | 1 fF | 38.930 ps | 38.932 ps | -0.005% |
| unseen | 0.6475 V | 2 fF | 46.872 ps | 46.870 ps | +0.003% |
| unseen | 0.6650 V | 1 fF | 37.133 ps | 37.132 ps | +0.003% |
| unseen | 0.6825 V | 0 fF | 28.321 ps | 28.325 ps | -0.014% |
| unseen | 0.6825 V | 1 fF | 35.541 ps | 35.540 ps | +0.003% |
| unseen | 0.6825 V | 2 fF | 42.732 ps | 42.728 ps | +0.008% |
| unseen | 0.7000 V | 1 fF | 34.125 ps | 34.126 ps | -0.002% |
| unseen | 0.7175 V | 0 fF | 26.235 ps | 26.238 ps | -0.011% |
| unseen | 0.7175 V | 1 fF | 32.861 ps | 32.861 ps | +0.000% |
| unseen | 0.7175 V | 2 fF | 39.459 ps | 39.459 ps | -0.002% |
| unseen | 0.7350 V | 1 fF | 31.731 ps | 31.729 ps | +0.006% |
| unseen | 0.7525 V | 0 fF | 24.567 ps | 24.566 ps | +0.005% |
| unseen | 0.7525 V | 1 fF | 30.716 ps | 30.717 ps | -0.002% |
| unseen | 0.7525 V | 2 fF | 36.833 ps | 36.835 ps | -0.005% |
| unseen | 0.7700 V | 1 fF | 29.797 ps | 29.801 ps | -0.012% |

## SL at tt

Parameters from `obringdelay characterise --flavour SL --corner tt` at commit f19aae4; unseen points from `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=tt` (verdict PASS).

| parameter | value |
|---|---|
| r (fitted) | 1.0808 |
| C_L (fitted, triangle) | 4.376 fF |
| C_L,meas (charge out of the stage 5 output pin, nominal supply, no added load) | 3.798 fF |
| k_weight (fitted) | 1.0502 |
| V_TA nmos, pmos at 0.7 V | 232.5 mV, 258.4 mV |
| W nmos, pmos | 6 fins, 6 fins |

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. The ratio is the worst error over that point's allowance (5% or 2 ps, whichever is larger); only the triangle model is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current | 1.29% | 0.36% | 0.257 | 24.92% | 12.54% | 0.346 |
| weighted Idsat | 4.45% | 1.71% | 0.889 | 48.59% | 39.54% | 1.086 |
| effective drive current | 3.65% | 1.57% | 0.730 | 19.54% | 15.26% | 0.413 |
| paper (HSPICE, 10-stage chain) | 0.6% | | | 2.8% | | |

Histogram of the triangle model's errors at the unseen points (count of points a bin, percent).

| error bin | delay | jitter |
|---|---|---|
| below -10 | 0 | 0 |
| -10 to -5 | 0 | 0 |
| -5 to -2 | 0 | 0 |
| -2 to -1 | 1 | 0 |
| -1 to -0.5 | 4 | 0 |
| -0.5 to 0 | 6 | 0 |
| 0 to 0.5 | 4 | 0 |
| 0.5 to 1 | 1 | 0 |
| 1 to 2 | 1 | 0 |
| 2 to 5 | 0 | 1 |
| 5 to 10 | 0 | 2 |
| 10 and above | 0 | 6 |

The jitter pair at 0.7175 V and 0.6825 V with 2 fF moved by 0.001 ps when rerun at reltol 1e-5 and a 0.2 ps step.

Threshold definition. The sum of one pull-down and one pull-up stage delay (stages 5 and 6), measured from V_TAN crossing to V_TAN crossing and at the header's rising delay threshold (50%), for every chain run of the fit and of the bench.

| run | supply | added load | sum at V_TA | sum at 50% | difference |
|---|---|---|---|---|---|
| training | 0.6300 V | 0 fF | 20.098 ps | 20.101 ps | -0.016% |
| training | 0.6300 V | 2 fF | 29.644 ps | 29.648 ps | -0.011% |
| training | 0.6650 V | 0 fF | 19.182 ps | 19.185 ps | -0.016% |
| training | 0.6650 V | 2 fF | 28.200 ps | 28.202 ps | -0.006% |
| training | 0.7000 V | 0 fF | 18.433 ps | 18.435 ps | -0.012% |
| training | 0.7000 V | 2 fF | 27.015 ps | 27.014 ps | +0.001% |
| training | 0.7350 V | 0 fF | 17.819 ps | 17.819 ps | +0.003% |
| training | 0.7350 V | 2 fF | 26.040 ps | 26.040 ps | -0.000% |
| training | 0.7700 V | 0 fF | 17.316 ps | 17.320 ps | -0.024% |
| training | 0.7700 V | 2 fF | 25.236 ps | 25.241 ps | -0.017% |
| unseen | 0.6300 V | 1 fF | 24.884 ps | 24.882 ps | +0.010% |
| unseen | 0.6475 V | 0 fF | 19.618 ps | 19.615 ps | +0.011% |
| unseen | 0.6475 V | 1 fF | 24.263 ps | 24.264 ps | -0.004% |
| unseen | 0.6475 V | 2 fF | 28.886 ps | 28.888 ps | -0.007% |
| unseen | 0.6650 V | 1 fF | 23.701 ps | 23.700 ps | +0.005% |
| unseen | 0.6825 V | 0 fF | 18.789 ps | 18.794 ps | -0.027% |
| unseen | 0.6825 V | 1 fF | 23.193 ps | 23.198 ps | -0.022% |
| unseen | 0.6825 V | 2 fF | 27.578 ps | 27.576 ps | +0.007% |
| unseen | 0.7000 V | 1 fF | 22.734 ps | 22.730 ps | +0.018% |
| unseen | 0.7175 V | 0 fF | 18.111 ps | 18.112 ps | -0.009% |
| unseen | 0.7175 V | 1 fF | 22.317 ps | 22.317 ps | +0.000% |
| unseen | 0.7175 V | 2 fF | 26.504 ps | 26.504 ps | +0.000% |
| unseen | 0.7350 V | 1 fF | 21.939 ps | 21.937 ps | +0.009% |
| unseen | 0.7525 V | 0 fF | 17.555 ps | 17.557 ps | -0.009% |
| unseen | 0.7525 V | 1 fF | 21.596 ps | 21.598 ps | -0.007% |
| unseen | 0.7525 V | 2 fF | 25.619 ps | 25.621 ps | -0.009% |
| unseen | 0.7700 V | 1 fF | 21.285 ps | 21.282 ps | +0.017% |
