# Start condition cases

Small-signal figures of stage 0 and the ring's loop gain from Tian's probe, at tt with VCTRL at VC_LO, both from ngspice on the schematic. `tests/test_start.py` holds the model of `abode.start` to them.

| Case | Design | Command |
|---|---|---|
| `tt_vclo` | `designs/ringvco.toml` | `python3 tests/cases/start/make.py designs/ringvco.toml tt_vclo` |
| `tt_vclo_repair` | the design of commit bd6ad02, after the start-up repair and before the window study | `git show bd6ad02:designs/ringvco.toml > /tmp/repair.toml` and `python3 tests/cases/start/make.py /tmp/repair.toml tt_vclo_repair` |
| `tt_vclo_old` | the design of commit ddb6506, before the start-up repair | `git show ddb6506:designs/ringvco.toml > /tmp/old.toml` and `python3 tests/cases/start/make.py /tmp/old.toml tt_vclo_old` |
