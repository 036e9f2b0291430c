# Chain delay and jitter

The 10-stage FO3 INVx2 chain is predicted by four stage models from the device sweeps and compared with direct ngspice runs at supply and load points that no fit used. The triangle current model with r and C_L quadratic in supply is the gated one, and the paper's constant C_L is fitted beside it. This file is written by `obringdelay report` from the parameter files and the chain bench results of signoff, and each section names the runs that made it.

## Summary

Worst ratios over the chain points that no fit used (at most 1 passes) and worst relative jitter error, for both triangle fits.

| variant | delay ratio | jitter ratio | jitter worst | constant C_L: delay ratio | jitter ratio | jitter worst |
|---|---|---|---|---|---|---|
| R-tt | 0.011 | 0.008 | 0.12% | 0.176 | 0.492 | 7.45% |
| R-ss | 0.014 | 0.060 | 0.46% | 0.346 | 0.718 | 6.35% |
| R-ff | 0.019 | 0.040 | 1.04% | 0.108 | 0.322 | 8.66% |
| L-tt | 0.017 | 0.035 | 0.82% | 0.137 | 0.196 | 5.17% |
| L-ss | 0.012 | 0.014 | 0.19% | 0.132 | 0.215 | 3.34% |
| L-ff | 0.019 | 0.036 | 1.58% | 0.110 | 0.169 | 10.41% |
| SL-tt | 0.014 | 0.024 | 0.95% | 0.257 | 0.346 | 24.93% |
| SL-ss | 0.013 | 0.020 | 0.47% | 0.133 | 0.237 | 10.06% |
| SL-ff | 0.008 | 0.005 | 0.53% | 0.737 | 0.807 | 89.73% |

## Where the jitter error comes from

Figures from the training runs and the device sweeps of `obringdelay characterise` at commit 249aba4, refitted by `obringdelay report`; no unseen point enters this section. The saturation law is the linear (alpha = 1) law throughout.

### Leave one training supply out

Every form below is fitted to the training runs without one training supply at a time and predicts the delays at that supply and the jitters of the pairs it belongs to, all of them measured training runs. No unseen point enters. An inner fold leaves out a supply between two others, as every unseen point lies between training supplies; an end fold leaves out the lowest or highest supply, so its prediction extrapolates. Each variant column gives the worst relative jitter error over the inner folds; the last three columns give the largest over the variants of that figure, of the inner folds' delay ratio and of the end folds' worst relative jitter error. The form chosen is the one whose largest inner-fold jitter error over the variants is least.

