* fm_trim: one capacitor T with its switched shunt bank
.subckt fm_trim LO IF G3 G2 G1 G0 VSS

* T capacitors, 107 fF each, for a full scale of 3 sigma of the zero-code residue at tt
* top plates on MID, so the bottom plates load the driven lo and if nodes instead of the string
XC1 MID LO sky130_fd_pr__cap_mim_m3_1 w=7.17 l=7.17
XC2 MID IF sky130_fd_pr__cap_mim_m3_1 w=7.17 l=7.17

* string from MID to VSS, msb on top, each segment bypassed while its bit is 0
* every switch is 6.6 times its segment, so a step is r/7.6 and stays binary when ron and r move apart
* the 54 ohm of the string at code zero holds the lag of the first cut
* segments are made of one 22.5 x 1.6 um unit (3.44 ohm body, 8.47 ohm with heads), drawn in series or side by side
* r carries the contact heads, which the kit's res_generic_po model leaves out
* each end is 0.08 um of poly, a row of 66 licon at 145 ohm and 62 mcon, 2.52 ohm in all
* msb, four units in series, 33.9 ohm
XR3 MID N1 sky130_fd_pr__res_generic_po w=22.5 l=6.4 r=20.15
* two units in series, 17.0 ohm
XR2 N1 N2 sky130_fd_pr__res_generic_po w=22.5 l=3.2 r=10.08
* one unit, 8.47 ohm
XR1 N2 N3 sky130_fd_pr__res_generic_po w=22.5 l=1.6 r=5.038
* lsb, two units side by side, 4.24 ohm
XR0 N3 VSS sky130_fd_pr__res_generic_po w=45 l=1.6 r=2.521

* switches are one 3.45 um finger (222 ohm) repeated 1, 2, 4 and 8 times
* msb switch, 222 ohm
XM3 MID G3 N1 VSS sky130_fd_pr__nfet_01v8 w=3.45 l=0.15 nf=1 ad=1 as=1 pd=7.48 ps=7.48
* 111 ohm
XM2 N1 G2 N2 VSS sky130_fd_pr__nfet_01v8 w=6.9 l=0.15 nf=2 ad=1 as=2 pd=7.48 ps=14.96
* 55 ohm
XM1 N2 G1 N3 VSS sky130_fd_pr__nfet_01v8 w=13.8 l=0.15 nf=4 ad=2 as=3 pd=14.96 ps=22.44
* lsb switch, 28 ohm
XM0 N3 G0 VSS VSS sky130_fd_pr__nfet_01v8 w=27.6 l=0.15 nf=8 ad=4 as=5 pd=29.92 ps=37.4

.ends fm_trim
