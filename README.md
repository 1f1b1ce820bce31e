# abode

`abode` sizes delay-cell rings on IHP SG13G2 1.2 V CMOS (`sg13_lv_nmos`, `sg13_lv_pmos`) and writes the netlist, the testbenches and a gdstk layout of the result. It is proved on `ringvco`, a three-stage ring VCO for a delay chain that locks to a 1.47 GHz reference, whose stages share one current-starved rail with two bands (`doc/ringvco.md`). The block is laid out whole and judged after parasitic extraction at five corners in both bands.

## Set-up and use

Two commands do all the work on a fresh machine:

```sh
make        # build the lookup tables, size the ring, predict its curves, emit designs/ringvco.toml (netlist, benches, layout) and run signoff on it
make test   # the unit tests, then the same table build, sizing, emit and signoff run, then the prediction check
```

`.ci/run` makes a virtual environment in `.venv`, installs the package with its test extras, and runs `make test`. It passes with an empty HOME and prints the wall and CPU time of `make test` and its own wall time.

`abode lut` (or `make lut`) builds the lookup tables of every corner of `signoff/ringvco.limits.toml` from the grid in `specs/lut.toml`. Each corner runs one ngspice process in `build/lut/CORNER/run` and writes `nmos.npz`, `pmos.npz`, `delay.npz`, `delay_layout.npz`, `start.npz` and `rppd.json` beside it. A second small run per corner compares the tables with direct simulation, and the command fails when a comparison is past its tolerance. The comparisons are written to `build/lut/report.txt`. `doc/lut.md` describes the tables.

`abode size specs/ringvco.toml` (or `make size`) writes `designs/ringvco.toml` (or the file given with `--out`), the block's shared-rail ring with two bands. The search does not cover the shared rail yet, so every size, the control range and the bench settings pass through from the spec unchanged, the design file says so, and the command exits 4, because nothing was predicted. `abode size specs/ringvco_starved.toml` sizes the per-stage starved ring: it searches the stage geometries of the tables, the mirror ratio, RDEG and the control range, predicts every candidate at every corner from the tables, and writes `designs/ringvco_starved.toml`, whose design is named `ringvco_starved`. It exits 0 with a design that meets every target and 3 with the closest candidate marked infeasible and a shortfall table. Either spec exits 2 without writing anything when it cannot be read or names an unknown kit, as does the starved spec when it names an unknown corner or has no tables, and the rail spec when it lacks a device of the rail or gives one that the rail does not have. The Makefile writes both designs to `build/size/`, and signoff compares them with the committed ones. `doc/sizing.md` describes the search and the pass-through, and `make stages` runs the stage-count study of `doc/stage_study.md` on the starved spec.

`abode predict designs/ringvco_starved.toml --spec specs/ringvco_starved.toml` (or `make predict`) predicts frequency and core current of the starved ring at the 11 control points of every corner from the tables, in milliseconds. It writes `build/predict/ringvco_starved.csv` (corner, VCTRL, f, core current) and a plot of f against VCTRL, and prints f_low, f_high, linearity, the current at 1.47 GHz and the saturation margins of MPV, MPS and MNS at VC_HI per corner. Before layout each ring node carries the spec's wiring of 2.5 fF and the table of schematic devices is read. With `--extracted NETLIST` each node carries its own capacitance from the extracted netlist, the table of the devices as extracted is read, and the files are named `ringvco_starved_extracted.*`. `--corner` picks corners. The shared rail's design and spec are refused with status 2, because the tables cannot describe it yet. `--spec` defaults to the starved spec.

