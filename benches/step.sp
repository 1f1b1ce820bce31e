* ringvco step testbench, written by abode emit from designs/ringvco.toml
* probe: 5 um of gates on vr
* Tian's probe at VCTRL 0.27 V, then a 20 mV VCTRL step about it at 40 ns with the
* ring running and the probe at zero, read from V(vr). benches/probe.py puts the probe in.
VDD vdd 0 {vdd}
VDDO vddo 0 {vdd}
VC vc 0 dc 0.27 pwl(0 0.26 40n 0.26 40.05n 0.28)
XDUT vc band out vdd vddo 0 ringvco
EBAND band 0 vdd 0 0
CL out 0 20f
.param run1=1 run2=0
.ic v(xdut.n0)=0 v(xdut.n1)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* POINT 00, VOLTAGE INJECTION
alterparam run1=1
alterparam run2=0
reset
ac dec 20 1k 100G
let x_re = real(v(xdut.probe_x))
let x_im = imag(v(xdut.probe_x))
let j_re = real(-i(v.xdut.vprobe))
let j_im = imag(-i(v.xdut.vprobe))
wrdata step_00_v.dat x_re x_im j_re j_im
destroy all

* POINT 00, CURRENT INJECTION
alterparam run1=0
alterparam run2=1
reset
ac dec 20 1k 100G
let x_re = real(v(xdut.probe_x))
let x_im = imag(v(xdut.probe_x))
let j_re = real(-i(v.xdut.vprobe))
let j_im = imag(-i(v.xdut.vprobe))
wrdata step_00_i.dat x_re x_im j_re j_im
destroy all

* STEP, PROBE AT ZERO
alterparam run1=0
alterparam run2=0
reset
save v(out) v(vdd) v(xdut.vr) v(vc)
tran 5p 80n
wrdata step.dat v(out) v(vdd) v(xdut.vr) v(vc)
.endc
.end
