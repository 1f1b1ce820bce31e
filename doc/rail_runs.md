<!-- written by study/rail.py --table from the stored runs; do not edit -->

# Rail study runs

## Overview

Worst over the five corners and every band.

| run | bands | worst f_low (GHz) | worst f_high, top band (GHz) | worst linearity (%) | largest current at 1.47 GHz (mA) | least overlap (%) | least feed headroom at ss (mV) | duty at OUT (%) |
|---|---|---|---|---|---|---|---|---|
| s0 | 1 | n/a | n/a | n/a | n/a | n/a | -51 | n/a |
| s1 | 1 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| s2 | 1 | 0.836 | 1.315 | 2.20 | 0.394 | n/a | -30 | 38.5 to 44.8 |
| s3 | 1 | 0.820 | 1.324 | 2.34 | 0.400 | n/a | -33 | 40.1 to 50.9 |
| s4 | 1 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| a1 | 1 | 0.820 | 1.319 | 2.35 | 0.400 | n/a | -32 | 41.8 to 50.4 |
| a2 | 1 | 0.915 | 1.363 | 2.31 | 0.381 | n/a | -15 | 40.6 to 48.8 |
| a3 | 1 | 1.134 | 1.702 | 2.52 | 0.377 | n/a | -23 | 29.8 to 47.4 |
| a4 | 1 | 1.842 | n/a | n/a | 0.308 | n/a | n/a | n/a |
| a5 | 1 | 1.965 | 2.523 | 6.40 | 0.242 | n/a | -169 | n/a |
| b1 | 1 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| b2 | 1 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| b3 | 1 | n/a | n/a | n/a | n/a | n/a | n/a | n/a |
| c1 | 1 | 1.845 | 2.577 | 4.74 | 0.308 | n/a | -125 | 46.4 to 62.1 |
| c2 | 1 | 2.086 | n/a | n/a | 0.268 | n/a | n/a | 46.5 to 67.0 |
| c3 | 1 | 1.054 | 1.636 | 2.36 | 0.386 | n/a | 3 | 46.6 to 52.1 |
| d1 | 2 | 0.907 | 2.725 | n/a | n/a | n/a | -54 | 46.6 to 67.4 |
| d2 | 2 | 0.895 | 2.691 | n/a | n/a | n/a | -78 | 46.6 to 66.1 |
| e1 | 1 | 1.019 | 1.555 | 3.10 | 0.610 | n/a | -56 | 43.8 to 51.1 |
| f3 | 1 | n/a | 2.459 | 3.14 | 0.318 | n/a | -53 | 46.6 to 58.0 |
| f1 | 1 | n/a | 2.021 | 2.25 | 0.390 | n/a | 13 | 46.3 to 50.4 |
| f2 | 1 | n/a | 2.098 | 2.65 | 0.372 | n/a | -23 | 45.1 to 50.7 |
| g1 | 2 | 0.870 | 2.350 | n/a | n/a | n/a | -41 | 46.6 to 55.0 |
| g2 | 2 | 0.799 | 2.139 | n/a | 0.487 | n/a | -15 | 50.6 to 62.8 |
| g3 | 2 | 0.800 | 2.140 | n/a | 0.521 | n/a | -15 | 50.6 to 62.8 |
| g4 | 2 | 0.719 | 1.917 | 2.72 | 0.532 | 41.2 | -9 | 49.0 to 63.2 |
| g5 | 2 | 0.850 | n/a | n/a | 0.475 | 47.2 | n/a | n/a |
| g6 | 2 | 0.895 | n/a | n/a | 0.446 | 47.2 | n/a | n/a |
| g7 | 2 | 0.771 | 2.372 | 4.09 | 0.496 | 42.7 | -73 | 48.9 to 62.3 |
| g8 | 2 | 0.769 | 2.400 | 4.07 | 0.494 | 41.7 | -73 | 48.9 to 62.7 |

## Every run

### s0: the shared rail of the issue's probe: MPR 0.45 of MPV on VBP, taps on VDDO, one band

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.603 / 1.850 | 1.09 | 0.347 | -5.6 | 0.66 to 0.83 | n/a |  | mpr 100 |
| ss_hot | 0 | 0.569 / 1.623 | 2.55 | 0.329 | -8.6 | 0.66 to 0.83 | 15.5 to 21.3 |  | mpr -51 |
| ss_cold | 0 | 0.421 / 1.431 | 1.83 | n/a | -9.4 | 0.71 to 0.86 | 21.6 to 26.7 |  | mpr -10 |
| ff_cold | 0 | n/a / 2.073 | n/a | 0.374 | -3.6 | 0.74 to 0.81 | n/a |  | mpr 256 |
| ff_hot | 0 | n/a / n/a | n/a | n/a | n/a | n/a | n/a |  |  |

### s1: s0 with the taps on the rail and a cross-coupled latch on VDDO, set by tap0 and its complement

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | n/a / n/a | n/a | n/a | n/a | n/a | n/a |  |  |
| ss_hot | 0 | n/a / n/a | n/a | n/a | n/a | n/a | n/a |  |  |
| ss_cold | 0 | n/a / n/a | n/a | n/a | n/a | n/a | n/a |  |  |
| ff_cold | 0 | n/a / n/a | n/a | n/a | n/a | n/a | n/a |  |  |
| ff_hot | 0 | n/a / n/a | n/a | n/a | n/a | n/a | n/a |  |  |

### s2: s0 with the taps on the rail and an AC-coupled inverter on VDDO held at its switching point

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.559 / 1.712 | 1.40 | 0.372 | -5.6 | 0.65 to 0.80 | 39.3 to 41.9 |  | mpr 122 |
| ss_hot | 0 | 0.530 / 1.508 | 2.01 | 0.357 | -8.6 | 0.64 to 0.81 | 40.4 to 42.7 |  | mpr -30 |
| ss_cold | 0 | 0.389 / 1.315 | 1.62 | n/a | -9.4 | 0.70 to 0.84 | 38.5 to 41.5 |  | mpr 8 |
| ff_cold | 0 | 0.604 / 1.933 | 2.20 | 0.394 | -3.6 | 0.63 to 0.79 | 38.7 to 40.9 |  | mpr 277 |
| ff_hot | 0 | 0.836 / 2.200 | 1.20 | 0.352 | 7.1 | 0.58 to 0.75 | 41.8 to 44.8 |  | mpr 247 |

### s3: s2 with a wider PMOS in the AC-coupled inverter (3 um) and a four times shorter TG (1 um), so it settles sooner

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.548 / 1.719 | 1.02 | 0.372 | -5.6 | 0.64 to 0.81 | 41.4 to 50.9 |  | mpr 120 |
| ss_hot | 0 | 0.522 / 1.518 | 2.34 | 0.355 | -8.6 | 0.64 to 0.81 | 40.1 to 48.5 |  | mpr -33 |
| ss_cold | 0 | 0.380 / 1.324 | 1.38 | n/a | -9.4 | 0.70 to 0.84 | 40.9 to 47.5 |  | mpr 6 |
| ff_cold | 0 | 0.602 / 1.922 | 0.78 | 0.400 | -3.6 | 0.63 to 0.79 | 44.6 to 49.9 |  | mpr 277 |
| ff_hot | 0 | 0.820 / 2.208 | 1.23 | 0.353 | 7.1 | 0.57 to 0.75 | 43.1 to 49.3 |  | mpr 245 |

### s4: s1 with a latch whose NMOS are 4/0.13 um and PMOS 0.3/0.3 um

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | n/a / 1.683 | n/a | 0.378 | -5.6 | 0.72 to 0.80 | n/a |  | mpr 125 |
| ss_hot | 0 | n/a / n/a | n/a | n/a | n/a | 0.66 to 0.72 | 25.6 to 73.3 |  |  |
| ss_cold | 0 | n/a / n/a | n/a | n/a | n/a | 0.78 to 0.83 | n/a |  |  |
| ff_cold | 0 | n/a / 1.891 | n/a | n/a | -3.6 | 0.75 to 0.79 | n/a |  | mpr 280 |
| ff_hot | 0 | n/a / n/a | n/a | 0.359 | 4.0 | 0.62 to 0.70 | n/a |  |  |

### a1: s3 with the AC-coupled inverter at 5/1 um and the buffer at 3/1 um, so both switch nearer VDD/2

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.547 / 1.715 | 1.08 | 0.372 | -5.6 | 0.64 to 0.81 | 41.9 to 50.4 |  | mpr 121 |
| ss_hot | 0 | 0.522 / 1.513 | 2.35 | 0.356 | -8.6 | 0.64 to 0.81 | 41.8 to 47.5 |  | mpr -32 |
| ss_cold | 0 | 0.379 / 1.319 | 1.54 | n/a | -9.4 | 0.70 to 0.84 | 42.1 to 48.9 |  | mpr 7 |
| ff_cold | 0 | 0.602 / 1.921 | 0.78 | 0.400 | -3.6 | 0.63 to 0.79 | 43.4 to 49.4 |  | mpr 277 |
| ff_hot | 0 | 0.820 / 2.204 | 1.28 | 0.353 | 7.1 | 0.57 to 0.75 | 43.1 to 47.7 |  | mpr 245 |

