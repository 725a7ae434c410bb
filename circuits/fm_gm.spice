* fm_gm: rf transconductor
.subckt fm_gm RF D1 D2 VRF VBT PD VSS

* input pair, 1.6x the mismatch-limited size at the same W/L, gm/ID near 10 at 0.5 mA a side
XM1 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8 w=48 l=0.4 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9
XM2 D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8 w=48 l=0.4 nf=8 ad=6.96 as=8.7 pd=50.32 ps=62.9

* tail, 50x the reference diode, finger for finger; low Vdsat for 0.25 V of headroom
XM3 TAIL VBT VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08

* rf coupling and 2 kohm gate bias, 4 ns with the coupling capacitor
XC1 RF G1 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XR1 VRF G1 VSS sky130_fd_pr__res_high_po w=0.69 l=3.13

* second gate sees the rf source impedance, so the 2 f_LO ripple from both Cgd is equal on both gates
XC2 TERM G2 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XR2 VRF G2 VSS sky130_fd_pr__res_high_po w=0.69 l=3.13
XR3 TERM VSS sky130_fd_pr__res_generic_po w=2 l=2.075

* power-down clamps
XM4 TAIL PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 D1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 D2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire estimates
CW1 G1 VSS 8f
CW2 G2 VSS 8f
CW3 TAIL VSS 10f
CW4 D1 VSS 6f
CW5 D2 VSS 6f
.ends fm_gm
