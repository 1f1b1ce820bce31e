# Rail study

The three stages of the ring share one starved rail, VRING. Each stage cell carries a third of the rail's feed MPR and of the band fingers MPRB, whose gates sit on VBP, so the rail current follows VCTRL / RDEG through the mirror MPV. BAND selects the band: high turns on the switch MSW in the source of every band finger, which adds their current to the rail. The NMOS sources stay on VSS, and the ring nodes swing from 0 to V(VRING). Each ring node drives its own level restorer: a MIM capacitor CC into an inverter on VDDO that a long transmission gate (MFP, MFN) holds at its switching point. Stage 0's restored node drives OUT through two buffer inverters. The OTA is that of the signed-off block with its output branch at half the pair current. Every restored node drives a copy of the buffer's first inverter, so the three stages carry the same load.

The chosen design is run g8 of `study/rail_runs.toml`. It became the block `designs/ringvco.toml`, with its restorers moved from VDDO to VDD, and was laid out and signed off after this study (`doc/ringvco.md`). The figures below are those of the study, on the schematic with 2.5 fF per ring node.

| Device | Per | W/L (um), fingers | Note |
|---|---|---|---|
| MP, MN | stage | 8/0.13, 4 and 4/0.13, 4 | twice the signed-off inverters, MP's well on VRING |
| MPR | stage | 8/0.3, 2 | band 0 feed, 0.6 of the reference current for the three stages |
| MPRB, MSW | stage | 10.4/0.3, 2 and 10/0.13, 2 | band finger (0.78 more) and its source switch |
| CC | stage | cap_cmim 3 x 3 | restorer coupling |
| MIP, MIN | stage | 3/0.13 and 1.5/0.13 | restorer inverter on VDDO |
| MFP, MFN | stage | 0.3/1 and 0.3/1 | transmission gate that holds the restorer at its switching point |
| MDP, MDN | each restored node | 3/0.13 and 1.5/0.13 | first buffer inverter; its copies on nodes 1 and 2 drive nothing |
| MBP, MBN | block | 10/0.13, 4 and 5/0.13, 4 | OUT into 20 fF |
| MSP, MSN | block | 0.5/0.13 and 0.3/0.13 | BANDB from BAND |
| MPV | block | 40/0.3, 10 | V-to-I mirror reference |
| RDEG | block | rppd 1/6 | unchanged |
| MON, MOP | block | 2/1, 2 and 5/1, 2 | OTA output branch at half the pair current |

The other OTA devices are those of the signed-off block. BAND is a new port beside VCTRL, OUT, VDD, VDDO and VSS. Band 0 takes 0.6 and band 1 1.38 times VCTRL / RDEG for the ring, before the mirror's own error.

## Window

Schematic, 2.5 fF added on each ring node (the study harness, `study/rail.py`), each tune point its own ngspice run, read with the tune bench's own measurement after 25 ns. The feed headroom is the VDS less the VDsat of MPR, and of MPRB behind its switch, from an operating point at the mean VBP and VRING of the VC_HI point in the top band.

