* three-stage inverter ring, tt, for the FFT and zero-crossing comparison
.lib cornerMOSlv.lib mos_tt

.subckt inverter in out vdd vss
XP out in vdd vdd sg13_lv_pmos w=2u l=0.35u ng=1
XN out in vss vss sg13_lv_nmos w=1u l=0.35u ng=1
.ends

VDD vdd 0 1.2
VDDO vddo 0 1.2
VC vc 0 0
X1 n0 n1 vdd 0 inverter
X2 n1 n2 vdd 0 inverter
X3 n2 n0 vdd 0 inverter
XB n0 out vddo 0 inverter
CL out 0 20f
.ic v(n0)=0 v(n1)=1.2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=10
tran 5p 16.5n 2.5n
wrdata ring3.dat v(out) v(vc) v(vdd) i(vdd)
.endc
.end
