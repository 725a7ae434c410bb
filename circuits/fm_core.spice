* fm_core: transconductor, quad, loads and both trim pairs
.include fm_gm.spice
.include fm_quad.spice
.include fm_load.spice
.include fm_trim.spice

.subckt fm_core RF LOP LON VRF VBT VLO PD IFIP IFIN GC3 GC2 GC1 GC0 GS3 GS2 GS1 GS0 VDD VSS
XGM RF D1 D2 VRF VBT PD TAIL VSS fm_gm
XQUAD D1 D2 LOP LON VLO IFIP IFIN VSS fm_quad
XLOAD IFIP IFIN PD VDD VSS fm_load

* cross pair, selected by the sign bit
XTC1 LOP IFIN GC3 GC2 GC1 GC0 VSS fm_trim
XTC2 LON IFIP GC3 GC2 GC1 GC0 VSS fm_trim

* straight pair
XTS1 LOP IFIP GS3 GS2 GS1 GS0 VSS fm_trim
XTS2 LON IFIN GS3 GS2 GS1 GS0 VSS fm_trim
.ends fm_core
