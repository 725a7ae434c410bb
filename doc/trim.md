# Trim

## Network

The residue that the quad leaves at the LO frequency is mostly the DC imbalance of the two pair currents, commutated at the LO rate. It is a current into the IF nodes in phase with the switching, so it is cancelled by an in-phase current and not by a plain capacitor, whose current would be in quadrature. Each of the four T networks (fm_trim) couples an LO pin to an IF node through C1 and C2, with the middle node (MID) shunted to VSS by a resistance R. With the IF node near AC ground, the injected current is

    I = -w^2 C1 C2 R V_LO / (1 + j w R (C1 + C2 + Cp))

so it is in phase with V_LO (or opposite), grows with R, and lags by about w R (C1 + C2 + Cp), where Cp is the string's own node capacitance.

The cross pair (LOP to IFIN, LON to IFIP) and the straight pair (LOP to IFIP, LON to IFIN) inject opposite differential currents, so TRIM4 selects the sign. The idle pair stays at code zero, where it injects what the active pair injects at code zero, so the zero-magnitude code injects nothing differentially.

C1 and C2 are 7.17 um square MIM capacitors (about 107 fF). Both top plates sit on MID, so that the bottom plates and their capacitance to the substrate load the driven LO and IF nodes instead of the string.

## Bank

R is a string of four res_generic_po segments from MID to VSS, the MSB next to MID, each bypassed by an nfet that conducts while its bit is 0. Every segment is built from one unit, a 22.5 by 1.6 um res_generic_po with a row of licon at each end, and every switch from one 3.45 um finger at minimum length. Segment k holds 2^k units (the LSB two units side by side) and its switch 2^k fingers, so every switch is 6.65 times its segment. A step is then r/7.65 for every bit, and it stays binary when the switches and the poly move apart over the corners.

| Bit | Segment | Units | R with heads | Switch | ron | Step |
|---|---|---|---|---|---|---|
| 3 | MID to N1 | 4 in series | 33.9 ohm | 3.45 um, 1 finger | 222 ohm | 4.4 ohm |
| 2 | N1 to N2 | 2 in series | 17.0 ohm | 6.9 um, 2 fingers | 111 ohm | 2.2 ohm |
| 1 | N2 to N3 | 1 | 8.47 ohm | 13.8 um, 4 fingers | 55 ohm | 1.1 ohm |
| 0 | N3 to VSS | 2 side by side | 4.24 ohm | 27.6 um, 8 fingers | 28 ohm | 0.55 ohm |

The string is 54 ohm at code zero. The bank testbench (benches/bank.py) runs the four T networks alone in an AC analysis at 2.41 GHz, the IF nodes held at AC ground, for every signed code, in 200 mismatch draws. A step is taken along each draw's own full-scale axis and counted in that draw's LSB.

| Figure | First bank | tt | ss | ff |
|---|---|---|---|---|
| Worst step error, LSB rms (7 to 8) | 0.902 | 0.144 | 0.146 | 0.144 |
| Monotonic draws of 200, both signs | 166 | 200 | 200 | 200 |
| Code-zero offset, LSB rms | 0.745 | 0.606 | 0.601 | 0.588 |
| Largest phase from code 15, degrees | 3.33 | 1.12 | 1.23 | 1.02 |

These runs were made with 100 fF capacitors, before the full scale was set (below). The steps are ratios of units and switches, so the capacitor size does not enter them. The bank testbench holds MID at a DC current of 1 pA in each direction and averages the two, because at exactly 0 V the sign of a femtovolt decides which terminal the kit's model takes as the source, and its gate capacitances differ between the two.

## Contact heads (R12)

The kit's res_generic_po model has no contact resistance, and a capacitance-only extraction has none either, but on a 1.6 um unit the two heads are more than the body. Every res_generic_po in the schematic therefore carries its two heads in r, and layout/heads.py checks each drawn resistor against it. It counts the licon and mcon over each head in the GDS and adds the poly between the body and the licon row, the licon at 145 ohm and the mcon at 9.3 ohm each (the kit's combined model parameters), and the body at 48.2 ohm per square with the width reduced by 0.056 um. The extraction that the testbenches simulate gets the same heads added to the r of each resistor (layout/annotate.py).

