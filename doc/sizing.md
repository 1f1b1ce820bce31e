# Sizing

`abode size specs/ringvco_starved.toml` sizes the three-stage current-starved ring from the lookup tables and writes `designs/ringvco_starved.toml`. It chooses the stage geometry, the mirror ratio, RDEG and the control range. The OTA, the taps' length and the output buffer pass through from the spec unchanged. The design file it writes carries every size, the bench settings, the notes of the spec and the predicted rows, and `abode emit` turns it into the netlist, the benches and the layout. The starved design is named `ringvco_starved`, so its netlist never takes the place of the block's `cells/ringvco.spice`.

The block `ringvco` itself is now the shared-rail ring with two bands, whose sizes pass through the sizing unchanged (section Shared rail). The rest of these notes describe the starved ring.

## Prediction

The prediction works from the tables of one corner at a time.
- The OTA holds the top of RDEG at VCTRL, so MPV carries VCTRL / RDEG with VDD - VCTRL across it. RDEG comes from the kit's rppd model at the corner's resistor corner and temperature.
- MPV's VSG follows from the PMOS table at that VDS. The starving current of the rising edge is that of MPS as a diode at this VSG, which is how the delay table forces it.
- VBN solves MND's diode current against MPM's current, whose VDS is VDD - VBN. The starving current of the falling edge is that of MNS as a diode at VBN.
- The rise delay is read from the delay table at the MPS current and the fall delay at the MNS current, each at the wiring of its ring node. The frequency is 1 / (sum over the nodes of t_rise + t_fall), which is 1 / (N (t_rise + t_fall)) for equal nodes.
- The core current is f times the sum over the nodes of q_rise + q_fall, with the charges of one stage's own supply, plus VCTRL / RDEG, MPM's current and the OTA's reference, tail and output branch from their sizes.

