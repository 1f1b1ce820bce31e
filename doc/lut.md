# Lookup tables

`abode lut` characterises the devices and the delay stage at every corner of `signoff/ringvco.limits.toml`, so that the sizing and the prediction can work from tables instead of simulation. The grid is set in `specs/lut.toml`. Each corner is one ngspice process in its own run folder (`build/lut/CORNER/run`), beside a copy of the kit's `.spiceinit`, with one thread. It loads `cornerMOSlv.lib` once at the corner's process and temperature, runs the MOS sweeps and then every point of the delay table. The corners run in parallel, one process per core.

## Tables

| File | Contents | Axes |
|---|---|---|
| `nmos.npz`, `pmos.npz` | ids, gm, gds, cgg, cgs, cgd, cdd and cjd per um of width, and vth | L, VSB, VDS, VGS |
| `delay.npz` | rise and fall delay of a starved stage, and the charge its supply delivers in each half period | stage geometry, starving current, added capacitance |
| `rppd.json` | the rppd model at the corner's resistor corner, and the corner's temperature | |

The MOS tables come from one finger of 2 um at nine lengths (0.13, 0.18, 0.22, 0.25, 0.3, 0.35, 0.5, 0.75 and 1.0 um). VGS runs from 0 to 1.32 V in 10 mV steps and VDS from 0 to 1.32 V in 60 mV steps, as nested `dc` sweeps, once for each VSB of 0, 0.2 and 0.4 V. The PMOS is driven with the same magnitudes through sources of opposite sign, so both tables are looked up with positive voltages. The quantities are the operating-point outputs of the PSP model. Its cdd holds no junction capacitance, so the drain junction is kept apart as cjd. A lookup must name a length of the grid, and interpolates linearly in the three voltages.

The delay table is measured on a chain of three starved stages, each with its tap inverter, driven by a pulse. Ideal current sources into diodes of the starving devices' own sizes set the starving current, which runs from 20 uA to 1 mA in 11 steps. The same capacitance, from 0 to 20 fF in 5 steps, is added on every chain node, so it is load beyond the stage devices and a caller passes wiring only. The middle stage has its own supply, and is measured over the second input cycle (the first brings its inner nodes to their running state). Its output must come within 2 % of each rail before the next input edge, so every half period is at least six rough stage delays and 0.6 ns long. Delays are interpolated as logarithms against the logarithm of the current, and linearly against the capacitance. The table and check decks integrate with Gear's method, because trapezoidal steps stopped the wide2 chain at tt, 300 uA and 2 fF with a time step too small.

Four geometries are tabled. `ringvco` is the stage of `designs/ringvco.toml`. The others change the P to N width ratio or scale every width.

| Geometry | MPS | MP | MN | MNS | Tap P / N |
|---|---|---|---|---|---|
| ringvco | 8 / 0.13 | 4 / 0.13 | 2 / 0.13 | 4 / 0.13 | 0.8 / 0.4 |
| ratio15 | 6 / 0.13 | 3 / 0.13 | 2 / 0.13 | 4 / 0.13 | 0.6 / 0.4 |
| ratio3 | 12 / 0.13 | 6 / 0.13 | 2 / 0.13 | 4 / 0.13 | 1.2 / 0.4 |
| wide2 | 16 / 0.13 | 8 / 0.13 | 4 / 0.13 | 8 / 0.13 | 1.6 / 0.8 |

Widths and lengths are in um, and the taps are 0.13 um long. The supply charge of the falling half period is negative at high current. The stage supply also ties the wells of the tap PMOS, whose source is on VDDO, and the tap's drain junction returns charge to that well as the tap output rises. The sum of the two charges is the charge per cycle.

The rppd model is read from the kit's `cornerRES.lib` (sheet resistance at typ, bcs and wcs) and `resistors_mod.lib` (width offsets, bend length, contact resistance and temperature coefficients). RDEG is then

R = rsh (b + 1) l / (w + 12 nm) (1 + tc1 dT + tc2 dT^2) + 2 (35 ohm um / w) (1 - 950 ppm/K dT)

for b = 0, with dT = T - 27 C, tc1 = 170 ppm/K and tc2 = 0.4 ppm/K2. A bent resistor adds (2 / 1.85 (w + 6 nm) + 0.18 um) b to its length.

## Checks

After the tables are written, a second ngspice run per corner simulates the same circuits outside the table run, and `abode lut` fails when any comparison is past its tolerance. The check points lie between grid points, so the interpolation is checked as well.
- MOS: one 2 um finger of each type at L 0.3 um, VGS 0.655 V, VDS 0.63 V and VSB 0.2 V. The drain current is the current of the drain source, and gm is its difference at VGS plus and minus 1 mV. Both must agree with the table within 1 %.
- RDEG: the design's RDEG (1 by 6 um) at VC_HI (0.42 V) at the corner's resistor corner and temperature, against the formula above, within 0.1 %.
- Delay: the design's stage at 120 uA and 3.5 fF, with a 0.7 ps time step against the 1 to 20 ps of the table run, within 2 %. Rise and fall differ by 5 to 23 % at every corner, so a swapped edge fails.

The table gives the errors of the table against the direct run, in the `.ci/run` of commit 6951113.

| Corner | NMOS ID | NMOS gm | PMOS ID | PMOS gm | RDEG | t_rise | t_fall |
|---|---|---|---|---|---|---|---|
| tt | +0.010 % | -0.022 % | +0.027 % | -0.014 % | 1611.5 ohm, -0.001 % | 130.6 ps, +0.07 % | 144.3 ps, +0.15 % |
| ss_hot | +0.005 % | -0.025 % | +0.021 % | -0.014 % | 1793.9 ohm, -0.001 % | 140.6 ps, +0.14 % | 152.8 ps, +0.25 % |
| ss_cold | +0.036 % | -0.015 % | +0.065 % | -0.008 % | 1753.8 ohm, -0.001 % | 160.9 ps, +0.11 % | 169.7 ps, +0.15 % |
| ff_cold | +0.010 % | -0.023 % | +0.023 % | -0.016 % | 1448.5 ohm, -0.001 % | 126.0 ps, +0.08 % | 142.6 ps, +0.20 % |
| ff_hot | -0.012 % | -0.047 % | +0.003 % | -0.027 % | 1479.3 ohm, -0.001 % | 116.5 ps, +0.15 % | 142.9 ps, +0.24 % |

The delays of the table are 0.07 to 0.25 % longer than those of the finer step, which is well inside the 10 % that the prediction may miss by. `tests/test_kit.py` holds the rppd formula against a hand calculation with the kit's numbers, and `tests/test_lut.py` compares the committed tt slice with a direct operating point at the MOS check bias.

## Run time

In that run each corner took 431 to 440 s, with the five corners in parallel on 8 cores and the window study's runs on the same cores. In the run of commit edcd4a5, with the cores to itself, each corner took 267 to 304 s. In the run of commit 79d2da5, with eight lengths, the MOS sweeps took about 23 s of each corner and the 55 delay points the rest. A delay point simulates four chains at once for 2.5 input periods. The raw waveforms are removed once the tables are written, unless `--keep-waves` is given.
