* ringvco loop testbench, written by abode emit from designs/ringvco.toml
* probe: 5 um of gates on vr
* The V-to-I loop (OTA, MPV, RDEG, and all that hangs on VBP and VBN), broken at the gate of MI2.
* benches/probe.py puts Tian's probe (VPROBE in series, IPROBE into node probe_x) into the netlist.
VDD vdd 0 {vdd}
VDDO vddo 0 {vdd}
VC vc 0 0.12
XDUT vc band out vdd vddo 0 ringvco
EBAND band 0 vdd 0 0
CL out 0 20f
.param run1=1 run2=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* BAND 0, POINT 00, VOLTAGE INJECTION
alterparam run1=1
alterparam run2=0
reset
alter eband gain=0
alter vc dc=0.12
ac dec 20 1k 100G
let x_re = real(v(xdut.probe_x))
let x_im = imag(v(xdut.probe_x))
let j_re = real(-i(v.xdut.vprobe))
let j_im = imag(-i(v.xdut.vprobe))
wrdata loop_b0_00_v.dat x_re x_im j_re j_im
destroy all

* BAND 0, POINT 00, CURRENT INJECTION
alterparam run1=0
alterparam run2=1
reset
alter eband gain=0
alter vc dc=0.12
ac dec 20 1k 100G
let x_re = real(v(xdut.probe_x))
let x_im = imag(v(xdut.probe_x))
let j_re = real(-i(v.xdut.vprobe))
let j_im = imag(-i(v.xdut.vprobe))
wrdata loop_b0_00_i.dat x_re x_im j_re j_im
destroy all

* BAND 0, POINT 01, VOLTAGE INJECTION
alterparam run1=1
alterparam run2=0
reset
alter eband gain=0
alter vc dc=0.27
ac dec 20 1k 100G
let x_re = real(v(xdut.probe_x))
let x_im = imag(v(xdut.probe_x))
let j_re = real(-i(v.xdut.vprobe))
let j_im = imag(-i(v.xdut.vprobe))
wrdata loop_b0_01_v.dat x_re x_im j_re j_im
destroy all

* BAND 0, POINT 01, CURRENT INJECTION
alterparam run1=0
alterparam run2=1
reset
alter eband gain=0
alter vc dc=0.27
ac dec 20 1k 100G
let x_re = real(v(xdut.probe_x))
let x_im = imag(v(xdut.probe_x))
let j_re = real(-i(v.xdut.vprobe))
let j_im = imag(-i(v.xdut.vprobe))
wrdata loop_b0_01_i.dat x_re x_im j_re j_im
destroy all

* BAND 0, POINT 02, VOLTAGE INJECTION
alterparam run1=1
alterparam run2=0
reset
alter eband gain=0
alter vc dc=0.42
ac dec 20 1k 100G
let x_re = real(v(xdut.probe_x))
let x_im = imag(v(xdut.probe_x))
let j_re = real(-i(v.xdut.vprobe))
let j_im = imag(-i(v.xdut.vprobe))
wrdata loop_b0_02_v.dat x_re x_im j_re j_im
destroy all

* BAND 0, POINT 02, CURRENT INJECTION
alterparam run1=0
alterparam run2=1
reset
alter eband gain=0
alter vc dc=0.42
ac dec 20 1k 100G
let x_re = real(v(xdut.probe_x))
let x_im = imag(v(xdut.probe_x))
let j_re = real(-i(v.xdut.vprobe))
let j_im = imag(-i(v.xdut.vprobe))
wrdata loop_b0_02_i.dat x_re x_im j_re j_im
destroy all

* BAND 1, POINT 00, VOLTAGE INJECTION
alterparam run1=1
alterparam run2=0
reset
alter eband gain=1
alter vc dc=0.12
ac dec 20 1k 100G
let x_re = real(v(xdut.probe_x))
let x_im = imag(v(xdut.probe_x))
let j_re = real(-i(v.xdut.vprobe))
let j_im = imag(-i(v.xdut.vprobe))
wrdata loop_b1_00_v.dat x_re x_im j_re j_im
destroy all

* BAND 1, POINT 00, CURRENT INJECTION
alterparam run1=0
alterparam run2=1
reset
alter eband gain=1
alter vc dc=0.12
ac dec 20 1k 100G
let x_re = real(v(xdut.probe_x))
let x_im = imag(v(xdut.probe_x))
let j_re = real(-i(v.xdut.vprobe))
let j_im = imag(-i(v.xdut.vprobe))
wrdata loop_b1_00_i.dat x_re x_im j_re j_im
destroy all

* BAND 1, POINT 01, VOLTAGE INJECTION
alterparam run1=1
alterparam run2=0
reset
alter eband gain=1
alter vc dc=0.27
ac dec 20 1k 100G
let x_re = real(v(xdut.probe_x))
let x_im = imag(v(xdut.probe_x))
let j_re = real(-i(v.xdut.vprobe))
let j_im = imag(-i(v.xdut.vprobe))
wrdata loop_b1_01_v.dat x_re x_im j_re j_im
destroy all

* BAND 1, POINT 01, CURRENT INJECTION
alterparam run1=0
alterparam run2=1
reset
alter eband gain=1
alter vc dc=0.27
ac dec 20 1k 100G
let x_re = real(v(xdut.probe_x))
let x_im = imag(v(xdut.probe_x))
let j_re = real(-i(v.xdut.vprobe))
let j_im = imag(-i(v.xdut.vprobe))
wrdata loop_b1_01_i.dat x_re x_im j_re j_im
destroy all

* BAND 1, POINT 02, VOLTAGE INJECTION
alterparam run1=1
alterparam run2=0
reset
alter eband gain=1
alter vc dc=0.42
ac dec 20 1k 100G
let x_re = real(v(xdut.probe_x))
let x_im = imag(v(xdut.probe_x))
let j_re = real(-i(v.xdut.vprobe))
let j_im = imag(-i(v.xdut.vprobe))
wrdata loop_b1_02_v.dat x_re x_im j_re j_im
destroy all

* BAND 1, POINT 02, CURRENT INJECTION
alterparam run1=0
alterparam run2=1
reset
alter eband gain=1
alter vc dc=0.42
ac dec 20 1k 100G
let x_re = real(v(xdut.probe_x))
let x_im = imag(v(xdut.probe_x))
let j_re = real(-i(v.xdut.vprobe))
let j_im = imag(-i(v.xdut.vprobe))
wrdata loop_b1_02_i.dat x_re x_im j_re j_im
destroy all
.endc
.end
