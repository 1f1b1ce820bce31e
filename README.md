# abode

`abode` sizes delay-cell rings on IHP SG13G2 1.2 V CMOS (`sg13_lv_nmos`, `sg13_lv_pmos`) and writes the netlist, the testbenches and a gdstk layout of the result. It is proved on `ringvco`, a three-stage current-starved ring VCO for a delay chain that locks to a 1.47 GHz reference. The block is laid out whole and judged after parasitic extraction at five corners.

## Set-up and use

Two commands do all the work on a fresh machine:

```sh
make        # emit designs/ringvco.toml (netlist, tune bench, layout) and run signoff on it
make test   # the unit tests, then the same emit and signoff run
```

`.ci/run` makes a virtual environment in `.venv`, installs the package with its test extras, and runs `make test`. It passes with an empty HOME and prints its wall time.

`abode emit designs/ringvco.toml` rewrites the committed views `cells/ringvco.spice` and `benches/tune.sp` and builds `build/gds/ringvco.gds`. The Makefile emits the text views into `build/emit/`, and signoff compares them with the committed ones.

## Tools

| Tool | Use | Where it comes from |
|---|---|---|
| `signoff` | DRC, LVS, extraction, the spec benches at every corner, the lock and the rebuilt views | installed on the machine; required |
| ngspice 45 | every simulation | installed on the machine |
| KLayout 0.30 | the kit's PCells, in `klayout -zz -r` | installed on the machine |
| Magic, Netgen | used by signoff for extraction and LVS | installed on the machine |
| IHP SG13G2 open PDK | models, PCells, rule decks | `$PDK_ROOT/ihp-sg13g2` |
| Python 3.11 with numpy and gdstk | the tool, the layout assembly and the measurements | PyPI, into `.venv` |
| pytest | unit tests | PyPI, into `.venv` |

Every package that the project imports was served by PyPI, so no replacement is used.

`signoff` is the project's sign-off. A block is signed off only when the last line of `signoff run signoff/ringvco.toml` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, and a block in that state is not signed off.

## Layout of the repository

| Path | Contents |
|---|---|
| `abode/` | the package: kit paths and corners, the design reader, emit, measurements, `layout/` |
| `designs/` | design files (sizes, control range, bench settings) |
| `cells/`, `benches/` | emitted netlist and testbenches, and the tune post script |
| `signoff/` | the signoff configuration, the locked limits and `pending` |
| `tests/` | pytest; `cases/` holds inputs the project writes, `fixtures/` files from elsewhere |
| `doc/` | the datasheet and the design review |