### a2: a1 with the wells of MP and the taps on the rail

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.590 / 1.789 | 1.25 | 0.358 | -5.6 | 0.61 to 0.78 | 42.2 to 48.8 |  | mpr 146 |
| ss_hot | 0 | 0.555 / 1.569 | 2.31 | 0.344 | -8.6 | 0.61 to 0.79 | 41.1 to 46.9 |  | mpr -15 |
| ss_cold | 0 | 0.401 / 1.363 | 1.55 | n/a | -9.4 | 0.67 to 0.83 | 40.6 to 48.1 |  | mpr 20 |
| ff_cold | 0 | 0.660 / 2.029 | 1.01 | 0.381 | -3.6 | 0.59 to 0.76 | 43.5 to 48.1 |  | mpr 312 |
| ff_hot | 0 | 0.915 / 2.346 | 1.44 | 0.331 | 7.1 | 0.52 to 0.71 | 43.4 to 46.5 |  | mpr 286 |

### a3: a2 with inverters and MPR twice as wide (8/0.13 and 4/0.13 um, MPR 0.9 of MPV)

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.754 / 2.225 | 1.48 | 0.352 | -5.6 | 0.62 to 0.79 | 41.0 to 46.2 |  | mpr 135 |
| ss_hot | 0 | 0.704 / 1.935 | 2.52 | 0.334 | -8.6 | 0.62 to 0.80 | 33.8 to 45.4 |  | mpr -23 |
| ss_cold | 0 | 0.524 / 1.702 | 1.96 | 0.377 | -9.4 | 0.68 to 0.84 | 29.8 to 47.4 |  | mpr 10 |
| ff_cold | 0 | 0.841 / 2.527 | 1.18 | 0.376 | -3.6 | 0.60 to 0.77 | 42.6 to 45.6 |  | mpr 301 |
| ff_hot | 0 | 1.134 / 2.878 | 1.54 | 0.325 | 7.1 | 0.53 to 0.72 | 42.9 to 44.4 |  | mpr 278 |

### a4: a3 with MPR at 1.8 of MPV, the total of a top band

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.278 / 3.500 | 2.51 | 0.283 | -5.6 | 0.69 to 0.91 | 30.7 to 44.0 |  | mpr 20 |
| ss_hot | 0 | 1.179 / 2.814 | 4.74 | 0.263 | -8.6 | 0.70 to 0.90 | n/a |  | mpr -125 |
| ss_cold | 0 | 0.908 / n/a | n/a | 0.295 | -7.6 | 0.74 to 0.89 | n/a |  |  |
| ff_cold | 0 | 1.430 / 4.075 | 1.75 | 0.308 | -3.6 | 0.67 to 0.89 | 39.2 to 44.9 |  | mpr 183 |
| ff_hot | 0 | 1.842 / 4.442 | 2.01 | n/a | 7.1 | 0.61 to 0.87 | 38.4 to 43.8 |  | mpr 136 |

### a5: a2 with MPR at 1.35 of MPV, the total of a top band

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.378 / 3.579 | 3.47 | 0.237 | -5.5 | 0.73 to 0.97 | 34.4 to 43.3 |  | mpr -43 |
| ss_hot | 0 | 1.262 / 2.704 | 6.21 | 0.218 | -8.6 | 0.74 to 0.95 | 27.3 to 42.7 |  | mpr -169 |
| ss_cold | 0 | 0.980 / 2.523 | 6.40 | 0.242 | -9.4 | 0.77 to 0.96 | n/a |  | mpr -112 |
| ff_cold | 0 | 1.547 / 4.296 | 2.15 | n/a | -3.6 | 0.70 to 0.96 | 39.8 to 45.3 |  | mpr 113 |
| ff_hot | 0 | 1.965 / 4.581 | 2.40 | n/a | 7.1 | 0.67 to 0.95 | 40.4 to 43.8 |  | mpr 51 |

### b1: a4 with a self-biased differential receiver on VDDO that compares tap0 with tap1

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.228 / n/a | n/a | 0.293 | -4.4 | 0.68 to 0.86 | 39.1 to 66.9 |  |  |
| ss_hot | 0 | 1.137 / n/a | n/a | 0.273 | -3.1 | 0.69 to 0.78 | 41.0 to 69.3 |  |  |
| ss_cold | 0 | n/a / n/a | n/a | n/a | n/a | n/a | n/a |  |  |
| ff_cold | 0 | 1.369 / 3.933 | 1.69 | 0.319 | -3.6 | 0.66 to 0.87 | 33.2 to 47.4 |  | mpr 197 |
| ff_hot | 0 | n/a / 4.314 | n/a | n/a | 3.0 | 0.69 to 0.85 | n/a |  | mpr 151 |

### b2: a3 with the receiver of b1

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.722 / 2.145 | 1.42 | 0.366 | -5.6 | 0.61 to 0.78 | 36.4 to 42.8 |  | mpr 146 |
| ss_hot | 0 | 0.678 / n/a | 2.36 | 0.347 | -7.8 | 0.61 to 0.78 | 39.2 to 70.5 |  |  |
| ss_cold | 0 | 0.504 / n/a | n/a | n/a | -3.5 | 0.68 to 0.70 | 38.9 to 51.1 |  |  |
| ff_cold | 0 | 0.801 / 2.427 | 1.16 | 0.390 | -3.6 | 0.59 to 0.76 | 22.9 to 39.3 |  | mpr 312 |
| ff_hot | 0 | n/a / 2.780 | n/a | n/a | -1.7 | 0.69 to 0.71 | n/a |  | mpr 290 |

### b3: b1 with MPV and MPR at 0.3 um and three times the width of b1's MPV (24 um), for a lower VDsat

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | n/a / n/a | n/a | n/a | n/a | 0.74 to 0.84 | 39.8 to 57.4 |  |  |
| ss_hot | 0 | n/a / n/a | n/a | n/a | n/a | 0.72 to 0.72 | 47.7 to 47.7 |  |  |
| ss_cold | 0 | n/a / n/a | n/a | n/a | n/a | n/a | n/a |  |  |
| ff_cold | 0 | 1.679 / 4.356 | 2.13 | n/a | 3.1 | 0.69 to 0.90 | 36.7 to 52.5 |  | mpr 183 |
| ff_hot | 0 | n/a / 4.625 | n/a | n/a | 4.0 | 0.69 to 0.88 | n/a |  | mpr 135 |

### c1: a4 with a 3/3 um CC, a 3/1.2 um AC-coupled inverter and a 6/2.5 um buffer, to drive 20 fF at 2.3 GHz at ss_cold

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.281 / 3.506 | 2.54 | 0.282 | -5.6 | 0.69 to 0.91 | 46.6 to 47.7 |  | mpr 19 |
| ss_hot | 0 | 1.181 / 2.817 | 4.74 | 0.263 | -8.6 | 0.70 to 0.90 | 46.6 to 47.7 |  | mpr -125 |
| ss_cold | 0 | 0.910 / 2.577 | 4.49 | 0.294 | -9.4 | 0.74 to 0.92 | 47.1 to 62.1 |  | mpr -74 |
| ff_cold | 0 | 1.431 / 4.085 | 1.81 | 0.308 | -3.6 | 0.67 to 0.89 | 46.4 to 48.1 |  | mpr 182 |
| ff_hot | 0 | 1.845 / 4.449 | 2.03 | n/a | 7.1 | 0.62 to 0.87 | 48.1 to 49.1 |  | mpr 135 |

### c2: c1 with MPV and MPR at 0.3 um and three times as wide (MPV 24 um), for a lower VDsat

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.575 / 3.903 | 2.84 | n/a | -3.6 | 0.72 to 0.94 | 46.9 to 47.7 |  | mpr -2 |
| ss_hot | 0 | 1.437 / 3.033 | 5.52 | 0.246 | -5.5 | 0.73 to 0.93 | 46.5 to 49.3 |  | mpr -141 |
| ss_cold | 0 | 1.231 / n/a | n/a | 0.268 | -4.7 | 0.78 to 0.93 | 47.0 to 67.0 |  |  |
| ff_cold | 0 | 1.760 / 4.536 | 2.25 | n/a | 3.1 | 0.70 to 0.92 | 46.6 to 48.2 |  | mpr 167 |
| ff_hot | 0 | 2.086 / 4.780 | 2.28 | n/a | 6.9 | 0.64 to 0.90 | 48.3 to 49.2 |  | mpr 117 |

### c3: c2 with MPR at 0.7 of MPV, a band 0

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.748 / 2.040 | 1.78 | 0.364 | -3.6 | 0.61 to 0.77 | 46.7 to 49.8 |  | mpr 170 |
| ss_hot | 0 | 0.695 / 1.802 | 2.36 | 0.348 | -5.5 | 0.62 to 0.78 | 47.5 to 47.7 |  | mpr 3 |
| ss_cold | 0 | 0.569 / 1.636 | 2.02 | 0.386 | -5.7 | 0.69 to 0.83 | 47.1 to 50.1 |  | mpr 33 |
| ff_cold | 0 | 0.835 / 2.297 | 1.59 | 0.386 | 3.1 | 0.59 to 0.75 | 46.6 to 52.1 |  | mpr 340 |
| ff_hot | 0 | 1.054 / 2.570 | 1.79 | 0.338 | 6.8 | 0.52 to 0.69 | 48.2 to 50.6 |  | mpr 321 |

