name = "ringvco"
kit = "ihp-sg13g2"
topology = "starved"
stages = 3
f_ref_ghz = 1.47
i_core_ma = 1.0
limits = "signoff/ringvco.limits.toml"
tables = "TABLES"
corners = ["tt"]

# TARGETS
# The prediction takes the top of RDEG at VCTRL and 2.5 fF of wiring. On the design of
# commit 6951113 the extracted f_low was 1.055 (tt), 1.095 (ff_cold) and 1.125 (ff_hot)
# times the predicted one, mostly from the OTA's offset at VC_LO (+7.7 mV at ff_hot), so
# the f_low margin of 15 % leaves about 4 % at ff_hot. f_high moved by less than 1 %
# at the ss corners, where it binds.
[target]
f_low_ghz = 1.0
f_high_ghz = 2.0
lin_err_pct = 5.0
f_low_margin_pct = 15.0
f_high_margin_pct = 2.0
lin_margin_pct = 0.5
i_core_margin_pct = 10.0
wiring_ff = 2.5
sat_margin_v = 0.05
start_gain_db = 12.0
vbp_min_v = 0.28

# SEARCH
# Mirror ratio is starving width over mirror width, with equal lengths and finger counts.
[search]
geometries = ["ringvco"]
mirror_ratio = [1.0]
rdeg_w_um = 1.0
rdeg_l_um = {start = 4.0, stop = 9.0, step = 0.5}
vc_lo = [0.12]
vc_hi = [0.42]

# FIXED PARTS
# Devices that the search does not size pass through to the design as they stand here.
[fixed.mbp]
kind = "pmos"
w = 2.0
l = 0.13
ng = 1

[fixed.mbn]
kind = "nmos"
w = 1.0
l = 0.13
ng = 1

[fixed.mpb]
kind = "pmos"
w = 16.0
l = 0.5
ng = 2

[fixed.rb]
kind = "rppd"
w = 0.5
l = 15.0
b = 3

[fixed.mpt]
kind = "pmos"
w = 32.0
l = 0.5
ng = 4

[fixed.mi]
kind = "pmos"
w = 5.0
l = 0.3
ng = 2

[fixed.ml]
kind = "nmos"
w = 4.0
l = 1.0
ng = 2

[fixed.mon]
kind = "nmos"
w = 1.0
l = 1.0
ng = 2

[fixed.mop]
kind = "pmos"
w = 2.5
l = 1.0
ng = 2

# BENCHES
[bench.tune]
points = 11
settle_ns = 15.0
periods = 10
step_ps = 5.0

[bench.start]
ramp_ns = 100.0
window_ns = 150.0
step_ps = 10.0
periods = 10
noise_ua = 0.1
noise_step_ps = 50.0

[bench.step]
step_mv = 20.0
settle_ns = 40.0
window_ns = 40.0
step_ps = 5.0

# NOTES
# Each note goes into the design file above its section.
[notes]
tune = """
The bias loop needs up to 11 ns (ss_hot, extracted) to bring VR within exp(-5)
of its first error after the ring starts, so the first period is taken at 15 ns.
f_floor_ghz sets each point's stop time. It is three quarters of the slowest
predicted corner at each end, rounded down to 0.05 GHz."""
stage = """
START: the ring must not rest at its DC point, where every node sits near mid-supply.
We size the stage so that this point is unstable at every corner and control voltage,
rather than add a power-on kick (the datasheet keeps that as the alternative): a kick
leaves a stable point that a supply glitch can return to, and adds a device on one
node that the other nodes must copy. The ring bench breaks the ring at stage 0 and needs
one net clockwise turn of T around -1 with 12 dB of gain margin at every control point.
What holds the DC point is the source node of each inverter (ps, ns): through the
starving device it degenerates the inverter at low frequency, and its capacitance
lifts that degeneration above a few hundred MHz, a zero that cancels phase. Starving
devices no larger than twice the inverter keep that capacitance low, so 0.13 um inverters
start (window study, run o24). The search rejects a stage whose start table gives less
than 12 dB at any corner and control point. The taps scale with the stage, and 0.8/0.4 um
is the narrowest whose output via fits the stage cell."""
buffer = "Sized down with the taps, because tap 0 drives it alone."
vtoi = """
MPV, MPM and MND mirror MPS and MNS at the mirror ratio above, with their lengths and
finger counts. The mirror output sees far less drain voltage than MPV, so a running stage
draws less than the ratio times VCTRL / RDEG (about 60 % at a ratio of 1 and 0.13 um,
design review case 36)."""
ota = """
PMOS input pair, because an NMOS pair needs 0.48 V of common mode at ss_cold.
Its NMOS diode loads are mirrored into an output branch (MOP on VDD, MON on VSS),
so VBP can reach within a saturation voltage of VDD at ff_hot and VC_LO. A plain
five-transistor OTA leaves VBP below the pair's source, near 0.47 V there.
VBP carries the loop's dominant pole. On the stage of run o24, whose 0.13 um mirror gates
leave little capacitance there, the old output branch gave 43 degrees on the schematic. The
branch now runs at a quarter of the pair's current (ML 4 um, MON 1 um) with a small PMOS
mirror (MOP 2.5/1 um), which gives 55 degrees on the schematic (window study, c1 and o24).
The tracking error at both ends of the VBP swing is the output mirror's VDS mismatch over
the pair's gm, so the pair is wide (5 um, nearer weak inversion) and MOP narrow.
RB and the diode MPB set 17 uA at ss_hot and 31 uA at ff_hot, and the tail MPT is twice that.
MPT and MPB are 0.5 um long for a lower saturation voltage. At ss_hot and VC_HI the tail
still sits 40 mV below it on the schematic and keeps 31 of its 35 uA."""
start = """
The start bench ramps both supplies from 0 with VCTRL at VC_LO, mid-range and VC_HI,
with fixed-seed noise of 0.1 uA rms (50 ps steps) on each ring node; no kick."""
step = "The step bench cross-checks the loop bench's phase margin at mid-range."
