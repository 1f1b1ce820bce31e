* ringvco netlist, written by abode emit from designs/ringvco.toml

.subckt ringvco_stage IN OUT TAP VRING VBP BANDB VDD VDDO VSS
XMPR VRING VBP VDD VDD sg13_lv_pmos w=8u l=0.3u ng=2
XMPRB VRING VBP fs VDD sg13_lv_pmos w=12.4u l=0.3u ng=2
XMSW fs BANDB VDD VDD sg13_lv_pmos w=10u l=0.13u ng=2
XMP OUT IN VRING VRING sg13_lv_pmos w=8u l=0.13u ng=4
XMN OUT IN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
XCC ai OUT cap_cmim w=3u l=3u
XMIP TAP ai VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMIN TAP ai VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMFP ai VSS TAP VDD sg13_lv_pmos w=0.3u l=1u ng=1
XMFN ai VDD TAP VSS sg13_lv_nmos w=0.3u l=1u ng=1
.ends ringvco_stage

.subckt ringvco VCTRL BAND OUT VDD VDDO VSS
* RING
XS0 n2 n0 tap0 VRING vbp bandb VDD VDDO VSS ringvco_stage
XS1 n0 n1 tap1 VRING vbp bandb VDD VDDO VSS ringvco_stage
XS2 n1 n2 tap2 VRING vbp bandb VDD VDDO VSS ringvco_stage

* OUTPUT BUFFER, two inverters on tap0 as restored to VDDO in stage 0
XMDP bo tap0 VDDO VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMDN bo tap0 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMBP OUT bo VDDO VDD sg13_lv_pmos w=5u l=0.13u ng=2
XMBN OUT bo VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
* the same load on every other restored node
XMDP1 bd1 tap1 VDDO VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMDN1 bd1 tap1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XMDP2 bd2 tap2 VDDO VDD sg13_lv_pmos w=3u l=0.13u ng=1
XMDN2 bd2 tap2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1

* BAND SELECT: BAND high turns on the switch in each band finger's source
XMSP bandb BAND VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XMSN bandb BAND VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1

* V-TO-I
XMPV vr vbp VDD VDD sg13_lv_pmos w=40u l=0.3u ng=10
XRDEG vr VSS VSS rppd w=1u l=6u b=0

* OTA
XMPB pb pb VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2
XRB pb VSS VSS rppd w=0.5u l=15u b=3
XMPT tl pb VDD VDD sg13_lv_pmos w=32u l=0.5u ng=4
XMI1 d1 VCTRL tl tl sg13_lv_pmos w=5u l=0.3u ng=2
XMI2 d2 vr tl tl sg13_lv_pmos w=5u l=0.3u ng=2
XML1 d1 d1 VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XML2 d2 d2 VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMO1 d3 d1 VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMO2 vbp d2 VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XMO3 d3 d3 VDD VDD sg13_lv_pmos w=5u l=1u ng=2
XMO4 vbp d3 VDD VDD sg13_lv_pmos w=5u l=1u ng=2
.ends ringvco
