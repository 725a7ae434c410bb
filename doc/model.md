# Behavioural model

fatmixer/model.py describes the mixer by four figures: conversion gain, two-tone IIP3, the DSB noise figure and the LO-to-IF feedthrough against signed trim code. Its parameters are figures of block runs that the model testbench (benches/model.py, `make model`) makes at one corner on the extracted core, through signoff's header and netlist. The same testbench then runs its own whole-circuit conversion transient, so that the model's gain can be held against the transistors' at the same corner (model_agreement). Every block run is a plain ngspice deck in the run's folder, so each can be rerun by hand. The trim rows have a model of each mismatch sample as well (Per-sample feedthrough, below), which `make modelcheck` runs.

## Block runs

| Block | Circuit state | Analysis | Parameter |
|---|---|---|---|
| lo | LO driven, RF terminated | AC at 2.41 GHz | LO peak at the quad's gates (0.26 V at tt) |
| rf | LO terminated, both quad source nodes shorted to ground at RF through 1 nF and a sense source | AC at 2.40 GHz | Gm, the pair's differential drain current per RF pin volt, and the pin's and gates' transfer |
| quad | a differential 50 uA current at 2.40 GHz fed into the quad source nodes in place of the pair's, LO at 0 dBm | transient, 100 ns window after 40 ns | k_sw, from the 10 MHz output |
| load | quad held switched (gates at VLO plus and minus the LO's peak), a differential current into the IF nodes | AC at 10 MHz and 2.41 GHz, DC sweep of +-0.4 mA | Z_L and A_buf at f_IF, and the IF pins' third-order coefficient against IF current |
| pair | quad held switched, both pair gates driven apart from VRF | DC sweep of +-0.12 V | the pair's first and third-order coefficients |
| steer | a 10 uA imbalance at the quad source nodes, the gates held apart by a static drive | DC sweep | the quad's steering against its gate drive |
| noise | quad held switched, IF nodes shorted through sense sources | .noise at 2.40 GHz and 10 MHz | the transconductor's and the source's noise as it leaves the quad |
| switching | the gates held apart by 16 static drives from 0 to the LO's peak | .noise at 10 MHz at each drive | the IF pins' noise over the LO cycle |
| feed | mismatch-free, LO driven, each trim code in turn, and once more with 1 fF from a quad gate to an IF node | AC at 2.41 GHz | the cross path against code and the gate-drain term |

Holding the quad's gates with sources from VLO, rather than driving the LO pins, is needed because the LO is AC-coupled. The gates are moved in opposite directions, so the bias resistors' currents cancel at VLO. For the same reason the pair's gates are driven apart from VRF, because a single driven gate draws its bias resistor's current out of the 20 uA bias stack and pulls VRF down (doc/design_notes.md, Model block runs).

## Conversion gain

The gain from the RF pin to the IF pins is (2/pi) Gm |Z_L(f_IF)| A_buf(f_IF) k_sw, with Gm the differential short-circuit drain current of the pair per RF pin volt and Z_L the impedance of one IF node for a differential current. k_sw is the quad's IF output in the quad run over that of ideal commutation of the same current. It holds the LO's finite slope, the current that the quad source nodes' capacitance takes at each crossing and the pair's output impedance. The quasi-static k_sw, taken from the steering curve under a sine of the LO's peak, is printed beside it (k_sw_static). It is 0.94 at every corner, against 0.79 to 0.80 from the quad run, and the first cut of the model, which took k_sw from it, read 0.85 dB above the transistors at tt.

Figures of run AC, the core extracted:

| Figure | tt, 1.8 V, 27 C | ss, 1.62 V, -40 C | ff, 1.98 V, 85 C |
|---|---|---|---|
| Gm | 4.92 mS | 5.72 mS | 4.41 mS |
| Z_L at 10 MHz | 1186 ohm | 1301 ohm | 1052 ohm |
| A_buf at 10 MHz | 0.951 | 0.946 | 0.951 |
| k_sw, quad run | 0.795 | 0.790 | 0.801 |
| k_sw_static | 0.940 | 0.944 | 0.938 |
| LO peak at the gates | 0.260 V | 0.250 V | 0.266 V |
| Conversion gain, model (M) | 8.97 dB | 10.98 dB | 7.05 dB |
| Conversion gain, transistors (E) | 9.22 dB | 11.16 dB | 6.98 dB |
| cg_error_db (model_agreement, at most 0.5 dB) | 0.25 dB | 0.17 dB | 0.07 dB |

The two transients were repeated at tt with reltol 1e-6, vntol 1e-9 and chgtol 1e-18 and with their window 100 ns later (run AH). At the tighter tolerances the quad run's output falls by 0.09 dB and the transistors' gain by 0.11 dB (9.11 dB), so the model's error stays at 0.23 dB. With the later window the quad run moves by 0.003 dB at the testbench's tolerances, and the conversion transient by 0.0002 dB at the tighter ones. cg_error_db is the magnitude of the model's gain less the transistors'. The signed difference is printed as cg_error_signed_db (-0.25, -0.17 and +0.07 dB). The transistors' figure is the convert testbench's measurement, repeated inside the model testbench because testbenches share no results.

## IIP3

The pair's drain current against its differential gate voltage is fitted with an odd and even polynomial of degree 7 over +-60 mV, and its first and third coefficients give the gate amplitude at the intercept, sqrt(4/3 |a1/a3|). The IF pins' voltage against a differential current into the IF nodes is fitted in the same way over +-0.3 mA, which gives the load's intercept in IF current, referred to the RF pin by the IF current per pin volt, (2/pi) k_sw Gm. The two intercepts are combined as stages in cascade with their products adding in phase, 1/A^2 = 1/A_gm^2 + 1/A_load^2, and referred to the source's available power through the pin's transfer at 2.40 GHz. The coefficients are quasi-static. The tail node's capacitance at 2.4 GHz is not in them.

| Figure (run AC) | tt | ss | ff |
|---|---|---|---|
| Transconductor intercept at the RF pin | 0.51 V | 0.43 V | 0.55 V |
| Load intercept at the RF pin | 6.7 V | 1.44 V | 12.0 V |
| IIP3, model (M), at least -10 dBm | -1.8 dBm | -3.6 dBm | -1.1 dBm |

At ss the IF pins sit 0.28 V above VSS, so the follower's sink nears its triode edge on the negative swing, and the load's compression costs 0.4 dB of IIP3 there.

## Two-tone check of the IIP3

The model's IIP3 is checked against a two-tone transient of the whole circuit with the core extracted (benches/twotone.py, `make twotone`): tones of equal available power at 2.400 and 2.390 GHz in one 50 ohm source, the LO at 0 dBm, code zero, the IF pins loaded as in the convert testbench. The fundamental is read at 20 MHz and the lower third-order product (2 x 2.390 - 2.400 GHz) at 30 MHz, by a single-bin DFT over 50 to 150 ns, and IIP3 = P_in + (P_fund - P_IM3)/2. An IIP3 counts only where the product rises with a slope of 3 plus or minus 0.3 and the fundamental with a slope of 1 plus or minus 0.1 between two levels at least 5 dB apart.

| Corner (run AG) | IM3 at -30 and -20 dBm a tone | IM3 slope | Fundamental slope | IIP3, transistors (E) | Valid | IIP3, model (M, run AC) |
|---|---|---|---|---|---|---|
| tt | -54.0 and -33.7 dBc | 2.99 | 0.95 | -3.0 dBm | yes | -1.8 dBm |
| ss | -50.7 and -29.6 dBc | 3.04 | 0.93 | -4.7 dBm | yes | -3.6 dBm |
| ff | -56.6 and -34.9 dBc | 3.12 | 0.96 | -1.7 dBm | yes | -1.1 dBm |

The IIP3 is taken from the -30 dBm level. The model reads 0.6 to 1.2 dB above the transistors, because its coefficients are quasi-static and leave out the IF stage's own products at 30 MHz, which the 40 and 50 MHz sum products (about -86 dBV at -30 dBm, rising with a slope near 2.9) show to be a sizeable part of the measured IM3. At the converged settings (reltol 1e-6, vntol 1e-9, chgtol 1e-18) the product moves by 0.2 dB at tt and ss.

The testbench runs at reltol 1e-5, vntol 1e-8 and chgtol 1e-18 with a 4 ps maximum step. At the isolation testbench's tolerances (reltol 1e-4, default chgtol) the 30 MHz bin reads a floor rather than intermodulation (F11 in doc/design_review.rst): -68.4 dBV at -30 dBm against a product of -82 dBV, and the bins from 40 to 100 MHz read -65 to -84 dBV at every level. With the RF off every bin from 10 to 100 MHz reads -116 dBV or below, two windows 100 ns apart agree within 0.07 dB, and resampling at 0.5 or 4 ps changes nothing, so neither settling nor the DFT makes the floor. A single tone puts lines on every odd harmonic of 10 MHz, strongest at 70 MHz, which no smooth nonlinearity does: the integration error at the LO's edges turns with the phase between RF and LO once per 10 MHz period. Tightening reltol alone leaves it (-68.4 dBV at 1e-5, -77.1 dBV at 1e-6 with vntol 1e-9), a 0.5 ps step lowers it to -81.7 dBV at eight times the cost, and chgtol 1e-18 brings the 30 MHz bin to the product (-82.2 dBV) with the empty bins at -95 to -108 dBV. The check is valid from -30 dBm a tone, where the product lies at least 9 dB above that floor at tt, up to -20 dBm, where the fundamental is compressed by 0.4 to 0.7 dB. Below about -33 dBm the product comes within 10 dB of the floor. The floor was measured at tt only.


## Noise figure

ngspice has no periodic noise analysis, so the DSB noise figure is an estimate from two kinds of .noise run. The transconductor's noise and the source's own are taken at 2.40 GHz as the current that leaves a quad held switched, with the IF nodes shorted at RF through sense sources. The quad moves this noise to the IF from the RF and image bands with the signal's conversion, and from the third and fifth harmonic bands, taken as white, with a ninth and a twenty-fifth of it. Shorting the quad source nodes instead would add the switches' own noise at its largest, because their sources would then be grounded. The loads, the followers and the switches are taken at the IF pins at 10 MHz with the gates held apart by each of 16 static drives from zero to the LO's peak, averaged over a sine LO. At each drive the pair's own noise near 10 MHz, which a held quad passes and a running LO moves away from the IF, is taken out by the square of the steering. The source is counted at 290 K in the two signal bands.

| Figure (run AC) | tt | ss | ff |
|---|---|---|---|
| DSB noise figure, estimate (M), stretch row at most 16 dB | 17.9 dB | 15.9 dB | 19.4 dB |

At tt the transconductor's noise leaving the quad is 22 times the source's (4.0e-22 against 1.8e-23 A^2/Hz), which alone sets about 14.4 dB. The switches, averaged over the cycle, add the rest. The stretch row gates nothing and stands in signoff/pending (nf-stretch).

## Feedthrough against code

The feedthrough at the IF pins over the LO at the pins is the phasor sum of three terms: the switched imbalance (a pair offset, turned by the pair's gm into a current imbalance that the quad switches at the LO rate), the gate-drain term (a capacitance asymmetry between a quad gate and the IF nodes), and the trim networks' cross path at the signed code. The switched term is taken from the quad run with a 25 uA imbalance and no RF current, per volt of offset, and the other two from the feed run, all on the circuit without mismatch. At tt the switched term is 0.076 of the LO per volt of pair offset at 10.8 degrees, and the gate-drain term 4.9e-5 of the LO per femtofarad at -86.9 degrees, so the two are 98 degrees apart and any residue splits into one real sum of them.

The cross path against code at tt, beside the injection that the trimpath testbench measures in a transient of the same circuit (run AE), in units of the LO:

| Code | Model (run AD) | Angle | trimpath (run AE) | Angle |
|---|---|---|---|---|
| +1 | 1.679e-5 | -170.5 | 1.691e-5 | -176.5 |
| -1 | 1.679e-5 | 9.4 | 1.692e-5 | 3.5 |
| +4 | 6.713e-5 | -168.6 | 6.739e-5 | -174.6 |
| -4 | 6.713e-5 | 11.2 | 6.737e-5 | 5.4 |
| +8 | 1.342e-4 | -167.1 | 1.342e-4 | -173.2 |
| -8 | 1.342e-4 | 12.9 | 1.342e-4 | 6.8 |
| +15 | 2.507e-4 | -168.9 | 2.520e-4 | -175.2 |
| -15 | 2.507e-4 | 11.1 | 2.519e-4 | 4.9 |

The magnitudes agree within 0.5 %. The model's angle lies 6 degrees ahead of the transient's at every code, because the feed run takes the IF node's impedance at f_LO with the quad at rest, while in the transient the quad's switches move it through the LO cycle. The held-trim prediction below uses ratios of the cross path between points, in which this offset cancels.

## Per-sample feedthrough (the trim rows)

The trimstats testbench with --model (benches/trimstats.py, `make modelcheck`) takes trim_gain and trim_median from a model of each of signoff's 11 samples at tt, 1.8 V and 27 C, because no transient that CI can afford resolves a trimmed residue near 5e-6 of the LO (doc/trim.md, Converged reference). It was built to hold both rows in CI, but its block runs cost 79 CPU minutes, and CI with it took 262 CPU minutes (run AS), past the budget of 200, so CI keeps the isolation testbench's search and the model is a make target. A sample's feedthrough at a signed code is the phasor sum (fatmixer/model.py, sample_feedthrough)

    F(c) = F0 + sum over terms S_k d_k + (a_g + x_g u) d_g + A Re(D(c) - D0) + B Im(D(c) - D0)

where F0 is the mismatch-free circuit's value at code zero, each S_k the feedthrough per unit of one device's draw d_k (V of threshold or ohm), u half the difference of the two pair thresholds, a_g and x_g the quad gate resistors' own term and their term crossed with the pair's offset, D(c) the differential current that the four T networks inject into the IF nodes at code c with the sample's own network values, D0 the mismatch-free networks' at code zero, and A and B the transfer of that current to the IF pins. Every term comes from a block run of the mismatch-free extracted core at the corner (fatmixer/terms.py), and each sample enters only through its draw, read at an operating point of its own deck (fatmixer/draw.py); no transient of a sample is run.

| Term | Block run | Settings |
|---|---|---|
| F0 | the mismatch-free circuit at code zero | the reference's tolerances, 96-period fit at a 64 ns stop |
| S_k of each pair transistor, quad switch, follower, load resistor and the termination | the device moved by plus and minus ten sigma of the kit's law; the odd part over twice the step | reltol 1e-6, vntol 1e-9, abstol 1e-10, chgtol 1e-18, 24 periods at 32 ns |
| a_g, x_g of the two quad gate resistors | the resistor and the pair's offset each at plus and minus ten sigma, four runs a resistor | as above |
| A, B | a current of 4.5e-4 A peak into each IF node, in phase and in quadrature with the LO, each at plus and minus | as above |
| D(c) | AC at 2.41 GHz of the whole macro with its IF nodes held at AC ground, the code set at the pins, every signed code, with the sample's draw of the network devices | 1 pA nudge into each MID, both signs averaged |

The load resistors' head and body elements take one sensitivity, because they are in series, and the three termination resistors one, scaled by the square of the ratio of their resistances, because they are in parallel. The calibration moves the feedthrough by about 1.1e-2 of the LO, 44 times the full-scale injection, and the block runs fail when it is less than 40 times, so that its own error (about 5e-6 a run) stays under 5e-4 of the transfer (doc/design_review.rst, F20). The transfer is not one complex number: a current in quadrature reaches the pins with 1.013 times the gain of one in phase, 91.9 degrees later. At tt (run AR) the pair transistors give 5.33e-4 and 5.28e-4 of the LO at ten sigma, the quad switches 1.1e-5 to 1.9e-5, the followers 4.4e-6 and 1.1e-6, the load resistors 3.9e-6 and 7.7e-6, the termination 3.1e-6, and the gate resistors 4.5e-6 and 7.1e-6 alone and 7.2e-5 and 7.0e-5 with the pair at ten sigma as well.

The model beside the transistors' long fits of `make converged` (run AN) on the 11 samples, from `make modelcheck` (run AR):

| Sample | Zero code, model | Zero code, transistors | Difference | Kept code, model's search | Kept code, transistors' search | At the transistors' kept code, model | Transistors | Difference |
|---|---|---|---|---|---|---|---|---|
| 1 | -83.57 dB | -83.22 dB | 5.79e-06 | -4 (-105.39 dB) | -4 | -105.39 dB | -120.53 dB | 5.72e-06 |
| 2 | -84.11 dB | -84.37 dB | 5.43e-06 | -4 (-100.08 dB) | -4 | -100.08 dB | -101.11 dB | 3.45e-06 |
| 3 | -83.86 dB | -83.69 dB | 1.36e-06 | +4 (-109.17 dB) | +4 | -109.17 dB | -107.70 dB | 1.60e-06 |
| 4 | -83.05 dB | -82.93 dB | 2.71e-06 | -4 (-99.22 dB) | -4 | -99.22 dB | -103.40 dB | 4.18e-06 |
| 5 | -96.61 dB | -94.35 dB | 7.55e-06 | +1 (-105.81 dB) | +1 | -105.81 dB | -110.86 dB | 7.99e-06 |
| 6 | -86.80 dB | -86.89 dB | 1.52e-06 | +3 (-106.72 dB) | +3 | -106.72 dB | -103.64 dB | 3.05e-06 |
| 7 | -92.72 dB | -91.88 dB | 2.89e-06 | -1 (-104.15 dB) | -1 | -104.15 dB | -103.32 dB | 2.92e-06 |
| 8 | -84.14 dB | -84.49 dB | 3.56e-06 | -4 (-98.73 dB) | -4 | -98.73 dB | -101.60 dB | 5.55e-06 |
| 9 | -86.71 dB | -87.04 dB | 1.79e-06 | -3 (-108.68 dB) | -3 | -108.68 dB | -105.28 dB | 2.17e-06 |
| 10 | -82.58 dB | -83.10 dB | 6.39e-06 | +4 (-101.38 dB) | +4 | -101.38 dB | -103.51 dB | 5.61e-06 |
| 11 | -79.66 dB | -79.55 dB | 2.82e-06 | -6 (-106.39 dB) | -6 | -106.39 dB | -113.76 dB | 4.50e-06 |

The model's search keeps the transistors' code on every sample. The largest difference is 7.99e-6 (sample 5 at its kept code), the model's bound is that plus run AN's b, 1.07e-5, and with it on both sides of every gain the model gives trim_gain 0.09 and trim_median 10.13 dB, both unmet; without the bound it gives 0.82 and 21.3 dB, and with b alone 0.82 and 17.5 dB, against the transistors' 0.82 and 15.97 dB (run AL). The zero-code differences share an offset of +2.9e-6 in quadrature (+3.7e-6 at the kept codes), and two long fits of one sample that differ only by 1e-15 of their values read 2.7e-6 apart, so the differences are about the long fits' own scatter (doc/design_notes.md, The per-sample model of the trim rows). Run AR took 80 CPU minutes of transient runs, 27 of them the long fit of F0, with the linearity run sharing the cores.

`make linearity` (run AQ) ran every moved device at 3 and 10 sigma at the reference's tolerances (abstol 1e-12, 24 periods at 32 ns, 512 CPU minutes). The pair transistors' odd parts per sigma read 5.43e-5 and 5.34e-5 at 3 sigma against 5.30e-5 and 5.29e-5 at 10 sigma, 8.5 and 9.1 % apart, mostly in phase; a 24-period fit at these settings is good to about 5e-6, 2 % of the pair's slope at 3 sigma, so the check resolves the pair and not the smaller terms, whose slopes at 3 sigma (0.2e-6 to 2.2e-6 a sigma) are as large as that error.

## Held trim

The trim is found at 1.8 V and 27 C and held, so the isolation row's margin at the four extremes of supply and temperature is how far the residue and the injection drift apart. The model carries each term by its own law: the switched term by the quad's transfer and the pair's gm at the point, the gate-drain term by its feed run, and the injection by the cross path's ratio at the held code, each taken at the point on the circuit without mismatch. A sample's code-zero residue at the trim point is split into its switched and gate-drain parts, and its held value at another point is predicted from its figures at the trim point alone (fatmixer/model.py, held_value).

Drift of the switched residue and of the full-scale injection, at each point over the trim point (run AD):

| Corner | Point | Residue | Angle | Injection | Angle | Gate-drain term |
|---|---|---|---|---|---|---|
| tt | 1.62 V, -40 C | 1.17 | +5.2 | 1.05 | +1.0 | 1.10 |
| tt | 1.62 V, 85 C | 0.77 | -2.4 | 0.78 | +0.3 | 0.86 |
| tt | 1.98 V, -40 C | 1.50 | -0.6 | 1.36 | +0.2 | 1.21 |
| tt | 1.98 V, 85 C | 0.82 | +1.7 | 0.98 | -1.0 | 0.94 |
| ss | 1.62 V, -40 C | 1.36 | -4.1 | 1.06 | +1.2 | 1.09 |
| ss | 1.62 V, 85 C | 0.79 | -9.8 | 0.75 | +0.4 | 0.85 |
| ss | 1.98 V, -40 C | 1.92 | -3.8 | 1.39 | +0.2 | 1.22 |
| ss | 1.98 V, 85 C | 0.86 | -9.0 | 0.98 | -1.2 | 0.94 |
| ff | 1.62 V, -40 C | 1.37 | +10.5 | 1.05 | +1.0 | 1.09 |
| ff | 1.62 V, 85 C | 0.76 | +7.9 | 0.79 | +0.5 | 0.86 |
| ff | 1.98 V, -40 C | 1.46 | +5.2 | 1.33 | 0.0 | 1.21 |
| ff | 1.98 V, 85 C | 0.84 | +14.3 | 0.99 | -1.0 | 0.94 |

The residue follows the pair's gm, which rises at -40 C and with the supply, and the injection follows the bank's resistance and the switches' on-resistance, which fall at -40 C and at 1.98 V, so the two part most at 1.98 V and -40 C. The single sample of the review of the drawn core (residue 1.28 and injection 1.00 at 1.62 V and -40 C, 1.42 and 1.34 at 1.98 V and -40 C, 0.79 and 0.77 at 1.62 V and 85 C, 1.08 and 0.89 at 1.98 V and 85 C) agrees at 1.62 V and 85 C and at 1.98 V and -40 C in the injection, and reads a residue 0.1 higher at 1.62 V and -40 C and 0.26 higher at 1.98 V and 85 C than the switched term's law gives, where that sample's gate-drain and other parts carry their own laws.

The prediction was compared with the isolation testbench at the converged settings on signoff's samples 1 to 3 at tt (run AD). Each sample was trimmed by the production search at the testbench's settings and then measured at the converged settings at code zero and at its held code, at the trim point and the four extremes. The model predicts both from the sample's two values at the trim point.

| Sample, held code | Point | Code zero, measured | Model | Held, measured | Model |
|---|---|---|---|---|---|
| 1, -4 | 1.62 V, -40 C | -81.5 dB | -81.8 dB | -100.3 dB | -100.3 dB |
| 1, -4 | 1.62 V, 85 C | -85.7 dB | -85.5 dB | -110.4 dB | -112.1 dB |
| 1, -4 | 1.98 V, -40 C | -81.0 dB | -79.6 dB | -102.1 dB | -101.6 dB |
| 1, -4 | 1.98 V, 85 C | -84.4 dB | -84.8 dB | -104.5 dB | -97.7 dB |
| 2, -3 | 1.62 V, -40 C | -82.7 dB | -83.3 dB | -92.6 dB | -94.3 dB |
| 2, -3 | 1.62 V, 85 C | -86.7 dB | -87.0 dB | -100.1 dB | -103.4 dB |
| 2, -3 | 1.98 V, -40 C | -80.9 dB | -81.1 dB | -96.7 dB | -93.4 dB |
| 2, -3 | 1.98 V, 85 C | -85.7 dB | -86.4 dB | -111.7 dB | -102.9 dB |
| 3, +4 | 1.62 V, -40 C | -81.6 dB | -82.6 dB | -96.9 dB | -101.9 dB |
| 3, +4 | 1.62 V, 85 C | -86.3 dB | -86.2 dB | -101.6 dB | -102.6 dB |
| 3, +4 | 1.98 V, -40 C | -80.6 dB | -80.4 dB | -102.0 dB | -97.3 dB |
| 3, +4 | 1.98 V, 85 C | -84.8 dB | -85.7 dB | -97.4 dB | -99.7 dB |

At the trim point the samples read -83.1, -84.7 and -83.9 dB at code zero and -116.1, -99.7 and -103.9 dB trimmed. The code-zero residue's drift is predicted within 1.4 dB. The held values lie between -92.6 and -111.7 dB, that is under 2.4e-5 of the LO, and the largest difference between prediction and measurement is 1.0e-5, 1.45e-5 and 7.8e-6 of the LO on samples 1, 2 and 3, about twice the uncertainty of 7e-6 of the converged reference's 24-period fits (doc/trim.md, Converged reference), which the held values of run AD carry. The comparison therefore bounds the model's error on a held value at about 1.5e-5 of the LO (-97 dB), 22 dB under the isolation row, and cannot resolve it more finely.

A residue R along the injection's axis that is trimmed to nothing at the trim point returns at a point as R times the difference of its residue and injection ratios, and a residue beyond full scale leaves its untrimmed part to grow with the residue's law. With the mismatch-free floor of the converged reference (-104.8 dB) added in the worst phase, the largest residue that stays within -75 dB at the trim point and the four extremes is, in sigma of the residue at tt (8.42e-5 of the LO over 96 samples, run Q):

| Corner (run AD) | Full scale | Largest held residue | Worst point |
|---|---|---|---|
| tt | 2.98 sigma | 4.05 sigma | 1.98 V, -40 C |
| ss | 3.38 sigma | 3.49 sigma | 1.98 V, -40 C |
| ff | 2.61 sigma | 3.42 sigma | 1.62 V, -40 C |

At ss and ff the limit is set by the part of the residue beyond full scale, which grows with the residue's law (1.92 times at 1.98 V and -40 C at ss, 1.37 times with a turn of 10.5 degrees at 1.62 V and -40 C at ff) while the full-scale injection grows by only 1.39 and 1.05 times. The stress testbench's 3.5 sigma residue at ff, which held -73.9 dB at the testbench's tolerances (run L, pending item stress-3.5-sigma), lies just beyond the 3.42 sigma that the model gives.