| Resistor | w, l (um) | licon and mcon a head | Head (ohm) | Body (ohm) | Drawn total (ohm) | Schematic (ohm) |
|---|---|---|---|---|---|---|
| quad gate resistors | 1, 18 | 2, 2 | 81.23 | 919.07 | 1081.54 | 1081.57 |
| bank bit 0 | 45, 1.6 | 66, 62 | 2.52 | 1.72 | 4.24 | 4.24 |
| bank bit 1 | 22.5, 1.6 | 66, 62 | 2.52 | 3.44 | 8.47 | 8.47 |
| bank bit 2 | 22.5, 3.2 | 66, 62 | 2.52 | 6.87 | 16.95 | 16.95 |
| bank bit 3 | 22.5, 6.4 | 66, 62 | 2.52 | 13.74 | 33.89 | 33.89 |

The heads are entered at their typical value. The kit's licon resistance rises to 229 ohm at its high resistor corner, which the model cannot follow, so the bank's full scale at ss is somewhat higher in silicon than simulated.

## Residue and range

The figures below come from the trimpath, trimstats and stress testbenches on the extracted core with the 8 ps step, with the names of the runs in the README. The sigma is that of the 96 zero-code residues at tt (run Q), 8.42e-5 of the LO along their principal axis.

| Figure | tt | ss | ff |
|---|---|---|---|
| Full-scale injection (code 15 and code -15), of the LO | 2.52e-4 | 2.86e-4 | 2.05e-4 and 2.28e-4 |
| Full scale in sigma of the tt residue | 2.99 | 3.39 | 2.44 and 2.71 |
| LSB in sigma of the tt residue | 0.20 | 0.23 | 0.16 to 0.18 |
| Injection angle of the negative codes 1 to 15 (degrees) | 3.5 to 6.8 | -0.6 to 3.2 | 7.5 to 20.1 |

The positive codes lie within 0.05 degree of 180 degrees from the negative ones at tt and ss, and up to 3.3 degrees from it at ff (run R). The injection is linear in code to 0.8 % at tt and 1.5 % at ss. At ff it turns by 13 to 15 degrees from code 1 to code 15 and the two signs differ by 10 % at full scale.

Over 96 samples at tt (seeds 1 to 96, `make trimsets`, run Q) the zero-code residue has an rms of -81.5 dB along its principal axis, which lies at -170.8 degrees, and 0.156 of that across it, with a median magnitude of -85.3 dB. The full-scale injection lies at -175.1 degrees, 4.4 degrees from that axis, against an aim of 2 degrees. The same run trims every sample with the production procedure. The median isolation improves by 15.8 dB over the 96 samples, and over 10,000 random sets of 11 samples the median gain is 15.9 dB at the median and 12.3 dB at the tenth percentile, with 91.6 % of the sets at 12 dB or more against an aim of 95 %. Both the axis angle and the minor axis are within the numerical error of the testbenches (Numerical floor). The same seeds gave 2.1 degrees and 0.133 before the second gate's termination was changed (runs H and I), which moved the mismatch-free circuit by about 1e-5 of the LO.

A sample beyond full scale is left partly trimmed, and its held code drifts with supply and temperature. The stress testbench (`make stress`, run L) scales the two samples with the largest residue on either side of the axis (seeds 93 and 40) at ff to a residue of 3.5 sigma, trims them at 1.8 V and 27 C and holds the code. Seed 93 holds -78.2 dB at worst and seed 40 -73.9 dB, both at -40 C, so a residue of 3.5 sigma on the positive side misses the -75 dB limit at ff. Switches of 0.5 um length, which follow the residue's temperature law more closely, held -74.7 dB, and 39 % more full scale (trim capacitors of 7.79 um) held -79.1 dB with full scale near 4.2 sigma at tt, outside the review's 2.5 to 3 sigma (run W; doc/design_notes.md, A 3.5 sigma residue at ff).

The trim axis is the direction of the full-scale injection. The residue's principal axis is taken from the 96 zero-code samples, and the minor axis is its rms across that axis.

## Decomposition

The residue testbench (benches/residue.py, `make residue`) runs the mismatch-free schematic at tt, 1.8 V and 27 C, code zero, once nominal and then once for each mismatch source with that source alone at plus and at minus one sigma, using the kit's own sigma. Each term is half the difference of the two runs. It runs on the schematic because it finds the devices by their schematic names.