| smoothing of V_TA and K, form | R-tt | R-ss | R-ff | L-tt | L-ss | L-ff | SL-tt | SL-ss | SL-ff | inner jitter worst | inner delay ratio | end jitter worst |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| quadratic smoothing, r constant, constant C_L, allowance weights | 9.62% | 9.14% | 9.78% | 6.97% | 4.36% | 10.47% | 28.45% | 10.78% | 112.66% | 112.66% | 0.557 | 110.99% |
| quadratic smoothing, r constant, constant C_L, relative weights | 9.63% | 8.61% | 12.22% | 5.40% | 3.79% | 9.14% | 23.84% | 9.14% | 84.10% | 84.10% | 4.462 | 69.10% |
| quadratic smoothing, r constant, C_L linear in V, allowance weights | 10.35% | 7.39% | 13.35% | 5.89% | 4.34% | 7.34% | 15.74% | 5.87% | 53.57% | 53.57% | 0.142 | 53.78% |
| quadratic smoothing, r constant, C_L linear in V, relative weights | 10.30% | 7.30% | 13.61% | 5.63% | 4.06% | 4.77% | 15.14% | 4.64% | 63.38% | 63.38% | 0.664 | 47.83% |
| quadratic smoothing, r constant, C_L quadratic in V, allowance weights | 2.96% | 4.44% | 6.67% | 6.22% | 3.08% | 8.04% | 4.83% | 3.04% | 10.61% | 10.61% | 0.072 | 12.97% |
| quadratic smoothing, r constant, C_L quadratic in V, relative weights | 2.54% | 4.17% | 7.30% | 6.01% | 2.63% | 9.62% | 9.31% | 3.42% | 10.36% | 10.36% | 0.496 | 9.57% |
| quadratic smoothing, r constant, C_L scaled from C_L,meas(V), allowance weights | 15.34% | 8.37% | 24.55% | 18.68% | 12.14% | 20.91% | 13.32% | 9.56% | 76.79% | 76.79% | 0.494 | 76.07% |
| quadratic smoothing, r constant, C_L scaled from C_L,meas(V), relative weights | 13.59% | 7.86% | 18.51% | 11.87% | 9.31% | 12.80% | 15.79% | 8.06% | 74.36% | 74.36% | 2.662 | 60.82% |
| quadratic smoothing, r linear in V, constant C_L, allowance weights | 10.64% | 7.96% | 13.29% | 5.23% | 4.45% | 8.96% | 19.80% | 7.66% | 67.15% | 67.15% | 0.143 | 67.22% |
| quadratic smoothing, r linear in V, constant C_L, relative weights | 10.81% | 7.57% | 13.96% | 5.52% | 3.97% | 6.63% | 18.48% | 6.01% | 71.96% | 71.96% | 0.494 | 55.72% |
| quadratic smoothing, r linear in V, C_L linear in V, allowance weights | 10.13% | 6.94% | 12.63% | 4.88% | 3.46% | 2.36% | 12.33% | 3.57% | 50.54% | 50.54% | 0.142 | 52.32% |
| quadratic smoothing, r linear in V, C_L linear in V, relative weights | 10.56% | 7.21% | 14.38% | 5.48% | 3.63% | 2.66% | 12.90% | 3.84% | 60.93% | 60.93% | 1.606 | 44.20% |
| quadratic smoothing, r linear in V, C_L quadratic in V, allowance weights | 2.33% | 4.35% | 3.94% | 2.39% | 0.92% | 4.86% | 6.25% | 2.93% | 10.28% | 10.28% | 0.032 | 12.47% |
| quadratic smoothing, r linear in V, C_L quadratic in V, relative weights | 2.03% | 4.08% | 5.86% | 4.07% | 1.18% | 10.61% | 9.78% | 4.03% | 10.70% | 10.70% | 0.079 | 9.26% |
| quadratic smoothing, r linear in V, C_L scaled from C_L,meas(V), allowance weights | 8.85% | 5.98% | 9.96% | 2.08% | 1.61% | 5.24% | 17.47% | 5.99% | 65.25% | 65.25% | 0.160 | 65.30% |
| quadratic smoothing, r linear in V, C_L scaled from C_L,meas(V), relative weights | 8.50% | 6.12% | 10.25% | 2.22% | 1.57% | 6.00% | 18.49% | 6.05% | 73.44% | 73.44% | 0.732 | 57.26% |
| quadratic smoothing, r quadratic in V, constant C_L, allowance weights | 2.67% | 3.54% | 6.10% | 5.38% | 2.88% | 9.02% | 7.25% | 4.14% | 8.65% | 9.02% | 0.090 | 8.45% |
| quadratic smoothing, r quadratic in V, constant C_L, relative weights | 1.64% | 3.44% | 7.10% | 6.15% | 2.25% | 12.07% | 9.11% | 4.46% | 9.00% | 12.07% | 0.433 | 7.97% |
| quadratic smoothing, r quadratic in V, C_L linear in V, allowance weights | 0.33% | 2.09% | 3.21% | 2.67% | 0.92% | 4.48% | 3.38% | 1.97% | 1.09% | 4.48% | 0.013 | 6.00% |
| quadratic smoothing, r quadratic in V, C_L linear in V, relative weights | 0.60% | 2.36% | 5.56% | 4.41% | 1.14% | 9.21% | 6.48% | 3.01% | 1.96% | 9.21% | 0.010 | 5.26% |
| quadratic smoothing, r quadratic in V, C_L quadratic in V, allowance weights (chosen) | 0.21% | 2.16% | 3.00% | 2.54% | 0.69% | 4.09% | 2.81% | 1.63% | 0.40% | 4.09% | 0.013 | 4.93% |
| quadratic smoothing, r quadratic in V, C_L quadratic in V, relative weights | 0.45% | 2.32% | 5.06% | 3.93% | 0.90% | 8.42% | 5.76% | 2.59% | 1.47% | 8.42% | 0.006 | 4.60% |
| quadratic smoothing, r quadratic in V, C_L scaled from C_L,meas(V), allowance weights | 0.84% | 2.18% | 2.67% | 2.33% | 0.70% | 4.23% | 3.20% | 1.68% | 2.06% | 4.23% | 0.037 | 5.25% |
| quadratic smoothing, r quadratic in V, C_L scaled from C_L,meas(V), relative weights | 0.91% | 2.37% | 4.85% | 3.97% | 0.98% | 8.25% | 5.86% | 2.65% | 2.70% | 8.25% | 0.105 | 4.97% |
| cubic smoothing, r constant, constant C_L, allowance weights | 10.05% | 8.99% | 11.21% | 5.29% | 3.84% | 14.52% | 32.24% | 12.02% | 122.41% | 122.41% | 0.534 | 120.68% |
| cubic smoothing, r constant, constant C_L, relative weights | 10.01% | 8.47% | 11.64% | 3.85% | 3.29% | 12.84% | 27.29% | 10.28% | 92.91% | 92.91% | 4.699 | 79.30% |
| cubic smoothing, r constant, C_L linear in V, allowance weights | 9.89% | 7.27% | 11.74% | 5.52% | 4.66% | 9.50% | 18.42% | 6.69% | 61.08% | 61.08% | 0.143 | 63.35% |
| cubic smoothing, r constant, C_L linear in V, relative weights | 9.78% | 7.20% | 11.76% | 4.10% | 3.58% | 6.82% | 18.36% | 5.51% | 72.01% | 72.01% | 0.861 | 58.88% |
| cubic smoothing, r constant, C_L quadratic in V, allowance weights | 4.82% | 3.67% | 6.17% | 4.62% | 3.22% | 6.34% | 5.06% | 2.55% | 22.53% | 22.53% | 0.075 | 26.89% |
| cubic smoothing, r constant, C_L quadratic in V, relative weights | 5.32% | 3.32% | 8.17% | 5.94% | 3.12% | 11.35% | 9.27% | 2.97% | 39.61% | 39.61% | 0.537 | 26.59% |
| cubic smoothing, r constant, C_L scaled from C_L,meas(V), allowance weights | 14.71% | 8.53% | 22.29% | 16.89% | 11.55% | 19.76% | 10.98% | 8.66% | 86.73% | 86.73% | 0.493 | 85.97% |
| cubic smoothing, r constant, C_L scaled from C_L,meas(V), relative weights | 12.97% | 8.02% | 16.31% | 10.37% | 8.73% | 11.24% | 19.06% | 7.27% | 83.81% | 83.81% | 2.913 | 71.87% |
| cubic smoothing, r linear in V, constant C_L, allowance weights | 10.21% | 7.83% | 11.75% | 5.80% | 4.79% | 11.79% | 22.70% | 8.57% | 75.03% | 75.03% | 0.142 | 76.86% |
| cubic smoothing, r linear in V, constant C_L, relative weights | 10.29% | 7.46% | 12.11% | 4.18% | 3.68% | 9.82% | 21.72% | 7.04% | 80.72% | 80.72% | 0.579 | 66.74% |
| cubic smoothing, r linear in V, C_L linear in V, allowance weights | 9.71% | 7.06% | 11.08% | 3.57% | 2.99% | 2.47% | 14.94% | 4.42% | 58.53% | 58.53% | 0.143 | 62.65% |
| cubic smoothing, r linear in V, C_L linear in V, relative weights | 9.99% | 7.10% | 12.19% | 4.22% | 3.30% | 2.98% | 15.98% | 4.55% | 70.93% | 70.93% | 1.271 | 56.39% |
| cubic smoothing, r linear in V, C_L quadratic in V, allowance weights | 4.20% | 3.57% | 4.55% | 2.60% | 1.73% | 3.80% | 6.48% | 2.20% | 21.47% | 21.47% | 0.036 | 26.25% |
| cubic smoothing, r linear in V, C_L quadratic in V, relative weights | 4.80% | 3.23% | 6.79% | 4.43% | 2.12% | 9.64% | 10.67% | 3.15% | 39.71% | 39.71% | 0.083 | 26.37% |
| cubic smoothing, r linear in V, C_L scaled from C_L,meas(V), allowance weights | 8.40% | 6.09% | 8.30% | 1.43% | 1.51% | 8.63% | 20.38% | 6.90% | 73.16% | 73.16% | 0.160 | 74.87% |
| cubic smoothing, r linear in V, C_L scaled from C_L,meas(V), relative weights | 8.08% | 6.01% | 8.47% | 1.55% | 1.63% | 9.22% | 21.73% | 7.08% | 82.14% | 82.14% | 0.742 | 68.13% |
| cubic smoothing, r quadratic in V, constant C_L, allowance weights | 3.76% | 2.89% | 5.37% | 4.69% | 3.04% | 8.65% | 8.28% | 3.93% | 21.60% | 21.60% | 0.092 | 32.80% |
| cubic smoothing, r quadratic in V, constant C_L, relative weights | 4.04% | 2.71% | 6.55% | 5.47% | 2.81% | 12.55% | 12.41% | 4.23% | 42.79% | 42.79% | 0.438 | 25.93% |
| cubic smoothing, r quadratic in V, C_L linear in V, allowance weights | 1.57% | 1.46% | 1.92% | 1.78% | 1.07% | 4.03% | 4.76% | 1.69% | 14.98% | 14.98% | 0.037 | 23.43% |
| cubic smoothing, r quadratic in V, C_L linear in V, relative weights | 2.25% | 1.66% | 3.40% | 3.09% | 1.48% | 8.23% | 9.40% | 2.72% | 38.27% | 38.27% | 0.015 | 22.08% |
| cubic smoothing, r quadratic in V, C_L quadratic in V, allowance weights | 1.65% | 1.49% | 2.00% | 1.82% | 1.05% | 4.18% | 4.88% | 1.61% | 15.00% | 15.00% | 0.037 | 24.25% |
| cubic smoothing, r quadratic in V, C_L quadratic in V, relative weights | 2.19% | 1.60% | 3.37% | 3.23% | 1.37% | 8.81% | 9.75% | 2.56% | 39.76% | 39.76% | 0.009 | 22.50% |
| cubic smoothing, r quadratic in V, C_L scaled from C_L,meas(V), allowance weights | 1.76% | 1.55% | 2.09% | 2.12% | 1.08% | 5.09% | 5.41% | 1.79% | 17.54% | 17.54% | 0.043 | 26.63% |
| cubic smoothing, r quadratic in V, C_L scaled from C_L,meas(V), relative weights | 2.21% | 1.67% | 3.81% | 3.56% | 1.51% | 9.81% | 10.35% | 2.79% | 40.28% | 40.28% | 0.110 | 23.62% |
| per-supply V_TA and K, r constant, constant C_L, allowance weights | 10.01% | 8.95% | 11.15% | 5.25% | 3.82% | 14.61% | 32.32% | 12.04% | 122.63% | 122.63% | 0.535 | 120.89% |
| per-supply V_TA and K, r constant, constant C_L, relative weights | 9.96% | 8.43% | 11.59% | 3.81% | 3.27% | 12.92% | 27.36% | 10.30% | 93.07% | 93.07% | 4.701 | 79.54% |
| per-supply V_TA and K, r constant, C_L linear in V, allowance weights | 9.83% | 7.24% | 11.67% | 5.49% | 4.65% | 9.59% | 18.49% | 6.72% | 61.29% | 61.29% | 0.143 | 63.64% |
| per-supply V_TA and K, r constant, C_L linear in V, relative weights | 9.72% | 7.16% | 11.70% | 4.06% | 3.56% | 6.89% | 18.42% | 5.54% | 72.19% | 72.19% | 0.868 | 59.17% |
| per-supply V_TA and K, r constant, C_L quadratic in V, allowance weights | 4.68% | 3.49% | 6.08% | 4.55% | 3.17% | 6.28% | 5.09% | 2.57% | 22.54% | 22.54% | 0.075 | 27.13% |
| per-supply V_TA and K, r constant, C_L quadratic in V, relative weights | 5.03% | 3.11% | 7.81% | 5.72% | 3.03% | 10.91% | 9.22% | 3.06% | 39.06% | 39.06% | 0.536 | 26.92% |
| per-supply V_TA and K, r constant, C_L scaled from C_L,meas(V), allowance weights | 14.64% | 8.48% | 22.21% | 16.94% | 11.52% | 19.68% | 11.03% | 8.68% | 86.95% | 86.95% | 0.494 | 86.20% |
| per-supply V_TA and K, r constant, C_L scaled from C_L,meas(V), relative weights | 12.90% | 7.97% | 16.24% | 10.42% | 8.71% | 11.16% | 19.12% | 7.29% | 83.99% | 83.99% | 2.916 | 72.14% |
| per-supply V_TA and K, r linear in V, constant C_L, allowance weights | 10.14% | 7.80% | 11.68% | 5.77% | 4.78% | 11.88% | 22.78% | 8.60% | 75.25% | 75.25% | 0.142 | 77.13% |
| per-supply V_TA and K, r linear in V, constant C_L, relative weights | 10.24% | 7.42% | 12.05% | 4.14% | 3.67% | 9.90% | 21.79% | 7.06% | 80.90% | 80.90% | 0.579 | 67.03% |
| per-supply V_TA and K, r linear in V, C_L linear in V, allowance weights | 9.64% | 7.00% | 11.00% | 3.54% | 2.97% | 2.55% | 15.01% | 4.44% | 58.74% | 58.74% | 0.142 | 62.92% |
| per-supply V_TA and K, r linear in V, C_L linear in V, relative weights | 9.93% | 7.06% | 12.14% | 4.19% | 3.29% | 3.11% | 16.04% | 4.57% | 71.08% | 71.08% | 1.288 | 56.68% |
| per-supply V_TA and K, r linear in V, C_L quadratic in V, allowance weights | 4.05% | 3.39% | 4.46% | 2.54% | 1.68% | 3.74% | 6.46% | 2.17% | 21.47% | 21.47% | 0.037 | 26.50% |
| per-supply V_TA and K, r linear in V, C_L quadratic in V, relative weights | 4.51% | 3.01% | 6.45% | 4.22% | 2.03% | 9.22% | 10.47% | 3.08% | 39.16% | 39.16% | 0.086 | 26.71% |
| per-supply V_TA and K, r linear in V, C_L scaled from C_L,meas(V), allowance weights | 8.33% | 6.03% | 8.22% | 1.41% | 1.50% | 8.72% | 20.46% | 6.93% | 73.37% | 73.37% | 0.160 | 75.15% |
| per-supply V_TA and K, r linear in V, C_L scaled from C_L,meas(V), relative weights | 8.03% | 5.98% | 8.42% | 1.52% | 1.61% | 9.29% | 21.79% | 7.11% | 82.33% | 82.33% | 0.756 | 68.41% |
| per-supply V_TA and K, r quadratic in V, constant C_L, allowance weights | 3.65% | 2.75% | 5.30% | 4.64% | 3.01% | 8.60% | 8.23% | 3.89% | 21.56% | 21.56% | 0.091 | 33.09% |
| per-supply V_TA and K, r quadratic in V, constant C_L, relative weights | 3.81% | 2.54% | 6.28% | 5.29% | 2.74% | 12.21% | 12.10% | 4.12% | 41.89% | 41.89% | 0.439 | 26.36% |
| per-supply V_TA and K, r quadratic in V, C_L linear in V, allowance weights | 1.46% | 1.32% | 1.86% | 1.73% | 1.04% | 3.99% | 4.71% | 1.65% | 14.94% | 14.94% | 0.038 | 23.71% |
| per-supply V_TA and K, r quadratic in V, C_L linear in V, relative weights | 2.04% | 1.49% | 3.16% | 2.94% | 1.41% | 7.94% | 9.13% | 2.63% | 37.43% | 37.43% | 0.017 | 22.49% |
| per-supply V_TA and K, r quadratic in V, C_L quadratic in V, allowance weights | 1.52% | 1.34% | 1.91% | 1.75% | 1.01% | 4.11% | 4.81% | 1.57% | 14.91% | 14.91% | 0.038 | 24.57% |
| per-supply V_TA and K, r quadratic in V, C_L quadratic in V, relative weights | 1.97% | 1.43% | 3.11% | 3.07% | 1.30% | 8.49% | 9.46% | 2.46% | 38.92% | 38.92% | 0.011 | 22.94% |
| per-supply V_TA and K, r quadratic in V, C_L scaled from C_L,meas(V), allowance weights | 1.66% | 1.42% | 2.02% | 2.07% | 1.04% | 5.05% | 5.36% | 1.75% | 17.49% | 17.49% | 0.044 | 26.92% |
| per-supply V_TA and K, r quadratic in V, C_L scaled from C_L,meas(V), relative weights | 2.08% | 1.55% | 3.55% | 3.40% | 1.44% | 9.48% | 10.05% | 2.69% | 39.42% | 39.42% | 0.112 | 24.04% |

