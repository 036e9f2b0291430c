# Chain delay and jitter

The 10-stage FO3 INVx2 chain is predicted by three stage models from the device sweeps and compared with direct ngspice runs at supply and load points that no fit used. This file is written by `obringdelay report` from the parameter files and the chain bench results of signoff.

## R at tt

Parameters from `obringdelay characterise --flavour R --corner tt --jobs 4` at commit unknown; unseen points from `signoff run signoff/obringdelay.toml -D flavour=R -D corners=tt` (verdict PASS).

| parameter | value |
|---|---|
| r (fitted) | 1.0354 |
| C_L (fitted, triangle) | 4.006 fF |
| C_L,meas (chain, nominal supply, no added load) | 4.696 fF |
| k_weight (fitted) | 1.1648 |
| V_TA nmos, pmos at 0.7 V | 351.7 mV, 356.4 mV |
| W nmos, pmos | 6 fins, 6 fins |

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. The ratio is the worst error over that point's allowance (5% or 2 ps, whichever is larger); only the triangle model is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current | 0.88% | 0.62% | 0.176 | 7.46% | 3.09% | 0.493 |
| weighted Idsat | 4.89% | 1.96% | 0.979 | 23.89% | 16.85% | 1.744 |
| effective drive current | 33.25% | 28.80% | 6.649 | 37.05% | 28.41% | 2.219 |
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

The jitter pair at 0.7175 V and 0.6825 V with 2 fF moved by 0.006 ps when rerun at reltol 1e-5 and a 0.2 ps step.

Threshold definition. The sum of one pull-down and one pull-up stage delay (stages 5 and 6) measured from V_TAN crossing to V_TAN crossing, against the same sum at 50%.

| supply | added load | sum at V_TA | sum at 50% | difference |
|---|---|---|---|---|
| 0.6300 V | 1 fF | 40.977 ps | 40.977 ps | -0.001% |
| 0.6475 V | 0 fF | 30.967 ps | 30.967 ps | +0.001% |
| 0.6475 V | 1 fF | 38.931 ps | 38.932 ps | -0.005% |
| 0.6475 V | 2 fF | 46.873 ps | 46.872 ps | +0.003% |
| 0.6650 V | 1 fF | 37.133 ps | 37.133 ps | +0.002% |
| 0.6825 V | 0 fF | 28.322 ps | 28.326 ps | -0.014% |
| 0.6825 V | 1 fF | 35.541 ps | 35.540 ps | +0.003% |
| 0.6825 V | 2 fF | 42.732 ps | 42.729 ps | +0.008% |
| 0.7000 V | 1 fF | 34.126 ps | 34.126 ps | -0.002% |
| 0.7175 V | 0 fF | 26.235 ps | 26.238 ps | -0.011% |
| 0.7175 V | 1 fF | 32.861 ps | 32.861 ps | +0.000% |
| 0.7175 V | 2 fF | 39.459 ps | 39.460 ps | -0.002% |
| 0.7350 V | 1 fF | 31.731 ps | 31.730 ps | +0.006% |
| 0.7525 V | 0 fF | 24.567 ps | 24.566 ps | +0.005% |
| 0.7525 V | 1 fF | 30.717 ps | 30.717 ps | -0.002% |
| 0.7525 V | 2 fF | 36.834 ps | 36.835 ps | -0.005% |
| 0.7700 V | 1 fF | 29.797 ps | 29.801 ps | -0.012% |

## SL at tt

Parameters from `obringdelay characterise --flavour SL --corner tt --jobs 4` at commit unknown; unseen points from `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=tt` (verdict PASS).

| parameter | value |
|---|---|
| r (fitted) | 1.0808 |
| C_L (fitted, triangle) | 4.376 fF |
| C_L,meas (chain, nominal supply, no added load) | 5.064 fF |
| k_weight (fitted) | 1.3389 |
| V_TA nmos, pmos at 0.7 V | 232.5 mV, 258.4 mV |
| W nmos, pmos | 6 fins, 6 fins |

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. The ratio is the worst error over that point's allowance (5% or 2 ps, whichever is larger); only the triangle model is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current | 1.29% | 0.36% | 0.257 | 24.93% | 12.54% | 0.346 |
| weighted Idsat | 4.94% | 1.88% | 0.989 | 50.87% | 39.65% | 1.167 |
| effective drive current | 33.31% | 28.05% | 6.662 | 59.39% | 46.68% | 1.217 |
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

The jitter pair at 0.7175 V and 0.6825 V with 2 fF moved by 0.002 ps when rerun at reltol 1e-5 and a 0.2 ps step.

Threshold definition. The sum of one pull-down and one pull-up stage delay (stages 5 and 6) measured from V_TAN crossing to V_TAN crossing, against the same sum at 50%.

| supply | added load | sum at V_TA | sum at 50% | difference |
|---|---|---|---|---|
| 0.6300 V | 1 fF | 24.884 ps | 24.882 ps | +0.010% |
| 0.6475 V | 0 fF | 19.618 ps | 19.615 ps | +0.011% |
| 0.6475 V | 1 fF | 24.263 ps | 24.264 ps | -0.004% |
| 0.6475 V | 2 fF | 28.886 ps | 28.888 ps | -0.007% |
| 0.6650 V | 1 fF | 23.701 ps | 23.700 ps | +0.005% |
| 0.6825 V | 0 fF | 18.789 ps | 18.794 ps | -0.027% |
| 0.6825 V | 1 fF | 23.193 ps | 23.198 ps | -0.022% |
| 0.6825 V | 2 fF | 27.578 ps | 27.576 ps | +0.007% |
| 0.7000 V | 1 fF | 22.734 ps | 22.730 ps | +0.018% |
| 0.7175 V | 0 fF | 18.111 ps | 18.112 ps | -0.009% |
| 0.7175 V | 1 fF | 22.317 ps | 22.317 ps | +0.000% |
| 0.7175 V | 2 fF | 26.504 ps | 26.504 ps | +0.000% |
| 0.7350 V | 1 fF | 21.939 ps | 21.937 ps | +0.009% |
| 0.7525 V | 0 fF | 17.555 ps | 17.557 ps | -0.009% |
| 0.7525 V | 1 fF | 21.596 ps | 21.598 ps | -0.007% |
| 0.7525 V | 2 fF | 25.619 ps | 25.621 ps | -0.009% |
| 0.7700 V | 1 fF | 21.285 ps | 21.282 ps | +0.017% |
