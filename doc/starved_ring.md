# Per-stage starved ring

This was the block `ringvco` until the shared-rail ring (`doc/ringvco.md`) replaced it. Its design is now `designs/ringvco_starved.toml` (named `ringvco_starved`), which the tool still sizes, predicts and checks on the schematic. It is no longer laid out or signed off, and the figures below come from the CI runs named with them, the last of commit dab53c9.

The ring is a three-stage current-starved inverter ring on IHP SG13G2 1.2 V devices, biased by an OTA V-to-I converter, with a buffered output. It serves a delay chain that locks to a 1.47 GHz reference. The control voltage is forced across the rppd resistor RDEG, so the reference current is VCTRL / RDEG and does not start at a threshold. The PMOS MPV feeds RDEG, and its gate VBP is also the gate of the three starving PMOS devices MPS. MPM copies the current into the NMOS diode MND, whose gate VBN drives the starving NMOS devices MNS.

The OTA has a PMOS input pair on its own well, NMOS diode loads, and an output branch that mirrors both diode currents onto VBP (a PMOS mirror on VDD and an NMOS mirror on VSS) at a quarter of the pair current. VBP can therefore swing to within a saturation voltage of either rail, which the ff_hot corner needs at VC_LO. The tail current comes from a resistor and a diode, so the bias needs no start-up circuit. The gate capacitance on VBP is the dominant pole of the loop.

Every stage has its own tap inverter on VDDO, of the same small size on every stage, so that every ring node carries the same load. Only the tap of stage 0 drives the output buffer.

## Ports

| Port | Direction | Description |
|---|---|---|
| VCTRL | input | control voltage, 0.12 V to 0.42 V, gate load only |
| OUT | output | buffered output, rail to rail on VDDO, drives 20 fF |
| VDD | supply | ring and bias supply, 1.2 V nominal |
| VDDO | supply | tap inverters and output buffer, kept apart so that core current is measured alone |
| VSS | ground | the only ground and substrate tie |

## Devices

`abode size` writes every size into `designs/ringvco.toml` from `specs/ringvco.toml` and the lookup tables (`doc/sizing.md`). It finds no design that meets every row, and the closest one it writes has the sizes that the window study (`doc/window_study.md`) chose before the tool existed, so the figures below still hold. Widths and lengths are in um. The OTA and the output buffer pass through the sizing from the spec.

| Device | Type | W / L | Fingers |
|---|---|---|---|
| MP (ring inverter) | sg13_lv_pmos | 4 / 0.13 | 2 |
| MN (ring inverter) | sg13_lv_nmos | 2 / 0.13 | 2 |
| MTP, MTN (tap inverter) | sg13_lv_pmos, sg13_lv_nmos | 0.8 / 0.13, 0.4 / 0.13 | 1 |
| MBP, MBN (output buffer) | sg13_lv_pmos, sg13_lv_nmos | 2 / 0.13, 1 / 0.13 | 1 |
| MPS, MPV, MPM | sg13_lv_pmos | 8 / 0.13 | 2 |
| MNS, MND | sg13_lv_nmos | 4 / 0.13 | 2 |
| RDEG | rppd | 1 / 6 | |
| MPB (bias diode), MPT (tail) | sg13_lv_pmos | 16 / 0.5, 32 / 0.5 | 2, 4 |
| RB | rppd | 0.5 / 15, three bends | |
| MI1, MI2 (input pair) | sg13_lv_pmos | 5 / 0.3 | 2 |
| ML1, ML2 (diode loads) | sg13_lv_nmos | 4 / 1 | 2 |
| MO1, MO2 (output branch) | sg13_lv_nmos | 1 / 1 | 2 |
| MO3, MO4 (output branch) | sg13_lv_pmos | 2.5 / 1 | 2 |

## Start-up

A ring of inverting stages always has a DC operating point with every node near mid-supply. The ring starts by itself only if that point is unstable. The first ring (0.13 um inverters, taps as large as the inverters) rested there at tt and ss_cold after a supply ramp (design review case 13). We size the stage so that the point is unstable at every corner and control voltage. The start-up repair made the inverters 0.22 um long. The window study found that the capacitance on each inverter's source node decides the start at the ff corners as much as the inverter length does, and with 8/0.13 and 4/0.13 um starving devices the 0.13 um inverters start with margin. The taps are 0.8/0.4 um, and the reasons are in the design file.