Before layout every ring node carries the spec's 2.5 fF, and the table of the kit's schematic devices is read (`pre_layout=1`, whose models already hold an estimate of the layout's overlap and fringe capacitance). The wiring estimate from the floorplan's wire lengths that the architecture plans is not built. After layout (`abode predict --extracted NETLIST`) each node carries its own capacitance from the extracted netlist, every capacitor counted once, and the table of the stage's devices as the extracted netlist holds them is read (Lookup tables, section Tables).

The delay table is measured on a running ring of three stages with its starving devices forced as diodes (Lookup tables, section Tables). A chain driven by a pulse, whose outputs settle at the rails between edges, gave stage edges 4 to 10 % slower than the running ring at the same currents (design review case 40).

The OTA's offset is left out. It is the largest error of the prediction at VC_LO, where a few millivolts are several per cent of the current.

## Search

| Variable | Values |
|---|---|
| stage geometry | the five of the delay table: ringvco, ratio15, ratio3, narrow, long |
| mirror ratio, starving width over mirror width | 0.8, 1, 1.25, 1.5, 2 |
| RDEG | 1 um wide, 4 to 8 um long in 0.25 um steps |
| VC_LO, VC_HI | 0.10, 0.12 or 0.14 V and 0.40, 0.42 or 0.45 V, where the pair keeps the bounds of the control range |

The mirror devices keep the length and finger count of their starving device, and their width is rounded to 10 nm. Every candidate is predicted at the 11 tune points at all five corners. wide2 is left out of the search for the reason given below, under The wide2 run.

## Targets and tests

The binding targets carry the spec's margins. The f_low margin comes from the design of commit 6951113, whose extracted f_low was 1.055 (tt), 1.095 (ff_cold) and 1.125 (ff_hot) times the predicted one in the CI run of that commit.

| Row | Limit | Target of the search |
|---|---|---|
| tuning_low | f_low at most 1.0 GHz | at most 0.85 GHz (15 %) |
| tuning_high | f_high at least 2.0 GHz | at least 2.04 GHz (2 %) |
| linearity | at most 5 % | at most 4.5 % |
| core_current | at most 1 mA at 1.47 GHz | at most 0.9 mA |

Each candidate also has to pass these tests.

| Test | Rule |
|---|---|
| window (design review case 1) | each corner's least-squares line, taken at VC_LO, at most the f_low target, and at VC_HI at least the f_high target, with the worst corner for each end |
| saturation (case 2) | MPV, MPS and MNS keep 50 mV above 2 ID / gm of the device as a diode, at VC_HI at the 1.08 V corners. MPS and MNS are read at their source node as the stage output crosses VDD/2 |
| start | the start table gives one net clockwise turn with at least 12 dB of gain margin at VC_LO, mid-range and VC_HI at every corner, at the geometric mean of the MPS and MNS currents |
| OTA range | VBP stays at 0.28 V or more. The design of commit 6951113 reaches 0.287 V at ss_cold and VC_HI with -8.9 mV of tracking after extraction |

## Choice

A candidate that meets every target and test is feasible, and the one with the smallest area measure wins, then the one with the lowest current. The area measure is the sum of W L over the devices, with the stage devices counted once per stage. It ranks candidates and is not the layout's area.

With no feasible candidate the search tries again at the limits, without margins. With none again, it writes the closest candidate marked infeasible and exits with status 3. The closest candidate starts at every corner and point where any candidate does. It misses the fewest binding rows (with margin), then has the least worst shortfall in % of the target, then fails the fewest tests, then has the smallest area and current. We count missed rows first, because a candidate that trades a row it meets for a smaller miss of another would fail a row that CI holds. A curve that never reaches 1.47 GHz has no current figure, and its current shortfall is how far the curve stops short of 1.47 GHz. Any other missing figure is a miss of 100 %. The design file lists every shortfall and failed test, and the terminal prints the same table. A spec whose grid holds no candidate inside the bounds of the control range exits with status 2 and writes nothing.

## Result on the starved ring

`make size` searched 2550 candidates in 45 to 62 s (single-threaded, in our runs and the two CI runs of this change), and none of them reached currents outside the tables. No candidate is feasible, with or without margins, so the design is written marked infeasible. The closest candidate is the design that the window study chose in its run o24, which was the signed-off block from commit 6951113 until the block became the shared rail.

| Choice | Value |
|---|---|
| geometry | ringvco: MPS 8/0.13 um, MP 4/0.13, MN 2/0.13, MNS 4/0.13 (2 fingers each), taps 0.8/0.4 |
| mirror ratio | 1 (MPV and MPM 8/0.13 um, MND 4/0.13) |
| RDEG | 1 by 6 um |
| control range | 0.12 V to 0.42 V |

| Corner | f_low (GHz) | f_high (GHz) | Linearity (%) | Current at 1.47 GHz (mA) |
|---|---|---|---|---|
| tt | 0.753 | 2.196 | 3.71 | 0.465 |
| ss_hot | 0.715 | 1.772 | 4.48 | 0.466 |
| ss_cold | 0.566 | 1.609 | 4.40 | 0.522 |
| ff_cold | 0.746 | 2.579 | 3.43 | 0.511 |
| ff_hot | 0.790 | 2.669 | 3.54 | 0.523 |

These figures come from the tables of the capacitance grid 2.5 and 8 fF. The grid of 0, 2 and 5 fF gave figures within 0.2 % of them and chose the same candidate. The closest candidate misses tuning_high at ss_hot (13.2 % short of the target) and ss_cold (21.1 %), the window test at VC_HI, and the saturation margin of MPS and MNS at both ss corners (their drain voltage lies 0.12 to 0.19 V below their saturation voltage, against the 50 mV above it that the test asks for). Linearity binds the search at ss_hot: a shorter RDEG would raise f_high but take the predicted linearity past the 4.5 % target. No candidate of the six geometries meets the saturation margin of MPS and MNS (design review cases 31 and 42).

## The wide2 run

With all six geometries listed, the search chose wide2 (every stage width doubled) at a mirror ratio of 2, RDEG of 1 by 7.25 um and 0.14 V to 0.45 V, predicted at f_low 0.833 GHz at ff_hot and f_high 1.686 GHz at ss_cold. We ran that design through `make signoff`.

| Corner | f_low predicted / schematic / extracted (GHz) | f_high predicted / schematic / extracted (GHz) |
|---|---|---|
| tt | 0.815 / 0.900 / 1.002 | 2.268 / 2.363 / 2.561 |
| ss_hot | 0.780 / 0.842 / 0.913 | 1.855 / 1.916 / 2.032 |
| ss_cold | 0.620 / 0.672 / 0.723 | 1.686 / 1.766 / 1.863 |
| ff_cold | 0.796 / 0.900 / 1.037 | 2.629 / 2.745 / 3.051 |
| ff_hot | 0.833 / 0.939 / 1.083 | 2.703 / 2.810 / 3.134 |

The schematic figures come from a run of `study/stages.py` on that design. tuning_low failed at tt and both ff corners, and the ring bench found that the ring can rest at VC_LO at tt, ff_cold and ff_hot, although the start benches started within 14 ns. Linearity (3.78 % at worst), current (0.557 mA), the loop rows, tracking and the start times held. The prediction was 7 to 11 % low at f_low on the schematic, against -5 to +3 % on the ringvco stage, and extraction added another 8 to 15 %. The ratio of f_high at ss_cold to the largest f_low is 1.72 after extraction, below the 1.81 of the ringvco design, so the stage does not widen the window. It only looked better through a larger error of its prediction. wide2 therefore stays out of the search until `abode check` measures the error of every geometry (design review case 46).

## Prediction check

`abode check` runs the tune bench of a design at its 11 control points and five corners in ngspice, one point per run, and compares frequency and core current point by point with the prediction. A point misses when either error lies beyond 10 % or ngspice gives no figure. Three views are compared.

| View | Prediction | ngspice |
|---|---|---|
| schematic | schematic devices, 2.5 fF per ring node | the emitted netlist with 2.5 fF on every ring node |
| extracted | devices as extracted, each node's extracted capacitance | the extracted netlist (signoff's runs of the tune bench in CI) |
| floorplan | the sizing's own prediction, as in the schematic view | the same extracted runs |

