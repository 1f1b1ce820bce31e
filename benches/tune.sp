* ringvco tune testbench, written by abode emit from designs/ringvco.toml
VDD vdd 0 {vdd}
VDDO vddo 0 {vdd}
VC vc 0 0.12
XDUT vc band out vdd vddo 0 ringvco
EBAND band 0 vdd 0 0
CL out 0 20f
.ic v(xdut.n0)=0 v(xdut.n1)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)

* BAND 0, POINT 00
alter eband gain=0
alter vc dc=0.12
tran 25p 113n
wrdata tune_b0_00.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 0, POINT 01
alter eband gain=0
alter vc dc=0.15
tran 23.4p 91.7n
wrdata tune_b0_01.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 0, POINT 02
alter eband gain=0
alter vc dc=0.18
tran 21.8p 78.7n
wrdata tune_b0_02.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 0, POINT 03
alter eband gain=0
alter vc dc=0.21
tran 20.2p 69.9n
wrdata tune_b0_03.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 0, POINT 04
alter eband gain=0
alter vc dc=0.24
tran 18.6p 63.6n
wrdata tune_b0_04.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 0, POINT 05
alter eband gain=0
alter vc dc=0.27
tran 17p 58.8n
wrdata tune_b0_05.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 0, POINT 06
alter eband gain=0
alter vc dc=0.3
tran 15.4p 55.1n
wrdata tune_b0_06.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 0, POINT 07
alter eband gain=0
alter vc dc=0.33
tran 13.8p 52.2n
wrdata tune_b0_07.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 0, POINT 08
alter eband gain=0
alter vc dc=0.36
tran 12.2p 49.7n
wrdata tune_b0_08.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 0, POINT 09
alter eband gain=0
alter vc dc=0.39
tran 10.6p 47.7n
wrdata tune_b0_09.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 0, POINT 10
alter eband gain=0
alter vc dc=0.42
tran 9p 46n
wrdata tune_b0_10.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 1, POINT 00
alter eband gain=1
alter vc dc=0.12
tran 13p 58.8n
wrdata tune_b1_00.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 1, POINT 01
alter eband gain=1
alter vc dc=0.15
tran 12.2p 53.8n
wrdata tune_b1_01.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 1, POINT 02
alter eband gain=1
alter vc dc=0.18
tran 11.4p 50n
wrdata tune_b1_02.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 1, POINT 03
alter eband gain=1
alter vc dc=0.21
tran 10.6p 47.1n
wrdata tune_b1_03.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 1, POINT 04
alter eband gain=1
alter vc dc=0.24
tran 9.8p 44.8n
wrdata tune_b1_04.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 1, POINT 05
alter eband gain=1
alter vc dc=0.27
tran 9p 43n
wrdata tune_b1_05.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 1, POINT 06
alter eband gain=1
alter vc dc=0.3
tran 8.2p 41.4n
wrdata tune_b1_06.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 1, POINT 07
alter eband gain=1
alter vc dc=0.33
tran 7.4p 40.1n
wrdata tune_b1_07.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 1, POINT 08
alter eband gain=1
alter vc dc=0.36
tran 6.6p 39n
wrdata tune_b1_08.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 1, POINT 09
alter eband gain=1
alter vc dc=0.39
tran 5.8p 38.1n
wrdata tune_b1_09.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all

* BAND 1, POINT 10
alter eband gain=1
alter vc dc=0.42
tran 5p 37.2n
wrdata tune_b1_10.dat v(out) v(vc) v(vdd) i(vdd) v(xdut.vr) v(xdut.vbp) v(xdut.vring) v(band)
destroy all
.endc
.end