The ring bench checks this on the extracted netlist. It breaks the ring at the gates of stage 0 with Tian's probe and takes the loop gain T at the DC point. The ring cannot rest there when T turns clockwise around -1 (crossings of the negative real axis beyond -1, counted with their sense), and we require one net turn at VC_LO, mid-range and VC_HI with 12 dB of gain margin, so that no gain error of that size would undo it. The sizing step reads the same verdict from the start table of `abode lut`, which holds the stage's two-port admittances at that point with VBP and VBN ideal (Lookup tables, section Start table).

The start benches ramp VDD and VDDO from 0 in 100 ns with VCTRL already at its value. They use no `.ic`, no `uic` and no kick. A fixed-seed random current of 0.1 uA rms, with a new value every 50 ps, on each ring node stands in for device noise. The start-up time runs from VDD at 90 % of its final value to the end of the tenth full-swing period in a row at OUT. A full-swing period goes below 10 % and above 90 % of the supply. The VC_LO run of the row startup lasts 630 ns. The runs at mid-range and VC_HI last 250 ns, so their own rows ask for 150 ns.

One point was compared three ways, at tt and VC_LO on the schematic, before the window study. The start and probe figures come from `signoff sim signoff/ringvco.toml start ring --corner tt --schematic`, run on the design of the start-up repair (commit bd6ad02, the ring with 0.22 um inverters) and on the design of commit ddb6506 with the same benches.

| Reading | Start-up repair ring | First ring |
|---|---|---|
| start bench | starts, t_osc 11.2 ns | no full-swing period by 630 ns, ring nodes at 0.613 V within 7 mV |
| ngspice probe, gain margin of the verdict | cannot rest, 32.6 dB | can rest, 0.7 dB |
| `abode.start` from the operating-point figures | cannot rest, 31.0 dB | one turn with 10.1 dB, below the 12 dB rule |

The model holds VBP and VBN ideal and leaves out the output buffer on tap 0. It put the gain at the first ring's return crossing 10.9 dB below that of ngspice (0.311 against 1.085), which sets the 12 dB rule. Its crossing for the start-up repair ring lies at 619 MHz against 560 MHz in ngspice. On the ring of the window study the model errs the other way. At tt and VC_LO it puts the crossing at 583 MHz with |T| 16.7 against 938 MHz and 7.9 in ngspice, 6.5 dB too optimistic, so the 12 dB rule does not yet cover the model's error on this stage. `tests/cases/start` holds the three points and `tests/test_start.py` compares them, with the last as a listed miss.

The alternative is a power-on kick: a device that pulls one ring node towards a rail while VDD rises and then lets go, with an identical device on every other ring node so that the stages stay the same. We did not take it, because it leaves the stable DC point in place, where a supply glitch can park the ring, and because its timing must track the supply ramp at every corner.

## Bias loop

The loop bench breaks the V-to-I loop at the gate of MI2 with Tian's probe, so the DC operating point is that of the whole block with the probe at zero. Everything that hangs on VBP and VBN stays in place. The AC analysis runs at the DC point, where the ring sits at its mid-supply point. The row loop_stability takes the smaller phase margin of VC_LO and VC_HI, and our own row asks the same at mid-range. `benches/probe.py` puts the probe into a copy of the netlist that signoff hands it. It moves every gate on VR, checks that the pair's 5 um of gate moved, and moves the extracted coupling between VR and the nets of MI2 with them.

The step bench cross-checks the margin with the ring running. At tt it takes the probe at VCTRL 0.27 V and then steps VCTRL from 0.26 to 0.28 V at 40 ns. It reads the overshoot of V(vr), averaged over each ring period, as a damping ratio and compares it with the damping that a second-order loop of the same phase margin has. Our own row asks for a ratio of 0.8 to 1.25.

## Layout

The block is one row, 70.36 um by 18.5 um (1301.7 um2). The output buffer sits at the left, then the stage row with one dummy stage at each end, then the V-to-I, the OTA and the two resistors. The five stage positions hold one device cell. The three live stages get one wiring cell, in the folded order 0, 2, 1, and the dummies get a tie cell that puts every PMOS terminal on VDD and every NMOS terminal on VSS. Each ring wire is 11.21 um long and is drawn at two or more times the minimum metal space (Mn.b) from other wires. VBP and VBN run as full-width Metal2 rails.