The schematic view holds the tables and the model alone. The extracted view holds the prediction after layout, and the floorplan view holds what the sizing acted on against the block as built. The two candidates of other P to N width ratios (ratio15 and ratio3, against 2) are the designs that the search picks among each geometry's candidates. Both chose a mirror ratio of 1 and 0.12 V to 0.42 V, and they run in the schematic view only, because they have no layout.

Since the block became the shared rail, the starved ring is no longer laid out or signed off, so there are no extracted runs of it. `make check` runs the schematic view of `designs/ringvco_starved.toml` alone, and the extracted and floorplan views wait for the check of the shared rail after extraction (abode:ci:extracted in `signoff/pending`). Run today, `make check CANDIDATES=2 REPORT=doc/check_runs.md` would rewrite the report with the schematic views only.

The last full run (`make check CANDIDATES=2 REPORT=doc/check_runs.md`, while the starved ring was still the block `designs/ringvco.toml` and signed off) is in `doc/check_runs.md`. Its errors, as the median of magnitudes and the worst with its sign, were:

| View | Frequency median / worst (%) | Current median / worst (%) | Misses |
|---|---|---|---|
| schematic, ringvco | 0.7 / -5.4 (ff_hot, VC_LO) | 1.5 / -4.8 | none |
| schematic, ratio15 | 2.0 / +6.1 (ss_cold, VC_LO) | 1.7 / +4.3 | none |
| schematic, ratio3 | 0.8 / +4.9 (ss_cold, VC_LO) | 1.2 / -4.0 | none |
| extracted, ringvco | 1.9 / -4.6 (ff_hot, VC_LO) | 2.3 / +5.0 | none |
| floorplan, ringvco | 3.0 / -11.3 (ff_hot, VC_LO) | 2.3 / +5.1 | ff_hot at VC_LO |

The one miss stood in `signoff/pending` until the floorplan view stopped running, and its row went with it. At ff_hot and VC_LO the OTA holds VR 7.7 mV above VCTRL in the extracted block, which is 6.4 % more current than the prediction assumes (design review case 43), and the schematic table at 2.5 fF runs about 8 % slower than the layout at the ff corners. The prediction after layout misses the same point by -4.6 %, its largest error, which is about the offset. At the ss corners and VC_HI it reads up to 3.9 % fast, where the OTA holds VR 8 to 9 mV below VCTRL and the wiring resistance, which the prediction leaves out, slows the ring.

The prediction after layout took four attempts, each measured against the extracted tune bench.

