# Sizing cases

`tests/test_size.py` writes small tables of its own for corner tt into a temporary folder (MOS currents of K VGS (0.5 + VDS), stage delays of Q / I, and stage admittances whose ring starts with margin) and sizes against them with the specs here. They stand in for `build/lut`, which takes minutes to build. The specs differ from `specs/ringvco_starved.toml` only in their tables, their one corner and a search grid of 11 RDEG lengths.

| Spec | What it asks | Expected status |
|---|---|---|
| `feasible.toml` | targets that the best candidate meets with margin | 0 |
| `impossible.toml` | control ranges that all break the bounds of the control range, so there is no candidate | 2 |

The test writes the case just past feasibility itself: the feasible spec with a current budget just below the chosen candidate's predicted current.

`schematic_tt.json` holds the tune figures of the committed starved design (`designs/ringvco_starved.toml`) at tt on the schematic (2.5 fF per ring node), from the stage-count study run named in its `generator` field. `tests/test_size.py` compares that design's predicted rows at tt with them, so it must be made again whenever the sizing chooses another design.
