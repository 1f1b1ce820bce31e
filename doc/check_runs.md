<!-- written by abode check designs/ringvco.toml --candidates 2 --extracted build/signoff/ringvco/netlists/ringvco.spice --extracted-runs build/signoff/ringvco/spec/tune --report doc/check_runs.md; do not edit -->

## Prediction against the tune bench

Each point is the tune bench at one control voltage, run on its own in ngspice and read after 15 ns of settling. An error is (predicted - simulated) / simulated. A point misses when an error lies beyond 10 % or ngspice gives no figure.

| design | view | geometry | devices of the delay table | wiring per ring node (fF) |
|---|---|---|---|---|
| ringvco | schematic | ringvco | schematic | 2.50, 2.50, 2.50 |
| ringvco_ratio15 | schematic | ratio15 | schematic | 2.50, 2.50, 2.50 |
| ringvco_ratio3 | schematic | ratio3 | schematic | 2.50, 2.50, 2.50 |
| ringvco | extracted | ringvco | post-layout | 5.03, 4.91, 4.86 |
| ringvco | floorplan | ringvco | schematic | 2.50, 2.50, 2.50 |

| design / view / corner | f median (%) | f worst (%) | current median (%) | current worst (%) |
|---|---|---|---|---|
| ringvco / schematic / tt | 0.3 | -2.0 | 1.1 | +1.6 |
| ringvco / schematic / ss_hot | 0.6 | +0.7 | 2.1 | +2.7 |
| ringvco / schematic / ss_cold | 1.4 | +2.6 | 3.5 | +3.6 |
| ringvco / schematic / ff_cold | 0.4 | -3.1 | 0.6 | -2.3 |
| ringvco / schematic / ff_hot | 1.3 | -5.4 | 0.9 | -4.8 |
| ringvco_ratio15 / schematic / tt | 1.9 | +2.2 | 1.6 | +2.1 |
| ringvco_ratio15 / schematic / ss_hot | 2.5 | +2.9 | 2.5 | +3.3 |
| ringvco_ratio15 / schematic / ss_cold | 4.4 | +6.1 | 4.0 | +4.3 |
| ringvco_ratio15 / schematic / ff_cold | 0.9 | +1.4 | 0.8 | -1.5 |
| ringvco_ratio15 / schematic / ff_hot | 0.5 | -3.0 | 0.6 | -3.5 |
| ringvco_ratio3 / schematic / tt | 1.0 | +1.4 | 1.0 | +1.4 |
| ringvco_ratio3 / schematic / ss_hot | 1.2 | +1.6 | 1.7 | +2.2 |
| ringvco_ratio3 / schematic / ss_cold | 2.0 | +4.9 | 2.9 | +3.2 |
| ringvco_ratio3 / schematic / ff_cold | 0.8 | +1.2 | 0.6 | -1.7 |
| ringvco_ratio3 / schematic / ff_hot | 0.2 | -1.6 | 0.7 | -4.0 |
| ringvco / extracted / tt | 1.8 | +2.5 | 2.3 | +3.1 |
| ringvco / extracted / ss_hot | 2.9 | +3.7 | 3.3 | +4.2 |
| ringvco / extracted / ss_cold | 3.7 | +3.9 | 4.6 | +5.0 |
| ringvco / extracted / ff_cold | 1.0 | -3.2 | 1.4 | +2.2 |
| ringvco / extracted / ff_hot | 0.8 | -4.6 | 1.1 | -4.0 |
| ringvco / floorplan / tt | 3.0 | -5.4 | 2.3 | +3.0 |
| ringvco / floorplan / ss_hot | 0.5 | -2.0 | 3.3 | +4.2 |
| ringvco / floorplan / ss_cold | 0.6 | +1.6 | 4.8 | +5.1 |
| ringvco / floorplan / ff_cold | 5.8 | -8.8 | 1.4 | +2.1 |
| ringvco / floorplan / ff_hot | 7.0 | -11.3 | 1.0 | -4.0 |
| ringvco / schematic / every corner | 0.7 | -5.4 | 1.5 | -4.8 |
| ringvco_ratio15 / schematic / every corner | 2.0 | +6.1 | 1.7 | +4.3 |
| ringvco_ratio3 / schematic / every corner | 0.8 | +4.9 | 1.2 | -4.0 |
| ringvco / extracted / every corner | 1.9 | -4.6 | 2.3 | +5.0 |
| ringvco / floorplan / every corner | 3.0 | -11.3 | 2.3 | +5.1 |

The rows of the tune bench, predicted / simulated. They are not gated here, and signoff holds the extracted ones against the limits.