In the extracted netlist of the signoff run of the Results, the capacitors on the pieces of the three ring nets add up to 5.03, 4.91 and 4.86 fF, and all extracted capacitors of the block to 92.5 fF.

## Results

The figures below come from `signoff run signoff/ringvco.toml` on the extracted netlist with rc parasitics, in the `.ci/run` of commit 6951113, and the `.ci/run` of commit 3e3f552 gave the same figures for the sized design (its sizes are the same). The tune bench sweeps 11 control voltages from 0.12 V to 0.42 V at every corner. Each point starts from an operating point with the ring held in a logic state, and is measured from 15 ns over two windows of 10 periods, which must agree within 0.2 %.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Met |
|---|---|---|---|---|---|---|---|
| f_low (GHz) | at most 1.0 | 0.796 | 0.730 | 0.557 | 0.819 | 0.891 | yes |
| f_high (GHz) | at least 2.0 | 2.257 | 1.775 | 1.610 | 2.720 | 2.842 | no |
| linearity (%) | at most 5 | 3.63 | 4.37 | 4.27 | 3.36 | 3.37 | yes |
| core current at 1.47 GHz (mA) | at most 1.0 | 0.440 | 0.449 | 0.499 | 0.481 | 0.495 | yes |
| area (um2) | at most 5000 | 1301.7 | | | | | yes |
| start-up at VC_LO (ns) | at most 500 | 12.37 | 14.36 | 19.08 | 12.42 | 10.29 | yes |
| phase margin, smaller of VC_LO and VC_HI (deg) | at least 45 | 52.0 | 56.3 | 57.8 | 49.7 | 49.2 | yes |
| start-up at mid-range (ns) | at most 150 | 6.80 | 7.90 | 8.94 | 5.66 | 5.17 | yes |
| start-up at VC_HI (ns) | at most 150 | 4.83 | 7.38 | 7.18 | 3.82 | 3.78 | yes |
| phase margin at mid-range (deg) | at least 45 | 55.0 | 56.9 | 56.9 | 53.3 | 54.0 | yes |
| start gain margin, least of three points (dB) | at least 12 | 15.6 | 19.4 | 24.0 | 18.8 | 19.4 | yes |
| V-to-I tracking (mV) | within 10 | -4.95 | -8.14 | -8.91 | 3.04 | 7.72 | yes |
| bias settling time (ns) | at most 15, the start of the windows | 7.65 | 10.43 | 9.32 | 5.23 | 7.11 | yes |
| window drift (%) | at most 0.2 | 0.0002 | 0.0006 | 0.0002 | 0.0002 | 0.0005 | yes |

The rows from start-up at mid-range down are the project's own. The loop margins at each control point and their unity-gain frequencies are:

| Corner | VC_LO | mid-range | VC_HI |
|---|---|---|---|
| tt | 63.7 deg, 119 MHz | 55.0 deg, 165 MHz | 52.0 deg, 184 MHz |
| ss_hot | 66.5 deg, 77 MHz | 56.9 deg, 110 MHz | 56.3 deg, 120 MHz |
| ss_cold | 63.6 deg, 106 MHz | 56.9 deg, 136 MHz | 57.8 deg, 144 MHz |
| ff_cold | 63.3 deg, 162 MHz | 53.3 deg, 236 MHz | 49.7 deg, 268 MHz |
| ff_hot | 68.5 deg, 103 MHz | 54.0 deg, 172 MHz | 49.2 deg, 202 MHz |

At tt and 0.27 V the loop bench gives 55.0 degrees, a damping ratio of 0.540 for a second-order loop. The 20 mV step overshoots by 14.9 %, a damping ratio of 0.518 (53.3 degrees), so the ratio is 0.959 against the window of 0.8 to 1.25.

Against the start-up repair (the `.ci/run` of commit edcd4a5), f_high rises at every corner (from 1.233 to 1.775 GHz at ss_hot and from 1.328 to 1.610 GHz at ss_cold), linearity and core current now hold at every corner, and the block is 122 um2 smaller. The start gain margin falls from 28.5 to 15.6 dB at its worst point, and the loop margin from 53.5 to 49.2 degrees. The V-to-I tracking, bias settling and window drift rows hold the OTA to VCTRL and require the bias loop to settle before the first measured period. The settling time is taken from the same waveforms, as the end of the last period whose mean of V(vr) is further from its final value than exp(-5) of the first period's error (or 0.1 mV). The stretch rows (jitter, phase noise, supply pushing, delay spread) have no benches yet.