The leave-out choice is quadratic smoothing, r quadratic in V, C_L quadratic in V, allowance weights, which is the form characterise fits and signoff gates.

### Smoothing of V_TA and K in supply

Largest residual of the smoothed value at the nine device sweep supplies, quadratic against cubic in V.

| variant | device | V_TA, quadratic | V_TA, cubic | K, quadratic | K, cubic |
|---|---|---|---|---|---|
| SL-ff | NMOS | 0.247 mV | 0.016 mV | 0.026% | 0.001% |
| SL-ff | PMOS | 0.207 mV | 0.012 mV | 0.049% | 0.001% |
| L-ff | NMOS | 0.155 mV | 0.010 mV | 0.035% | 0.001% |
| L-ff | PMOS | 0.143 mV | 0.007 mV | 0.042% | 0.002% |
| R-tt | NMOS | 0.025 mV | 0.003 mV | 0.047% | 0.002% |
| R-tt | PMOS | 0.061 mV | 0.003 mV | 0.032% | 0.005% |

### The load's supply dependence

At every training supply: C_L,meas(V), the charge out of the stage 5 output pin over one swing with no added load, against the fitted C_L(V) of the chosen form and of the first slice's form (r constant, C_L quadratic in V); and the delay per fF of added load a stage, (D(2 fF) - D(0)) / 2 fF of the 10-stage chain, in ngspice and in each model. The delay per fF depends on the devices and r alone, so a model whose delay per fF drifts with supply has its load carry the difference.

