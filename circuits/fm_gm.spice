* fm_gm: rf transconductor
.subckt fm_gm RF D1 D2 VRF VBT PD TAIL VSS
* TAIL is a port so that the benches probe the same net name in the schematic and the extraction

* input pair at 0.5 mA a side; 64 um rather than 48 lifts gm/ID for 1 dB more gain at ff, 85 C
XM1 D1 G1 TAIL VSS sky130_fd_pr__nfet_01v8 w=64 l=0.4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XM2 D2 G2 TAIL VSS sky130_fd_pr__nfet_01v8 w=64 l=0.4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9

* tail, 50x the reference diode, finger for finger; low Vdsat for 0.25 V of headroom
XM3 TAIL VBT VSS VSS sky130_fd_pr__nfet_01v8 w=200 l=0.5 nf=50 ad=29 as=30.16 pd=214.5 ps=223.08

* rf coupling and 2 kohm gate bias, 4 ns with the coupling capacitor
* bottom plates face the pins, so their 100 fF to substrate stays off the gates
XC1 G1 RF sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XR1 VRF G1 VSS sky130_fd_pr__res_high_po w=0.69 l=3.13

* second gate sees the rf source impedance, so the 2 f_LO ripple from both Cgd is equal on both gates
XC2 G2 TERM sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
XR2 VRF G2 VSS sky130_fd_pr__res_high_po w=0.69 l=3.13
* termination, 50.5 ohm at 27 C; the kit gives res_high_po heads no tempco, and short bodies leave the
* heads most of the value, so it moves 2.9 % over -40 to 85 C against 11 % for a res_generic_po
* 0.6 um bodies, because Magic's drc flags the generator's 5.73 by 0.5 um device once read back from gds
XR3 TERM VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.6
XR4 TERM VSS VSS sky130_fd_pr__res_high_po w=5.73 l=0.6
* brings the pair from 53.4 to 50.5 ohm
XR5 TERM VSS VSS sky130_fd_pr__res_high_po w=1.41 l=2.9

* power-down clamps
XM4 TAIL PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM5 D1 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 D2 PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends fm_gm