`abode check designs/ringvco_starved.toml --spec specs/ringvco_starved.toml` runs the same points through the tune bench in ngspice, one point per run and one thread per run, and prints the predicted and simulated frequency and current with their errors at every point, the median and worst error per corner, the tune bench's rows predicted and simulated, and every point where an error lies beyond 10 % or ngspice gives no figure. It checks the design on the schematic (2.5 fF on every ring node, as predicted). With `--extracted NETLIST` it also checks the prediction after layout against the extracted netlist, and the sizing's own prediction before layout against the same runs (the floorplan view), and `--extracted-runs` takes existing runs of the tune bench on that netlist after checking their netlist, their deck's steps and corner, and their age. With `--candidates 2` it also checks, on the schematic, the search's best candidate of each of two other P to N width ratios. It exits 1 on a miss that does not stand in `signoff/pending`, on a pending miss that has grown, on a pending row of a checked design and view whose point no longer misses, and on any run without a result, and 2 on input it cannot read or on the shared rail. A pending row names one point and figure and the error it was written for, as in `abode:check:ringvco_starved/schematic/ss_cold/p10/f   -12.3%   reason`. `make check` runs it on the starved design alone, on the schematic only: the starved ring is no longer laid out or signed off, so there are no extracted runs to read (abode:ci:extracted in `signoff/pending`). `make check CANDIDATES=2 REPORT=doc/check_runs.md` adds the two candidates (110 more schematic runs, 7 to 15 CPU-minutes as the machine's speed varies), which `make test` leaves out to stay within its budget of 100 CPU-minutes, and rewrites `doc/check_runs.md`.

`abode emit designs/ringvco.toml` rewrites the committed views `cells/ringvco.spice` and `benches/*.sp` and builds `build/gds/ringvco.gds` (`--no-layout` skips the layout). The Makefile emits the text views into `build/emit/`, and signoff compares them with the committed ones. The layout is built in two passes: `abode/layout/devices.py` runs in `klayout -zz -r` and writes the kit's PCells of every device to `build/layout/devices.gds`, and `abode/layout/top.py` assembles the block with gdstk from its parts (`geometry.py`, `stage.py`, `bias.py`, `routing.py`). `emit` of the starved design writes its netlist as `cells/ringvco_starved.spice` but its benches under the same names as the block's, so give it its own `--out`.

The benches run both bands of the block in one deck, band 0 first:

| Bench | What it runs | Figures |
|---|---|---|
| `tune.sp` | 11 control voltages per band, each from a ring held in a logic state | each band's f_low, f_high, linearity and current, and the rows read over the bands: f_low of band 0, f_high of band 1, the worse linearity, the current at 1.47 GHz, the overlap, the duty cycle, the lock margin, V-to-I tracking, bias settling |
| `start.sp`, `start_range.sp` | supplies ramped from 0 in 100 ns at VC_LO, mid-range and VC_HI, no kick; `benches/start.py` runs each point alone and stops it 50 ns after VDD reaches 90 % once the ring has started | start-up time, the slower band |
| `loop.sp` | Tian's probe at the gate of MI2, AC at the DC operating point | phase margin and unity-gain frequency of the bias loop, the worse band |
| `ring.sp` | Tian's probe at the gates of each stage in turn | whether the ring can rest at its DC point, and the gain margin of that verdict, the worse band |
| `step.sp` | a 20 mV VCTRL step with the ring running, at tt in band 0 | damping from the overshoot against the loop bench |

`make study` reruns the window study (`study/window.py` on the variants listed in `study/window.toml`) on the schematic and rewrites `doc/window_runs.md`. It is not part of `make test`.

`make rail` reruns the rail study (`study/rail.py` on the runs listed in `study/rail_runs.toml`, both bands at every corner) and rewrites `doc/rail_runs.md`, and `make rail-mismatch` its 30-sample spot check. The study chose run g8 (`doc/rail_study.md`), which became the block with its restorers moved to VDD. Neither is part of `make test`.

`benches/probe.py` runs the three probe benches. It puts the probe into a copy of the netlist that signoff hands it (schematic or extracted), runs ngspice and prints the figures.

## Tools

| Tool | Use | Where it comes from |
|---|---|---|
| `signoff` | DRC, LVS, extraction, the spec benches at every corner, the lock and the rebuilt views | installed on the machine; required |
| ngspice 45 | every simulation | installed on the machine |
| KLayout 0.30 | the kit's PCells, in `klayout -zz -r` | installed on the machine |
| Magic, Netgen | used by signoff for extraction and LVS | installed on the machine |
| IHP SG13G2 open PDK | models, PCells, rule decks | `$PDK_ROOT/ihp-sg13g2` |
| Python 3.11 with numpy and gdstk | the tool, the layout assembly and the measurements | PyPI, into `.venv` |
| matplotlib | the plot of `abode predict` | PyPI, into `.venv` |
| pytest | unit tests | PyPI, into `.venv` |

Every package that the project imports was served by PyPI, so no replacement is used.

`signoff` is the project's sign-off. A block is signed off only when the last line of `signoff run signoff/ringvco.toml` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and a block in that state is not signed off.

## Layout of the repository

| Path | Contents |
|---|---|
| `abode/` | the package: kit paths, corners and the rppd model, the design reader, the lookup tables and their builder, the prediction and its curves, the sizing search and pass-through, the prediction check, emit, point runs of ngspice, measurements, the start condition, loop figures, Tian's probe, `layout/` (device cells, geometry, stage, bias, routing, top) |
| `specs/` | tool inputs (the grid of the lookup tables, the block's sizing spec, the starved ring's sizing spec) |
| `designs/` | design files written by `abode size` (sizes, control range, bench settings, predicted rows) |
| `cells/`, `benches/` | emitted netlist and testbenches, the tune post, the start runner and the probe runner |
| `signoff/` | the signoff configuration, the locked limits and `pending` |
| `tests/` | pytest; `cases/` holds inputs the project writes, `fixtures/` files from elsewhere |
| `study/` | the window study harness, its list of runs and the design it starts from, the stage-count study harness, and the rail study harness with its runs, base design and mismatch post |
| `doc/` | the datasheet, the lookup table notes, the sizing notes, the prediction check, the window, stage-count and rail studies and the design review |