SL-ff: chosen form r = 1.0542, rho_1 = -0.0732, rho_2 = -1.0108, gamma_1 = 0.2388, gamma_2 = -0.1170; first slice's form r = 1.0503, gamma_1 = 0.3452, gamma_2 = 1.3516.

| supply | C_L,meas | C_L(V), chosen | C_L(V), first slice's | delay per fF, ngspice | model over ngspice, chosen | first slice's |
|---|---|---|---|---|---|---|
| 0.90 V_nom | 4.151 fF | 4.694 fF | 4.688 fF | 16.703 ps | 1.0000 | 1.0012 |
| 0.95 V_nom | 4.197 fF | 4.756 fF | 4.722 fF | 15.899 ps | 1.0001 | 1.0062 |
| 1.00 V_nom | 4.239 fF | 4.815 fF | 4.788 fF | 15.242 ps | 0.9999 | 1.0044 |
| 1.05 V_nom | 4.278 fF | 4.871 fF | 4.887 fF | 14.701 ps | 0.9999 | 0.9970 |
| 1.10 V_nom | 4.314 fF | 4.924 fF | 5.018 fF | 14.257 ps | 1.0000 | 0.9841 |

L-ff: chosen form r = 1.0468, rho_1 = 0.1438, rho_2 = -0.1508, gamma_1 = 0.2576, gamma_2 = -0.2000; first slice's form r = 1.0422, gamma_1 = 0.0331, gamma_2 = 0.1404.