| Term | Devices | Magnitude (dB) | From the trim axis (degrees) |
|---|---|---|---|
| pair threshold | 2 | -84.9 | +3.1 |
| quad switch 1 threshold | 1 | -102.2 | 10.7 |
| quad switch 2 threshold | 1 | -111.7 | 55.6 |
| quad switch 3 threshold | 1 | -105.5 | 86.1 |
| quad switch 4 threshold | 1 | -105.9 | 12.4 |
| bank bit 3 segment | 4 | -104.7 | -17.4 |
| bank bit 2 segment | 4 | -107.6 | -23.0 |
| bank bit 1 segment | 4 | -109.8 | -17.6 |
| bank bit 0 segment | 4 | -118.4 | -26.9 |
| follower threshold | 2 | -109.5 | 30.8 |
| load resistor heads | 2 | -112.2 | 29.0 |
| second-gate termination | 1 | -117.7 | -15.0 |

Every other term (trim capacitors and switches, load bodies and capacitors, the coupling capacitors, gate bias resistors, the LO coupling capacitors and resistors, and the follower sinks) is below -119 dB. The power sum is -81.7 dB along the trim axis and -100.2 dB across it (a ratio of 0.11), against -80.3 dB and -94.9 dB in 96 samples of the circuit before the pair was widened. Along the axis the terms account for the samples within 1.5 dB. Across it they account for about half the sampled power.

The quad switch terms are the least certain. A single switch at one sigma moves by about 1.4e-5 of the LO between 40 and 80 ns of one run, and a plus and a minus offset leave residues of the same sign, so part of their effect is of even order and a linear term does not represent it. The bank segments lie 17 to 27 degrees off the axis because a small change of the standing resistance acts along the local slope of the injection against R and not along the full-scale chord. Larger quad switches (24 um by 0.2 um, 0.71 of the threshold sigma) narrowed the across-axis part much less than that, and 32 um by 0.2 um not at all, within the testbenches' numerical error, and they were not kept (doc/design_notes.md, Quad switch size and gate resistance).

The kit draws only a threshold offset for nfet_01v8, scaled by the total width, the length and mult, so the oxide and voff terms that were planned do not exist in its models.

## Numerical floor

This section records how the numerical error of the isolation transient was found. Its size against a converged run, and the figures that the rows rest on, are in Converged reference below.

The transient that measures the residue does not converge with the time step at the level of a mismatch sample. One sample of the first cut read -80.0, -77.3, -78.8, -80.3 and -79.7 dB at maximum steps of 4, 2, 1, 0.5 and 0.25 ps, and neither a tighter reltol (1e-6, also with vntol 1e-9 and chgtol 1e-18), nor a step that divides the LO half period exactly, nor replacing the bank switches by resistors removed the scatter.

The isolation testbenches now run 32 ns with Gear integration and an 8 ps step. Four samples of run E's decks, run through the session at 4, 6 and 8 ps to 40 ns (run G in the README), showed why. At 4 and 6 ps the phasor of one run moves by up to 1e-5 of the LO from one 24-period window to the next. At 8 ps it holds to 1e-7 from 24 to 40 ns on every run of the mismatch-free core and on four of nine sample runs, and moves by up to 1e-5 on the other five, and each run takes a third of the time. Between the step settings the same sample still differs by about 2e-5. Over the 96 samples of run D (4 ps) and run H (the same seeds at 8 ps) the per-sample difference is 2.67e-5 rms and nearly round (1.96e-5 along the residue's axis and 1.81e-5 across it). The minor axis at 8 ps is 1.13e-5, so the numerical error at 8 ps is at most that, and the error at 4 ps is then at least 1.5e-5 on each axis, as large as the whole minor axis that run D measured. The minor axis of run D is therefore mostly numerical, and the one of run H is an upper bound.

The phasor is a least-squares fit of the tone, its harmonics to the eighth, an offset and a ramp over the last 24 LO periods, so that the IF still settling at 32 ns does not leak into the bin. Over 60 ns runs of two samples the fitted phasor at 28 ns was within the step scatter of the one at 60 ns.

At 8 ps the injection of the mismatch-free core with the first quad was linear in code to 1 % (1.69e-5 of the LO for each LSB, run I) and its sign halves agreed to 0.3 %. Trimmed figures below about -95 dB remain at the numerical floor, and a code chosen by the search at one step setting reads a few dB worse at another.

