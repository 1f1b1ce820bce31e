# Lookup tables

`abode lut` characterises the devices and the delay stage at every corner of `signoff/ringvco.limits.toml`, so that the sizing and the prediction can work from tables instead of simulation. The grid and the stage geometries are set in `specs/lut.toml`, and no table depends on a design file, because the sizing step writes `designs/ringvco.toml` from the tables. Each corner is one ngspice process in its own run folder (`build/lut/CORNER/run`), beside a copy of the kit's `.spiceinit`, with one thread. It loads `cornerMOSlv.lib` at the corner's process and temperature, runs the MOS sweeps and every point of the delay table, and then the AC runs of the start table in a second circuit. The corners run in parallel, one process per core.

## Tables

| File | Contents | Axes |
|---|---|---|
| `nmos.npz`, `pmos.npz` | ids, gm, gds, cgg, cgs, cgd, cdd and cjd per um of width, and vth | L, VSB, VDS, VGS |
| `delay.npz` | rise and fall delay of a starved stage in a running ring, the charge its supply delivers in each half period, and its source nodes at its output edges | stage geometry, starving current, added capacitance |
| `delay_layout.npz` | the same for the geometries listed under `layout`, with the devices written as the extracted netlist holds them | stage geometry, starving current, added capacitance |
| `start.npz` | two-port admittances y11, y12, y21 and y22 of one stage at the DC point of a ring of its kind | stage geometry, starving current, frequency |
| `rppd.json` | the rppd model at the corner's resistor corner, and the corner's temperature | |

The table format is 3. A table of another format is refused with a request to build the tables again, so tables from before the running-ring delays cannot be mixed with new ones.

The MOS tables come from one finger of 2 um at nine lengths (0.13, 0.18, 0.22, 0.25, 0.3, 0.35, 0.5, 0.75 and 1.0 um). VGS runs from 0 to 1.32 V in 10 mV steps and VDS from 0 to 1.32 V in 60 mV steps, as nested `dc` sweeps, once for each VSB of 0, 0.2 and 0.4 V. The PMOS is driven with the same magnitudes through sources of opposite sign, so both tables are looked up with positive voltages. The quantities are the operating-point outputs of the PSP model. Its cdd holds no junction capacitance, so the drain junction is kept apart as cjd. A lookup must name a length of the grid, and interpolates linearly in the three voltages.

The delay table is measured on a running ring of three starved stages, each with its tap inverter, started from a logic state (`.ic` on two nodes). Ideal current sources into diodes of the starving devices' own sizes set the starving current, which runs from 20 uA to 1 mA in 11 steps. The same capacitance (2.5 or 8 fF) is added on every ring node, so it is load beyond the stage devices and a caller passes wiring only. The second stage has its own supply. Its rise and fall delays (input edge through VDD/2 to output edge through VDD/2) and the supply charge of each half period are averaged over every whole period after two rough ring periods, and at least two periods must follow within the run of six rough periods. The periods must agree within 0.5 %, so a ring that has not settled fails the build. A rough period is six rough stage delays, (C + 60 fF) VDD / 2 I each, and at least 0.5 ns. The PMOS source node is read where the output rises through VDD/2, and the NMOS source node where it falls, because a starving device carries the edge current only then and rests near its rail otherwise. Delays are interpolated linearly in the capacitance and then as logarithms against the logarithm of the current, and every other quantity linearly. The table and check decks integrate with Gear's method, because trapezoidal steps stopped the wide2 stage at tt, 300 uA and 2 fF with a time step too small.

The table was first measured on a chain of three stages driven by a pulse, with every output settled at its rail before the next input edge. A running ring does not settle, and its stage edges are shorter at the same currents. At tt and 54 uA the chain gave 231 and 270 ps, a ring 209 and 245 ps (design review case 40). A ring biased by the diodes at the currents that the block's own VBP and VBN give matched the block's frequency within 1 % at tt, ss_hot and ff_hot.