### d1: two bands on the c2 ring: MPV 64/0.3 um; per stage MPR 12/0.3 um (0.56 of MPV) and band fingers 19.2/0.3 um (0.9 of MPV)

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.625 / 1.714 | 1.47 | 0.409 | 5.2 | 0.59 to 0.74 | 46.9 to 50.9 | n/a |  |
| tt | 1 | n/a / 3.431 | n/a | n/a | 3.8 | 0.70 to 0.90 | 46.8 to 47.8 |  | mpr 111, mprb 111 |
| ss_hot | 0 | 0.588 / 1.553 | 1.73 | 0.390 | 5.7 | 0.60 to 0.75 | 47.8 to 48.4 | n/a |  |
| ss_hot | 1 | n/a / 2.922 | n/a | n/a | 2.2 | 0.71 to 0.91 | 46.6 to 48.3 |  | mpr -54, mprb -54 |
| ss_cold | 0 | 0.469 / 1.376 | 1.37 | n/a | 2.2 | 0.67 to 0.80 | 48.3 to 51.0 | n/a |  |
| ss_cold | 1 | n/a / 2.725 | n/a | n/a | -1.2 | 0.78 to 0.94 | 47.1 to 67.4 |  | mpr -10, mprb -10 |
| ff_cold | 0 | 0.692 / 1.913 | 1.39 | 0.431 | 5.6 | 0.57 to 0.71 | 46.8 to 51.9 | 28.4 |  |
| ff_cold | 1 | 1.490 / 3.884 | 1.93 | n/a | 5.7 | 0.67 to 0.87 | 46.6 to 48.0 |  | mpr 283, mprb 283 |
| ff_hot | 0 | 0.907 / 2.190 | 1.46 | 0.373 | 12.3 | 0.50 to 0.65 | 48.3 to 50.9 | n/a |  |
| ff_hot | 1 | n/a / 4.190 | n/a | n/a | 8.3 | 0.62 to 0.84 | 48.2 to 49.2 |  | mpr 249, mprb 249 |

### d2: d1 with MPV 40/0.3 um and the feed and fingers scaled with it (7.5 and 12 um per stage)

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.623 / 1.716 | 1.53 | 0.407 | 4.0 | 0.59 to 0.74 | 46.9 to 51.0 | 27.5 |  |
| tt | 1 | 1.345 / 3.437 | 2.24 | 0.280 | 4.1 | 0.70 to 0.90 | 46.8 to 47.8 |  | mpr 81, mprb 81 |
| ss_hot | 0 | 0.583 / 1.547 | 1.85 | 0.390 | 4.0 | 0.60 to 0.75 | 47.7 to 48.4 | n/a |  |
| ss_hot | 1 | n/a / 2.865 | n/a | n/a | -2.2 | 0.71 to 0.91 | 46.6 to 47.8 |  | mpr -78, mprb -78 |
| ss_cold | 0 | 0.469 / 1.379 | 1.50 | n/a | -3.4 | 0.67 to 0.80 | 48.2 to 50.8 | n/a |  |
| ss_cold | 1 | n/a / 2.691 | n/a | n/a | -3.3 | 0.77 to 0.93 | 47.1 to 66.1 |  | mpr -33, mprb -33 |
| ff_cold | 0 | 0.691 / 1.919 | 1.45 | 0.429 | 4.5 | 0.57 to 0.71 | 46.8 to 52.1 | 28.4 |  |
| ff_cold | 1 | 1.494 / 3.910 | 2.00 | n/a | 4.5 | 0.67 to 0.88 | 46.6 to 48.0 |  | mpr 253, mprb 253 |
| ff_hot | 0 | 0.895 / 2.188 | 1.58 | 0.373 | 9.5 | 0.49 to 0.65 | 48.3 to 51.1 | n/a |  |
| ff_hot | 1 | n/a / 4.197 | 1.98 | n/a | 8.0 | 0.61 to 0.84 | 48.2 to 49.1 |  | mpr 216, mprb 216 |

### e1: c3 with the NMOS sources on a second shared rail VRN, fed per stage by MNR (5.6/0.3 um, twice the feed's current) from VBN of MPM and MND

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.723 / 1.979 | 1.90 | 0.547 | -3.6 | 0.66 to 0.83 | 43.8 to 48.6 |  | mpr 108 |
| ss_hot | 0 | 0.671 / 1.700 | 3.10 | 0.543 | -5.5 | 0.67 to 0.84 | 44.0 to 47.2 |  | mpr -56 |
| ss_cold | 0 | 0.548 / 1.555 | 2.69 | 0.610 | -5.7 | 0.74 to 0.87 | 44.9 to 48.5 |  | mpr -13 |
| ff_cold | 0 | 0.808 / 2.238 | 1.57 | 0.564 | 3.1 | 0.64 to 0.81 | 44.2 to 51.1 |  | mpr 282 |
| ff_hot | 0 | 1.019 / 2.496 | 1.85 | 0.483 | 6.9 | 0.57 to 0.77 | 45.6 to 49.0 |  | mpr 245 |

### f3: one band of the d2 ring with MPR at 1.26 of MPV (16.8/0.3 um per stage), the top band's current without a switch

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 1.192 / 3.096 | 2.12 | 0.294 | 4.0 | 0.68 to 0.87 | 46.8 to 47.7 |  | mpr 112 |
| ss_hot | 0 | n/a / 2.645 | 3.14 | 0.275 | 3.2 | 0.69 to 0.88 | 46.6 to 47.7 |  | mpr -53 |
| ss_cold | 0 | 0.921 / 2.459 | 2.72 | 0.303 | -3.3 | 0.74 to 0.91 | 47.0 to 58.0 |  | mpr -11 |
| ff_cold | 0 | 1.324 / 3.507 | 1.89 | 0.318 | 4.5 | 0.65 to 0.85 | 46.6 to 49.1 |  | mpr 283 |
| ff_hot | 0 | 1.626 / 3.799 | 1.93 | n/a | 9.8 | 0.59 to 0.81 | 48.2 to 49.0 |  | mpr 252 |

### f1: f3 with inverters three times the first (12/0.13 and 6/0.13 um), for a lower rail at the same frequency

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.937 / 2.506 | 1.83 | 0.367 | 4.0 | 0.63 to 0.80 | 46.8 to 47.7 |  | mpr 181 |
| ss_hot | 0 | n/a / 2.222 | 2.25 | 0.348 | 3.2 | 0.64 to 0.82 | 46.3 to 47.9 |  | mpr 13 |
| ss_cold | 0 | 0.717 / 2.021 | 1.92 | 0.388 | -3.3 | 0.71 to 0.86 | 46.5 to 49.9 |  | mpr 44 |
| ff_cold | 0 | 1.040 / 2.815 | 1.66 | 0.390 | 4.5 | 0.61 to 0.78 | 46.7 to 50.4 |  | mpr 351 |
| ff_hot | 0 | 1.308 / 3.123 | 1.76 | 0.340 | 9.8 | 0.54 to 0.73 | 48.3 to 49.1 |  | mpr 333 |

### f2: f3 with a P to N ratio of 3 (12/0.13 and 4/0.13 um)

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.990 / 2.617 | 1.98 | 0.348 | 4.0 | 0.66 to 0.84 | 45.2 to 47.4 |  | mpr 145 |
| ss_hot | 0 | n/a / 2.281 | 2.65 | 0.331 | 3.2 | 0.67 to 0.85 | 46.4 to 48.0 |  | mpr -23 |
| ss_cold | 0 | 0.762 / 2.098 | 2.28 | 0.366 | -3.3 | 0.73 to 0.89 | 48.4 to 50.7 |  | mpr 14 |
| ff_cold | 0 | 1.097 / 2.949 | 1.72 | 0.372 | 4.5 | 0.64 to 0.81 | 45.1 to 48.8 |  | mpr 314 |
| ff_hot | 0 | 1.365 / 3.234 | 1.85 | 0.327 | 9.8 | 0.57 to 0.77 | 46.9 to 48.2 |  | mpr 288 |

### g1: two bands on the d2 ring, set for the window: per stage MPR 7.2/0.3 um (0.54 of MPV) and band fingers 8.4/0.3 um (0.63 of MPV)

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.603 / 1.665 | 1.50 | 0.415 | 4.0 | 0.59 to 0.73 | 46.8 to 51.3 | 47.8 |  |
| tt | 1 | 1.127 / 2.945 | 2.06 | 0.301 | 4.0 | 0.67 to 0.86 | 46.8 to 47.7 |  | mpr 125, mprb 125 |
| ss_hot | 0 | 0.565 / 1.503 | 1.82 | 0.397 | 4.0 | 0.59 to 0.74 | 47.7 to 48.6 | n/a |  |
| ss_hot | 1 | n/a / 2.539 | n/a | 0.283 | 2.4 | 0.68 to 0.87 | 46.6 to 47.7 |  | mpr -41, mprb -41 |
| ss_cold | 0 | 0.453 / 1.338 | 1.46 | n/a | -3.4 | 0.67 to 0.80 | 48.3 to 50.8 | n/a |  |
| ss_cold | 1 | n/a / 2.350 | n/a | n/a | -3.3 | 0.74 to 0.90 | 47.1 to 55.0 |  | mpr -1, mprb -1 |
| ff_cold | 0 | 0.670 / 1.862 | 1.43 | 0.437 | 4.5 | 0.57 to 0.71 | 46.9 to 52.1 | 48.7 |  |
| ff_cold | 1 | 1.252 / 3.331 | 1.83 | 0.325 | 4.5 | 0.65 to 0.83 | 46.6 to 49.5 |  | mpr 296, mprb 297 |
| ff_hot | 0 | 0.870 / 2.128 | 1.56 | 0.379 | 9.5 | 0.49 to 0.65 | 48.3 to 51.3 | n/a |  |
| ff_hot | 1 | 1.544 / 3.624 | 1.90 | n/a | 9.7 | 0.58 to 0.79 | 48.2 to 49.0 |  | mpr 268, mprb 268 |