## Limits of the design

The ring compresses at the ss corners. Frequency follows 1/f = Q/I + T, where T is the part of the period that no current shortens. With 0.13 um inverters T is still about 220 ps at ss_hot (run o24 of the window study), so 2.0 GHz there sits near half of the ceiling, where the curve bends too far for 5 % linearity over a control range wide enough to keep ff_hot below 1.0 GHz. The window study (`doc/window_study.md`) gives the runs and proposes a coarse band select as the next step.

The sizing step confirms this over its search (`doc/sizing.md`). No stage of the tables, no mirror ratio from 0.8 to 2 and no RDEG from 4 to 8 squares meets tuning_high at the ss corners while f_low, linearity and current keep their margins. A ring of wide2 stages (every width doubled) reached 2.032 GHz at ss_hot and 1.863 GHz at ss_cold after extraction, but its f_low rose to 1.083 GHz at ff_hot and the ring bench found that it can rest at VC_LO, so it is not kept. By the sizing's prediction, MPS and MNS also have 0.12 to 0.19 V less drain voltage than their saturation voltage at VC_HI at the ss corners, against the 50 mV above it that the architecture asks for (design review cases 31 and 42).

The 0.13 um starving devices and mirrors match worse than the 0.3 um ones of the start-up repair. No mismatch run has been made on them, and the stages bench is not built.

The V-to-I tracking row holds by about 1 mV at both ends of the VBP swing after extraction (ss_cold at VC_HI, ff_hot at VC_LO). The OTA's random offset is not in that row, because it runs at the corners only.

## Prediction

`abode predict` gives the curves of the block from the tables. Against the tune bench (`doc/check_runs.md`) its frequency lies within -5.4 to +2.6 % of the schematic and within -4.6 to +3.9 % of the extracted block at every point, and its core current within -4.8 to +5.0 %. The sizing's own prediction before layout reads 11.3 % below the extracted block at ff_hot and VC_LO, which stands in `signoff/pending` (Sizing, section Prediction check).

In that run of `abode check`, the prediction of the 11 points at five corners took 18.7 ms, and the 55 schematic runs of the same points took 432 s of ngspice added up, about 23 000 times as long. The two were timed side by side in the one run, and the 165 runs of the check took 162 s of wall time on 8 cores. Across our runs of the check the prediction took 11 to 29 ms and the 55 runs 214 to 451 s, as the machine's speed varied.

## Simulation cost

The tune bench's stop times now follow the prediction of the sizing (floors of 0.4 and 1.2 GHz), so it simulates 504.6 ns per corner against the 561.9 ns below. In our `.ci/run` of commit fb4ea79 on a clean clone, with the prediction check and the table of the devices as extracted, `make test` took 667 s of wall time and 62.5 CPU-minutes on 8 cores: the tables 235 to 256 s per corner, the sizing 33.6 s and `abode check` 28 s for its 55 schematic runs. Our five runs of this change with that table grid measured 62.5 to 105.4 CPU-minutes, because the machine's speed varied (the same sizing took 33.6 to 63.7 s) and other jobs ran beside one of them. We then dropped the table's 0 fF points and the wide2 geometry, which cut the tables from 276 to 299 s to 200 to 214 s per corner at about the same speed of the machine (sizing 50.7 s against 53.6 s). In the `.ci/run` of commit 3e3f552, the first with the sizing, `make test` took 851 s of wall time and 83.1 CPU-minutes on 8 cores: the tables 235 to 254 s per corner, the sizing 62 s and the spec check 497 s.

In the `.ci/run` of commit 2c4a485 the spec check took 858 s of wall time on 8 cores and the whole run 1285 s. In the run of commit edcd4a5, on the design of the start-up repair, they took 826 s and 1204 s, and the benches took, per corner, in wall time with every core busy (an upper bound on their CPU time):

| Bench | Simulated per corner | Seconds per corner | All corners |
|---|---|---|---|
| tune | 561.9 ns of transients | 466 to 482 | 2375 s |
| start | 630 ns | 395 to 414 | 2029 s |
| start_range | 2 times 250 ns | 288 to 310 | 1488 s |
| loop | 6 AC sweeps | 4 to 13 | 42 s |
| ring | 6 AC sweeps | 4 to 5 | 22 s |
| step (tt only) | 2 AC sweeps and 80 ns | 72 | 72 s |
