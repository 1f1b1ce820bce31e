* three-stage ring whose node n2 has no capacitor to another net, written for the tests of abode predict
.subckt ringvco_ring n0 n1 n2 vbp vbn VDD VDDO VSS
XS0 n2 n0 tap0 vbp vbn VDD VDDO VSS ringvco_stage
XS1 n0 n1 tap1 vbp vbn VDD VDDO VSS ringvco_stage
XS2 n1 n2__1 tap2 vbp vbn VDD VDDO VSS ringvco_stage
C1 n0 VSS 1e-15
C2 n1 VSS 1e-15
C3 n2 n2__1 4e-16
.ends