Band 0, bias_settle_time: 1.40049 ns at ss_hot, met

Band 0, bias_settled: 0.00551107 % at ss_hot, met

Band 0, core_current: not measured, 1 of 5 runs gave no value: at ss_cold, no line 'i_core_ma = number' was printed (only: vc_00, f_zc_ghz_00, f_fft_ghz_00, i_core_ma_00, vr_err_mv_00, vbp_v_00, t_settle_ns_00, vc_01 and 76 more); see /work/main/build/rail/g1/signoff0/spec/tune/ss_cold/run.log

Band 0, linearity: 1.81252 % at ss_hot, met

Band 0, loop_stability: 65.8669 deg at ff_cold, met

Band 0, loop_stability_mid: 68.4222 deg at ff_cold, met

Band 0, start_gain_margin: 23.2476 dB at ss_hot, met

Band 0, startup: not measured, 1 of 5 runs gave no value: at ff_hot, the post of bench start exited with 2: start_post: /work/main/build/rail/g1/signoff0/spec/start/ff_hot/start_00.dat: v(xdut.n0) averages 0.2411 V over the last 10 ns, outside 0.2 to 0.8 of 1.32 V, so it is not a ring node; see /work/main/build/rail/g1/signoff0/spec/start/ff_hot/post.log

Band 0, startup_high: 17.5677 ns at ss_cold, met

Band 0, startup_mid: 16.2143 ns at ss_cold, met

Band 0, tuning_high: 1.44158 GHz at ss_cold, missed

Band 0, tuning_low: 0.938437 GHz at ff_hot, met

Band 0, vtoi_tracking: 9.53814 mV at ff_hot, met

Band 1, bias_settle_time: -13.3198 ns at ss_hot, missed

Band 1, bias_settled: 2.45225 % at ss_cold, missed

Band 1, core_current: not measured, 3 of 5 runs gave no value: at ss_hot, no line 'i_core_ma = number' was printed (only: vc_02, f_zc_ghz_02, f_fft_ghz_02, i_core_ma_02, vr_err_mv_02, vbp_v_02, t_settle_ns_02, vc_03 and 60 more); see /work/main/build/rail/g1/signoff1/spec/tune/ss_hot/run.log

Band 1, linearity: not measured, 2 of 5 runs gave no value: at ss_hot, no line 'lin_err_pct = number' was printed (only: vc_02, f_zc_ghz_02, f_fft_ghz_02, i_core_ma_02, vr_err_mv_02, vbp_v_02, t_settle_ns_02, vc_03 and 60 more); see /work/main/build/rail/g1/signoff1/spec/tune/ss_hot/run.log

Band 1, loop_stability: 74.8939 deg at ff_hot, met

Band 1, loop_stability_mid: 77.0843 deg at ff_cold, met

Band 1, start_gain_margin: 22.8206 dB at ss_hot, met

Band 1, startup: 16.2757 ns at ss_cold, met

Band 1, startup_high: not measured, 2 of 5 runs gave no value: at ss_hot, no line 't_osc_hi_ns = number' was printed (only: t_osc_mid_ns); see /work/main/build/rail/g1/signoff1/spec/start_range/ss_hot/run.log

Band 1, startup_mid: not measured, 1 of 5 runs gave no value: at ss_cold, no line 't_osc_mid_ns = number' was printed (only: none); see /work/main/build/rail/g1/signoff1/spec/start_range/ss_cold/run.log

Band 1, tuning_high: 2.53406 GHz at ss_cold, met

Band 1, tuning_low: not measured, 2 of 5 runs gave no value: at ss_hot, no line 'f_low_ghz = number' was printed (only: vc_02, f_zc_ghz_02, f_fft_ghz_02, i_core_ma_02, vr_err_mv_02, vbp_v_02, t_settle_ns_02, vc_03 and 60 more); see /work/main/build/rail/g1/signoff1/spec/tune/ss_hot/run.log

Band 1, vtoi_tracking: 9.68208 mV at ff_hot, met

### g2: g1 with every tap restored in its own stage (CC and the held inverter in the stage cell), two buffer inverters (6/2.5 and 12/5 um), MPR 6.8 and fingers 7.5 um per stage, and the OTA output branch at half the pair current (MON 2/1, MOP 5/1 um)

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.546 / 1.517 | 1.41 | 0.460 | 4.5 | 0.58 to 0.71 | 51.8 to 54.9 | 51.4 |  |
| tt | 1 | 1.002 / 2.658 | 1.85 | 0.336 | 4.5 | 0.65 to 0.83 | 54.4 to 56.1 |  | mpr 154, mprb 154 |
| ss_hot | 0 | 0.517 / 1.384 | 1.65 | n/a | 4.7 | 0.58 to 0.73 | 53.2 to 54.9 | n/a |  |
| ss_hot | 1 | 0.937 / 2.335 | 2.55 | 0.313 | 4.7 | 0.66 to 0.84 | 54.0 to 61.3 |  | mpr -15, mprb -15 |
| ss_cold | 0 | 0.407 / 1.219 | 1.21 | n/a | -3.1 | 0.66 to 0.78 | 50.6 to 55.5 | n/a |  |
| ss_cold | 1 | n/a / 2.139 | n/a | 0.345 | -3.1 | 0.72 to 0.88 | 51.9 to 62.8 |  | mpr 21, mprb 21 |
| ff_cold | 0 | 0.602 / 1.688 | 1.40 | 0.487 | 4.8 | 0.56 to 0.69 | 52.0 to 54.9 | 52.4 |  |
| ff_cold | 1 | 1.108 / 2.984 | 1.66 | 0.366 | 4.8 | 0.63 to 0.80 | 52.6 to 55.3 |  | mpr 326, mprb 326 |
| ff_hot | 0 | 0.799 / 1.961 | 1.50 | 0.421 | 9.8 | 0.48 to 0.63 | 51.8 to 53.9 | 40.9 |  |
| ff_hot | 1 | 1.391 / 3.300 | 1.79 | 0.323 | 9.8 | 0.56 to 0.76 | 53.4 to 54.3 |  | mpr 301, mprb 301 |

Band 0, bias_settle_time: 4.27968 ns at ss_hot, met

Band 0, bias_settled: 0.00106698 % at ff_cold, met

Band 0, core_current: not measured, 1 of 5 runs gave no value: at ss_cold, no line 'i_core_ma = number' was printed (only: vc_00, f_zc_ghz_00, f_fft_ghz_00, i_core_ma_00, vr_err_mv_00, vbp_v_00, t_settle_ns_00, vc_01 and 76 more); see /work/main/build/rail/g2/signoff0/spec/tune/ss_cold/run.log

Band 0, linearity: 1.65418 % at ss_hot, met

Band 0, loop_stability: 51.9854 deg at ff_cold, met

Band 0, loop_stability_mid: 54.5851 deg at ff_cold, met

Band 0, start_gain_margin: not measured, 5 of 5 runs gave no value: at tt, no line 'gain_margin_db = number' was printed (only: turns_lo, gain_margin_lo_db, phase_lo_deg, unity_lo_ghz, turns_mid, gain_margin_mid_db, phase_mid_deg, unity_mid_ghz and 4 more); see /work/main/build/rail/g2/signoff0/spec/ring/tt/command.log

Band 0, startup: 22.8077 ns at ss_cold, met

Band 0, startup_high: 11.229 ns at ss_cold, met

Band 0, startup_mid: 12.5357 ns at ss_cold, met

Band 0, tuning_high: 1.31566 GHz at ss_cold, missed

Band 0, tuning_low: 0.864303 GHz at ff_hot, met

Band 0, vtoi_tracking: 9.81569 mV at ff_hot, met

Band 1, bias_settle_time: -0.660469 ns at ss_cold, missed

Band 1, bias_settled: 2.18817 % at ss_cold, missed

Band 1, core_current: not measured, 1 of 5 runs gave no value: at ff_hot, no line 'i_core_ma = number' was printed (only: vc_00, f_zc_ghz_00, f_fft_ghz_00, i_core_ma_00, vr_err_mv_00, vbp_v_00, t_settle_ns_00, vc_01 and 76 more); see /work/main/build/rail/g2/signoff1/spec/tune/ff_hot/run.log

Band 1, linearity: not measured, 1 of 5 runs gave no value: at ss_cold, no line 'lin_err_pct = number' was printed (only: vc_03, f_zc_ghz_03, f_fft_ghz_03, i_core_ma_03, vr_err_mv_03, vbp_v_03, t_settle_ns_03, vc_04 and 54 more); see /work/main/build/rail/g2/signoff1/spec/tune/ss_cold/run.log

Band 1, loop_stability: 61.7551 deg at ff_hot, met

Band 1, loop_stability_mid: 64.9474 deg at ff_cold, met

Band 1, start_gain_margin: not measured, 5 of 5 runs gave no value: at tt, no line 'gain_margin_db = number' was printed (only: turns_lo, gain_margin_lo_db, phase_lo_deg, unity_lo_ghz, turns_mid, gain_margin_mid_db, phase_mid_deg, unity_mid_ghz and 4 more); see /work/main/build/rail/g2/signoff1/spec/ring/tt/command.log

Band 1, startup: 12.107 ns at ss_cold, met