| Corner | Band 0 f_low / f_high (GHz) | Band 1 f_low / f_high (GHz) | Linearity, band 0 / 1 (%) | Current at 1.47 GHz, band 0 / 1 (mA) | Overlap (%) | VR - VCTRL (mV) | Feed headroom, band 1 (mV) | Duty at OUT (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.521 / 1.713 | 1.108 / 3.047 | 0.74 / 3.67 | 0.433 / 0.319 | 54.6 | 4.5 | 92 | 49.5 to 59.8 |
| ss_hot | 0.523 / 1.562 | 1.102 / 2.541 | 3.91 / 3.78 | 0.400 / 0.290 | 41.7 | 4.7 to 4.9 | -73 | 54.7 to 61.0 |
| ss_cold | 0.392 / 1.417 | 0.901 / 2.400 | 2.73 / 4.07 | none / 0.312 | not needed | -3.1 | -27 | 49.6 to 62.7 |
| ff_cold | 0.594 / 1.793 | 1.160 / 3.464 | 0.92 / 2.71 | 0.494 / 0.370 | 54.6 | 4.8 | 261 | 48.9 to 58.3 |
| ff_hot | 0.769 / 2.146 | 1.537 / 3.724 | 1.22 / 2.72 | 0.417 / none | not needed | 9.9 | 225 | 51.5 to 56.8 |

The overlap is not needed where one band alone covers 1.0 to 2.0 GHz (band 1 at ss_cold, band 0 at ff_hot). The headroom is the less of MPR and MPRB, the finger behind its switch. VRING reaches 0.924 V at ss_cold and 0.898 V at ss_hot at VC_HI in band 1. The core current is that of VDD and leaves out the restorers on VDDO (design review case 68).

The study's margins: band 0 at most 0.9 GHz at VC_LO and the top band at least 2.2 GHz at VC_HI at every corner, neighbouring bands overlapping by at least 10 % wherever the coverage of 1.0 to 2.0 GHz needs both, each band linear within 5 % (aim 2.5 %), at most 1 mA at 1.47 GHz, and 50 mV of feed headroom at VC_HI in the top band at both ss corners.

Against the margins:

| Margin | Figure | Met |
|---|---|---|
| band 0 at most 0.9 GHz at VC_LO | 0.769 GHz, ff_hot | yes |
| top band at least 2.2 GHz at VC_HI | 2.400 GHz, ss_cold | yes |
| overlap at least 10 % where both bands are needed | 41.7 %, ss_hot | yes |
| linearity within 5 % (aim 2.5 %) | 4.07 %, ss_cold, band 1 | within 5 %, not the aim |
| current at 1.47 GHz at most 1 mA | 0.494 mA, ff_cold, band 0 | yes, VDD alone |
| V-to-I tracking within 10 mV | 9.9 mV, ff_hot | yes, with 0.1 mV to spare |
| feed headroom at least 50 mV at ss | -27 mV at ss_cold, -73 mV at ss_hot | no |

The headroom, the linearity aim and the restorers' current stand in `signoff/pending` (rail:study:headroom, rail:study:expansive, rail:study:current).

## Rows on the schematic

`signoff sim signoff/ringvco.toml tune start start_range loop ring --schematic` on the chosen design, in a copy of the tree that holds its netlist and the benches of one band, with no wiring added. The rows are the block's own and the specification's, at all five corners.

| Row | Limit | Band 0 | Band 1 |
|---|---|---|---|
| tuning_low | at most 1.0 GHz | 0.823 GHz, ff_hot | 1.660 GHz, ff_hot (missed) |
| tuning_high | at least 2.0 GHz | 1.529 GHz, ss_cold (missed) | 2.579 GHz, ss_cold |
| linearity | at most 5 % | 3.75 %, ss_hot | 3.94 %, ss_cold |
| core_current | at most 1 mA | 0.468 mA, ff_cold | 1.47 GHz lies below band 1 at ff_hot |
| startup (VC_LO) | at most 500 ns | 22.5 ns, ss_cold | 9.3 ns, ss_cold |
| loop_stability | at least 45 deg | 57.2 deg, ff_cold | 60.7 deg, ff_cold |
| vtoi_tracking (own) | within 10 mV | 9.90 mV, ff_hot | 9.90 mV, ff_hot |
| bias_settle_time (own) | at least 0 ns | 7.7 ns, ss_hot | 14.0 ns, ss_hot |
| bias_settled (own) | at most 0.2 % | 0.104 %, ss_hot | 0.001 %, ff_cold |
| startup_mid, startup_high (own) | at most 150 ns | 8.8 and 6.3 ns, ss_cold | 6.5 and 11.4 ns, ss_cold |
| loop_stability_mid (own) | at least 45 deg | 59.9 deg, ff_cold | 63.1 deg, ff_cold |
| start_gain_margin (own) | at least 12 dB | 22.2 dB, ss_hot | 22.7 dB, ff_hot |

Read over the bands as the rail block will read them (f_low from band 0, f_high from band 1, the worst linearity, the current of the bands that hold 1.47 GHz), every binding row holds at every corner on the schematic. Each band's own tune bench misses one of the two tuning rows, as it must (design review case 66). Area and the rows after extraction wait for the layout.

The ring bench decides at every corner, band and control point, with two growing modes (four at ff_cold, mid-range and VC_HI, in band 0) at every point where the start bench sees the ring start, which is the cross-check of its mode count. We ran the start bench at VC_LO, mid-range and VC_HI. The step bench was not run.

## What binds

- **The rail's headroom.** The top band must reach 2.2 GHz at ss_cold, where VDD is 1.08 V. The ring's frequency is set by the rail voltage alone at each corner, and 2.3 GHz at ss_cold needs VRING near 0.89 V with 2.5 fF per node (runs c1, d2, f3). That leaves the feed about 0.19 V, against a VDsat of about 0.18 V at ss_cold and 0.22 to 0.25 V at ss_hot, where the mobility is low (runs d1, d2, g8). Wider feeds lower VDsat only slowly (MPV from 40 to 64 um lowered it 12 % at ss_hot, runs d2 and d1), and every um of them loads VBP.
- **VBP.** VBP carries MPV, MPR and the band fingers, 95 um of gate at 0.3 um in the chosen design against 40 um at 0.13 um in the signed-off block. The loop margin rises to 57 deg and more, but the loop settles slower. At ss_cold and VC_LO in band 1 of runs d1, g1 and g2 the frequency still moved by 2 to 3 % between the two windows after 15 ns. Two causes were found. The first two-band runs switched the band fingers' gates between VBP and VDD through a transmission gate, and at ss_cold VBP sits near 0.56 V, where both of its devices are barely on. The finger gates then follow VBP through some hundred kOhm. Switching the fingers in their sources (run g4) removed it. The second is the loop itself, which settles 5 ns late at ss_hot in band 0 (run g4). The chosen design takes its tune windows after 25 ns.
- **The output path at ss_cold.** A ring node swings from 0 to VRING, so a tap inverter on VDDO never turns its PMOS off (run s0, where OUT is high for 16 to 27 % of the period at the ss corners and gives no frequency at ff_hot). Taps on the rail resolve the swing but are slow, and above about 2 GHz at ss_cold their swing through CC no longer turns the restorer over (runs a4, g5). The chosen design feeds each restorer from its ring node.
- **The corner spread.** At equal control voltage ff_hot runs 1.5 (VC_HI) to 2.0 (VC_LO) times faster than ss_cold in run g8. The margins ask f_high at ss_cold to be 2.44 times f_low at ff_hot, so one band would have to span about 4.9 to 1, and a band spans 2.4 to 3.6 to 1 over 0.12 to 0.42 V. Two bands are needed, and at ss_cold and ff_hot one of them alone covers 1.0 to 2.0 GHz.

## Ways tried

`doc/rail_runs.md` holds every run: f_low and f_high per corner and band, linearity, the current at 1.47 GHz, the tracking error, the rail's range, the duty cycle at OUT, the overlap, the feed headroom and the rows of the benches where run. The runs are listed here in the order tried.

| Way | Runs | Outcome |
|---|---|---|
| The shared rail of the issue, taps on VDDO | s0 | ss_cold 0.421 / 1.431 GHz, close to the issue's 0.442 / 1.441 GHz. OUT gives no frequency at ff_hot, and is high for 16 to 27 % of the period at the ss corners |
| Taps on the rail, a cross-coupled latch on VDDO set by tap0 and its complement | s1, s4 | with 2/0.13 um NMOS the latch never flips. With 4/0.13 um NMOS and 0.3/0.3 um PMOS it flips, but OUT misses periods or glitches at every corner (duty 26 to 73 % at ss_hot, the one corner where it can be read) |
| Taps on the rail, an AC-coupled inverter held at its switching point | s2, s3, a1 | OUT runs at every corner and point, with the duty 38 to 51 % |
| A self-biased differential receiver comparing tap0 with tap1, whose difference changes sign every half period | b1, b2, b3 | OUT stays high or low at most points. Its inputs sit near VRING/2, about 0.4 V, where its NMOS pair barely conducts at ss. We did not pursue it |
| MP's well on the rail | a2 | 3 to 8 % faster at the same rail current, and about 30 mV less rail. Kept |
| Inverters twice as wide (8/0.13 and 4/0.13 um) | a3, a4 | 25 % faster at the same rail voltage, because the 2.5 fF and the tap no longer dominate the node. Kept |
| Inverters three times as wide, or a P to N ratio of 3 | f1, f2 | 10 to 20 mV less rail at the same frequency, for up to 1.5 times the current, whose higher VDsat takes the gain back. Neither was kept |
| MPV and MPR at 0.3 um and three times as wide | c2, c3 | the mirror delivers more of its ratio (ff_hot f_low 2.09 against 1.85 GHz at the same ratio) and matches better. VDsat at ss_hot stays about the same (0.29 against 0.30 V). Kept |
| NMOS sources on a second shared rail | e1 | slower at the same current (1.555 against 1.636 GHz at ss_cold), 45 mV more rail at VC_HI, 0.61 against 0.39 mA at 1.47 GHz, and 3.1 against 2.4 % linearity. The NMOS side stays on VSS |
| Two bands, fingers switched in their gates | d1, d2, g1, g2, g3 | the window is covered, but band 1 settles slowly at ss_cold (above) |
| OTA output branch at the pair current | g3 | the loop margin falls to 35 deg at ff_hot. The chosen OTA runs its output branch at half the pair current (g2), which gives 52 deg |
| Fingers switched in their sources | g4 to g8 | band 1 settles at every point. The tune windows start at 25 ns from g5 on, because band 0 settles 5 ns late at ss_hot after 15 ns (g4) |
| Each ring node restored through its own CC, with no tap inverter | g6, g7 | g6's 1.6/0.8 um restorer gave only 0.28 to 0.74 V above 2 GHz at ss_cold. At 3/1.5 um (g7) OUT follows to the top of band 1 at every corner |
| The buffer's first inverter copied on the other restored nodes | g8 | the stage delay spread with no mismatch falls from 4.92 to 1.00 % at VC_LO in band 0 (run g7 against g8, `make rail-mismatch`). Chosen |

## Band choice

A die picks its band once, so that the VCTRL that gives 1.47 GHz lies nearest mid-range (0.27 V). In run g8 that is band 0 at tt (0.355 V), ff_cold (0.344 V) and ff_hot (0.265 V), and band 1 at ss_hot (0.178 V) and ss_cold (0.211 V). So an ss die keeps band 1 and an ff die band 0 over temperature. A fixed band for all dice would lose 1.47 GHz: band 0 ends at 1.417 GHz at ss_cold, and band 1 starts at 1.537 GHz at ff_hot.

## Tracking and loop

The OTA keeps VR within -3.1 to +9.9 mV of VCTRL in both bands. The +9.9 mV lies at ff_hot and VC_LO, where the wide MPV puts VBP near 0.95 V and the output mirror's drain voltages differ most. The loop's phase margin is 57 deg or more with the ring idle, because VBP now carries 40 um of MPV, 24 um of MPR and 31 um of fingers, all at 0.3 um, against 40 um at 0.13 um in the signed-off block. That load also slows the loop, and a bigger output branch restores the speed at the cost of margin (run g3, 35 deg at ff_hot).

## Mismatch

`make rail-mismatch` ran the chosen design at tt through `signoff sim --samples 30` (seeds 1 to 30, the kit's mismatch sections) with a deck of its own: 2.5 fF per ring node, VCTRL at 0.12, 0.27 and 0.42 V in one run per sample, 10 periods measured twice after 25 ns. Each stage's delay runs from its input's crossing of VRING/2 to its output's, the mean of rising and falling edges. `doc/rail_runs.md` holds every figure of both bands, and of run g7 for comparison.

| Figure (tt) | Band 0 nominal | Band 0 sigma | Band 0 greatest | Band 1 nominal | Band 1 sigma | Band 1 greatest |
|---|---|---|---|---|---|---|
| stage delay spread at VC_LO (%) | 1.00 | 1.49 | 6.56 (3 of 30 over 5 %) | 0.63 | 1.19 | 6.57 (1 of 30) |
| stage delay spread at mid-range (%) | 0.62 | 1.22 | 6.68 (1 of 30) | 0.17 | 1.02 | 5.86 (1 of 30) |
| stage delay spread at VC_HI (%) | 0.37 | 1.07 | 6.09 (1 of 30) | 0.32 | 0.99 | 5.48 (1 of 30) |
| VR - VCTRL at VC_LO (mV) | 4.5 | 6.2 | 16.4 (8 of 30 past 10 mV) | 4.5 | 6.2 | 16.4 (8 of 30) |
| VR - VCTRL at VC_HI (mV) | -0.7 | 5.9 | -13.0 (2 of 30) | -0.8 | 5.9 | -13.1 (2 of 30) |
| frequency at VC_LO (GHz) | 0.521 | 0.025 (4.8 %) | | 1.108 | 0.059 (5.3 %) | |
| frequency at mid-range (GHz) | 1.122 | 0.032 (2.8 %) | | 2.206 | 0.044 (2.0 %) | |
| frequency at VC_HI (GHz) | 1.713 | 0.030 (1.8 %) | | 3.047 | 0.040 (1.3 %) | |

- The frequency's sigma falls from 5 % at VC_LO to 1.3 to 1.8 % at VC_HI. At VC_LO it is mostly the OTA's offset, whose 6 mV sigma is 5 % of 0.12 V. The study's margins assumed 3.1 % everywhere (design review case 61). With this design's own sigma, three sigma puts f_low at ff_hot at 0.769 x 1.144 = 0.880 GHz and f_high at ss_cold at 2.400 x 0.961 = 2.31 GHz, both inside 1.0 and 2.0 GHz.
- With no mismatch the stages spread by 0.2 to 1.0 %, against 4.9 % in run g7, where stage 0 alone drove the buffer. With mismatch the spread passes 5 % in 1 to 3 of 30 samples, which the stretch row delay_spread (every one of 30 samples) does not allow. Wider or longer inverters and restorers would lower it. The stages bench of the next issues measures it after extraction.
- The tracking offset has a sigma of 6 mV on a systematic +4.5 mV at VC_LO, so 8 of 30 samples pass 10 mV there, as in the signed-off block (4 of 30 in the issue's probe of it).

## Not done

- The rail block is not laid out, extracted or signed off, and the rows after extraction are not known. Its tune bench does not yet print the rows of the bands together, and no bench holds the band rule (rail:block in `signoff/pending`).
- The expansive V-to-I branch for the top band, which the study was to try if that band bent past 2.5 %, was not built (rail:study:expansive).
- The step bench, the noise and push benches, and the planted fault were not run on this design. The design reader's decks put supply pushing at +43 %/V at ss_cold in band 1 and found VDDO pushing of about -20 %/V through the restorers (design review cases 69 and 70).
- Mismatch was run at tt only, on the schematic.
- The 2.5 fF per ring node stands in for the wiring until the stage cell is drawn. On the schematic with no wiring, band 1 reaches 2.579 GHz at ss_cold, against 2.400 GHz with it.
- abode cannot describe a shared rail, so the sizes come from the study's runs and not from `abode size` (abode:rail:tool).

## Cost

The study ran 20 runs of one band (55 tune points each) and 10 of two bands (110 points each), about 2200 ngspice runs of 70 to 90 ns. One point took 14 to 17 CPU-seconds on this machine while others ran, so the tune points took 8 to 10 CPU-hours. `signoff sim` of the tune, start, ring and loop benches ran on g1 to g8 in both bands, and the mismatch spot check 120 runs of three points. We did not time those. `make rail` reruns every entry in about 4 hours on 8 cores by the same estimate.