| supply | C_L,meas | C_L(V), chosen | C_L(V), first slice's | delay per fF, ngspice | model over ngspice, chosen | first slice's |
|---|---|---|---|---|---|---|
| 0.90 V_nom | 3.966 fF | 4.444 fF | 4.532 fF | 20.581 ps | 1.0003 | 0.9844 |
| 0.95 V_nom | 4.020 fF | 4.510 fF | 4.535 fF | 19.228 ps | 1.0002 | 0.9959 |
| 1.00 V_nom | 4.070 fF | 4.571 fF | 4.540 fF | 18.130 ps | 0.9996 | 1.0054 |
| 1.05 V_nom | 4.115 fF | 4.628 fF | 4.550 fF | 17.234 ps | 0.9992 | 1.0137 |
| 1.10 V_nom | 4.158 fF | 4.680 fF | 4.562 fF | 16.493 ps | 1.0005 | 1.0224 |

R-tt: chosen form r = 1.0227, rho_1 = 0.0746, rho_2 = 0.3766, gamma_1 = 0.1892, gamma_2 = -0.0574; first slice's form r = 1.0197, gamma_1 = 0.0577, gamma_2 = -0.7081.

| supply | C_L,meas | C_L(V), chosen | C_L(V), first slice's | delay per fF, ngspice | model over ngspice, chosen | first slice's |
|---|---|---|---|---|---|---|
| 0.90 V_nom | 3.433 fF | 3.874 fF | 3.881 fF | 42.022 ps | 1.0000 | 0.9989 |
| 0.95 V_nom | 3.479 fF | 3.913 fF | 3.913 fF | 37.775 ps | 1.0000 | 1.0003 |
| 1.00 V_nom | 3.522 fF | 3.951 fF | 3.932 fF | 34.449 ps | 1.0000 | 1.0045 |
| 1.05 V_nom | 3.562 fF | 3.987 fF | 3.936 fF | 31.795 ps | 0.9999 | 1.0111 |
| 1.10 V_nom | 3.599 fF | 4.023 fF | 3.926 fF | 29.643 ps | 1.0000 | 1.0204 |

