* fatmixer: 2.4 GHz double-balanced active down-conversion mixer
.include fm_bias.spice
.include fm_core.spice
.include fm_buffer.spice
.include fm_ctrl.spice

.subckt fatmixer RF LOP LON IBIAS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 IFP IFN VDD VSS
XCTRL VDD VSS PD TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PDB PDX GC3 GC2 GC1 GC0 GS3 GS2 GS1 GS0 fm_ctrl
XBIAS IBIAS PDX PDB VBT VBF VRF VLO VDD VSS fm_bias
XCORE RF LOP LON VRF VBT VLO PDX IFIP IFIN GC3 GC2 GC1 GC0 GS3 GS2 GS1 GS0 VDD VSS fm_core
XBUF IFIP IFIN VBF PDX IFP IFN VDD VSS fm_buffer
.ends fatmixer
