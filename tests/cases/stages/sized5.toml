name = "ringvco"
kit = "ihp-sg13g2"
topology = "starved"
stages = 5
f_ref_ghz = 1.47

[control]
vc_lo = 0.12
vc_hi = 0.42

[bench.tune]
points = 11
settle_ns = 15.0
periods = 10
step_ps = 5.0
f_floor_ghz = [0.3, 0.6]

# RING STAGE
[device.mps]
kind = "pmos"
w = 8.0
l = 0.13
ng = 2

[device.mp]
kind = "pmos"
w = 4.0
l = 0.13
ng = 2

[device.mn]
kind = "nmos"
w = 2.0
l = 0.13
ng = 2

[device.mns]
kind = "nmos"
w = 4.0
l = 0.13
ng = 2

[device.mtp]
kind = "pmos"
w = 0.8
l = 0.13
ng = 1

[device.mtn]
kind = "nmos"
w = 0.4
l = 0.13
ng = 1

# OUTPUT BUFFER
[device.mbp]
kind = "pmos"
w = 2.0
l = 0.13
ng = 1

[device.mbn]
kind = "nmos"
w = 1.0
l = 0.13
ng = 1

# V-TO-I
[device.mpv]
kind = "pmos"
w = 8.0
l = 0.13
ng = 2

[device.mpm]
kind = "pmos"
w = 8.0
l = 0.13
ng = 2

[device.mnd]
kind = "nmos"
w = 4.0
l = 0.13
ng = 2

[device.rdeg]
kind = "rppd"
w = 1.0
l = 6.0
b = 0

# OTA
[device.mpb]
kind = "pmos"
w = 16.0
l = 0.5
ng = 2

[device.rb]
kind = "rppd"
w = 0.5
l = 15.0
b = 3

[device.mpt]
kind = "pmos"
w = 32.0
l = 0.5
ng = 4

[device.mi]
kind = "pmos"
w = 5.0
l = 0.3
ng = 2

[device.ml]
kind = "nmos"
w = 4.0
l = 1.0
ng = 2

[device.mon]
kind = "nmos"
w = 1.0
l = 1.0
ng = 2

[device.mop]
kind = "pmos"
w = 2.5
l = 1.0
ng = 2

# SIZING
[sizing]
status = "feasible"
margins = true
candidates = 12
geometry = "ratio15"
mirror_ratio = 1.25
area_um2 = 3120.5

[sizing.predicted.tt]
f_low_ghz = 0.55
f_high_ghz = 1.32
lin_err_pct = 3.1
i_core_ma = 0.61

[sizing.predicted.ss_hot]
f_low_ghz = 0.48
f_high_ghz = 1.02
lin_err_pct = 2.4

[sizing.predicted.ss_cold]
f_low_ghz = 0.42
f_high_ghz = 1.05
lin_err_pct = 2.9

[sizing.predicted.ff_cold]
f_low_ghz = 0.58
f_high_ghz = 1.6
lin_err_pct = 4.2
i_core_ma = 0.7

[sizing.predicted.ff_hot]
f_low_ghz = 0.56
f_high_ghz = 1.52
lin_err_pct = 3.8
i_core_ma = 0.66