## Histograms per flavour

### R (tt, ss, ff)

51 delay and 27 jitter points, model minus ngspice in percent of ngspice.

| error bin (%) | delay, r(V) and C_L(V) | delay, constant C_L | jitter, r(V) and C_L(V) | jitter, constant C_L |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 1 |
| -5 to -2 | 0 | 0 | 0 | 4 |
| -2 to -1 | 0 | 12 | 0 | 0 |
| -1 to -0.5 | 0 | 16 | 0 | 2 |
| -0.5 to 0 | 39 | 17 | 10 | 2 |
| 0 to 0.5 | 12 | 5 | 14 | 0 |
| 0.5 to 1 | 0 | 1 | 2 | 1 |
| 1 to 2 | 0 | 0 | 1 | 6 |
| 2 to 5 | 0 | 0 | 0 | 7 |
| 5 to 10 | 0 | 0 | 0 | 4 |
| 10 and above | 0 | 0 | 0 | 0 |

### L (tt, ss, ff)

51 delay and 27 jitter points, model minus ngspice in percent of ngspice.

| error bin (%) | delay, r(V) and C_L(V) | delay, constant C_L | jitter, r(V) and C_L(V) | jitter, constant C_L |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 1 |
| -5 to -2 | 0 | 0 | 0 | 7 |
| -2 to -1 | 0 | 0 | 0 | 2 |
| -1 to -0.5 | 0 | 1 | 0 | 2 |
| -0.5 to 0 | 38 | 21 | 3 | 1 |
| 0 to 0.5 | 13 | 26 | 18 | 4 |
| 0.5 to 1 | 0 | 3 | 3 | 0 |
| 1 to 2 | 0 | 0 | 3 | 4 |
| 2 to 5 | 0 | 0 | 0 | 3 |
| 5 to 10 | 0 | 0 | 0 | 2 |
| 10 and above | 0 | 0 | 0 | 1 |

### SL (tt, ss, ff)

51 delay and 27 jitter points, model minus ngspice in percent of ngspice.

| error bin (%) | delay, r(V) and C_L(V) | delay, constant C_L | jitter, r(V) and C_L(V) | jitter, constant C_L |
|---|---|---|---|---|
| below -10 | 0 | 0 | 0 | 0 |
| -10 to -5 | 0 | 0 | 0 | 0 |
| -5 to -2 | 0 | 3 | 0 | 0 |
| -2 to -1 | 0 | 4 | 0 | 0 |
| -1 to -0.5 | 0 | 8 | 1 | 0 |
| -0.5 to 0 | 38 | 17 | 5 | 0 |
| 0 to 0.5 | 13 | 11 | 18 | 1 |
| 0.5 to 1 | 0 | 3 | 3 | 0 |
| 1 to 2 | 0 | 4 | 0 | 0 |
| 2 to 5 | 0 | 1 | 0 | 5 |
| 5 to 10 | 0 | 0 | 0 | 5 |
| 10 and above | 0 | 0 | 0 | 16 |

## R at tt

