* fm_quad: gilbert switching quad
.subckt fm_quad D1 D2 LOP LON VLO IFIP IFIN VSS

* switches, 31 uA/um when fully on; the two-diffusion side faces the quad source node
XM1 IFIP GP D1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=2.32 pd=25.74 ps=17.16
XM2 IFIN GN D1 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=2.32 pd=25.74 ps=17.16
XM3 IFIP GN D2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=2.32 pd=25.74 ps=17.16
XM4 IFIN GP D2 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=3.48 as=2.32 pd=25.74 ps=17.16

* lo coupling, 0.5 pF against about 50 fF of gate, biased through 4 kohm
* bottom plates on the lo pins, away from the gates
XC1 CP LOP sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XC2 CN LON sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* 1.08 kohm into the gates sets the commutation delay, so the switched residue lags the lo by
* as much as the trim injection does; r is the two contact heads of two licon each
XR3 CP GP sky130_fd_pr__res_generic_po w=1 l=18 r=162.5
XR4 CN GN sky130_fd_pr__res_generic_po w=1 l=18 r=162.5
XR1 VLO GP VSS sky130_fd_pr__res_high_po w=0.69 l=7.36
XR2 VLO GN VSS sky130_fd_pr__res_high_po w=0.69 l=7.36

.ends fm_quad