| design / view / corner | f_low (GHz) | f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) |
|---|---|---|---|---|
| ringvco / schematic / tt | 0.753 / 0.768 | 2.196 / 2.197 | 3.71 / 3.47 | 0.465 / 0.460 |
| ringvco / schematic / ss_hot | 0.715 / 0.719 | 1.772 / 1.765 | 4.48 / 4.25 | 0.466 / 0.460 |
| ringvco / schematic / ss_cold | 0.566 / 0.552 | 1.609 / 1.607 | 4.40 / 4.06 | 0.522 / 0.509 |
| ringvco / schematic / ff_cold | 0.746 / 0.770 | 2.579 / 2.588 | 3.43 / 3.17 | 0.511 / 0.509 |
| ringvco / schematic / ff_hot | 0.790 / 0.835 | 2.669 / 2.699 | 3.54 / 3.07 | 0.523 / 0.524 |
| ringvco_ratio15 / schematic / tt | 0.795 / 0.787 | 2.170 / 2.127 | 3.07 / 2.97 | 0.471 / 0.473 |
| ringvco_ratio15 / schematic / ss_hot | 0.747 / 0.730 | 1.753 / 1.717 | 3.89 / 3.55 | 0.477 / 0.479 |
| ringvco_ratio15 / schematic / ss_cold | 0.600 / 0.565 | 1.596 / 1.556 | 3.73 / 3.37 | 0.532 / 0.532 |
| ringvco_ratio15 / schematic / ff_cold | 0.798 / 0.801 | 2.541 / 2.513 | 2.64 / 2.65 | 0.514 / 0.516 |
| ringvco_ratio15 / schematic / ff_hot | 0.839 / 0.865 | 2.628 / 2.630 | 2.74 / 2.62 | 0.522 / 0.525 |
| ringvco_ratio3 / schematic / tt | 0.800 / 0.796 | 2.137 / 2.125 | 3.27 / 2.91 | 0.666 / 0.669 |
| ringvco_ratio3 / schematic / ss_hot | 0.754 / 0.744 | 1.712 / 1.711 | 4.20 / 3.78 | 0.693 / 0.689 |
| ringvco_ratio3 / schematic / ss_cold | 0.596 / 0.568 | 1.548 / 1.553 | 3.83 / 3.54 | 0.791 / 0.773 |
| ringvco_ratio3 / schematic / ff_cold | 0.796 / 0.795 | 2.502 / 2.486 | 3.05 / 2.83 | 0.714 / 0.722 |
| ringvco_ratio3 / schematic / ff_hot | 0.846 / 0.860 | 2.597 / 2.602 | 3.26 / 2.80 | 0.724 / 0.736 |
| ringvco / extracted / tt | 0.781 / 0.796 | 2.314 / 2.257 | 3.59 / 3.63 | 0.445 / 0.440 |
| ringvco / extracted / ss_hot | 0.732 / 0.730 | 1.841 / 1.775 | 4.46 / 4.37 | 0.447 / 0.449 |
| ringvco / extracted / ss_cold | 0.577 / 0.557 | 1.670 / 1.610 | 4.30 / 4.27 | 0.499 / 0.499 |
| ringvco / extracted / ff_cold | 0.793 / 0.819 | 2.756 / 2.720 | 3.17 / 3.36 | 0.487 / 0.481 |
| ringvco / extracted / ff_hot | 0.850 / 0.891 | 2.866 / 2.842 | 3.43 / 3.37 | 0.496 / 0.495 |
| ringvco / floorplan / tt | 0.753 / 0.796 | 2.196 / 2.257 | 3.71 / 3.63 | 0.465 / 0.440 |
| ringvco / floorplan / ss_hot | 0.715 / 0.730 | 1.772 / 1.775 | 4.48 / 4.37 | 0.466 / 0.449 |
| ringvco / floorplan / ss_cold | 0.566 / 0.557 | 1.609 / 1.610 | 4.40 / 4.27 | 0.522 / 0.499 |
| ringvco / floorplan / ff_cold | 0.746 / 0.819 | 2.579 / 2.720 | 3.43 / 3.36 | 0.511 / 0.481 |
| ringvco / floorplan / ff_hot | 0.790 / 0.891 | 2.669 / 2.842 | 3.54 / 3.37 | 0.523 / 0.495 |

## Misses

- pending: ringvco/floorplan/ff_hot/p00/f: frequency predicted -11.3 % from ngspice at 0.12 V

## Speed

The prediction of ringvco (11 points, 5 corners) took 18.7 ms. Its 55 schematic runs took 432 s of ngspice added up, 2.31e+04 times as long, and all 165 runs of the check took 162 s of wall time on 8 cores.
