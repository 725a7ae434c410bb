* fm_buffer: differential source follower
.subckt fm_buffer IFIP IFIN VBF PD IFP IFN VDD VSS

* followers, lvt with the body on the source in deep n-well, gain near 0.95 at IF
XM1 VDD IFIP IFP IFP sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XM2 VDD IFIN IFN IFN sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9

* sinks, 10x the reference diode, 200 uA each
XM3 IFP VBF VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48
XM4 IFN VBF VSS VSS sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=10 ad=5.8 as=6.96 pd=42.9 ps=51.48

* power-down pull-downs
XM5 IFP PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM6 IFN PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* p-well to deep n-well junction of each follower, about 60 um2 of well
XD1 IFP VDD sky130_fd_pr__diode_pw2nd_05v5 area=60 perim=32
XD2 IFN VDD sky130_fd_pr__diode_pw2nd_05v5 area=60 perim=32

* wire estimates
CW1 IFP VSS 15f
CW2 IFN VSS 15f
.ends fm_buffer