The kit's MOS models take `pre_layout=1` unless told otherwise. In that mode they add an estimate of the overlap and fringe capacitance that a layout brings (a longer overlap length and charge length), which is what a schematic needs. Magic writes its extracted devices differently: one instance of `ng=1` per finger, its source and drain diffusion given (z1 of the kit, 0.34 um, on an outer side and half of z2, 0.38 um, on a side shared with the next finger), and `pre_layout=0`, with the overlap and fringe capacitance of the wiring written as capacitors. The kit's parameter file divides the fringe capacitance `cfrw` of an instance by its `ng`, so the same fingers carry more of it as separate instances. The geometries listed under `layout` in `specs/lut.toml` (today `ringvco`, the stage of the block) are therefore measured a second time in the same transients, with their six stage devices written as Magic writes them, and stored in `delay_layout.npz`. The bias diodes keep the default, because they set the current only. `abode predict --extracted` reads this table (Prediction check, in the sizing notes).

At tt and VC_LO (our own runs of point 00 of the tune bench, no wiring), the emitted netlist ran at 1.360 GHz with `pre_layout=0` on every device, at 1.185 GHz with its devices written as Magic writes them, and the extracted netlist with its wiring capacitors and resistors removed at 1.191 GHz. The last two also agreed within 0.6 % at ss_cold and VC_HI and at ff_hot and VC_LO, so the devices as written account for the difference.

The delay grows close to linearly with the added capacitance. In a trial build with 0, 2.5, 5 and 8 fF at tt, a linear interpolation between 2.5 and 8 fF read the table at 5 fF within 0.1 %, and an interpolation of the delay's logarithm 0.8 to 1.3 % short, so the capacitance axis is interpolated linearly.

Five geometries are tabled. `ringvco` is the stage of the design before the sizing step. ratio15 and ratio3 change the P to N width ratio, and narrow and long change the starving devices only. wide2 (every width doubled) was tabled until this change, and is left out now, because the search does not use it (design review case 46) and `make test` needs the time.

| Geometry | MPS | MP | MN | MNS | Tap P / N |
|---|---|---|---|---|---|
| ringvco | 8 / 0.13 | 4 / 0.13 | 2 / 0.13 | 4 / 0.13 | 0.8 / 0.4 |
| ratio15 | 6 / 0.13 | 3 / 0.13 | 2 / 0.13 | 4 / 0.13 | 0.6 / 0.4 |
| ratio3 | 12 / 0.13 | 6 / 0.13 | 2 / 0.13 | 4 / 0.13 | 1.2 / 0.4 |
| narrow | 6 / 0.13 | 4 / 0.13 | 2 / 0.13 | 3 / 0.13 | 0.8 / 0.4 |
| long | 8 / 0.18 | 4 / 0.13 | 2 / 0.13 | 4 / 0.18 | 0.8 / 0.4 |

Widths and lengths are in um, and the taps are 0.13 um long. The MOS tables hold 0.18 um, so the mirror devices of `long` can be looked up too. The supply charge of the falling half period can be negative at high current. The stage supply also ties the wells of the tap PMOS, whose source is on VDDO, and the tap's drain junction returns charge to that well as the tap output rises. The sum of the two charges is the charge per cycle.

The rppd model is read from the kit's `cornerRES.lib` (sheet resistance at typ, bcs and wcs) and `resistors_mod.lib` (width offsets, bend length, contact resistance and temperature coefficients). RDEG is then

R = rsh (b + 1) l / (w + 12 nm) (1 + tc1 dT + tc2 dT^2) + 2 (35 ohm um / w) (1 - 950 ppm/K dT)

for b = 0, with dT = T - 27 C, tc1 = 170 ppm/K and tc2 = 0.4 ppm/K2. A bent resistor adds (2 / 1.85 (w + 6 nm) + 0.18 um) b to its length.

## Start table

The sizing must refuse a stage whose ring can rest at its DC point, where every node sits at the stage's switching voltage. The start table gives it the small-signal behaviour of each geometry at that point, at every current of the delay table.

For each geometry the start circuit holds three copies of the stage with its tap inverter:
- a replica with its input tied to its output, which settles at the DC point of a ring of its kind,
- stage A, whose input is driven with 1 V AC and whose output is held,
- stage B, whose output is driven with 1 V AC and whose input is held.

