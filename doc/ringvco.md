# ringvco

`ringvco` is a three-stage current-starved inverter ring on IHP SG13G2 1.2 V devices, biased by an OTA V-to-I converter, with a buffered output. It serves a delay chain that locks to a 1.47 GHz reference. The control voltage is forced across the rppd resistor RDEG, so the reference current is VCTRL / RDEG and does not start at a threshold. The PMOS MPV feeds RDEG, and its gate VBP is also the gate of the three starving PMOS devices MPS. MPM copies the current into the NMOS diode MND, whose gate VBN drives the starving NMOS devices MNS.

The OTA has a PMOS input pair on its own well, NMOS diode loads, and an output branch that mirrors both diode currents onto VBP (a PMOS mirror on VDD and an NMOS mirror on VSS). VBP can therefore swing to within a saturation voltage of either rail, which the ff_hot corner needs at VC_LO. The tail current comes from a resistor and a diode, so no start-up circuit is needed. The gate capacitance on VBP is the dominant pole of the loop.

Every stage has a tap inverter on VDDO of the same size as its ring inverter, so that every ring node carries the same load. Only the tap of stage 0 drives the output buffer.

## Ports

| Port | Direction | Description |
|---|---|---|
| VCTRL | input | control voltage, 0.12 V to 0.42 V, gate load only |
| OUT | output | buffered output, rail to rail on VDDO, drives 20 fF |
| VDD | supply | ring and bias supply, 1.2 V nominal |
| VDDO | supply | tap inverters and output buffer, kept apart so that core current is measured alone |
| VSS | ground | the only ground and substrate tie |

## Devices

The ring keeps its starting sizes until the sizing step replaces them. Widths and lengths are in um, and every size is in `designs/ringvco.toml`.

| Device | Type | W / L | Fingers |
|---|---|---|---|
| MP, tap PMOS, buffer PMOS | sg13_lv_pmos | 4 / 0.13 | 2 |
| MN, tap NMOS, buffer NMOS | sg13_lv_nmos | 2 / 0.13 | 2 |
| MPS, MPV, MPM | sg13_lv_pmos | 16 / 0.3 | 2 |
| MNS, MND | sg13_lv_nmos | 8 / 0.3 | 2 |
| RDEG | rppd | 1 / 7 | |
| MPB (bias diode), MPT (tail) | sg13_lv_pmos | 8 / 1, 16 / 1 | 2, 4 |
| RB | rppd | 0.5 / 15, three bends | |
| MI1, MI2 (input pair) | sg13_lv_pmos | 4 / 0.3 | 2 |
| ML1, ML2, MO1, MO2 | sg13_lv_nmos | 4 / 1 | 2 |
| MO3, MO4 | sg13_lv_pmos | 8 / 1 | 2 |

## Layout

The block is one row, 78.9 um by 18.5 um (1459.1 um2). The output buffer sits at the left, then the stage row with one dummy stage at each end, then the V-to-I, the OTA and the two resistors. The five stage positions hold one device cell. The three live stages get one wiring cell, in the folded order 0, 2, 1, and the dummies get a tie cell that puts every PMOS terminal on VDD and every NMOS terminal on VSS. Each ring wire is 12.91 um long and is drawn at two or more times the minimum metal space (Mn.b) from other wires. VBP and VBN run as full-width Metal2 rails.

In the extracted netlist the three ring nodes carry 5.47, 5.35 and 5.32 fF of wiring, and the whole block 108.8 fF.

## Results

The figures below come from `signoff run signoff/ringvco.toml` on the extracted netlist with rc parasitics, in the `.ci/run` of commit 609861b. The tune bench sweeps 11 control voltages from 0.12 V to 0.42 V at every corner. Each point starts from an operating point with the ring held in a logic state, and is measured from 15 ns over two windows of 10 periods, which must agree within 0.2 %. The FFT frequency agreed with the zero-crossing frequency within 0.001 % at every point of every corner.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | ff_hot | Met |
|---|---|---|---|---|---|---|---|
| f_low (GHz) | at most 1.0 | 0.746 | 0.664 | 0.554 | 0.757 | 0.750 | yes |
| f_high (GHz) | at least 2.0 | 1.788 | 1.348 | 1.298 | 2.202 | 2.210 | no |
| linearity (%) | at most 5 | 4.05 | 4.59 | 4.63 | 4.42 | 5.21 | no |
| core current at 1.47 GHz (mA) | at most 1.0 | 0.544 | none | none | 0.580 | 0.591 | no |
| area (um2) | at most 5000 | 1459.1 | | | | | yes |
| V-to-I tracking (mV) | within 10 | -4.86 | -7.95 | -7.35 | 3.71 | 6.35 | yes |
| bias settling time (ns) | at most 15, the start of the windows | 8.94 | 11.00 | 9.01 | 6.65 | 8.76 | yes |
| window drift (%) | at most 0.2 | 0.0005 | 0.0007 | 0.0002 | 0.0009 | 0.0008 | yes |

The ss corners never reach 1.47 GHz, so they give no core current and that row fails there. The V-to-I tracking, bias settling and window drift rows are the project's own. They hold the OTA to VCTRL and require the bias loop to settle before the first measured period. The settling time is taken from the same waveforms, as the end of the last period whose mean of V(vr) is further from its final value than exp(-5) of the first period's error (or 0.1 mV). VBP at VC_LO is 0.869 V at ff_hot (1.32 V supply), far above the 0.47 V where a five-transistor OTA would stop.

The loop and start benches are not built yet, so the loop_stability and startup rows are unmeasured. Design review case 13 shows that the schematic does not start from a supply ramp at tt and ss_cold, so the startup row is expected to fail until the ring is changed. The stretch rows (jitter, phase noise, supply pushing, delay spread) have no benches yet.

The same tune bench on the schematic of that commit (`signoff sim signoff/ringvco.toml tune --schematic`) gave 0.785 to 1.886 GHz and 4.01 % at tt, 1.405 GHz at the top at ss_cold and 5.14 % at ff_hot. Extraction lowers the frequency by about 5 %.

## Limits of the design

The starting ring compresses. Frequency follows f = I / (k + T0 I), and the inverters' own delay T0 holds the ceiling near 2.1 GHz at the ss corners even with the starving devices fully on (schematic, design review case 14), so no RDEG gives 2.0 GHz there. A lower RDEG lifts f_high but moves the low end further below the line, and linearity at ff_hot is already past 5 %. The sizing step must raise the ceiling (shorter and stronger inverters, a lighter tap inverter) or add an expansive branch to the V-to-I.

## Simulation cost

The tune bench runs 561.9 ns of transients at each corner. Its tt deck from the signoff run of commit 69ac421, run again with ngspice alone on the extracted netlist, took 613 s of CPU time, or 1.09 s per simulated ns, so the five corners cost about 51 CPU minutes. The whole `.ci/run` of commit 609861b took 646 s on 8 cores, of which the spec benches took 568 s.
