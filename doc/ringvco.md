# ringvco

`ringvco` is a three-stage ring VCO on IHP SG13G2 1.2 V devices for a delay chain that locks to a 1.47 GHz reference. The PMOS sources of the three ring inverters share one rail, VRING, so the ring's frequency follows the current fed into that rail. An OTA forces VCTRL across the rppd resistor RDEG, and the PMOS MPV that feeds RDEG is the reference of the mirror into the rail. Each stage carries its share of the rail's feed: MPR for band 0, and the band finger MPRB behind the switch MSW, which BAND turns on for band 1. The NMOS sources sit on VSS, and the wells of the ring PMOS sit on VRING.

A ring node swings from 0 to VRING, whose mean lies between 0.51 and 0.94 V over the tune bench's points, so each node drives its own level restorer: the MIM capacitor CC into an inverter on VDD that a long transmission gate holds at its switching point. Each restored node drives a copy of the output buffer's first inverter on VDDO, so that the three stages carry the same load, and stage 0's copy drives the second inverter into OUT. The OTA and its tail are those of the earlier block (`doc/starved_ring.md`), with the output branch at half the pair current.

The design is the rail study's run g8 (`doc/rail_study.md`) with three changes made for the layout: the restorers moved from VDDO to VDD, so that the core current counts them (design review case 68); the buffer's second inverter halved and drawn close to its driver (case 79); the band finger 12.4 um wide rather than 10.4 um, for the wiring that the layout gives each ring node (case 80).

## Ports

| Port | Direction | Description |
|---|---|---|
| VCTRL | input | control voltage, 0.12 V to 0.42 V, gate load only |
| BAND | input | low for band 0, high (VDD) for band 1; picked at the die's present temperature and supply (section Bands) |
| OUT | output | buffered output, rail to rail on VDDO, drives 20 fF |
| VDD | supply | ring, restorers and bias, 1.2 V nominal |
| VDDO | supply | output buffer and its copies on the other restored nodes, kept apart so that the core current is measured alone |
| VSS | ground | the only ground and substrate tie |

The buffer's PMOS have their wells on VDD and their sources on VDDO, so VDDO must never exceed VDD, also while the supplies ramp (design review case 78). The benches ramp both together.

## Devices

`abode size specs/ringvco.toml` writes `designs/ringvco.toml`. The search does not cover the shared rail yet, so every size passes through from the spec, which gives the reasons (`doc/sizing.md`). Widths and lengths are in um.