Parameters from `obringdelay characterise --flavour R --corner tt` at commit 249aba4; ngspice results from the chain bench of `signoff run signoff/obringdelay.toml -D flavour=R -D corners=tt` (verdict PASS).

| parameter | r and C_L quadratic in V | constant C_L |
|---|---|---|
| r at V_nom | 1.0227 | 1.0354 |
| rho_1, rho_2 | 0.0746, 0.3766 | 0, 0 |
| C_L at V_nom | 3.951 fF | 4.006 fF |
| gamma_1, gamma_2 | 0.1892, -0.0574 | 0, 0 |

C_L,meas (charge out of the stage 5 output pin at 0.7 V, no added load) is 3.522 fF, and k_weight is 0.9155. At 0.7 V, V_TA is 351.7 mV (NMOS) and 356.4 mV (PMOS), with 6 and 6 fins.

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. A ratio is the worst, over the points, of each point's error over its allowance (5% or 2 ps, whichever is larger). Only the first row is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, r and C_L quadratic in V | 0.05% | 0.03% | 0.011 | 0.12% | 0.09% | 0.008 |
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

Parameters from `obringdelay characterise --flavour R --corner ss` at commit 249aba4; ngspice results from the chain bench of `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ss` (verdict PASS).

| parameter | r and C_L quadratic in V | constant C_L |
|---|---|---|
| r at V_nom | 1.0290 | 1.0528 |
| rho_1, rho_2 | 0.0338, 0.3297 | 0, 0 |
| C_L at V_nom | 3.698 fF | 3.794 fF |
| gamma_1, gamma_2 | 0.1454, -0.0144 | 0, 0 |

C_L,meas (charge out of the stage 5 output pin at 0.63 V, no added load) is 3.276 fF, and k_weight is 0.9006. At 0.63 V, V_TA is 326.7 mV (NMOS) and 313.6 mV (PMOS), with 6 and 6 fins.

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. A ratio is the worst, over the points, of each point's error over its allowance (5% or 2 ps, whichever is larger). Only the first row is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, r and C_L quadratic in V | 0.07% | 0.03% | 0.014 | 0.46% | 0.26% | 0.060 |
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

Parameters from `obringdelay characterise --flavour R --corner ff` at commit 249aba4; ngspice results from the chain bench of `signoff run signoff/obringdelay.toml -D flavour=R -D corners=ff` (verdict PASS).

| parameter | r and C_L quadratic in V | constant C_L |
|---|---|---|
| r at V_nom | 1.0202 | 1.0241 |
| rho_1, rho_2 | 0.1319, 0.2958 | 0, 0 |
| C_L at V_nom | 4.359 fF | 4.370 fF |
| gamma_1, gamma_2 | 0.2561, -0.1703 | 0, 0 |

C_L,meas (charge out of the stage 5 output pin at 0.77 V, no added load) is 3.899 fF, and k_weight is 0.9391. At 0.77 V, V_TA is 360.9 mV (NMOS) and 377.8 mV (PMOS), with 6 and 6 fins.

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. A ratio is the worst, over the points, of each point's error over its allowance (5% or 2 ps, whichever is larger). Only the first row is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, r and C_L quadratic in V | 0.09% | 0.04% | 0.019 | 1.04% | 0.44% | 0.040 |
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

Parameters from `obringdelay characterise --flavour L --corner tt` at commit 249aba4; ngspice results from the chain bench of `signoff run signoff/obringdelay.toml -D flavour=L -D corners=tt` (verdict PASS).

| parameter | r and C_L quadratic in V | constant C_L |
|---|---|---|
| r at V_nom | 1.0475 | 1.0374 |
| rho_1, rho_2 | 0.1377, 0.0471 | 0, 0 |
| C_L at V_nom | 4.107 fF | 4.045 fF |
| gamma_1, gamma_2 | 0.1968, -0.1217 | 0, 0 |

C_L,meas (charge out of the stage 5 output pin at 0.7 V, no added load) is 3.660 fF, and k_weight is 0.9818. At 0.7 V, V_TA is 296.0 mV (NMOS) and 315.0 mV (PMOS), with 6 and 6 fins.

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. A ratio is the worst, over the points, of each point's error over its allowance (5% or 2 ps, whichever is larger). Only the first row is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, r and C_L quadratic in V | 0.08% | 0.03% | 0.017 | 0.82% | 0.35% | 0.035 |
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

Parameters from `obringdelay characterise --flavour L --corner ss` at commit 249aba4; ngspice results from the chain bench of `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ss` (verdict PASS).

| parameter | r and C_L quadratic in V | constant C_L |
|---|---|---|
| r at V_nom | 1.0493 | 1.0384 |
| rho_1, rho_2 | 0.1008, 0.0728 | 0, 0 |
| C_L at V_nom | 3.823 fF | 3.761 fF |
| gamma_1, gamma_2 | 0.1493, -0.0657 | 0, 0 |

