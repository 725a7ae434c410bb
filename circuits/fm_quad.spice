* fm_quad: gilbert switching quad
.subckt fm_quad D1 D2 LOP LON VLO IFIP IFIN VSS

* switches, 21 uA/um when fully on; the two-diffusion side faces the quad source node
* 24 x 0.2 um is twice the area of the first 16 x 0.15 um, for 0.71 of the threshold sigma, because
* the switch thresholds were the largest terms of the residue across the trim axis
XM1 IFIP GP D1 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.2 nf=4 ad=5.22 as=3.48 pd=37.74 ps=25.16
XM2 IFIN GN D1 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.2 nf=4 ad=5.22 as=3.48 pd=37.74 ps=25.16
XM3 IFIP GN D2 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.2 nf=4 ad=5.22 as=3.48 pd=37.74 ps=25.16
XM4 IFIN GP D2 VSS sky130_fd_pr__nfet_01v8 w=24 l=0.2 nf=4 ad=5.22 as=3.48 pd=37.74 ps=25.16

* lo coupling, 0.5 pF, several times the gate capacitance, biased through 4 kohm
* bottom plates on the lo pins, away from the gates
XC1 CP LOP sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XC2 CN LON sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7

* 219 ohm into the gates sets the commutation delay, which turns the residue's principal axis onto
* the full-scale injection of the extracted core. the switch size moves both axes, so retune this
* after any change to the switches. r is the two contact heads of five licon each, and the 2 um
* width keeps them to a third of the total
XR3 CP GP sky130_fd_pr__res_generic_po w=2 l=6.2 r=65.7
XR4 CN GN sky130_fd_pr__res_generic_po w=2 l=6.2 r=65.7
XR1 VLO GP VSS sky130_fd_pr__res_high_po w=0.69 l=7.36
XR2 VLO GN VSS sky130_fd_pr__res_high_po w=0.69 l=7.36

.ends fm_quad
