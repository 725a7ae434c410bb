* fm_trim: one capacitor T with its switched shunt bank
.subckt fm_trim LO IF G3 G2 G1 G0 VSS

* T capacitors, 100 fF each, for an in-phase full scale of about 4 sigma with little lag
XC1 LO MID sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XC2 IF MID sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* string from MID to VSS, msb on top, each segment bypassed while its bit is 0
* segments are solved for binary steps of 1.4 ohm against a 38 ohm switch, so r = x/2 + sqrt(x^2/4 + x*ron)
* the msb sits next to MID because a segment lower in the string is shunted by the switch channels above it
XR3 MID N1 sky130_fd_pr__res_generic_po w=1.75 l=1
XR2 N1 N2 sky130_fd_pr__res_generic_po w=2.7 l=1
XR1 N2 N3 sky130_fd_pr__res_generic_po w=4 l=1
XR0 N3 VSS sky130_fd_pr__res_generic_po w=5.9 l=1
XM3 MID G3 N1 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21 ps=31
XM2 N1 G2 N2 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21 ps=31
XM1 N2 G1 N3 VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21 ps=31
XM0 N3 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21 ps=31

* wire estimates
CW1 MID VSS 2f
.ends fm_trim