Band 1, startup_high: not measured, 1 of 5 runs gave no value: at ss_cold, no line 't_osc_hi_ns = number' was printed (only: t_osc_mid_ns); see /work/main/build/rail/g2/signoff1/spec/start_range/ss_cold/run.log

Band 1, startup_mid: 12.0797 ns at ss_cold, met

Band 1, tuning_high: 2.30736 GHz at ss_cold, met

Band 1, tuning_low: not measured, 1 of 5 runs gave no value: at ss_cold, no line 'f_low_ghz = number' was printed (only: vc_03, f_zc_ghz_03, f_fft_ghz_03, i_core_ma_03, vr_err_mv_03, vbp_v_03, t_settle_ns_03, vc_04 and 54 more); see /work/main/build/rail/g2/signoff1/spec/tune/ss_cold/run.log

Band 1, vtoi_tracking: 9.84857 mV at ff_hot, met

### g3: g2 with the OTA output branch at the pair current (MON 4/1, MOP 10/1 um)

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.547 / 1.517 | 1.40 | 0.484 | 4.8 | 0.58 to 0.71 | 51.8 to 54.9 | 51.1 |  |
| tt | 1 | 1.004 / 2.659 | 1.84 | 0.362 | 4.8 | 0.65 to 0.83 | 54.4 to 56.1 |  | mpr 154, mprb 154 |
| ss_hot | 0 | 0.519 / 1.385 | 1.64 | n/a | 5.2 | 0.58 to 0.73 | 53.2 to 54.9 | n/a |  |
| ss_hot | 1 | 0.940 / 2.337 | 2.54 | 0.332 | 5.2 | 0.66 to 0.84 | 54.0 to 61.3 |  | mpr -15, mprb -15 |
| ss_cold | 0 | 0.409 / 1.220 | 1.20 | n/a | -2.8 | 0.66 to 0.78 | 50.6 to 55.5 | n/a |  |
| ss_cold | 1 | n/a / 2.140 | n/a | 0.362 | -2.8 | 0.72 to 0.88 | 51.9 to 62.8 |  | mpr 21, mprb 21 |
| ff_cold | 0 | 0.603 / 1.688 | 1.39 | 0.521 | 5.1 | 0.56 to 0.69 | 52.0 to 54.9 | 52.1 |  |
| ff_cold | 1 | 1.110 / 2.985 | 1.65 | 0.401 | 5.1 | 0.63 to 0.80 | 52.6 to 55.3 |  | mpr 326, mprb 326 |
| ff_hot | 0 | 0.800 / 1.961 | 1.50 | 0.456 | 10.0 | 0.48 to 0.63 | 51.8 to 53.9 | 40.8 |  |
| ff_hot | 1 | 1.393 / 3.300 | 1.78 | 0.358 | 10.0 | 0.56 to 0.76 | 53.4 to 54.3 |  | mpr 301, mprb 301 |

Band 0, bias_settle_time: 4.13104 ns at ss_hot, met

Band 0, bias_settled: 0.00101041 % at ss_cold, met

Band 0, core_current: not measured, 1 of 5 runs gave no value: at ss_cold, no line 'i_core_ma = number' was printed (only: vc_00, f_zc_ghz_00, f_fft_ghz_00, i_core_ma_00, vr_err_mv_00, vbp_v_00, t_settle_ns_00, vc_01 and 76 more); see /work/main/build/rail/g3/signoff0/spec/tune/ss_cold/run.log

Band 0, linearity: 1.6411 % at ss_hot, met

Band 0, loop_stability: 34.788 deg at ff_hot, missed

Band 0, loop_stability_mid: 37.4662 deg at ff_cold, missed

Band 0, start_gain_margin: not measured, 5 of 5 runs gave no value: at tt, no line 'gain_margin_db = number' was printed (only: turns_lo, gain_margin_lo_db, phase_lo_deg, unity_lo_ghz, turns_mid, gain_margin_mid_db, phase_mid_deg, unity_mid_ghz and 4 more); see /work/main/build/rail/g3/signoff0/spec/ring/tt/command.log

Band 0, startup: 23.2952 ns at ss_cold, met

Band 0, startup_high: 10.4327 ns at ss_cold, met

Band 0, startup_mid: 11.9118 ns at ss_cold, met

Band 0, tuning_high: 1.31661 GHz at ss_cold, missed

Band 0, tuning_low: 0.865158 GHz at ff_hot, met

Band 0, vtoi_tracking: 9.98318 mV at ff_hot, met

Band 1, bias_settle_time: 3.04643 ns at ss_cold, met

Band 1, bias_settled: 2.02065 % at ss_cold, missed

Band 1, core_current: not measured, 1 of 5 runs gave no value: at ff_hot, no line 'i_core_ma = number' was printed (only: vc_00, f_zc_ghz_00, f_fft_ghz_00, i_core_ma_00, vr_err_mv_00, vbp_v_00, t_settle_ns_00, vc_01 and 76 more); see /work/main/build/rail/g3/signoff1/spec/tune/ff_hot/run.log

Band 1, linearity: not measured, 1 of 5 runs gave no value: at ss_cold, no line 'lin_err_pct = number' was printed (only: vc_03, f_zc_ghz_03, f_fft_ghz_03, i_core_ma_03, vr_err_mv_03, vbp_v_03, t_settle_ns_03, vc_04 and 54 more); see /work/main/build/rail/g3/signoff1/spec/tune/ss_cold/run.log

Band 1, loop_stability: 45.4714 deg at ff_hot, met

Band 1, loop_stability_mid: 45.3891 deg at ss_cold, met

Band 1, start_gain_margin: not measured, 5 of 5 runs gave no value: at tt, no line 'gain_margin_db = number' was printed (only: turns_lo, gain_margin_lo_db, phase_lo_deg, unity_lo_ghz, turns_mid, gain_margin_mid_db, phase_mid_deg, unity_mid_ghz and 4 more); see /work/main/build/rail/g3/signoff1/spec/ring/tt/command.log

Band 1, startup: 11.7216 ns at ss_cold, met

Band 1, startup_high: not measured, 1 of 5 runs gave no value: at ss_cold, no line 't_osc_hi_ns = number' was printed (only: t_osc_mid_ns); see /work/main/build/rail/g3/signoff1/spec/start_range/ss_cold/run.log

Band 1, startup_mid: 11.7959 ns at ss_cold, met

Band 1, tuning_high: 2.30877 GHz at ss_cold, met

Band 1, tuning_low: not measured, 1 of 5 runs gave no value: at ss_cold, no line 'f_low_ghz = number' was printed (only: vc_03, f_zc_ghz_03, f_fft_ghz_03, i_core_ma_03, vr_err_mv_03, vbp_v_03, t_settle_ns_03, vc_04 and 54 more); see /work/main/build/rail/g3/signoff1/spec/tune/ss_cold/run.log

Band 1, vtoi_tracking: 9.9995 mV at ff_hot, met

### g4: g2 with the band fingers switched in their sources (8/0.13 um PMOS per stage) and their gates always on VBP, taps of 1.6/0.8 um, a 2/2 um CC, the held inverter at 2/0.8 um, buffers of 4/1.6 and 12/5 um, and fingers of 8 um per stage

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.487 / 1.372 | 1.10 | n/a | 4.5 | 0.57 to 0.71 | 50.1 to 54.5 | n/a |  |
| tt | 1 | 0.899 / 2.395 | 1.84 | 0.370 | 4.5 | 0.64 to 0.82 | 51.7 to 58.2 |  | mpr 164, mprb 161 |
| ss_hot | 0 | 0.455 / 1.260 | 1.39 | n/a | 4.9 | 0.57 to 0.72 | 51.2 to 56.1 | n/a |  |
| ss_hot | 1 | 0.838 / 2.107 | 2.72 | 0.346 | 4.7 | 0.65 to 0.83 | 54.5 to 63.2 |  | mpr -4, mprb -9 |
| ss_cold | 0 | 0.363 / 1.108 | 0.91 | n/a | -3.0 | 0.65 to 0.78 | 49.0 to 57.2 | n/a |  |
| ss_cold | 1 | 0.687 / 1.917 | 2.18 | 0.382 | -3.1 | 0.71 to 0.87 | 49.5 to 62.6 |  | mpr 30, mprb 27 |
| ff_cold | 0 | 0.548 / 1.532 | 1.31 | 0.532 | 4.8 | 0.56 to 0.68 | 50.1 to 51.7 | 51.6 |  |
| ff_cold | 1 | 1.011 / 2.700 | 1.56 | 0.396 | 4.8 | 0.62 to 0.79 | 50.1 to 55.8 |  | mpr 335, mprb 333 |
| ff_hot | 0 | 0.719 / 1.782 | 1.28 | 0.462 | 9.9 | 0.47 to 0.62 | 51.5 to 53.9 | 41.2 |  |
| ff_hot | 1 | 1.263 / 3.007 | 1.81 | 0.349 | 9.9 | 0.55 to 0.75 | 52.5 to 55.8 |  | mpr 310, mprb 307 |

Band 0, bias_settle_time: -4.98306 ns at ss_hot, missed

Band 0, bias_settled: 0.117222 % at ss_hot, met

Band 0, core_current: not measured, 3 of 5 runs gave no value: at tt, no line 'i_core_ma = number' was printed (only: vc_00, f_zc_ghz_00, f_fft_ghz_00, i_core_ma_00, vr_err_mv_00, vbp_v_00, t_settle_ns_00, vc_01 and 76 more); see /work/main/build/rail/g4/signoff0/spec/tune/tt/run.log