The scatter comes from the simulator's tolerances and not from the step. With reltol 1e-6, vntol 1e-9 and chgtol 1e-18 (run P in the README), the full-scale injection of the mismatch-free core reads the same at 4 and 8 ps within 4e-6 of the LO, and the phasor holds within 3e-6 from window to window. It is 2.53e-4 at -172 degrees with the quad as built and 2.52e-4 at -171 degrees with the larger switches that were tried, so the quad hardly moves it. At the testbenches' reltol 1e-4 the injection with the larger switches reads 2.2e-4 at -148 degrees at 4 ps, 3.1e-4 at -164 degrees at 6 ps and 2.2e-4 at -164 degrees at 8 ps. The default chgtol of 1e-14 C is far above the charge on any node of the core, so the local truncation error never limits the step, and reltol 1e-4 lets the Newton iteration stop 120 uV from the solution on IF nodes that sit near 1.2 V, which is the size of the whole residue. Tighter reltol alone (1e-5 or 1e-6) or chgtol alone (1e-16 or 1e-17) at 8 ps still leaves about 1.5e-5. The tight settings take 30 to 40 times as long, so the isolation testbenches keep reltol 1e-4 and an 8 ps step. With the quad as built they read the full-scale injection within 1.1e-5 of the tight figure (2.50e-4 at -174.7 degrees) and the zero-code residue of sample 1 within 4e-6 of its tight figure, against 9e-6 at 4 ps. With the larger switches the full-scale injection was 4.4e-5 off, which is one reason why they were not kept. A zero-code residue still carries about 1e-5 to 2e-5 of numerical error, so the trim-axis and minor-axis figures are not resolved by these testbenches.

Run U measured the error of the testbenches directly. The zero-code residues of seeds 1 to 32 at tt, rerun from run Q's own decks at 8 ps with the tight tolerances, differ from run Q's by 1.9e-5 of the LO rms, 1.3e-5 along the axis and 1.4e-5 across it. Over those 32 samples the tight residues have a minor axis of 0.053 of the major one (0.042 to 0.066 over 2000 resamplings, fifth to 95th percentile) and a principal axis at -173.5 degrees, against 0.193 and -170.4 degrees for the same samples in run Q, and the tight full-scale injection lies at -172.3 degrees (run P, before the termination changed). The circuit's residue is therefore close to a single axis that the injection meets within about 1 degree, and the minor axis and most of the angle that the testbenches report are their own numerical error. The trim search itself has not been run at the tight tolerances.

The error is larger at ff. At 1.8 V and 27 C the full-scale injection of the mismatch-free core at ff reads 2.05e-4 at -157 degrees at the testbenches' tolerances and moves by up to 2e-5 from one 4 ns window to the next, against 2.22e-4 at -170 degrees, steady within 3e-6, at the tight ones, and the scaled stress sample's zero-code residue is 4e-5 off (run V). Every point at -40 C or at 1.98 V holds its phasor from window to window at the testbenches' tolerances. The turn of the injection with code at ff in the table above is therefore not resolved by run R.

## Converged reference

The isolation testbench runs at reltol 1e-4 with the default chgtol, where a mismatch sample's residue carries 1e-5 to 6e-5 of the LO of numerical error. That is as large as the trimmed figures that the iso, trim_gain and trim_median rows judge, so the testbench alone cannot tell whether the trim works. `make bound` (benches/converged.py with --bound, run as `make converged` before the trim rows took that name) runs the testbench's whole procedure, the search at the trim point and the code held at the corner and at the four extremes, at settings that converge: reltol 1e-6, vntol 1e-9, abstol 1e-12 and chgtol 1e-18, Gear integration, an 8 ps maximum step and a 32 ns stop, with the phasor fitted over the last 24 LO periods as in the testbench. It takes the 11 samples that signoff draws at tt and the mismatch-free circuit, and at ss and ff the three samples whose zero-code residue is largest. On every sample it repeats each run of the procedure with the testbench's settings, which measures the testbench's error against the reference on the same samples and codes.

### Settings

Single runs of the zero code at the trim point on signoff's samples 11 and 5 at tt, the largest and the smallest residue (run Y in the README), differ from the reference settings as follows. CPU seconds are for one 32 ns run.