| Attempt | Devices of the delay table | Ring node wiring | Error against the extracted block |
|---|---|---|---|
| 1 | schematic (`pre_layout=1`, one instance per device) | every extracted capacitor once | -11.4 to -21.5 % at every point (our first full `abode check`) |
| 2 | `pre_layout=0`, one instance per device | every capacitor once | +8.2 to +13.5 % (our own runs of the emitted netlist, points 00 and 10) |
| 3 | as 2 | coupling to ring nodes, taps and OUT twice | -4.2 to +5.3 % (the post-layout table of commit 430ed28) |
| 4 | as Magic writes them: one `ng=1` instance per finger, diffusion given, `pre_layout=0` | every capacitor once | -4.6 to +3.9 % (the table of this change) |

Attempt 1 counted the layout's overlap and fringe capacitance twice, once in the kit's schematic models and once in the extracted capacitors (design review case 47). Attempt 3 matched only by cancelling a device error with a weight that a reader's runs on the extracted netlist put near 1.2, not 2 (case 53). The devices themselves made that error. The kit's model gives separate one-finger instances more fringe capacitance than one instance of two fingers, and Magic writes the fingers separately. With the devices written as Magic writes them, the plain sum of the extracted capacitors needs no weight (Lookup tables, section Tables).

In CI, `make check` runs the sized design alone, so the two candidates do not run there (110 schematic runs, 7 to 15 CPU-minutes). Without them `make test` measured 62.5 to 105.4 CPU-minutes in our five `.ci/run`s of this change before the tables were cut to two capacitances and five geometries, against its budget of 100, because the machine's speed varied by a factor near 2 (the single-threaded sizing took 33.6 to 63.7 s) and other jobs ran beside one of them. The candidates' figures above therefore come from the run in `doc/check_runs.md` only, and the skip stands as abode:ci:candidates.

## Shared rail

The block `ringvco` is the shared-rail ring with two bands that the rail study chose (its run g8). The tables, the prediction and the search describe the per-stage starved ring only (design review case 62, abode:rail:tool in `signoff/pending`), so `specs/ringvco.toml` gives every device of the rail as a fixed part, with the `[rail]` options, the control range and the bench tables. The reasons for the sizes are the spec's notes, one per section, and they are written above their sections of the design file.

`abode size specs/ringvco.toml` checks that the fixed parts are exactly the devices that the rail's options need, with their kinds and no key that the design file would drop. It writes them into `designs/ringvco.toml` unchanged and reads the written text back as a design before the file is kept, so that a bench table which the design reader refuses fails here. The design file says below its first line that every size passed through from the spec and that nothing in it was predicted. Its `[sizing]` table holds `status = "passed_through"` and no predicted rows.

The pass-through exits with status 4. Status 0 would claim that a prediction met every target, and 3 that one missed them with a shortfall table, and neither was computed. A spec that cannot be read, names an unknown kit, lacks a device or gives one that the rail does not have, or has a bench table that the design file refuses, exits with status 2 and writes nothing. `--stages` is refused for the rail, because its sizes are those of the three-stage study. `abode predict` and `abode check` refuse the rail's design and its spec with status 2.

`make size` writes both designs into `build/size/` and accepts exactly status 4 for the rail, and 0 or 3 for the starved ring. signoff compares each with its committed design file.

## Not covered

- The OTA's offset and its loop are not predicted. The loop, start and tracking rows are judged by signoff on the emitted block only.
- Mismatch does not enter the search.
- Nothing of the shared rail is predicted, searched or checked against ngspice by the tool. Its sizes are those of the rail study (abode:rail:tool).
- The start table holds VBP and VBN ideal and has no wiring, so the ring bench on the extracted netlist stays the judge of start-up.
- The prediction after layout counts the coupling to the other ring nodes and the taps once, and leaves out the wiring resistance, the capacitance on the source nodes and the OTA's tracking error. A reader measured each of these at 2 to 6 % on the extracted block, and some of them cancel (design review case 58).
- The sizing's table of schematic devices runs 17 to 22 % slower than the devices as extracted at equal wiring, which the 2.5 fF figure offsets for this block but not for wider stages (case 59).
- The table of the devices as extracted holds the ringvco geometry only, so a design of another geometry can be predicted after extraction only once that geometry is listed under `layout` in `specs/lut.toml`.
- The check compares frequency and current point by point. It prints the tune bench's rows (f_low, f_high, linearity and the current at 1.47 GHz), predicted and simulated, and gates none of them. Linearity is a small difference of frequencies, and 1 to 2 % per point can move it by a point or more, so signoff's row after extraction is its judge, and the starved ring, no longer signed off, has none. The saturation margins are not held against simulation.