C_L,meas (charge out of the stage 5 output pin at 0.63 V, no added load) is 3.393 fF, and k_weight is 0.9639. At 0.63 V, V_TA is 280.5 mV (NMOS) and 277.4 mV (PMOS), with 6 and 6 fins.

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. A ratio is the worst, over the points, of each point's error over its allowance (5% or 2 ps, whichever is larger). Only the first row is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, r and C_L quadratic in V | 0.06% | 0.04% | 0.012 | 0.19% | 0.08% | 0.014 |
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

Parameters from `obringdelay characterise --flavour L --corner ff` at commit 249aba4; ngspice results from the chain bench of `signoff run signoff/obringdelay.toml -D flavour=L -D corners=ff` (verdict PASS).

| parameter | r and C_L quadratic in V | constant C_L |
|---|---|---|
| r at V_nom | 1.0468 | 1.0471 |
| rho_1, rho_2 | 0.1438, -0.1508 | 0, 0 |
| C_L at V_nom | 4.571 fF | 4.575 fF |
| gamma_1, gamma_2 | 0.2576, -0.2000 | 0, 0 |

C_L,meas (charge out of the stage 5 output pin at 0.77 V, no added load) is 4.070 fF, and k_weight is 1.0062. At 0.77 V, V_TA is 294.5 mV (NMOS) and 327.5 mV (PMOS), with 6 and 6 fins.

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. A ratio is the worst, over the points, of each point's error over its allowance (5% or 2 ps, whichever is larger). Only the first row is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, r and C_L quadratic in V | 0.10% | 0.04% | 0.019 | 1.58% | 0.63% | 0.036 |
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

Parameters from `obringdelay characterise --flavour SL --corner tt` at commit 249aba4; ngspice results from the chain bench of `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=tt` (verdict PASS).

| parameter | r and C_L quadratic in V | constant C_L |
|---|---|---|
| r at V_nom | 1.0678 | 1.0808 |
| rho_1, rho_2 | 0.0501, -0.3973 | 0, 0 |
| C_L at V_nom | 4.297 fF | 4.376 fF |
| gamma_1, gamma_2 | 0.1884, -0.1307 | 0, 0 |

C_L,meas (charge out of the stage 5 output pin at 0.7 V, no added load) is 3.798 fF, and k_weight is 1.0502. At 0.7 V, V_TA is 232.5 mV (NMOS) and 258.4 mV (PMOS), with 6 and 6 fins.

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. A ratio is the worst, over the points, of each point's error over its allowance (5% or 2 ps, whichever is larger). Only the first row is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, r and C_L quadratic in V | 0.07% | 0.03% | 0.014 | 0.95% | 0.43% | 0.024 |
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

Parameters from `obringdelay characterise --flavour SL --corner ss` at commit 249aba4; ngspice results from the chain bench of `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ss` (verdict PASS).

| parameter | r and C_L quadratic in V | constant C_L |
|---|---|---|
| r at V_nom | 1.0681 | 1.0737 |
| rho_1, rho_2 | 0.0548, -0.1608 | 0, 0 |
| C_L at V_nom | 3.981 fF | 4.010 fF |
| gamma_1, gamma_2 | 0.1381, -0.0840 | 0, 0 |

C_L,meas (charge out of the stage 5 output pin at 0.63 V, no added load) is 3.510 fF, and k_weight is 1.0270. At 0.63 V, V_TA is 226.9 mV (NMOS) and 229.2 mV (PMOS), with 6 and 6 fins.

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. A ratio is the worst, over the points, of each point's error over its allowance (5% or 2 ps, whichever is larger). Only the first row is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, r and C_L quadratic in V | 0.06% | 0.03% | 0.013 | 0.47% | 0.20% | 0.020 |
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

Parameters from `obringdelay characterise --flavour SL --corner ff` at commit 249aba4; ngspice results from the chain bench of `signoff run signoff/obringdelay.toml -D flavour=SL -D corners=ff` (verdict PASS).

| parameter | r and C_L quadratic in V | constant C_L |
|---|---|---|
| r at V_nom | 1.0542 | 1.1037 |
| rho_1, rho_2 | -0.0732, -1.0108 | 0, 0 |
| C_L at V_nom | 4.815 fF | 5.142 fF |
| gamma_1, gamma_2 | 0.2388, -0.1170 | 0, 0 |

C_L,meas (charge out of the stage 5 output pin at 0.77 V, no added load) is 4.239 fF, and k_weight is 1.0735. At 0.77 V, V_TA is 219.5 mV (NMOS) and 259.0 mV (PMOS), with 6 and 6 fins.

Errors at the 17 unseen delay points and 9 unseen jitter points, model minus ngspice, in percent of the ngspice value. A ratio is the worst, over the points, of each point's error over its allowance (5% or 2 ps, whichever is larger). Only the first row is gated.

| model | delay worst | delay median | delay ratio | jitter worst | jitter mean | jitter ratio |
|---|---|---|---|---|---|---|
| triangle current, r and C_L quadratic in V | 0.04% | 0.03% | 0.008 | 0.53% | 0.24% | 0.005 |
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
