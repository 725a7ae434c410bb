* fm_bias: bias mirror, replica stacks and power-down clamps
.subckt fm_bias IBIAS PD PDB VBT VBF VRF VLO VDD VSS

* reference diode, opened in power-down; 20 uA at 5 uA/um
* the series switch has only VDD less the diode to turn on, 0.85 V at ss and -40 C, so it is wide
XM1 IBIAS PDB REF VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XM2 REF REF VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* IBIAS tied to VDD in power-down, so a supply-fed source sees no voltage
XM3 IBIAS PDB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* separate 2 kohm filters for the tail and the follower sinks, to keep lo and if off the shared line;
* larger values left the tail current settling for tens of ns after the lo starts
XR1 REF VBT VSS sky130_fd_pr__res_high_po w=0.69 l=3.13
XR2 REF VBF VSS sky130_fd_pr__res_high_po w=0.69 l=3.13
XC1 VBT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* pmos mirror for the replica stacks, 20 uA a leg
XM4 PMIR VBT VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5 PMIR PMIR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 VRF PMIR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM7 VLO PMIR VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vrf stack: pair replica at the pair's current density over the tail headroom, 0.25 V
XM8 VRF VRF XRF VSS sky130_fd_pr__nfet_01v8 w=2.6 l=0.4 ad=0.75 as=0.75 pd=5.78 ps=5.78
XR3 XRF VSS VSS sky130_fd_pr__res_high_po w=0.69 l=25

* vlo stack: switch replica at the switch's on density over the quad source level, 0.45 V
XM9 VLO VLO XLO VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.19 as=0.19 pd=1.94 ps=1.94
XR4 XLO VSS VSS sky130_fd_pr__res_high_po w=0.69 l=46

* bias decoupling
XC2 VRF VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XC3 VLO VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* power-down clamps
XM10 REF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM11 VBT PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM12 VBF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM13 VRF PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM14 VLO PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 PMIR PDB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends fm_bias
