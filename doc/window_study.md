# Window study

The ring must cover 1.0 to 2.0 GHz at every corner from one control range, with its frequency within 5 % of a straight line. We keep the three-stage current-starved ring and the OTA V-to-I, and change the sizes of the stage, the mirrors and the OTA. The control range stays 0.12 V to 0.42 V.

| Device | Before (start-up repair) | Now | Why |
|---|---|---|---|
| MP, MN | 4/0.22, 2/0.22 um | 4/0.13, 2/0.13 um | the 0.22 um inverters held the ring below about 1.9 GHz at ss_hot |
| MPS, MPV, MPM | 16/0.3 um | 8/0.13 um | a third of the capacitance on the inverter's source node, so the DC point stays unstable with 0.13 um inverters |
| MNS, MND | 8/0.3 um | 4/0.13 um | as above |
| RDEG | 7.5 squares | 6 squares | centres the range between f_low at ff_hot and f_high at ss_cold |
| MI | 2/0.3 um | 5/0.3 um | more gm per current, a smaller systematic offset |
| ML, MON | 2/1, 2/1 um | 4/1, 1/1 um | the output branch runs at a quarter of the pair current |
| MOP | 8/1 um | 2.5/1 um | with the smaller VBP capacitance, keeps the phase margin |
| MPT, MPB | 16/1, 8/1 um | 32/0.5, 16/0.5 um | the tail keeps saturation at VC_HI on the 1.08 V corners |

Taps, buffer and RB are unchanged. The design file gives the reasons next to each device.

## Results after extraction

The figures come from the `.ci/run` of commit edcd4a5 (start-up repair) and of commit 6951113 (now), on the extracted netlist. The worst corner is named.

| Row | Limit | Start-up repair | Now |
|---|---|---|---|
| f_low | at most 1.0 GHz | 0.807 GHz, ff_cold | 0.891 GHz, ff_hot |
| f_high | at least 2.0 GHz | 1.233 GHz, ss_hot | 1.610 GHz, ss_cold |
| linearity | at most 5 % | 5.10 %, ff_hot | 4.37 %, ss_hot |
| core current at 1.47 GHz | at most 1 mA | none at ss_hot and ss_cold | 0.499 mA, ss_cold |
| area | at most 5000 um2 | 1423.8 um2 | 1301.7 um2 |
| start-up at VC_LO | at most 500 ns | 16.5 ns, ss_cold | 19.1 ns, ss_cold |
| loop phase margin | at least 45 deg | 53.5 deg, ff_cold | 49.2 deg, ff_hot |
| start gain margin (own) | at least 12 dB | 28.5 dB, ff_hot | 15.6 dB, tt |
| V-to-I tracking (own) | within 10 mV | 8.69 mV, ff_hot | -8.91 mV, ss_cold |

`doc/starved_ring.md` gives every corner.

tuning_low, linearity and core current now hold at every corner, and tuning_high holds at tt and at both ff corners. f_high at ss_cold and ss_hot stays short of 2.0 GHz and stands in `signoff/pending`.

## What binds

We ran every way on the schematic first, with the study harness `study/window.py`. It emits each variant of `study/start_repair.toml` (the design as the start-up repair left it), runs each of the tune bench's 11 points as its own ngspice run with 2.5 fF on each ring node, and reads the points with the tune bench's own measurement. 2.5 fF stands in for the ring wiring. With it, the schematic of the start-up repair design gives f_high of 1.628, 1.230 and 1.987 GHz at tt, ss_hot and ff_cold against 1.652, 1.233 and 2.049 GHz after extraction. `doc/window_runs.md` holds every run, and the harness also runs the loop and ring benches through `signoff sim --schematic` on the variants marked in `study/window.toml`. `study/window.py --table doc/window_runs.md`, the command of `make study`, ran every entry but o25 in 97 minutes on 8 cores, part of it beside a CI run, and o25 was run alone afterwards.

Four things bind, in this order.

