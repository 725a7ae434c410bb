* fm_load: if loads and power-down header
.subckt fm_load IFIP IFIN PD VDD VSS

* header, about 30 mV at 1 mA; hvt because a standard pfet this wide leaks 4.7 uA at ff and 85 C
XM1 TOP PD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7

* loads, 1.2 kohm
XR1 TOP IFIP VSS sky130_fd_pr__res_high_po w=1.41 l=4
XR2 TOP IFIN VSS sky130_fd_pr__res_high_po w=1.41 l=4

* if pole near 150 MHz with the trim, switch and follower loading
XC1 IFIP VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XC2 IFIN VSS sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* power-down pull-downs
XM2 IFIP PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM3 IFIN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends fm_load
