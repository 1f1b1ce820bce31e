# Lookup table slices

These are small cuts of the tt tables that `abode lut specs/lut.toml` builds in `build/lut/tt`, so that unit tests can look up real data without the five-minute table build. Each file records its command in the `generator` field of its meta record. They were made with:

```sh
abode slice build/lut/tt/nmos.npz tests/cases/lut/tt_nmos.npz --l 0.13,0.3 --vgs 0.5:0.8 --vds 0.54,0.6,0.66 --vsb 0,0.2
abode slice build/lut/tt/pmos.npz tests/cases/lut/tt_pmos.npz --l 0.13,0.3 --vgs 0.5:0.8 --vds 0.54,0.6,0.66 --vsb 0,0.2
abode slice build/lut/tt/delay.npz tests/cases/lut/tt_delay.npz --geometry ringvco --current-ua 100,150 --cap-ff 2.5,8
abode slice build/lut/tt/start.npz tests/cases/lut/tt_start.npz --geometry ringvco --current-ua 100,150
```

The MOS slices hold 0.13 and 0.3 um at VGS 0.5 V to 0.8 V. The delay slice holds the `ringvco` geometry of `specs/lut.toml` at 100 and 150 uA with 2.5 and 8 fF added on each node. The start slice holds the same geometry at 100 and 150 uA over the whole frequency sweep, so a test can interpolate to the 120 uA of the ring that `tests/test_lut.py` simulates with Tian's probe. A slice must be cut again when the table grid, the table format, the geometry or the deck changes.