| Settings | Sample 11 | Sample 5 | CPU s |
|---|---|---|---|
| testbench: reltol 1e-4, default vntol and chgtol, Gear, 8 ps | 6.9e-6 | 1.9e-5 | 7 |
| reltol 1e-6 | 1.4e-5 | | 22 |
| reltol 1e-6, vntol 1e-9 | 9.8e-6 | | 26 |
| reltol 1e-6, vntol 1e-9, trapezoidal, 2 ps | 1.6e-5 | | 32 |
| reltol 1e-4, fixed 1 ps step | 5.3e-5 | | 55 |
| reltol 1e-6, vntol 1e-9, fixed 1 ps step | 4.8e-5 | 1.2e-5 | 55 |
| reltol 1e-6, vntol 1e-9, fixed 0.5 ps step | 1.1e-5 | | 103 |
| VSS at -1.23 V, reltol 1e-5, vntol 1e-8, chgtol 1e-18 | 1.2e-5 | 1.7e-5 | 66 |
| reltol 1e-6, vntol 1e-9, abstol 1e-15, chgtol 1e-18 | 1.4e-6 | 5.0e-6 | 267 |
| reference: reltol 1e-6, vntol 1e-9, chgtol 1e-18 | 0 | 0 | 258 |
| reltol 1e-7, vntol 1e-10, chgtol 1e-19 | 2.8e-6 | 2.0e-6 | 1490 |

A fixed step is no cure. At 1 ps the phasor moves by 5e-5 whatever the reltol, because 415 steps fit one LO period almost exactly, so every period samples the same instants. The error of the testbench is not Newton's alone either: reltol 1e-6 at the 8 ps step still leaves 1e-5. Only the step control by the charge tolerance (chgtol 1e-18 with reltol 1e-6) settles it, at about 0.27 ps a step, which costs 37 times the testbench's run. Tolerances ten times tighter again (reltol 1e-7, vntol 1e-10, chgtol 1e-19) read the two samples within 2.8e-6 and 2.0e-6 of the reference, at 5 times its cost.

