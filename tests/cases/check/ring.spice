* three-stage ring with extracted wiring, written for the tests of abode predict
.subckt ringvco_ring n0 n1 n2 vbp vbn VDD VDDO VSS
XS0 n2 n0 tap0 vbp vbn VDD VDDO VSS ringvco_stage
XS1 n0__1 n1 tap1 vbp vbn VDD VDDO VSS ringvco_stage
XS2 n1__2 n2 tap2 vbp vbn VDD VDDO VSS ringvco_stage
C1 n0 VSS 1.0e-15
C2 n0__1 VSS 5.3e-17
C3 n0 n1 2e-16
C4 n1__1 n1__2 4e-16
C5 n1__2 VSS 1.2f
C6 n2 VSS
+ 7.5e-16
c7 n2__3 VDD 0.25fF
C8 tap0 VSS 3e-16
C9 n2 tap2 1e-16
C10 n1 vbp 5e-17
.ends
