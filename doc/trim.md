# Trim

## Network

The residue that the quad leaves at the LO frequency is the DC imbalance of the two pair currents, commutated at the LO rate. It is a current into the IF nodes in phase with the switching, so it is cancelled by an in-phase current and not by a plain capacitor, whose current would be in quadrature. Each of the four T networks (fm_trim) couples an LO pin to an IF node through C1 and C2 of 100 fF each, with the middle node shunted to VSS by a resistance R. With the IF node near AC ground, the injected current is

    I = -w^2 C1 C2 R V_LO / (1 + j w R (C1 + C2 + Cp))

so it is in phase with V_LO (or opposite), grows with R, and lags by about w R (C1 + C2 + Cp), where Cp is the string's own node capacitance.

The cross pair (LOP to IFIN, LON to IFIP) and the straight pair (LOP to IFIP, LON to IFIN) inject opposite differential currents, so TRIM4 selects the sign. The idle pair stays at code zero, where it injects exactly what the active pair injects at code zero, so the zero-magnitude code injects nothing differentially.

R is a string of four res_generic_po segments from MID to VSS, each bypassed by a 20 um nfet that conducts while its bit is 0. A bypass switch is about 38 ohm, so a segment cannot be chosen as its binary weight alone. Each segment is solved so that opening its switch adds exactly its binary step of 1.4 ohm, which gives r = x/2 + sqrt(x^2/4 + x ron) for a step x. The string's resistance at code zero, about 45 ohm, is mostly the switches, and it sets most of the lag, so the lag changes little with code. The MSB sits next to MID because the channel capacitance of the conducting switches shunts every segment below them and adds lag to the low segments.

| Bit | Segment | res_generic_po | Step |
|---|---|---|---|
| 3 | MID to N1 | w = 1.75 um, l = 1 um, 27.5 ohm | 11.2 ohm |
| 2 | N1 to N2 | w = 2.7 um, l = 1 um, 17.9 ohm | 5.6 ohm |
| 1 | N2 to N3 | w = 4 um, l = 1 um, 12.1 ohm | 2.8 ohm |
| 0 | N3 to VSS | w = 5.9 um, l = 1 um, 8.2 ohm | 1.4 ohm |

Contact resistance is not in these values and must be checked by hand on the drawn segments, because a capacitance-only extraction does not show it.

The residue lags the LO by the quad's commutation delay, which a 840 ohm res_generic_po in series with each pair of quad gates sets to about the injection's lag.

## Phase and range at typical

The table gives the change of the output feedthrough (IFP - IFN over LOP - LON) from code zero for each signed code, from the trimpath testbench on the mismatch-free circuit at tt, 1.8 V and 27 C (run C in the README). The residue axis is the mean phase, folded to -90..90 degrees, of the samples at tt whose residue at code zero is large enough for the pair mismatch to dominate. In run B that is the five samples above -85 dB, with an axis of 13.9 degrees (spread 4.8 to 22.4). In run A, with another draw of samples, the five above -80 dB gave 8.8 degrees (spread 5.7 to 13.9).

| Code | Change | Angle (deg) | From the axis of run B (deg) | From the axis of run A (deg) |
|---|---|---|---|---|
| +1 | 4.54e-5 | -176.8 | -10.7 | -5.6 |
| -1 | 4.48e-5 | 3.6 | -10.4 | -5.2 |
| +2 | 9.41e-5 | -173.0 | -6.9 | -1.8 |
| -2 | 9.33e-5 | 6.5 | -7.4 | -2.3 |
| +4 | 1.89e-4 | -170.4 | -4.3 | 0.8 |
| -4 | 1.87e-4 | 9.5 | -4.4 | 0.7 |
| +8 | 3.90e-4 | -167.9 | -1.8 | 3.4 |
| -8 | 3.88e-4 | 12.2 | -1.7 | 3.4 |
| +15 | 7.22e-4 | -170.2 | -4.1 | 1.0 |
| -15 | 7.11e-4 | 9.7 | -4.2 | 0.9 |

The matching rule of the design review (finding R4) asks for the injection within 5 degrees of the residue over magnitudes 1 to 8 and within 10 degrees at full scale. Full scale meets it against either axis. Over magnitudes 1 to 8 it is met at 4 and 8 against both, but codes 1 and 2 miss against the axis of run B (by up to 5.7 degrees) and code 1 misses against that of run A (by 0.6 degree). The residue's own axis moves by 5 degrees between the two draws and spreads by up to 18 degrees between samples, so the rule is not met in a way that holds for every draw.

The rms of the untrimmed residue over the 11 samples at tt is 1.37e-4 of the LO (-77.3 dB) in run A, so full scale is 5.3 sigma and the LSB is 0.33 sigma. The step grows by about 8 % from code 1 to code 8 (4.54e-5 a code at 1, 4.87e-5 at 8), which the neighbour check of the procedure absorbs. Full scale against the passive corners (finding R9) is not simulated yet.

| Attempt | Change | Result |
|---|---|---|
| 1 | 50 fF capacitors, 5 to 40 ohm segments with the LSB next to MID | full scale 1.7 sigma, steps far from binary, angle over codes spread by 60 degrees |
| 2 | 100 fF capacitors, segments solved against the switch, MSB next to MID | full scale 4.3 sigma, angle within 6 degrees over codes, residue 21 degrees ahead of the injection |
| 3 | 610 ohm, then 840 ohm in series with the quad gates | residue axis moved to within a few degrees of the injection's, as in the table above |

## Procedure

The production procedure is fatmixer/trim.py, and the isolation testbench runs the same code. It works in signed magnitude from -15 to +15 and maps to TRIM4..TRIM0 only at the pins (positive codes set TRIM4). With RF off it measures the complex feedthrough at codes 0, +15 and -15. Each measurement is a single-bin DFT of IFP - IFN and of LOP - LON at f_LO over the last 24 whole LO periods of the record, and the feedthrough is their ratio. The procedure then interpolates linearly on each side to the real code that minimises the magnitude of the interpolated feedthrough, keeps the side with the smaller prediction, rounds it, measures that code and its two neighbours, and keeps the best. It takes at most six measurements. The code is found at 1.8 V and 27 C and then held.

In the isolation testbench each measurement is a 40 ns transient in one ngspice session a sample, with alterparam and reset between codes and supplies, which keep the sample's mismatch draw. Gear integration is used because trapezoidal ringing moved a residue of this size by about 1 dB between windows.
