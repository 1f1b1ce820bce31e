* ringvco tune testbench, written by abode emit from designs/ringvco.toml
VDD vdd 0 {vdd}
VDDO vddo 0 {vdd}
VC vc 0 0.12
XDUT vc out vdd vddo 0 ringvco
CL out 0 20f
.ic v(xdut.n0)=0 v(xdut.n1)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp)

* POINT 00
alter vc dc=0.12
tran 5p 70n
wrdata tune_00.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp)
destroy all

* POINT 01
alter vc dc=0.15
tran 5p 60.8n
wrdata tune_01.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp)
destroy all

* POINT 02
alter vc dc=0.18
tran 5p 54.3n
wrdata tune_02.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp)
destroy all

* POINT 03
alter vc dc=0.21
tran 5p 49.4n
wrdata tune_03.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp)
destroy all

* POINT 04
alter vc dc=0.24
tran 5p 45.6n
wrdata tune_04.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp)
destroy all

* POINT 05
alter vc dc=0.27
tran 5p 42.5n
wrdata tune_05.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp)
destroy all

* POINT 06
alter vc dc=0.3
tran 5p 40n
wrdata tune_06.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp)
destroy all

* POINT 07
alter vc dc=0.33
tran 5p 37.9n
wrdata tune_07.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp)
destroy all

* POINT 08
alter vc dc=0.36
tran 5p 36.2n
wrdata tune_08.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp)
destroy all

* POINT 09
alter vc dc=0.39
tran 5p 34.6n
wrdata tune_09.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp)
destroy all

* POINT 10
alter vc dc=0.42
tran 5p 33.3n
wrdata tune_10.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp)
destroy all
.endc
.end
