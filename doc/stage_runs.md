<!-- written by study/stages.py from the stored runs in build/study/stages; do not edit -->

## Prediction against schematic tune runs

Each point ran on the schematic with 2.5 fF on every ring node, and was read after 15 ns of settling.
Each figure is given as predicted / simulated, and the error is (predicted - simulated) / simulated. An error is none where either of its figures is none.

| design | stages | geometry | mirror ratio | control range (V) | corner | f_low (GHz) | f_high (GHz) | linearity error (%) | current at 1.47 GHz (mA) | f_low error (%) | f_high error (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ringvco3 | 3 | ringvco | 1 | 0.12 to 0.42 | tt | 0.755 / 0.768 | 2.200 / 2.197 | 3.71 / 3.47 | 0.464 / 0.460 | -1.7 | +0.1 |
| ringvco3 | 3 | ringvco | 1 | 0.12 to 0.42 | ss_hot | 0.717 / 0.719 | 1.775 / 1.765 | 4.48 / 4.25 | 0.465 / 0.460 | -0.3 | +0.6 |
| ringvco3 | 3 | ringvco | 1 | 0.12 to 0.42 | ss_cold | 0.567 / 0.552 | 1.612 / 1.607 | 4.40 / 4.06 | 0.521 / 0.509 | +2.8 | +0.3 |
| ringvco3 | 3 | ringvco | 1 | 0.12 to 0.42 | ff_cold | 0.748 / 0.770 | 2.584 / 2.588 | 3.45 / 3.17 | 0.511 / 0.509 | -2.9 | -0.1 |
| ringvco3 | 3 | ringvco | 1 | 0.12 to 0.42 | ff_hot | 0.792 / 0.835 | 2.674 / 2.699 | 3.55 / 3.07 | 0.522 / 0.524 | -5.2 | -0.9 |
| ringvco5 | 5 | ringvco | 0.8 | 0.14 to 0.45 | tt | 0.552 / 0.489 | 1.426 / 1.329 | 3.64 / 3.12 | none / none | +12.9 | +7.3 |
| ringvco5 | 5 | ringvco | 0.8 | 0.14 to 0.45 | ss_hot | 0.511 / 0.459 | 1.125 / 1.064 | 4.45 / 4.26 | none / none | +11.2 | +5.7 |
| ringvco5 | 5 | ringvco | 0.8 | 0.14 to 0.45 | ss_cold | 0.413 / 0.368 | 1.033 / 0.986 | 4.38 / 4.18 | none / none | +12.4 | +4.7 |
| ringvco5 | 5 | ringvco | 0.8 | 0.14 to 0.45 | ff_cold | 0.561 / 0.499 | 1.698 / 1.552 | 3.30 / 2.31 | 0.944 / 1.037 | +12.5 | +9.4 |
| ringvco5 | 5 | ringvco | 0.8 | 0.14 to 0.45 | ff_hot | 0.591 / 0.545 | 1.755 / 1.602 | 3.82 / 2.69 | 0.933 / 1.030 | +8.4 | +9.6 |
| ringvco7 | 7 | ringvco | 0.8 | 0.14 to 0.45 | tt | 0.394 / 0.348 | 1.019 / 0.947 | 3.64 / 3.11 | none / none | +13.2 | +7.6 |
| ringvco7 | 7 | ringvco | 0.8 | 0.14 to 0.45 | ss_hot | 0.365 / 0.327 | 0.804 / 0.759 | 4.45 / 4.26 | none / none | +11.6 | +6.0 |
| ringvco7 | 7 | ringvco | 0.8 | 0.14 to 0.45 | ss_cold | 0.295 / 0.262 | 0.738 / 0.704 | 4.38 / 4.18 | none / none | +12.5 | +4.9 |
| ringvco7 | 7 | ringvco | 0.8 | 0.14 to 0.45 | ff_cold | 0.400 / 0.355 | 1.213 / 1.104 | 3.30 / 2.30 | none / none | +12.7 | +9.9 |
| ringvco7 | 7 | ringvco | 0.8 | 0.14 to 0.45 | ff_hot | 0.422 / 0.388 | 1.254 / 1.138 | 3.82 / 2.66 | none / none | +8.8 | +10.2 |

Notes on the figures:

- ringvco5, tt, predicted current at 1.47 GHz is none: the sizing gave no figure
- ringvco5, tt, simulated current at 1.47 GHz is none: i_core_ma: no two neighbouring points bracket 1.47 GHz
- ringvco5, ss_hot, predicted current at 1.47 GHz is none: the sizing gave no figure
- ringvco5, ss_hot, simulated current at 1.47 GHz is none: i_core_ma: no two neighbouring points bracket 1.47 GHz
- ringvco5, ss_cold, predicted current at 1.47 GHz is none: the sizing gave no figure
- ringvco5, ss_cold, simulated current at 1.47 GHz is none: i_core_ma: no two neighbouring points bracket 1.47 GHz
- ringvco7, tt, predicted current at 1.47 GHz is none: the sizing gave no figure
- ringvco7, tt, simulated current at 1.47 GHz is none: i_core_ma: no two neighbouring points bracket 1.47 GHz
- ringvco7, ss_hot, predicted current at 1.47 GHz is none: the sizing gave no figure
- ringvco7, ss_hot, simulated current at 1.47 GHz is none: i_core_ma: no two neighbouring points bracket 1.47 GHz
- ringvco7, ss_cold, predicted current at 1.47 GHz is none: the sizing gave no figure
- ringvco7, ss_cold, simulated current at 1.47 GHz is none: i_core_ma: no two neighbouring points bracket 1.47 GHz
- ringvco7, ff_cold, predicted current at 1.47 GHz is none: the sizing gave no figure
- ringvco7, ff_cold, simulated current at 1.47 GHz is none: i_core_ma: no two neighbouring points bracket 1.47 GHz
- ringvco7, ff_hot, predicted current at 1.47 GHz is none: the sizing gave no figure
- ringvco7, ff_hot, simulated current at 1.47 GHz is none: i_core_ma: no two neighbouring points bracket 1.47 GHz

## Worst error over the corners

| design | stages | sizing status | f_low error (%) | f_high error (%) |
|---|---|---|---|---|
| ringvco3 | 3 | infeasible | -5.2 at ff_hot | -0.9 at ff_hot |
| ringvco5 | 5 | infeasible | +12.9 at tt | +9.6 at ff_hot |
| ringvco7 | 7 | infeasible | +13.2 at tt | +10.2 at ff_hot |