Band 0, linearity: 1.41276 % at ss_hot, met

Band 0, loop_stability: 54.8644 deg at ff_cold, met

Band 0, loop_stability_mid: 57.8568 deg at ff_cold, met

Band 0, start_gain_margin: 20.4181 dB at ff_hot, met

Band 0, startup: 25.1698 ns at ss_cold, met

Band 0, startup_high: 13.3002 ns at ss_cold, met

Band 0, startup_mid: 12.9369 ns at ss_cold, met

Band 0, tuning_high: 1.188 GHz at ss_cold, missed

Band 0, tuning_low: 0.770414 GHz at ff_hot, met

Band 0, vtoi_tracking: 9.90175 mV at ff_hot, met

Band 1, bias_settle_time: 2.92918 ns at ss_hot, met

Band 1, bias_settled: 0.00156622 % at ss_hot, met

Band 1, core_current: 0.375131 mA at ff_cold, met

Band 1, linearity: 2.70468 % at ss_hot, met

Band 1, loop_stability: 57.6964 deg at ff_cold, met

Band 1, loop_stability_mid: 60.4501 deg at ff_cold, met

Band 1, start_gain_margin: not measured, 1 of 5 runs gave no value: at ss_cold, no line 'gain_margin_db = number' was printed (only: modes_lo, gain_margin_lo_db, rail_margin_lo_db, modes_lo_break0, modes_lo_break1, modes_lo_break2, modes_mid, gain_margin_mid_db and 4 more); see /work/main/build/rail/g4/signoff1/spec/ring/ss_cold/command.log

Band 1, startup: 13.0933 ns at ss_cold, met

Band 1, startup_high: not measured, 2 of 5 runs gave no value: at ss_hot, no line 't_osc_hi_ns = number' was printed (only: t_osc_mid_ns); see /work/main/build/rail/g4/signoff1/spec/start_range/ss_hot/run.log

Band 1, startup_mid: 13.1731 ns at ss_cold, met

Band 1, tuning_high: 2.05547 GHz at ss_cold, met

Band 1, tuning_low: 1.35274 GHz at ff_hot, missed

Band 1, vtoi_tracking: 9.89636 mV at ff_hot, met

### g5: g4 with taps of 1.2/0.6 um, the held inverter and both buffers at a P to N ratio of 2 (1.6/0.8, 4/2 and 10/5 um), MPR 8 um and fingers 9.6 um per stage (10 um switches), and the tune windows after 25 ns

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.584 / 1.635 | 1.22 | 0.447 | 4.5 | 0.59 to 0.73 | 50.2 to 53.9 | 50.6 |  |
| tt | 1 | 1.086 / 2.843 | 2.07 | 0.333 | 4.5 | 0.67 to 0.86 | 52.3 to 57.5 |  | mpr 128, mprb 125 |
| ss_hot | 0 | 0.549 / 1.492 | 1.66 | 0.421 | 4.9 | 0.59 to 0.75 | 51.7 to 55.5 | 47.2 |  |
| ss_hot | 1 | 1.014 / 2.453 | 3.13 | 0.309 | 4.7 | 0.68 to 0.87 | 50.1 to 58.4 |  | mpr -38, mprb -42 |
| ss_cold | 0 | 0.441 / 1.324 | 1.20 | n/a | -3.1 | 0.67 to 0.80 | 47.3 to 54.9 | n/a |  |
| ss_cold | 1 | 0.838 / n/a | n/a | 0.340 | 1.8 | 0.73 to 0.85 | n/a |  |  |
| ff_cold | 0 | 0.651 / 1.819 | 1.35 | 0.475 | 4.8 | 0.57 to 0.71 | 50.3 to 52.4 | 50.2 |  |
| ff_cold | 1 | 1.211 / 3.211 | 1.73 | 0.361 | 4.8 | 0.64 to 0.83 | 50.4 to 55.0 |  | mpr 300, mprb 298 |
| ff_hot | 0 | 0.850 / 2.096 | 1.32 | 0.413 | 9.9 | 0.49 to 0.65 | 51.7 to 53.6 | n/a |  |
| ff_hot | 1 | 1.500 / 3.530 | 1.96 | n/a | 9.9 | 0.58 to 0.79 | 52.8 to 55.5 |  | mpr 269, mprb 266 |

Band 0, bias_settle_time: 5.31331 ns at ss_hot, met

Band 0, bias_settled: 0.070049 % at ss_hot, met

Band 0, core_current: not measured, 1 of 5 runs gave no value: at ss_cold, no line 'i_core_ma = number' was printed (only: vc_00, f_zc_ghz_00, f_fft_ghz_00, i_core_ma_00, vr_err_mv_00, vbp_v_00, t_settle_ns_00, vc_01 and 76 more); see /work/main/build/rail/g5/signoff0/spec/tune/ss_cold/run.log

Band 0, linearity: 1.66084 % at ss_hot, met

Band 0, loop_stability: 56.4784 deg at ff_cold, met

Band 0, loop_stability_mid: 59.4384 deg at ff_cold, met

Band 0, start_gain_margin: not measured, 1 of 5 runs gave no value: at ss_hot, no line 'gain_margin_db = number' was printed (only: modes_lo, gain_margin_lo_db, rail_margin_lo_db, modes_lo_break0, modes_lo_break1, modes_lo_break2, modes_hi, gain_margin_hi_db and 4 more); see /work/main/build/rail/g5/signoff0/spec/ring/ss_hot/command.log

Band 0, startup: 21.1373 ns at ss_cold, met

Band 0, startup_high: 16.4497 ns at ss_cold, met

Band 0, startup_mid: 14.6565 ns at ss_cold, met

Band 0, tuning_high: 1.4253 GHz at ss_cold, missed

Band 0, tuning_low: 0.915177 GHz at ff_hot, met

Band 0, vtoi_tracking: 9.89865 mV at ff_hot, met

Band 1, bias_settle_time: 13.3613 ns at ss_hot, met

Band 1, bias_settled: 0.00195502 % at ff_cold, met

Band 1, core_current: not measured, 1 of 5 runs gave no value: at ff_hot, no line 'i_core_ma = number' was printed (only: vc_00, f_zc_ghz_00, f_fft_ghz_00, i_core_ma_00, vr_err_mv_00, vbp_v_00, t_settle_ns_00, vc_01 and 76 more); see /work/main/build/rail/g5/signoff1/spec/tune/ff_hot/run.log

Band 1, linearity: not measured, 1 of 5 runs gave no value: at ss_cold, no line 'lin_err_pct = number' was printed (only: vc_00, f_zc_ghz_00, f_fft_ghz_00, i_core_ma_00, vr_err_mv_00, vbp_v_00, t_settle_ns_00, vc_01 and 33 more); see /work/main/build/rail/g5/signoff1/spec/tune/ss_cold/run.log

Band 1, loop_stability: 59.7926 deg at ff_cold, met

Band 1, loop_stability_mid: 62.3733 deg at ff_cold, met

Band 1, start_gain_margin: 22.155 dB at ff_hot, met

Band 1, startup: 14.9439 ns at ss_cold, met

Band 1, startup_high: not measured, 1 of 5 runs gave no value: at ss_cold, no line 't_osc_hi_ns = number' was printed (only: none); see /work/main/build/rail/g5/signoff1/spec/start_range/ss_cold/run.log

Band 1, startup_mid: not measured, 1 of 5 runs gave no value: at ss_cold, no line 't_osc_mid_ns = number' was printed (only: none); see /work/main/build/rail/g5/signoff1/spec/start_range/ss_cold/run.log

Band 1, tuning_high: not measured, 1 of 5 runs gave no value: at ss_cold, no line 'f_high_ghz = number' was printed (only: vc_00, f_zc_ghz_00, f_fft_ghz_00, i_core_ma_00, vr_err_mv_00, vbp_v_00, t_settle_ns_00, vc_01 and 33 more); see /work/main/build/rail/g5/signoff1/spec/tune/ss_cold/run.log

Band 1, tuning_low: 1.61392 GHz at ff_hot, missed

Band 1, vtoi_tracking: 9.89609 mV at ff_hot, met

### g6: g5 with no tap inverter on the rail: each ring node drives its own 2/2 um CC into the held inverter, which OUT could not follow above 1.9 GHz at ss_cold in g5

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.619 / 1.811 | 0.30 | 0.410 | 4.5 | 0.61 to 0.76 | 50.5 to 54.9 | 54.7 |  |
| tt | 1 | 1.171 / 3.162 | 2.76 | 0.307 | 4.5 | 0.69 to 0.89 | 53.4 to 57.8 |  | mpr 100, mprb 96 |
| ss_hot | 0 | 0.581 / 1.664 | 2.72 | 0.376 | 4.9 | 0.61 to 0.77 | 52.9 to 56.2 | 47.2 |  |
| ss_hot | 1 | 1.130 / 2.664 | 3.81 | 0.277 | 4.7 | 0.70 to 0.89 | 38.8 to 57.5 |  | mpr -63, mprb -67 |
| ss_cold | 0 | 0.470 / 1.479 | 1.16 | 0.415 | -3.1 | 0.68 to 0.82 | 49.1 to 54.0 | n/a |  |
| ss_cold | 1 | 0.922 / n/a | n/a | 0.304 | 1.8 | 0.75 to 0.85 | n/a |  |  |
| ff_cold | 0 | 0.705 / 1.974 | 0.73 | 0.446 | 4.8 | 0.59 to 0.73 | 50.4 to 53.5 | 52.0 |  |
| ff_cold | 1 | 1.298 / 3.566 | 1.54 | 0.341 | 4.8 | 0.67 to 0.86 | 51.2 to 55.7 |  | mpr 270, mprb 268 |
| ff_hot | 0 | 0.895 / 2.306 | 0.74 | 0.389 | 9.9 | 0.51 to 0.67 | 53.1 to 54.3 | n/a |  |
| ff_hot | 1 | 1.619 / 3.894 | 2.49 | n/a | 9.9 | 0.60 to 0.82 | 53.7 to 56.5 |  | mpr 236, mprb 233 |

