* ringvco start testbench, written by abode emit from designs/ringvco.toml
* The supplies ramp from 0 in 100n with VCTRL already at its value: no .ic, no uic, no kick.
* Fixed-seed noise currents on the ring nodes stand in for the devices' own noise.
* benches/start.py runs each point as a deck of its own, first to 140n and again to the stop
* time below only where the ring has not started by then.
VDD vdd 0 pwl(0 0 100n {vdd})
VDDO vddo 0 pwl(0 0 100n {vdd})
VC vc 0 0.12
XDUT vc band out vdd vddo 0 ringvco
EBAND band 0 vdd 0 0
CL out 0 20f
INOISE0 0 xdut.n0 dc 0 trrandom(2 50p 0 0.1u 0)
INOISE1 0 xdut.n1 dc 0 trrandom(2 50p 0 0.1u 0)
INOISE2 0 xdut.n2 dc 0 trrandom(2 50p 0 0.1u 0)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vdd) v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.vring) v(band)

* BAND 0, POINT 00
alter eband gain=0
alter vc dc=0.12
tran 10p 630n 0 50p
wrdata start_b0_00.dat v(out) v(vdd) v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.vring) v(band)
destroy all

* BAND 1, POINT 00
alter eband gain=1
alter vc dc=0.12
tran 10p 630n 0 50p
wrdata start_b1_00.dat v(out) v(vdd) v(xdut.n0) v(xdut.n1) v(xdut.n2) v(xdut.vring) v(band)
destroy all
.endc
.end
