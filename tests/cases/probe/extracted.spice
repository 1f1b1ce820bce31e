* three-stage ring cut down to stage 0's inverter and stage 2's tap, in the form Magic extracts
.subckt ringcut VDD VSS
X0 xs0_ps__a_1t1 n2__a_2t0 n0__a_3t1 VDD__l1 sg13_lv_pmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.22u pre_layout=0
X1 n0 n2__a_2t3 xs0_ns VSS__l0 sg13_lv_nmos ad=0.19p pd=1.38u
+ as=0.34p ps=2.68u w=1u l=0.22u pre_layout=0
X2 tap2 n2 VSS__l0t2 VSS__l0 sg13_lv_nmos ad=0.19p pd=1.38u as=0.34p ps=2.68u w=0.4u l=0.13u pre_layout=0
X3 n2__a_2t0 n1 VSS VSS sg13_lv_nmos w=1u l=0.22u
X4 vr VSS__l0t1 VSS__l0t2 rppd l=7.5u w=1u postsim=1
R0 n2__a_2t0 n2__a_2t3 12.5
R1 n2 n2__a_2t3 3.1
C0 n2__a_2t0 VSS 0.51f
C1 n0__a_3t1 n0 0.2f
C2 n0__a_3t0 n2__a_2t3 0.23f
C3 n2 xs0_ps__a_1t1 0.05f
C4 n2 n1 0.11f
.ends ringcut