Band 0, bias_settle_time: 7.64146 ns at ss_hot, met

Band 0, bias_settled: 0.0822247 % at ss_hot, met

Band 0, core_current: 0.420077 mA at ff_cold, met

Band 0, linearity: 2.79208 % at ss_hot, met

Band 0, loop_stability: 56.8904 deg at ff_cold, met

Band 0, loop_stability_mid: 59.5938 deg at ff_cold, met

Band 0, start_gain_margin: not measured, 2 of 5 runs gave no value: at ss_cold, no line 'gain_margin_db = number' was printed (only: none); see /work/main/build/rail/g6/signoff0/spec/ring/ss_cold/command.log

Band 0, startup: 20.0771 ns at ss_cold, met

Band 0, startup_high: 16.6528 ns at ss_cold, met

Band 0, startup_mid: 13.5338 ns at ss_cold, met

Band 0, tuning_high: 1.60221 GHz at ss_cold, missed

Band 0, tuning_low: 0.961892 GHz at ff_hot, met

Band 0, vtoi_tracking: 9.89901 mV at ff_hot, met

Band 1, bias_settle_time: 13.6736 ns at ss_hot, met

Band 1, bias_settled: 0.00419943 % at ss_hot, met

Band 1, core_current: not measured, 1 of 5 runs gave no value: at ff_hot, no line 'i_core_ma = number' was printed (only: vc_00, f_zc_ghz_00, f_fft_ghz_00, i_core_ma_00, vr_err_mv_00, vbp_v_00, t_settle_ns_00, vc_01 and 76 more); see /work/main/build/rail/g6/signoff1/spec/tune/ff_hot/run.log

Band 1, linearity: not measured, 1 of 5 runs gave no value: at ss_cold, no line 'lin_err_pct = number' was printed (only: vc_00, f_zc_ghz_00, f_fft_ghz_00, i_core_ma_00, vr_err_mv_00, vbp_v_00, t_settle_ns_00, vc_01 and 33 more); see /work/main/build/rail/g6/signoff1/spec/tune/ss_cold/run.log

Band 1, loop_stability: 60.1368 deg at ff_cold, met

Band 1, loop_stability_mid: 62.5704 deg at ff_cold, met

Band 1, start_gain_margin: not measured, 1 of 5 runs gave no value: at ss_cold, no line 'gain_margin_db = number' was printed (only: modes_mid, gain_margin_mid_db, rail_margin_mid_db, modes_mid_break0, modes_mid_break1, modes_mid_break2, modes_hi, gain_margin_hi_db and 4 more); see /work/main/build/rail/g6/signoff1/spec/ring/ss_cold/command.log

Band 1, startup: 12.8417 ns at ss_cold, met

Band 1, startup_high: not measured, 2 of 5 runs gave no value: at ss_hot, no line 't_osc_hi_ns = number' was printed (only: t_osc_mid_ns); see /work/main/build/rail/g6/signoff1/spec/start_range/ss_hot/run.log

Band 1, startup_mid: not measured, 1 of 5 runs gave no value: at ss_cold, no line 't_osc_mid_ns = number' was printed (only: none); see /work/main/build/rail/g6/signoff1/spec/start_range/ss_cold/run.log

Band 1, tuning_high: not measured, 1 of 5 runs gave no value: at ss_cold, no line 'f_high_ghz = number' was printed (only: vc_00, f_zc_ghz_00, f_fft_ghz_00, i_core_ma_00, vr_err_mv_00, vbp_v_00, t_settle_ns_00, vc_01 and 33 more); see /work/main/build/rail/g6/signoff1/spec/tune/ss_cold/run.log

Band 1, tuning_low: 1.75259 GHz at ff_hot, missed

Band 1, vtoi_tracking: 9.89627 mV at ff_hot, met

### g7: g6 with a 3/3 um CC, the held inverter at 3/1.5 um, buffers of 3/1.5 and 10/5 um, and fingers of 10.4 um per stage, because the 1.6/0.8 um held inverter gave only 0.28 to 0.74 V at ss_cold above 2 GHz in g6

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.523 / 1.664 | 0.32 | 0.444 | 4.5 | 0.61 to 0.76 | 49.2 to 57.4 | 53.5 |  |
| tt | 1 | 1.084 / 2.998 | 3.40 | 0.326 | 4.5 | 0.69 to 0.89 | 55.3 to 59.5 |  | mpr 92, mprb 89 |
| ss_hot | 0 | 0.514 / 1.534 | 3.46 | 0.408 | 4.9 | 0.61 to 0.77 | 54.0 to 57.8 | 42.7 |  |
| ss_hot | 1 | 1.075 / 2.511 | 3.85 | 0.295 | 4.7 | 0.71 to 0.90 | 57.2 to 60.7 |  | mpr -68, mprb -73 |
| ss_cold | 0 | 0.394 / 1.381 | 1.57 | n/a | -3.1 | 0.68 to 0.82 | 49.1 to 58.1 | n/a |  |
| ss_cold | 1 | 0.872 / 2.372 | 4.09 | 0.320 | -3.1 | 0.76 to 0.92 | 55.3 to 62.3 |  | mpr -24, mprb -27 |
| ff_cold | 0 | 0.597 / 1.765 | 0.26 | 0.496 | 4.8 | 0.59 to 0.73 | 48.9 to 55.1 | 51.8 |  |
| ff_cold | 1 | 1.163 / 3.387 | 1.93 | 0.372 | 4.8 | 0.67 to 0.87 | 51.3 to 58.1 |  | mpr 262, mprb 260 |
| ff_hot | 0 | 0.771 / 2.103 | 1.06 | 0.423 | 9.9 | 0.51 to 0.68 | 51.2 to 55.5 | n/a |  |
| ff_hot | 1 | 1.509 / 3.666 | 2.62 | n/a | 9.9 | 0.61 to 0.83 | 54.6 to 56.8 |  | mpr 227, mprb 224 |

Band 0, bias_settle_time: 7.22331 ns at ss_hot, met

Band 0, bias_settled: 0.0949465 % at ss_hot, met

Band 0, core_current: 0.469576 mA at ff_cold, met

Band 0, linearity: 3.44966 % at ss_hot, met

Band 0, loop_stability: 57.24 deg at ff_cold, met

Band 0, loop_stability_mid: 59.9449 deg at ff_cold, met

Band 0, start_gain_margin: 20.9309 dB at ff_cold, met

Band 0, startup: 22.5882 ns at ss_cold, met

Band 0, startup_high: 6.5176 ns at ss_cold, met

Band 0, startup_mid: 9.60629 ns at ss_cold, met

Band 0, tuning_high: 1.48917 GHz at ss_cold, missed

Band 0, tuning_low: 0.823725 GHz at ff_hot, met

Band 0, vtoi_tracking: 9.8999 mV at ff_hot, met

Band 1, bias_settle_time: 13.7962 ns at ss_hot, met

Band 1, bias_settled: 0.00174203 % at ff_cold, met

Band 1, core_current: not measured, 1 of 5 runs gave no value: at ff_hot, no line 'i_core_ma = number' was printed (only: vc_00, f_zc_ghz_00, f_fft_ghz_00, i_core_ma_00, vr_err_mv_00, vbp_v_00, t_settle_ns_00, vc_01 and 76 more); see /work/main/build/rail/g7/signoff1/spec/tune/ff_hot/run.log

Band 1, linearity: 4.00149 % at ss_cold, met

Band 1, loop_stability: 60.689 deg at ff_cold, met

Band 1, loop_stability_mid: 63.0905 deg at ff_cold, met

Band 1, start_gain_margin: 21.4066 dB at ss_cold, met

Band 1, startup: 10.1679 ns at ss_cold, met

Band 1, startup_high: 11.0938 ns at ss_cold, met

Band 1, startup_mid: 5.9523 ns at ss_cold, met

Band 1, tuning_high: 2.55158 GHz at ss_cold, met

Band 1, tuning_low: 1.62537 GHz at ff_hot, missed

Band 1, vtoi_tracking: 9.89677 mV at ff_hot, met

### g8: g7 with the buffer's first inverter copied on the restored nodes of stages 1 and 2, because in g7 stage 0 alone carried it and the stage delays spread by 4.9 % at VC_LO with no mismatch