| Device | Per | Type | W / L | Fingers |
|---|---|---|---|---|
| MP, MN (ring inverter) | stage | sg13_lv_pmos, sg13_lv_nmos | 8 / 0.13, 4 / 0.13 | 4, 4 |
| MPR (feed, band 0) | stage | sg13_lv_pmos | 8 / 0.3 | 2 |
| MPRB (band finger), MSW (its source switch) | stage | sg13_lv_pmos | 12.4 / 0.3, 10 / 0.13 | 2, 2 |
| CC (restorer coupling) | stage | cap_cmim | 3 x 3 | |
| MIP, MIN (restorer inverter) | stage | sg13_lv_pmos, sg13_lv_nmos | 3 / 0.13, 1.5 / 0.13 | 1 |
| MFP, MFN (restorer bias) | stage | sg13_lv_pmos, sg13_lv_nmos | 0.3 / 1 | 1 |
| MDP, MDN (buffer's first inverter and its copies) | restored node | sg13_lv_pmos, sg13_lv_nmos | 3 / 0.13, 1.5 / 0.13 | 1 |
| MBP, MBN (buffer's second inverter) | block | sg13_lv_pmos, sg13_lv_nmos | 5 / 0.13, 2.5 / 0.13 | 2 |
| MSP, MSN (BANDB from BAND) | block | sg13_lv_pmos, sg13_lv_nmos | 0.5 / 0.13, 0.3 / 0.13 | 1 |
| MPV (V-to-I, mirror reference) | block | sg13_lv_pmos | 40 / 0.3 | 10 |
| RDEG | block | rppd | 1 / 6 | |
| MPB, MPT (tail bias and tail) | block | sg13_lv_pmos | 16 / 0.5, 32 / 0.5 | 2, 4 |
| RB | block | rppd | 0.5 / 15, three bends | |
| MI1, MI2 (input pair) | block | sg13_lv_pmos | 5 / 0.3 | 2 |
| ML1, ML2 (diode loads) | block | sg13_lv_nmos | 4 / 1 | 2 |
| MO1, MO2 and MO3, MO4 (output branch) | block | sg13_lv_nmos, sg13_lv_pmos | 2 / 1, 5 / 1 | 2 |

Band 0 feeds the rail with 3 x 8 / 40 = 0.6 of VCTRL / RDEG, band 1 with 0.6 + 3 x 12.4 / 40 = 1.53.

## Bands

A band spans about 3 to 1 in frequency over the control range, and at equal control voltage ff_hot runs about twice as fast as ss_cold, so one band cannot cover 1.0 to 2.0 GHz at every corner. The rows are read over the bands: f_low from band 0 at VC_LO, f_high from band 1 at VC_HI, linearity from the worse band, and the core current from the larger of the bands that hold 1.47 GHz. The bands must overlap at every corner, which is stricter than coverage needs, because at ss_cold and ff_hot one band alone covers 1.0 to 2.0 GHz.

A die picks the band whose 1.47 GHz control voltage lies nearest mid-range, and the lock margin is that voltage's distance from the nearer end of the range. Three sigma of the frequency's mismatch spread at mid-range (rail study, section Mismatch) over the slope of band 0 at tt is 24 mV, so the row asks for 30 mV. One band does not hold over temperature and supply. A tt die that picks band 0 at 125 C by this rule fails to reach 1.47 GHz in band 0 at -40 C and 1.32 V, so the band is picked again whenever the temperature or the supply has moved.

## Layout

The block is one row, 112.65 um by 19.78 um (2228.2 um2). From the left it holds the band select and the buffer's second inverter, five positions of one stage cell (a dummy at each end, live stages in the folded order 0, 2, 1), a 2.3 um gap that keeps the wells apart, and the bias cell with MPV, the OTA, RDEG and RB. The device cells are the kit's PCells, drawn by `abode/layout/devices.py` in KLayout, and `abode/layout/top.py` assembles the row with gdstk.

The stage cell is 11.9 um wide. From the bottom it holds the VSS rail and its taps, the NMOS (MN, MFN, MIN, MDN), the channel with the ring input's via stack, MP in an NWell strip on VRING, and the VRING rail with its taps. The strip and the rail run along the whole stage row, so that VRING is one net along the row. A 1.8 um gap (NW.b1) carries the VBP and BANDB rails, then the VDD well holds MPR, MPRB, MSW, MFP, MIP and MDP, with the VDDO rail and the VDD rail at the top. CC's Metal5 plate lies over MP, left of the output column. Dummy stages have every PMOS terminal on the rail above it (VRING for MP, VDD for the rest) and every NMOS terminal on VSS.

The ring wires are Metal5 tracks. Every ring net is 26.35 um long: n0 runs 0.82 um below the input's via row, and n1 and n2 share a track 7.7 um above it, which they can because each stage's output column lies left of its input column. Outputs reach their tracks on Metal4. Inputs that rise to the upper track take Metal3, so that they never run beside their own stage's output on the same metal. Stage 0's buffer copy reaches the second inverter on a Metal4 line below the ring.

After rc extraction each ring node carries 7.27 to 7.49 fF of wiring, about 2.3 to 2.9 fF to VSS, 1.7 to 2.0 fF to VRING, and 0.78 to 1.03 fF to each other ring node (extraction of commit b68e66e). Much of it lies in the devices' own contact columns and gate straps, which a schematic does not see. The rail study had assumed 2.5 fF, and at 7.5 fF its table puts f_high at ss_cold near 2.1 GHz, which the wider band finger restores. n0, on its own track, has 0.6 fF more to VSS than n1 and n2.

## Results

The figures come from `signoff run signoff/ringvco.toml` in the `.ci/run` of commit 94e90fe, on the rc-extracted netlist at the five corners, in both bands. The run of commit b68e66e gave the same figures within 0.001 in every row but the ring bench's, whose held breaks did not yet take their coupling. The tune bench sweeps 11 control voltages from 0.12 V to 0.42 V in each band. Each point starts from an operating point with the ring held in a logic state and is measured from 25 ns over two windows of 10 periods.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Met |
|---|---|---|---|---|---|---|---|
| f_low, band 0 (GHz) | at most 1.0 | 0.471 | 0.465 | 0.353 | 0.540 | 0.697 | yes |
| f_high, band 1 (GHz) | at least 2.0 | 2.928 | 2.354 | 2.211 | 3.423 | 3.652 | yes |
| linearity, worse band (%) | at most 5 | 3.51 | 4.19 | 4.28 | 3.98 | 2.81 | yes |
| core current at 1.47 GHz (mA) | at most 1.0 | 0.588 | 0.407 | 0.425 | 0.735 | 0.747 | yes |
| area (um2) | at most 5000 | 2228.2 | | | | | yes |
| start-up at VC_LO, slower band (ns) | at most 500 | 20.5 | 21.3 | 26.4 | 18.2 | 14.5 | yes |
| phase margin, VC_LO and VC_HI, worse band (deg) | at least 45 | 60.6 | 63.9 | 62.7 | 54.8 | 55.6 | yes |
| band overlap (%) | at least 0 | 43.0 | 32.8 | 43.4 | 46.4 | 31.7 | yes |
| duty at OUT, largest distance from 50 % (%) | at most 15 | 7.1 | 6.8 | 7.0 | 6.8 | 5.1 | yes |
| lock margin (mV) | at least 30 | 46.5 | 71.4 | 106.4 | 50.2 | 129.2 | yes |
| band picked for 1.47 GHz, at VCTRL (V) | | 1, 0.166 | 1, 0.191 | 1, 0.226 | 0, 0.370 | 0, 0.291 | |
| V-to-I tracking (mV) | within 10 | 4.96 | 5.25 | -2.64 | 5.45 | 10.75 | no |
| ring bench gain margin (dB) | at least 12 | 24.1 | 24.7 | 25.4 | none | none | no |

The rows from the band overlap down are the project's own, as are those of the next table. The V-to-I tracking and the ring bench's gain margin stand in `signoff/pending` (section Limits of the design). The step bench at tt, band 0 and 0.27 V read a damping of 0.587 from a 10.2 % overshoot, against 0.717 from the loop bench's 66.0 deg, a ratio of 0.819 against the window of 0.8 to 1.25.

Every figure per band:

| Figure | Band | tt | ss_hot | ss_cold | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| f_low (GHz) | 0 | 0.471 | 0.465 | 0.353 | 0.540 | 0.697 |
| f_low (GHz) | 1 | 1.101 | 1.056 | 0.886 | 1.146 | 1.518 |
| f_high (GHz) | 0 | 1.575 | 1.402 | 1.271 | 1.678 | 2.000 |
| f_high (GHz) | 1 | 2.928 | 2.354 | 2.211 | 3.423 | 3.652 |
| linearity (%) | 0 | 1.11 | 4.19 | 4.28 | 1.27 | 1.04 |
| linearity (%) | 1 | 3.51 | 4.15 | 3.98 | 3.98 | 2.81 |
| core current at 1.47 GHz (mA) | 0 | 0.588 | below band | below band | 0.735 | 0.747 |
| core current at 1.47 GHz (mA) | 1 | 0.459 | 0.407 | 0.425 | 0.599 | above band |
| start-up at VC_LO (ns) | 0 | 20.5 | 21.3 | 26.4 | 18.2 | 14.5 |
| start-up at VC_LO (ns) | 1 | 8.6 | 9.6 | 11.1 | 8.2 | 6.5 |
| start-up at mid-range (ns) | 0 | 9.7 | 9.8 | 11.6 | 9.6 | 7.4 |
| start-up at mid-range (ns) | 1 | 4.7 | 6.0 | 6.1 | 4.4 | 3.7 |
| start-up at VC_HI (ns) | 0 | 6.2 | 7.4 | 6.6 | 5.7 | 5.1 |
| start-up at VC_HI (ns) | 1 | 3.8 | 4.8 | 9.6 | 3.2 | 2.9 |
| phase margin, VC_LO and VC_HI (deg) | 0 | 64.6 | 66.3 | 64.2 | 54.8 | 55.6 |
| phase margin, VC_LO and VC_HI (deg) | 1 | 60.6 | 63.9 | 62.7 | 58.6 | 59.4 |
| phase margin at mid-range (deg) | 0 | 66.0 | 69.3 | 65.2 | 58.0 | 60.5 |
| phase margin at mid-range (deg) | 1 | 64.3 | 66.1 | 63.1 | 61.2 | 63.8 |
| V-to-I tracking (mV) | 0 | 4.96 | 5.25 | -2.62 | 5.45 | 10.74 |
| V-to-I tracking (mV) | 1 | 4.94 | 5.12 | -2.64 | 5.45 | 10.75 |
| bias settling margin (ns) | 0 | 15.8 | 5.6 | 12.1 | 17.9 | 15.4 |
| bias settling margin (ns) | 1 | 15.9 | 13.2 | 15.4 | 18.5 | 16.6 |
| window drift (%) | 0 | 0.016 | 0.103 | 0.032 | 0.008 | 0.022 |
| window drift (%) | 1 | 0.003 | 0.001 | 0.001 | 0.004 | 0.007 |
| duty at OUT (%) | 0 | 50.3 to 57.0 | 54.9 to 56.8 | 50.5 to 57.0 | 49.4 to 55.7 | 52.2 to 55.0 |
| duty at OUT (%) | 1 | 56.2 to 57.1 | 55.9 to 56.8 | 56.2 to 57.0 | 53.4 to 56.8 | 54.8 to 55.1 |
| ring bench growing modes, VC_LO / mid / VC_HI | 0 | 2 / 2 / 2 | 2 / 2 / 2 | 2 / 2 / 2 | 0 / 2 / 4 | 0 / 2 / 6 |
| ring bench growing modes, VC_LO / mid / VC_HI | 1 | 2 / 2 / 2 | 2 / 2 / 2 | 2 / 2 / 2 | 4 / 2 / 2 | 2 / 2 / 2 |
| ring bench gain margin (dB) | 0 | 24.1 | 24.7 | 25.7 | none | none |
| ring bench gain margin (dB) | 1 | 26.7 | 25.9 | 25.4 | 26.1 | 5.2 |

The core current counts VDD alone: the ring, the restorers and the bias. The tune bench does not measure VDDO.

## Start-up and bias loop

The start benches ramp VDD and VDDO from 0 in 100 ns with VCTRL at its value and BAND following VDD, with no `.ic`, no `uic` and no kick. A fixed-seed random current of 0.1 uA rms, with a new value every 50 ps, on each ring node stands in for device noise. The start-up time runs from VDD at 90 % to the end of the tenth full-swing period in a row at OUT, a full-swing period going below 10 % and above 90 % of the supply. `benches/start.py` runs each point and band as a deck of its own, first to 140 ns. Only a point that has not started by then runs again to its full stop, 630 ns at VC_LO, where the locked row of 500 ns is judged, and 250 ns elsewhere, where our own rows ask for 150 ns. In one ngspice process the noise source carries on from one point to the next, so a point's figure depended on the points before it, which the separate decks avoid.

The ring bench breaks the ring at each stage's gates in turn with Tian's probe, the earlier breaks held open with their own coupling, and sums the growing modes. At tt, ss_hot and ss_cold it counts 2 modes at every point and band with at least 24.1 dB of margin, as it did on the schematic. At ff_cold and ff_hot after extraction its counts scatter (0 to 6) and it gives no margin in band 0, while the start benches see the ring start at every corner, band and control point, so the start benches stand in (`signoff/pending`, design review case 82).

The loop bench breaks the V-to-I loop at the gate of MI2 and runs at the DC operating point. Its worst phase margin is 54.8 deg at ff_cold in band 0 at VC_HI.

## Limits of the design

- The V-to-I tracking misses its own 10 mV at ff_hot and VC_LO (10.75 mV). VBP sits there within 0.37 V of VDD, and the output branch's drains differ from its diodes' by 0.19 V. A longer output branch took 1.2 mV off on the schematic and has not been run against the loop's margin. The error gives about 9 % more current at VC_LO there, which f_low's margin at ff_hot (0.697 GHz against 1.0) holds.
- The feed's headroom at the top of band 1 at the ss corners, which the rail study measured at -27 and -73 mV against its 50 mV, was not measured again on the block.
- Linearity is 4.28 % at ss_cold in band 0, within 5 % and past the study's 2.5 % aim. The expansive V-to-I branch was not studied.
- n0 carries 0.6 fF more to VSS than n1 and n2. Stage delay spread misses its stretch row in mismatch at tt, and phase noise misses its stretch row from the bias path's noise alone. Neither has a bench of ours yet.
- The tool cannot predict the rail (abode:rail:tool), so `abode check` runs on the starved ring's schematic only.

## Simulation cost

signoff runs the benches side by side and gives no CPU time for each, so we timed each bench alone with `signoff sim signoff/ringvco.toml BENCH` on commit b68e66e, whose netlist, layout and benches are those of the `.ci/run` above but for the ring bench's held coupling, at all five corners after extraction, with /usr/bin/time (user plus system CPU seconds of all five corners). The same runs with the steps of before the cut gave the column Before.

| Bench | What runs per corner | Before (s) | CPU (s) |
|---|---|---|---|
| tune | 22 transients, 1220 ns in all | | 2034 |
| start | 2 ramps to 140 ns | | 471 |
| start_range | 4 ramps to 140 ns | | 1034 |
| tune, start and start_range together | | 6643 | 3539 |
| loop | 6 AC sweeps | | 40 |
| ring | 18 AC sweeps over 3 breaks | | 121 |
| step (tt only) | 2 AC sweeps and 80 ns | | 62 |

Before, every tune point took steps of 5 ps and every start run steps of 10 ps. The cut makes each tune point's largest step about a fiftieth of the fastest corner's period at its end of its band, and lets ngspice take steps of up to 50 ps, the noise's own sample time, on the start runs. After extraction at every corner it moved no tune frequency by more than 0.09 %, no current by more than 0.05 % and no duty cycle by more than 0.15 points. 28 of the 30 start times moved by 0.12 ns or less, and the start at VC_HI in band 1 at ss_cold by 0.47 ns (9.13 to 9.60 ns). Every start point started within its first 140 ns, so none ran again to its full stop. Our earlier run of the start benches on the schematic with the full windows (630 and 250 ns) gave the same 30 figures as with the stop at 140 ns.

In the `.ci/run` of commit 94e90fe on a clean clone with an empty HOME (8 cores), `make test` took 794 s of wall time and 4648 CPU-s (77.5 CPU-minutes) of its 100, the prediction check's 55 schematic runs of the starved ring included. The run of commit b68e66e, which stopped before the check, took 797 s and 4624 CPU-s. On two cores the benches alone need about 31 minutes at these rates, so `.ci/run` should end within its 60 minutes there too, which we have not run.