Voltage-controlled sources copy the replica's voltage to both ports of A and B, so both stages sit at exactly the ring's DC point and no large capacitor or inductor enters the AC solution. The currents into the ports of A give y11 and y21, those of B give y12 and y22. VBP and VBN come from the same diodes and ideal current sources as in the delay rings, copied by voltage-controlled sources, so they carry no signal, as the small-signal model in `abode.start` assumes. The sweep runs from 1 kHz to 200 GHz at 20 points per decade. It must start where the ring's loop gain is still real, and at the lowest currents the stage already turns it well off the real axis at 1 MHz.

The start stages are a second circuit in the same ngspice process, loaded with `source` after the last delay point. It reads the model cards once more (well under a second), and keeps its 120 devices out of the delay transients. The 11 AC runs took 4.6 s at tt in a separate run of the same deck.

`StartTable.verdict(geometry, stages, current)` builds the nodal equations of a ring of identical two-ports, breaks it at the gates of stage 0 and computes the return ratio as Tian's probe does, then applies `abode.start.verdict`. The admittances are interpolated linearly against the logarithm of the current between the two neighbouring grid currents, and a current outside the axis is refused, as is an even stage count or one below 3. `StartTable.response` gives H = v(out) / v(in) of a stage inside an endless chain of its own kind, the root of y12 H^2 + (y11 + y22) H + y21 = 0 that becomes -y21 / (y11 + y22) as y12 goes to zero. Note that -H^N is the ring's loop gain only for a stage without gate-drain feedback. For the real stages the verdict therefore uses the ring's own return ratio.

We first measured H on a chain of three stages, each held at its DC point by a large inductor from its output to its input and driven through a large capacitor. That gives the right DC point but the wrong load. The last stage drives nothing, so its gain and the Miller capacitance at its input are larger than in a ring, and they load the middle stage. In a trial deck of this change at tt and 120 uA (not kept), -H^3 from that chain had a gain margin of 7.4 dB against 16.85 dB from Tian's probe on the ring. A chain of four gave 23.9 dB and one of twelve 16.4 dB. In the same trial, -H^N of the endless-chain gain missed Tian's probe by up to 1.3 dB (wide2, tt, 20 uA), while the two-port ring matched it to the printed digits at every point tried.

The table's verdict for rings of three stages, from the make lut run of commit 3e3f552 (wide2 was tabled then), is in the next table. Every entry has one net turn around -1, so none of these rings can rest, and the figure is the gain margin in dB.

| Geometry | tt, 30 uA | tt, 100 uA | tt, 300 uA | ff_hot, 30 uA | ff_hot, 100 uA | ff_hot, 300 uA |
|---|---|---|---|---|---|---|
| ringvco | 28.47 | 17.21 | 17.72 | 20.12 | 25.33 | 23.18 |
| ratio15 | 27.75 | 15.96 | 17.54 | 18.89 | 25.03 | 22.22 |
| ratio3 | 29.26 | 21.00 | 18.02 | 22.02 | 25.61 | 24.25 |
| wide2 | 19.32 | 26.05 | 18.14 | 20.39 | 22.34 | 24.97 |
| narrow | 29.19 | 18.82 | 17.74 | 22.71 | 26.25 | 24.00 |
| long | 27.82 | 16.26 | 17.44 | 17.32 | 24.68 | 23.10 |

These figures hold the rails ideal and add no wiring capacitance. The ring bench of signoff sees the OTA on VBP and VBN, the buffer on tap 0 and the extracted wiring, and the table does not know how much margin those take away.

## Checks