| corner | band | f_low / f_high (GHz) | linearity (%) | current at 1.47 GHz (mA) | VR - VCTRL (mV) | VRING (V) | duty at OUT (%) | overlap (%) | feed headroom at VC_HI (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 | 0.521 / 1.713 | 0.74 | 0.433 | 4.5 | 0.61 to 0.76 | 49.5 to 57.6 | 54.6 |  |
| tt | 1 | 1.108 / 3.047 | 3.67 | 0.319 | 4.5 | 0.70 to 0.89 | 55.8 to 59.8 |  | mpr 92, mprb 89 |
| ss_hot | 0 | 0.523 / 1.562 | 3.91 | 0.400 | 4.9 | 0.61 to 0.77 | 54.7 to 57.9 | 41.7 |  |
| ss_hot | 1 | 1.102 / 2.541 | 3.78 | 0.290 | 4.7 | 0.71 to 0.90 | 57.4 to 61.0 |  | mpr -68, mprb -73 |
| ss_cold | 0 | 0.392 / 1.417 | 2.73 | n/a | -3.1 | 0.69 to 0.82 | 49.6 to 58.4 | n/a |  |
| ss_cold | 1 | 0.901 / 2.400 | 4.07 | 0.312 | -3.1 | 0.76 to 0.92 | 56.0 to 62.7 |  | mpr -24, mprb -27 |
| ff_cold | 0 | 0.594 / 1.793 | 0.92 | 0.494 | 4.8 | 0.59 to 0.73 | 48.9 to 55.6 | 54.6 |  |
| ff_cold | 1 | 1.160 / 3.464 | 2.71 | 0.370 | 4.8 | 0.67 to 0.87 | 51.9 to 58.3 |  | mpr 263, mprb 261 |
| ff_hot | 0 | 0.769 / 2.146 | 1.22 | 0.417 | 9.9 | 0.51 to 0.67 | 51.5 to 55.6 | n/a |  |
| ff_hot | 1 | 1.537 / 3.724 | 2.72 | n/a | 9.9 | 0.61 to 0.83 | 54.8 to 56.8 |  | mpr 228, mprb 225 |

Band 0, bias_settle_time: 7.69848 ns at ss_hot, met

Band 0, bias_settled: 0.104384 % at ss_hot, met

Band 0, core_current: 0.467865 mA at ff_cold, met

Band 0, linearity: 3.74622 % at ss_hot, met

Band 0, loop_stability: 57.2405 deg at ff_cold, met

Band 0, loop_stability_mid: 59.9454 deg at ff_cold, met

Band 0, start_gain_margin: 22.2205 dB at ss_hot, met

Band 0, startup: 22.4525 ns at ss_cold, met

Band 0, startup_high: 6.27632 ns at ss_cold, met

Band 0, startup_mid: 8.81658 ns at ss_cold, met

Band 0, tuning_high: 1.52881 GHz at ss_cold, missed

Band 0, tuning_low: 0.822555 GHz at ff_hot, met

Band 0, vtoi_tracking: 9.89977 mV at ff_hot, met

Band 1, bias_settle_time: 14.029 ns at ss_hot, met

Band 1, bias_settled: 0.00142405 % at ff_cold, met

Band 1, core_current: not measured, 1 of 5 runs gave no value: at ff_hot, no line 'i_core_ma = number' was printed (only: vc_00, f_zc_ghz_00, f_fft_ghz_00, i_core_ma_00, vr_err_mv_00, vbp_v_00, t_settle_ns_00, vc_01 and 76 more); see /work/main/build/rail/g8/signoff1/spec/tune/ff_hot/run.log

Band 1, linearity: 3.93554 % at ss_cold, met

Band 1, loop_stability: 60.6891 deg at ff_cold, met

Band 1, loop_stability_mid: 63.0907 deg at ff_cold, met

Band 1, start_gain_margin: 22.6584 dB at ff_hot, met

Band 1, startup: 9.31002 ns at ss_cold, met

Band 1, startup_high: 11.3864 ns at ss_cold, met

Band 1, startup_mid: 6.53462 ns at ss_cold, met

Band 1, tuning_high: 2.57872 GHz at ss_cold, met

Band 1, tuning_low: 1.66032 GHz at ff_hot, missed

Band 1, vtoi_tracking: 9.89653 mV at ff_hot, met

## Mismatch spot checks

Run g7, band 0, tt, 30 samples of `signoff sim --samples` (seeds 1 to 30):

| figure | nominal | mean | sigma | least | greatest | past the bound |
|---|---|---|---|---|---|---|
| stage delay spread (%) at VC_LO | 4.920 | 5.657 | 2.531 | 0.941 | 11.746 | 18 over 5 % |
| stage delay spread (%) at mid-range | 3.287 | 4.229 | 2.259 | 0.445 | 10.814 | 12 over 5 % |
| stage delay spread (%) at VC_HI | 1.738 | 2.828 | 1.637 | 0.322 | 8.428 | 2 over 5 % |
| VR - VCTRL (mV) at VC_LO | 4.539 | 5.534 | 6.512 | -12.073 | 19.856 | 5 past 10 mV |
| VR - VCTRL (mV) at mid-range | 1.478 | 2.458 | 6.292 | -14.445 | 16.384 | 5 past 10 mV |
| VR - VCTRL (mV) at VC_HI | -0.678 | 0.298 | 6.207 | -16.318 | 14.065 | 4 past 10 mV |
| frequency (GHz) at VC_LO | 0.523 | 0.524 | 0.025 | 0.463 | 0.581 |  |
| frequency (GHz) at mid-range | 1.097 | 1.096 | 0.028 | 1.043 | 1.156 |  |
| frequency (GHz) at VC_HI | 1.664 | 1.662 | 0.028 | 1.616 | 1.721 |  |

Run g7, band 1, tt, 30 samples of `signoff sim --samples` (seeds 1 to 30):

| figure | nominal | mean | sigma | least | greatest | past the bound |
|---|---|---|---|---|---|---|
| stage delay spread (%) at VC_LO | 3.366 | 4.258 | 2.240 | 0.539 | 10.893 | 12 over 5 % |
| stage delay spread (%) at mid-range | 0.706 | 2.245 | 1.218 | 0.641 | 6.954 | 1 over 5 % |
| stage delay spread (%) at VC_HI | 0.084 | 1.902 | 1.010 | 0.282 | 5.589 | 1 over 5 % |
| VR - VCTRL (mV) at VC_LO | 4.474 | 5.468 | 6.509 | -12.133 | 19.782 | 5 past 10 mV |
| VR - VCTRL (mV) at mid-range | 1.364 | 2.343 | 6.291 | -14.559 | 16.265 | 5 past 10 mV |
| VR - VCTRL (mV) at VC_HI | -0.808 | 0.167 | 6.207 | -16.449 | 13.935 | 4 past 10 mV |
| frequency (GHz) at VC_LO | 1.084 | 1.087 | 0.054 | 0.955 | 1.216 |  |
| frequency (GHz) at mid-range | 2.156 | 2.156 | 0.043 | 2.068 | 2.250 |  |
| frequency (GHz) at VC_HI | 2.998 | 2.997 | 0.040 | 2.924 | 3.069 |  |

Run g8, band 0, tt, 30 samples of `signoff sim --samples` (seeds 1 to 30):

| figure | nominal | mean | sigma | least | greatest | past the bound |
|---|---|---|---|---|---|---|
| stage delay spread (%) at VC_LO | 1.000 | 2.984 | 1.489 | 0.709 | 6.555 | 3 over 5 % |
| stage delay spread (%) at mid-range | 0.624 | 2.743 | 1.220 | 0.197 | 6.683 | 1 over 5 % |
| stage delay spread (%) at VC_HI | 0.367 | 2.325 | 1.071 | 0.477 | 6.093 | 1 over 5 % |
| VR - VCTRL (mV) at VC_LO | 4.541 | 5.536 | 6.166 | -8.389 | 16.441 | 8 past 10 mV |
| VR - VCTRL (mV) at mid-range | 1.478 | 2.458 | 5.990 | -10.987 | 13.088 | 4 past 10 mV |
| VR - VCTRL (mV) at VC_HI | -0.678 | 0.296 | 5.929 | -12.982 | 10.817 | 2 past 10 mV |
| frequency (GHz) at VC_LO | 0.521 | 0.524 | 0.025 | 0.476 | 0.575 |  |
| frequency (GHz) at mid-range | 1.122 | 1.124 | 0.032 | 1.076 | 1.189 |  |
| frequency (GHz) at VC_HI | 1.713 | 1.714 | 0.030 | 1.670 | 1.773 |  |

Run g8, band 1, tt, 30 samples of `signoff sim --samples` (seeds 1 to 30):

| figure | nominal | mean | sigma | least | greatest | past the bound |
|---|---|---|---|---|---|---|
| stage delay spread (%) at VC_LO | 0.631 | 2.699 | 1.191 | 0.192 | 6.572 | 1 over 5 % |
| stage delay spread (%) at mid-range | 0.171 | 2.088 | 1.019 | 0.527 | 5.857 | 1 over 5 % |
| stage delay spread (%) at VC_HI | 0.317 | 1.881 | 0.988 | 0.450 | 5.477 | 1 over 5 % |
| VR - VCTRL (mV) at VC_LO | 4.474 | 5.470 | 6.162 | -8.450 | 16.369 | 8 past 10 mV |
| VR - VCTRL (mV) at mid-range | 1.363 | 2.344 | 5.989 | -11.100 | 12.972 | 4 past 10 mV |
| VR - VCTRL (mV) at VC_HI | -0.808 | 0.166 | 5.929 | -13.113 | 10.688 | 2 past 10 mV |
| frequency (GHz) at VC_LO | 1.108 | 1.114 | 0.059 | 0.991 | 1.239 |  |
| frequency (GHz) at mid-range | 2.206 | 2.210 | 0.044 | 2.126 | 2.307 |  |
| frequency (GHz) at VC_HI | 3.047 | 3.052 | 0.040 | 2.985 | 3.137 |  |
