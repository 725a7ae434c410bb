# Design notes

Each entry is a failure met while designing fatmixer, with its cause and the fix. Figures are from the schematic, from the run named in each entry, on the circuit as it stood at the time.

## Trim network lag and linearity

In a transient of the whole circuit at tt without mismatch, stepping one pair through codes 0 to 15, the first T network used 50 fF capacitors and a string of 5, 10, 20 and 40 ohm res_generic_po segments with the LSB next to MID, each bypassed by a 20 um nfet. Its full scale was only 1.7 sigma of the residue, the steps were far from binary, and the injection's angle moved from -51 to -111 degrees over the codes against a residue axis near -85 degrees. Two things caused it. The bypass switch (about 38 ohm on) was larger than the low segments, so closing it hardly changed the string. The channel capacitance of each conducting switch also loads every node below MID, so a segment low in the string is injected with more lag than one at the top.

The segments are now solved for binary increments of 1.4 ohm against the 38 ohm switch (r = x/2 + sqrt(x^2/4 + x ron)), the capacitors are 100 fF each, and the MSB sits next to MID. Full scale became 4.3 sigma with steps of 0.29 sigma, and the injection's angle stays within -103 to -109 degrees over the codes.

## Residue phase against the injection

In transients of 16 mismatch samples at tt, the switched residue came out within a few degrees of the LO phase, because the quad is driven from a low impedance and has almost no commutation delay. The T network's injection lags by about 21 degrees whatever the code, since the switches' resistance sets most of the string at code zero. A 610 ohm res_generic_po now sits between each LO coupling capacitor and its quad gates. With about 50 fF of gate it delays commutation so that the residue lags by the same amount. A first value of 500 ohm left the residue 4 degrees short.

## Power-down current at the fast corner

The IF load header was a 100 um pfet_01v8 at minimum length. In an operating point at ff, 85 C and 1.98 V it leaked 4.7 uA with its gate at VDD, and the powerdown testbench at ff read 3.15 uA against the 2 uA limit. The header is now a 140 um pfet_01v8_hvt, which leaks 0.9 nA there and has a lower on-resistance than the old device. The powerdown testbench now reads 12 nA at ff.

## Floor of the mismatch-free circuit at -40 C

The second gate's termination was a 48.2 ohm res_generic_po against the RF source's 50 ohm. At -40 C the difference grows to about 4.7 ohm, and in the isolation testbench at tt without mismatch the 2 f_LO ripple returned through the two Cgd then left -100.4 dB at the IF pins with the code held, just inside the -100 dB floor. The termination is now 50 ohm at 27 C.

## Slow bias lines after the LO starts

The tail and follower bias lines had 19 kohm filters, the RF gates 10 kohm and the LO gates 19 kohm bias resistors. In a 60 ns transient of one mismatch sample at tt, with the LO starting at zero time, the quad source level rose and the coupling capacitors recharge, and the tail current and the IF common mode were still moving 30 ns later, which moved the residue by about 1 dB. The filters are now 2 kohm on VBT and VBF, 2 kohm on the RF gates and 4 kohm on the LO gates, which settle in a few ns and still filter 2.4 GHz.

## Integration noise in the isolation measurement

With mismatch, the residue at the IF pins is about 1e-4 of the LO. In 150 ns transients of three mismatch samples at tt with trapezoidal integration its phasor moved by about 1 dB and 5 degrees from one 10 ns window to the next, and a 0.5 ps step moved it differently from a 2 ps step, so the scatter was numerical. Tightening reltol to 1e-5 did not help. Gear integration gives a smooth result that is settled within 0.2 dB and 1 degree from 40 ns on, with half the time points. The isolation and median testbenches use Gear and a 40 ns run, measured over the last 24 LO periods.

## Reference current at the slow corner

In the first full signoff run, at ss, 1.62 V and -40 C, the conversion testbench drew 1.6 mW instead of about 2.7 mW, because the tail carried half its current. The series switch that opens the reference diode in power-down had its source on the diode at 0.77 V, so with its gate at VDD it had 0.85 V of gate drive against a threshold raised by body effect. It passed only 12.7 uA, and the testbench's ideal current source pushed IBIAS to 2.35 V, above the supply. In operating points at ss, a 20 um nfet_01v8 still needed IBIAS at 1.48 V. The switch is now a 20 um nfet_01v8_lvt, which holds IBIAS at 0.82 V at ss with 20 uA in the diode. The convert testbench at ss then gave 10.9 dB and 2.3 mW.

## Powerdown start at the slow corner

In the first full signoff run the powerdown testbench stopped at ss with "timestep too small" 12 ps into the run, at the branch that feeds IBIAS from the testbench's pfet mirror. The runs started with uic, so every node, the mirror's diode included, began at the .ic value or at zero with the supplies already up. The starts are now held by .ic through the operating point and released at time zero, which converges at every corner and still starts every listed node at VSS or at VDD.

## Trim gain against the draw of samples

In run A the trim raised the median isolation at tt by 15.6 dB and 6 of 11 samples gained 12 dB. Changing the reference switch to an lvt device changed the order of the mismatch draws, and in run B the new 11 samples gave 6.9 dB and 5 of 11, which misses both rows. Four of the new samples start below -93 dB at code zero, and the trimmed values lie between -89 and -107 dB. The floor after trim is set by half an LSB (0.33 sigma) and by a residue term whose phase differs from the trim axis by up to 14 degrees between samples, which a single-axis trim cannot reach. The likely source is threshold mismatch in the quad switches, which shifts the commutation instants and puts a term near quadrature into the residue. The LSB cannot shrink without losing the full scale that the passive corners need, so the fix lies in that second term, for example larger switches, and it is not done yet. Both rows stand in the pending list.
