# Stage-count study

We sized the current-starved ring for three, five and seven stages from its sizing spec (`specs/ringvco.toml` at the time, `specs/ringvco_starved.toml` since the block became the shared rail), with the same tables, targets and search, and ran the closest design of each on the schematic at all five corners. `make stages` runs both steps (`abode size --stages N` and `study/stages.py`). The figures below come from that run on the tables of commit 3e3f552 (capacitance grid 0, 2 and 5 fF), and `doc/stage_runs.md` is the table that `study/stages.py` wrote from it. We have not run the study again on the later grid of 0, 2.5 and 8 fF, whose three-stage prediction moved by 0.2 % at most.

Three stages is the only count that reaches 2 GHz at any corner. The search finds no feasible design for any count, and the three-stage design is the one that the window study chose in its run o24.

## Sizing

| Stages | Closest design | Area measure (um2) | Rows missed (predicted) | Worst f_high, predicted (GHz) | Largest current at 1.47 GHz, predicted (mA) |
|---|---|---|---|---|---|
| 3 | ringvco, ratio 1, RDEG 1 by 6 um, 0.12 V to 0.42 V | 79.5 | tuning_high at ss_hot and ss_cold | 1.612 (ss_cold) | 0.522 (ff_hot) |
| 5 | ringvco, ratio 0.8, RDEG 1 by 4.5 um, 0.14 V to 0.45 V | 83.6 | tuning_high at every corner, and 1.47 GHz not reached at tt and the ss corners | 1.033 (ss_cold) | 0.944 (ff_cold) |
| 7 | ringvco, ratio 0.8, RDEG 1 by 4.5 um, 0.14 V to 0.45 V | 88.6 | tuning_high at every corner, 1.47 GHz not reached anywhere, and the start test | 0.738 (ss_cold) | none |

Each search predicted 2550 candidates in 45 to 57 s. For five and seven stages the closest design sits at the most current that the grid and the OTA range allow (the shortest RDEG, and VBP at 0.266 V at ss_cold, below the 0.28 V of the OTA range test). No seven-stage candidate passes the start test at every corner and point. For the closest one the start table gives 0.4 to 11 dB of gain margin at 11 of its 15 points, none of which can rest, because a longer ring has more crossings of the negative real axis, and some of them lie near |T| = 1.

The predicted rows per corner are in each design's `[sizing.predicted]` tables.

| Stages | tt f_low / f_high | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|
| 3 | 0.755 / 2.200 | 0.717 / 1.775 | 0.567 / 1.612 | 0.748 / 2.584 | 0.792 / 2.674 |
| 5 | 0.552 / 1.426 | 0.511 / 1.125 | 0.413 / 1.033 | 0.561 / 1.698 | 0.591 / 1.755 |
| 7 | 0.394 / 1.019 | 0.365 / 0.804 | 0.295 / 0.738 | 0.400 / 1.213 | 0.422 / 1.254 |

Frequencies are in GHz.

## Schematic runs

Every point ran as its own ngspice run with 2.5 fF on every ring node and was read after 15 ns of settling, as the tune bench reads. The run took 4 min 17 s on 8 cores (32 CPU-minutes for 165 runs).

| Stages | f_high at ss_cold, simulated (GHz) | Largest f_high, simulated (GHz) | f_low error, worst | f_high error, worst |
|---|---|---|---|---|
| 3 | 1.607 | 2.699 (ff_hot) | -5.2 % (ff_hot) | -0.9 % (ff_hot) |
| 5 | 0.986 | 1.602 (ff_hot) | +12.9 % (tt) | +9.6 % (ff_hot) |
| 7 | 0.704 | 1.138 (ff_hot) | +13.2 % (tt) | +10.2 % (ff_hot) |

The error is (predicted - simulated) / simulated. The schematic confirms the prediction for three stages within 5.2 % at f_low, 1 % at f_high and 2.5 % in current at 1.47 GHz, at every corner. For five and seven stages the prediction is 5 to 13 % high. The delay table measures the stage inside a ring of three, where the nodes never settle at the rails, and the edges of a longer ring, whose nodes settle longer, are slower. A table of five- and seven-stage rings would close that error, at the cost of two more rings per geometry in every table run.

Five and seven stages would need a much shorter RDEG or a larger mirror ratio to reach 2 GHz, and the OTA runs out of range on VBP first. We keep three stages.
