* ringvco netlist, written by abode emit from designs/ringvco.toml

.subckt ringvco_stage IN OUT TAP VBP VBN VDD VDDO VSS
XMPS ps VBP VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XMP OUT IN ps VDD sg13_lv_pmos w=4u l=0.13u ng=2
XMN OUT IN ns VSS sg13_lv_nmos w=2u l=0.13u ng=2
XMNS ns VBN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2
XMTP TAP OUT VDDO VDD sg13_lv_pmos w=0.8u l=0.13u ng=1
XMTN TAP OUT VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1
.ends ringvco_stage

.subckt ringvco VCTRL OUT VDD VDDO VSS
* RING
XS0 n2 n0 tap0 vbp vbn VDD VDDO VSS ringvco_stage
XS1 n0 n1 tap1 vbp vbn VDD VDDO VSS ringvco_stage
XS2 n1 n2 tap2 vbp vbn VDD VDDO VSS ringvco_stage

* OUTPUT BUFFER
XMBP OUT tap0 VDDO VDD sg13_lv_pmos w=2u l=0.13u ng=1
XMBN OUT tap0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* V-TO-I
XMPV vr vbp VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XRDEG vr VSS VSS rppd w=1u l=6u b=0
XMPM vbn vbp VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2
XMND vbn vbn VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2

* OTA
XMPB pb pb VDD VDD sg13_lv_pmos w=16u l=0.5u ng=2
XRB pb VSS VSS rppd w=0.5u l=15u b=3
XMPT tl pb VDD VDD sg13_lv_pmos w=32u l=0.5u ng=4
XMI1 d1 VCTRL tl tl sg13_lv_pmos w=5u l=0.3u ng=2
XMI2 d2 vr tl tl sg13_lv_pmos w=5u l=0.3u ng=2
XML1 d1 d1 VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XML2 d2 d2 VSS VSS sg13_lv_nmos w=4u l=1u ng=2
XMO1 d3 d1 VSS VSS sg13_lv_nmos w=1u l=1u ng=2
XMO2 vbp d2 VSS VSS sg13_lv_nmos w=1u l=1u ng=2
XMO3 d3 d3 VDD VDD sg13_lv_pmos w=2.5u l=1u ng=2
XMO4 vbp d3 VDD VDD sg13_lv_pmos w=2.5u l=1u ng=2
.ends ringvco