- **The ring's own delay.** We fit each corner's period against the reference current as 1/f = Q/I + T. Q is the charge per period, and T the part of the period that no current shortens. With 0.22 um inverters T is 515 ps at ss_hot (run w0), so the ring cannot pass 1.94 GHz there at any current. Wider inverters leave T nearly where it is (480 ps, run w1), because their own load grows with them. Only shorter inverters move it: 317 ps at 0.13 um (run w4), and 222 ps with the small starving devices of the chosen design (run o24).
- **Start-up.** 0.13 um inverters with the 16/0.3 um starving devices let the ring rest at its DC point at both ff corners and VC_LO (run w4). At 0.15 um ff_hot still rests and ff_cold has 0.8 dB of margin (run w5). Through the starving device, the inverter's source node degenerates it at low frequency, and the node's capacitance removes that degeneration above a few hundred MHz. The zero cancels phase, and the loop gain turns back before -180 degrees while it is still above 1. At 6/0.13 and 3/0.13 um the same inverters start with at least 17.6 dB of margin (run r1), and at 8/0.13 and 4/0.13 um with 17.9 dB (run c1) and 17.8 dB in the chosen design (run o24).
- **The V-to-I.** The stage current is only about 60 % of VCTRL / RDEG with 0.13 um mirrors (design review case 36), so a fast ring needs a small RDEG, and MPV then needs a large gate drive at ss and VC_HI. Below about 0.3 V on VBP the OTA loses gain, VR falls up to 31 mV behind VCTRL at ss, and the curve compresses (runs r4, r5, a2).
- **The OTA's range.** VBP must swing from 0.34 V (ss_hot, VC_HI) to 0.90 V (ff_hot, VC_LO). At either end the output branch's NMOS and PMOS mirrors see unequal drain voltages, and the imbalance over the pair's gm is a systematic offset. From run c1 to run o21 it reaches 10 mV at one end or the other in every run but o12, whose phase margin falls to 21 degrees, and it trades between the ends as the tail, the pair and MOP change. A wide pair, an output branch at a quarter of the pair current and a small MOP bring the band to -9.4 to +7.1 mV on the schematic (run o24), and to -8.9 to +7.7 mV after extraction.

## Spread between corners

At mid-range VCTRL the fastest corner runs 1.43 times faster than the slowest in run w0 and 1.60 times in run o24. At equal current through RDEG the spread is 1.23 in run w0 and 1.33 in run o24, the part of the ring and the mirrors. RDEG adds the rest (2.23 kOhm at ss_hot against 1.79 kOhm at ff_cold for 7.5 squares).

Wide inverters do lower the spread, as a stage whose period is charge over current should (1.21 at equal VCTRL and 1.15 at equal current in run w1, 1.19 and 1.12 in run w2). The ff corners need 22 % more charge per period for their higher supply, and that offsets part of their lower RDEG. Those rings are slow, though, and the current that brings them back towards 2 GHz makes the ss curve bend again (runs b1, r2, r4). The chosen design does not lower the spread. It widens every corner's curve by raising the ring's ceiling.

## Ways tried

`doc/window_runs.md` gives f_low and f_high per corner, the spreads, the worst linearity, the largest core current at 1.47 GHz and the fixed delay T at ss_hot of every run. The loop and ring benches of the marked runs are in its second table.

| Way | Runs | Outcome |
|---|---|---|
| Lower the spread: starving devices kept in saturation, small source nodes | w2, w3, r2, b1 | wide starving devices (w3) raise f_low at ff to 1.22 GHz by charge sharing. Small, short ones (r2) make the curve nearly proportional to VCTRL, with 0.26 to 3.08 % linearity, but need twice the reference current |
| Raise the ceiling: shorter and wider inverters | w1, w4, w6, r1, b2 | 0.13 um is the only length that lifts the ceiling enough. It needs the small starving devices to start |
| Shape the V-to-I: mirror ratio, lower RDEG | r4, r5 | the OTA runs out of range on VBP, VR lags VCTRL by up to 31 mV and linearity reaches 5.7 % |
| Shape the V-to-I: offset trim in the input pair | o17t, o20t | a 6.7 % wider MI2 moves the offset by 6.8 mV at ss_hot and 17.6 mV at ff_hot (o17t), so it widens the band that it should centre. Not kept |
| Wider control range, 0.10 to 0.45 V | a1, a2 | the wider range spreads each curve further, and linearity reaches 7.8 % at ss_cold (a1). f_high at ss_cold reaches 1.72 GHz (a1) |
| OTA for the new VBP range | c1, o1 to o24 | o24 is kept |
| Differential ring with replica bias | not run | it needs a new stage cell, bias and layout. The architecture schedules it as the second block |
| Coarse band select | not built | it adds ports and a bench per band, and needs a design review of its own first. It is the remaining way to close tuning_high at ss |