Three details of the deck decide whether such runs finish. An abstol of 1e-15 A stops a run at reltol 1e-7 40 fs in with 'timestep too small' at the decoder's power-down nodes (PD, PDB), as it did at reltol 1e-6 on 4 of 11 samples of another draw, so abstol stays at 1e-12 in the reference and in its check. A run at reltol 1e-7 stops the same way when the tolerances are set by an option line after the reset, or when the macro's VSS sits on a 0 V source, so the deck is read with the tolerances of its main runs (the header's reltol is taken out) and stays on the simulator's ground unless the ground is moved. At the reference's own settings, two samples of run AA whose decks had both (samples 1 and 5 at tt) stopped the same way in a later run, and they were rerun with the tolerances in the deck and VSS on the simulator's ground, which carried every other run through.

### Convergence

The reference's own error was measured in two ways. Run Z ran samples 11, 9 and 5 at tt (the largest, a median and the smallest residue) for 128 ns at the reference's settings and at the testbench's, and fitted the phasor over every 24-period window ending between 32 and 128 ns. At the reference's settings the windows scatter by 3.2e-6 to 3.8e-6 of the LO rms (6.4e-6 at most) about a fit over the last 240 periods, and the window ending at 32 ns lies 1.9e-6, 4.5e-6 and 2.6e-6 from it. A fit over the last 96 periods of a 64 ns run lies within 1.6e-6 of it on all three samples. At the testbench's settings the windows scatter by 1.5e-5 rms on samples 11 and 5, and even the 240-period fit stays 4.5e-6 to 1.6e-5 from the reference's, so the testbench's error is a bias of each run and not a scatter that a longer fit would average out.

Run AA then checked the reference on three samples at tt, chosen by their zero-code residue at the testbench's settings (11, 4 and 5, the largest, a median and the smallest), against tolerances ten times tighter (reltol 1e-7, vntol 1e-10, chgtol 1e-19) at the zero code, the trimmed code and the worst held value, and against a stop four times longer (128 ns) at the zero code.

| Sample at tt | Run | Reference (of the LO) | Ten times tighter | Four times longer |
|---|---|---|---|---|
| 11, largest residue | code 0 | 1.04e-4 | 3.3e-7 | 8.9e-7 |
| 11 | code -6, trimmed | 7.0e-6 | 6.6e-6 | not run |
| 4, median residue | code 0 | 7.05e-5 | 1.7e-6 | 2.8e-6 |
| 5, smallest residue | code 0 | 2.07e-5 | 2.0e-6 | 6.6e-6 |
| 5 | code +1, trimmed | 1.9e-6 | 2.6e-6 | not run |
| 5 | code +1 at 1.62 V and 85 C, worst held | 6.6e-6 | 3.2e-6 | not run |

Four of the six runs with tighter tolerances and two of the three with the longer stop agree within the aim of 3e-6, and the others differ by 3.2e-6 to 6.6e-6, about the scatter of a 24-period window at these settings (run Z), so the reference is good to about 7e-6 of the LO and not to the aim. The longer stop was run at code zero only, and the tighter check of sample 4's trimmed and worst held values and of sample 11's worst held value was stopped unfinished, for their CPU time of 25 minutes a run. With 6.6e-6 taken on both sides of every gain of run AA at tt, fewer than half of the 11 samples would gain 12 dB, so the trim_gain verdict of the 24-period reference does not hold within its own error. The trim rows therefore rest on longer fits (Trim rows on the transistors, below).

### The testbench against the reference

Three cheaper arrangements were run beside the reference on the nine checked runs, the zero code, the trimmed code and the worst held value of samples 11, 4 and 5 at tt (run AA). The errors are against the reference in units of the LO.

| Arrangement | Largest error | Rms error | CPU s a run |
|---|---|---|---|
| the testbench: reltol 1e-4, Gear, 8 ps | 3.0e-5 | 1.5e-5 | 8 |
| 1. VSS at -1.23 V, the testbench's tolerances | 8.9e-6 | 5.6e-6 | 6 |
| 2. VSS at -1.23 V, reltol 1e-5 | 7.0e-5 | 3.8e-5 | 12 |
| 3. VSS at -1.23 V, reltol 1e-5, vntol 1e-8, chgtol 1e-18 | 2.1e-5 | 1.3e-5 | 71 |

None comes within the aim of 3e-6. Moving the macro's ground to the IF common mode, so that reltol no longer scales with the 1.2 V of the IF nodes, cuts the error by three at no cost, but leaves three times the aim. Its level was set once, from the IF common mode at the trim point, and not from each point's own. Tightening reltol alone makes it worse, and reltol, vntol and chgtol together cost nine times the testbench's run without reaching it. What settles the rest is the step control by the charge tolerance together with a tight reltol (run Y): without chgtol 1e-18 even reltol 1e-6 leaves 1e-5, and with it the step falls to about 0.27 ps, which is the reference's cost. A shorter stop saves little, because at the reference's settings the window ending at 24 ns is still 5.1e-6 from the one ending at 32 ns on sample 11 (run Z), and the procedure needs its ten runs a sample. At 37 times the testbench's cost, the reference's settings would take CI's isolation and trimstats testbenches from about 50 to about 1800 CPU minutes.

### Error bound

CI keeps the testbench. Every trimmed and held value that the isolation testbench prints is the magnitude of the measured feedthrough plus the testbench's largest error against the reference at that corner over the zero-code, trimmed and held runs of run AA (isolation.py, ERROR_BOUND; the full-scale codes, which only steer the search, are left out): 4.9e-5 of the LO at tt, 2.3e-5 at ss and 3.8e-5 at ff, rounded up from 4.87e-5, 2.25e-5 and 3.76e-5. A trim gain is taken with the bound on both sides, 20 log((|z| - b) / (|t| + b)) for a zero-code value z, a trimmed value t and a bound b, because either value may be off by b. Where the bound is as large as the zero-code value, that value may be nothing and the sample shows no gain. The trimstats testbench takes trim_hit_share and the median gain the same way, from the bounded zero-code and trimmed values of every sample, and with --model (`make modelcheck`) on a model of each sample with the model's own bound (doc/model.md, Per-sample feedthrough), which is too costly for CI. A corner that the reference did not run, such as the crossings, takes the largest of the three. The mismatch-free circuit has its own bound, 1.1e-5 (1.06e-5 measured, at its neighbouring codes; 4.1e-6 at code zero), because its symmetry cancels most of the error.

### Figures

Run AA, at the reference's settings, over the samples named above:

| Figure | tt, 11 samples | ss, 3 largest residues | ff, 3 largest residues |
|---|---|---|---|
| Zero-code isolation, median | -84.4 dB | -82.7 dB | -80.6 dB |
| Trimmed at 1.8 V and 27 C, median | -103.9 dB | -101.6 dB | -103.2 dB |
| Worst held value, iso | -92.4 dB (sample 10, 1.62 V, -40 C) | -92.7 dB (sample 11, 1.62 V, -40 C) | -90.6 dB (sample 10, 1.62 V, 85 C) |
| Samples gaining 12 dB or more, trim_gain | 11 of 11 | 3 of 3 | 3 of 3 |
| Median gain, trim_median | 19.5 dB | | |
| Mismatch-free circuit, worst held value, iso_floor | -104.8 dB (1.98 V, -40 C) | | |
| Testbench's largest error, zero-code, trimmed and held runs | 4.87e-5 | 2.25e-5 | 3.76e-5 |
| Testbench's largest error, full-scale codes | 8.5e-5 | 8.3e-5 | 9.1e-5 |

Every row that the isolation figures decide is met at the reference's settings, with more than 15 dB of margin on the iso row. The gains run from 13.5 to 32.9 dB at tt. The 11 zero-code residues at tt have an rms of 6.1e-5 of the LO (-84.3 dB) along their principal axis, which lies at -172.5 degrees, and 0.046 of that across it. The full-scale injection of the mismatch-free circuit lies at -172.3 degrees (code +15) and -173.2 degrees (code -15), so the residue's axis is within 0.7 degree of the trim axis, and the single-axis trim reaches nearly all of it. Run U's 32 samples at the earlier tight settings gave 0.053 and about 1 degree.

### Trim rows on the transistors

`make converged` (benches/converged.py, run AL) gives both trim rows on the extracted core at tt, over the 11 samples that signoff draws (seeds 1 to 11), and the mismatch-free circuit's held values for iso_floor. Each sample is trimmed by the production search with every run at the reference's settings (a 24-period fit at a 32 ns stop), so that every value that the search compares has one precision. Its zero and kept codes are then measured again with a 96-period fit at a 64 ns stop, and the kept code is held at the four supply and temperature extremes at the reference's settings. The mismatch-free circuit is held with the long fit too, because its values lie near the bound. The held values and the trim rows refer to the code that this one search keeps.

The long fit was checked on samples 11, 4 and 5 (the largest, a median and the smallest residue) at their zero and kept codes, against a 240-period fit at a 128 ns stop and against the same 96-period fit with the macro's VSS at -1.23 V. The differences, in units of the LO:

| Sample | Code | Long fit | 128 ns, 240 periods | VSS at -1.23 V |
|---|---|---|---|---|
| 11 | 0 | 1.053e-4 at -172.0 deg | 1.54e-6 | 1.53e-6 |
| 11 | -6, kept | 2.05e-6 at -167.9 deg | 0.99e-6 | 2.05e-6 |
| 4 | 0 | 7.14e-5 at -177.2 deg | 1.47e-6 | 1.42e-6 |
| 4 | -4, kept | 6.76e-6 at 104.1 deg | 0.98e-6 | 0.24e-6 |
| 5 | 0 | 1.92e-5 at 4.5 deg | 0.96e-6 | 2.35e-6 |
| 5 | +1, kept | 2.86e-6 at -53.4 deg | 1.40e-6 | 2.62e-6 |

The largest difference, 2.62e-6, is the bound b of the figures below, against an aim of 2e-6. Every gain takes it on both sides (Error bound). Without the bound the same runs give 0.91 and 19.3 dB.

| Sample | Zero code | Kept code | Trimmed | Gain | Gain with b | Worst held (reference's settings) |
|---|---|---|---|---|---|---|
| 1 | -83.22 dB | -4 | -120.53 dB | 37.32 dB | 25.41 dB | -100.31 dB |
| 2 | -84.37 dB | -4 | -101.11 dB | 16.74 dB | 14.09 dB | -95.89 dB |
| 3 | -83.69 dB | +4 | -107.70 dB | 24.01 dB | 19.38 dB | -96.87 dB |
| 4 | -82.93 dB | -4 | -103.40 dB | 20.47 dB | 17.30 dB | -97.72 dB |
| 5 | -94.35 dB | +1 | -110.86 dB | 16.51 dB | 9.58 dB | -103.65 dB |
| 6 | -86.89 dB | +3 | -103.64 dB | 16.74 dB | 13.31 dB | -97.25 dB |
| 7 | -91.88 dB | -1 | -103.32 dB | 11.44 dB | 7.67 dB | -103.09 dB |
| 8 | -84.49 dB | -4 | -101.60 dB | 17.11 dB | 14.34 dB | -93.65 dB |
| 9 | -87.04 dB | -3 | -105.28 dB | 18.24 dB | 14.30 dB | -101.94 dB |
| 10 | -83.10 dB | +4 | -103.51 dB | 20.40 dB | 17.19 dB | -92.36 dB |
| 11 | -79.55 dB | -6 | -113.76 dB | 34.20 dB | 26.83 dB | -92.45 dB |

| Row | Limit | Run AL (E) |
|---|---|---|
| trim_gain, share of samples gaining 12 dB with b | at least 0.5 | 0.82 (9 of 11) |
| trim_median, median gain with b | at least 12 dB | 15.97 dB (zero-code median -84.37 dB, trimmed median -103.64 dB, before b) |
| iso, worst held value of the 11 samples | at most -75 dB | -92.36 dB (sample 10, 1.62 V, -40 C) |
| iso_floor, mismatch-free circuit, worst held value | at most -100 dB | -105.17 dB (1.62 V, -40 C), -101.79 dB with b added |

Both trim rows are met on the transistors with the bound on both sides. Samples 5 and 7 miss 12 dB with the bound, because their zero-code residues (1.9e-5 and 2.5e-5) are the two smallest, near one LSB (1.69e-5), and sample 7 misses without it too. Its search kept code -1, which read 3.5e-6 with the 24-period fit and reads 6.8e-6 with the long one, so the search's own precision (about 5e-6) can cost a small residue its gain. The held values come from 24-period fits, good to about 5e-6, which is 17 dB under the iso row's limit at the worst held value. The mismatch-free circuit reads 1.9e-6 at code zero, below the bound, so its trim shows no gain, and the search kept code 0.

Run AL took 1826 CPU minutes (30.4 CPU hours), 4 hours 24 minutes on seven workers of an 8-core machine. With seven runs sharing it, a 32 ns run took 8.5 CPU minutes on average, a 64 ns run 19 and a 128 ns run 34, so a sample costs about 115 CPU minutes (ten 32 ns runs and two 64 ns runs), the mismatch-free circuit about 140 and the check 333.

Run AL's folder was not kept, so `make converged` was run again on the same circuits and code (run AN) for the datasheet's plot. It gave every figure above to the printed digit, the bound (2.624e-6), both trim rows, the held values and the floor, so the run repeats exactly. Its log, simulator output, is not committed; the figures above and the plot are what it leaves. It took 1238 CPU minutes summed over its 153 runs (114 runs of 32 ns at 5.9 CPU minutes on average, 33 of 64 ns at 13.1 and 6 of 128 ns at 22.0), 3 hours 35 minutes on seven workers, with CI sharing the cores for its first 55 and its last 20 minutes; with less sharing than run AL its runs cost about two thirds as much CPU time.

## Procedure

The production procedure is fatmixer/trim.py, and the isolation testbench runs the same code. It works in signed magnitude from -15 to +15 and maps to TRIM4..TRIM0 only at the pins (positive codes set TRIM4). With RF off it measures the complex feedthrough at codes 0, +15 and -15. Each measurement is a single-bin DFT of IFP - IFN and of LOP - LON at f_LO over the last 24 whole LO periods of the record, and the feedthrough is their ratio. The procedure then interpolates linearly on each side to the real code that minimises the magnitude of the interpolated feedthrough, keeps the side with the smaller prediction, rounds it, measures that code and its two neighbours, and keeps the best. It takes at most six measurements. The code is found at 1.8 V and 27 C and then held.

In the isolation testbench each measurement is a 32 ns transient with an 8 ps step in one ngspice session a sample, with alterparam and reset between codes and supplies, which keep the sample's mismatch draw. The deck is read with the tolerances of its runs (benches/isolation.py, TESTBENCH and REFERENCE), and a test holds the testbench's to those whose error run AA measured. The session sends the kit's compatibility lines before it reads the deck, so that its samples are those of the plain decks.