After the tables are written, a second ngspice run per corner simulates the same circuits outside the table run, and `abode lut` fails when any comparison is past its tolerance or cannot be made. The check points lie between grid points, so the interpolation is checked as well. The check section of `specs/lut.toml` names its own RDEG, voltage and geometry.
- MOS: one 2 um finger of each type at L 0.3 um, VGS 0.655 V, VDS 0.63 V and VSB 0.2 V. The drain current is the current of the drain source, and gm is its difference at VGS plus and minus 1 mV. Both must agree with the table within 1 %.
- RDEG: 1 by 6 um with no bend at 0.42 V, at the corner's resistor corner and temperature, against the formula above, within 0.1 %.
- Delay: a ring of ringvco stages at 120 uA and 3.5 fF, with a 0.7 ps time step against the 1 to 20 ps of the table run, within 2 %. Rise and fall differ by 8 to 24 % at every corner, so a swapped edge fails.
- Start: a ring of three ringvco stages at 120 uA with the same held rails, closed at DC and broken at the gates of stage 0 by Tian's probe, as `benches/probe.py` breaks the ring bench. The table's verdict must have the same turns, a gain margin within 1 dB and the frequency of its largest crossing within 3 %.

The next table gives the errors of the table against the direct run. The MOS and RDEG figures come from the make lut run of the start table, and the delays from the make lut run of the tables that the committed design was sized from, which repeated the MOS and RDEG figures.

| Corner | NMOS ID | NMOS gm | PMOS ID | PMOS gm | RDEG | t_rise | t_fall |
|---|---|---|---|---|---|---|---|
| tt | +0.010 % | -0.022 % | +0.027 % | -0.014 % | 1611.5 ohm, -0.001 % | 120.8 ps, +0.056 % | 133.9 ps, +0.178 % |
| ss_hot | +0.005 % | -0.025 % | +0.021 % | -0.014 % | 1793.9 ohm, -0.001 % | 133.0 ps, +0.130 % | 144.3 ps, +0.237 % |
| ss_cold | +0.036 % | -0.015 % | +0.065 % | -0.008 % | 1753.8 ohm, -0.001 % | 154.2 ps, +0.167 % | 163.8 ps, +0.121 % |
| ff_cold | +0.010 % | -0.023 % | +0.023 % | -0.016 % | 1448.5 ohm, -0.001 % | 114.9 ps, +0.144 % | 131.7 ps, +0.309 % |
| ff_hot | -0.012 % | -0.047 % | +0.003 % | -0.027 % | 1479.3 ohm, -0.001 % | 107.1 ps, +0.251 % | 132.9 ps, +0.324 % |

The start check of the same run is in the next table. Both sides have one net turn at every corner.

| Corner | Gain margin, table | Gain margin, probe | Difference | Largest crossing, probe | Difference |
|---|---|---|---|---|---|
| tt | 16.784 dB | 16.850 dB | -0.067 dB | 1.572 GHz | -0.050 % |
| ss_hot | 16.848 dB | 16.881 dB | -0.033 dB | 1.234 GHz | -0.108 % |
| ss_cold | 18.755 dB | 18.769 dB | -0.014 dB | 0.628 GHz | -0.059 % |
| ff_cold | 27.247 dB | 27.327 dB | -0.081 dB | 0.907 GHz | +0.265 % |
| ff_hot | 25.076 dB | 25.155 dB | -0.078 dB | 0.850 GHz | +1.288 % |

The start check differs only by the interpolation from 100 and 150 uA to 120 uA, so it tests the two-port measurement, the ring equations and the lookup together. The delays of the table are 0.06 to 0.33 % longer than those of the finer step, which is well inside the 10 % that the prediction may miss by. `tests/test_kit.py` holds the rppd formula against a hand calculation with the kit's numbers. `tests/test_lut.py` compares the committed tt slices with a direct operating point at the MOS check bias and with Tian's probe on the ring of the start check, and holds the verdict of three first-order stages against the hand result (a crossing at fp tan 60 deg with |T| = A^3 / 8).

## Run time

In the make lut run of the tables that the committed design was sized from, each corner took 228 to 247 s (4 min 8 s in all and 19.9 CPU-minutes), with the five corners in parallel on 8 cores and a unit test run beside them for half a minute. A delay point simulates six rings at once for six rough ring periods. The chain table before the start table and the running rings took 166 to 178 s per corner with four geometries and five capacitances. The raw waveforms are removed once the tables are written, unless `--keep-waves` is given.