## tuning_high at the ss corners

The row stays unmet after three recorded attempts on this topology:

1. The start-up repair (0.22 um inverters) reached 1.233 GHz at ss_hot after extraction, held by the ring's fixed delay.
2. A lower RDEG and a mirror ratio of 2 on the fast stage (runs r4, r5) pushed the V-to-I out of its range, with VR up to 31 mV behind VCTRL and 5.7 % linearity, and still gave only 1.60 GHz at ss_hot on the schematic.
3. A wider control range of 0.10 to 0.45 V (runs a1, a2) reached 1.72 GHz at ss_cold and 1.85 GHz at ss_hot on the schematic, with 7.3 to 7.8 % linearity.

The best figure that keeps every other row is that of the chosen design, 1.610 GHz at ss_cold and 1.775 GHz at ss_hot after extraction. Run o25 takes the chosen design to the most current that f_low allows. With RDEG at 5 squares f_low at ff_hot is 0.994 GHz on the schematic (extraction added 7 % there in the chosen design), while f_high at ss_cold is 1.749 GHz and linearity 4.96 %.

The ratio of f_high at ss_cold to the largest f_low of the five corners must be at least 2.0. It is 2.1 to 2.6 in the slow runs (w1, w4, r2, b1), whose ss curves are still straight at their top, and 1.73 to 2.03 on the schematic in the runs that bring ss_cold to 1.6 GHz or more (c1 to o25). Within those runs it follows the OTA's offset at ff_hot and VC_LO, because each millivolt there is 0.8 % of the current. It is 1.73 with VR 20.2 mV above VCTRL (o8), 1.92 with 7.1 mV (o24) and 2.00 to 2.03 with 0.7 to 1.8 mV (o17, o19 to o21), but the runs of the last group put VR 10 to 14.5 mV below VCTRL at ss and VC_HI. After extraction the chosen design gives 1.81. A designed offset in the V-to-I would use this, and our own tracking row (within 10 mV) bounds it as the row stands. At ss_hot the fixed part of the period is still about 220 ps, so 2.0 GHz lies at f T = 0.44 of the ceiling. `study/window.py --compression` gives the linearity of f = I / (Q + T I) over the middle 80 % of a current range as the tune bench reads it: 4.4 % for a 3.5 to 1 range at f T = 0.5, and 6.2 % for the 4.5 to 1 range of 0.10 to 0.45 V. So more current bends the ss curve past the linearity row before f_high reaches 2.0 GHz, and a wider control range spreads each curve further. A band select, a few bits that switch RDEG or the mirror ratio, would let each band span less than 2 to 1, and it is the way we propose next.

## Not checked

- Mismatch. The 0.13 um starving devices and mirrors match worse than the 0.3 um ones, and the design reader found the delay spread past 5 % in 2 of 30 seeds and the OTA offset past 10 mV in a third of them (design review cases 33 to 35). The stages bench is not built, and signoff runs no Monte Carlo on this block.
- Headroom. MPS and MNS miss the architecture's 50 mV saturation margin at VC_HI on the 1.08 V corners (case 31), and the reader's deck puts supply pushing at +123 %/V at ss_cold (case 32). The push bench is not built.
- The start model of `abode.start` is 6.5 dB optimistic on the new stage at tt and VC_LO (case 38), so the ring bench stays the only judge of start-up.
