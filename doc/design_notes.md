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

## Isolation testbenches outside the kit's mode

The isolation, median and phase testbenches drove ngspice through libngspice from the project's root, where the .spiceinit that signoff writes for the plain decks is not read, so the kit's models ran without the hspice compatibility mode. A mismatch sample was then another draw, and the mismatch-free circuit read differently: sample 2 at tt gave -100.3 dB at code zero through the session and -77.3 dB in a plain deck of the same text. Every isolation figure of the first cut was void. The session now sends the kit's mode lines and those of the exported .spiceinit before it reads a deck, and refuses a deck whose log does not report the hs a mode. A test runs one mismatch sample both ways and requires the same figure.

## Trim bank far from binary

In 200 mismatch draws of the four T networks (bank testbench, tt), the first bank had a step error of 0.9 LSB rms at the 7-to-8 transition and 34 of 200 draws were not monotonic in both signs. Its segments were 1.75 to 5.9 um2 of res_generic_po, whose mismatch is 12 % over the square root of the area, and each step was the small difference between a segment and its 38 ohm switch, which magnified that mismatch. A second bank with one-piece segments of 17 to 35 um width passed at tt (0.14 LSB) but failed at ss and ff (1.52 and 0.48 LSB on the nominal 7-to-8 step), because the contact heads were 21 to 80 % of the segments and do not follow the poly corner. Every segment is now built from one 22.5 by 1.6 um unit and every switch from one 3.45 um finger, repeated 1, 2, 4 and 8 times, so the ratio of switch to segment (6.65) is the same for every bit and the steps are binary at every corner. The bank testbench gives 0.144 LSB rms at the worst transition and 200 of 200 monotonic draws at tt, ss and ff.

## Contact heads of res_generic_po

The kit's res_generic_po model has no contact resistance, and a capacitance-only extraction shows none either. On the bank units the two heads (about 2.5 ohm each) are more than the body (3.4 ohm), the 50 ohm termination of the second gate needed 11 ohm of heads, and the quad gate resistors 162 ohm. The first drawing from Magic's device generator also left 1.9 um of plain poly between the body and each licon row, which added 92 % to every trim segment. The generator now places the licon row 0.08 um from the body, every res_generic_po in the schematic carries its heads in r, and the extraction that the testbenches simulate gets the drawn heads of each resistor added to its r (layout/annotate.py). layout/heads.py counts the drawn licon and mcon of every head and fails where a resistor is more than 2 % off its schematic value.

## Bottom plates on the gates

In the first extraction of the core, the pair gates carried 122 fF each and the middle node of every T network 30 fF, because the MIM capacitors had their bottom plates, with their capacitance to the substrate, on those nodes. The capacitors are now turned so that the bottom plates sit on the driven pins (RF, TERM, LOP, LON) and on the IF nodes, and both top plates of a T sit on its middle node. The middle node fell to 26 fF, most of it to the LO and IF plates rather than to VSS.

## Conversion gain at ff

The convert testbench at ff (1.98 V, 85 C, low resistors) gave 6.72 dB on the schematic, 0.63 dB of it lost in the followers and 7.35 dB left at the IF nodes, which leaves no margin for the extraction. A load 12 % longer gave 7.55 dB. Widening the pair from 48 to 64 um at the same length and current raised gm/ID and gave 7.74 dB, and with the VRF replica widened to 2.6 um to keep the tail headroom, 7.81 dB at ff and 11.75 dB at ss, with the headroom of tail and pair unchanged. The pair change was kept because it also lowers the pair's threshold mismatch.

## Numerical floor of a mismatch sample

The zero-code residue of one mismatch sample (seed 2, tt, first-cut bank) does not converge with the time step. With Gear integration it read -80.0, -77.3, -78.8, -80.3 and -79.7 dB at maximum steps of 4, 2, 1, 0.5 and 0.25 ps, and -82.8 dB with trapezoidal integration at 0.5 ps. The phasors scatter by about 2.5e-5 of the LO (-92 dB) around their mean, and the scatter does not shrink with the step. With the bank switches removed from the deck, the 1 ps and 2 ps results differ by only 6e-6. The switches of the banks are the source. Their drain-source voltage passes through zero twice in every LO period, and the likely mechanism is the model's exchange of source and drain at that point with unequal charges (the kit's nfet uses capmod 2 with xpart 0), which would inject a charge at each crossing that does not shrink with the step. In the mismatch-free circuit the four T networks make the same error and it cancels (floor near -110 dB), but in a mismatch sample it does not. No circuit change removes it, because every switch that carries the LO current crosses zero. On the extracted core the code-8 injection of the mismatch-free circuit read between 1.5e-4 and 3.4e-4 of the LO at steps between 1 and 4 ps, against 2.2e-4 in an AC analysis with the quad at rest, and neither reltol 1e-6, nor a step that divides the LO half period exactly, nor the bank switches replaced by resistors removed the scatter, so the switches are not its only source. Trimmed isolation figures near or below -92 dB are therefore at the numerical floor of the simulation. The isolation testbenches then used a 4 ps step, which was no less accurate than a finer one, gave the smoothest injection against code of the steps tried, and halved the run time. They were later moved to 8 ps (Minor axis made of step scatter), and the scatter was traced to the simulator's tolerances (doc/trim.md, Numerical floor).

## Termination against temperature

In the isolation testbench on the extracted core without mismatch, the held values at 1.98 V reached -98.5 dB at -40 C and -99.3 dB at 85 C, against -110 dB at the trim point, with 2 and 4 ps steps alike. The second gate's res_generic_po termination moves by about 11 % over the temperature range while the RF source's 50 ohm does not, and the 2 f_LO ripple of the quad source nodes, returned through the Cgd of the wider pair, then differs between the gates. A termination of 51.5 ohm at 27 C, meant to err equally at both ends, gave -103.4 dB cold and -95.6 dB hot at 1.98 V, which shows about 2e-6 of the LO for each percent of error at either end. A termination of 50.2 ohm at 27 C splits the error, and with a res_generic_po alone the two ends cannot both be held under -100 dB.

No two resistor types of the kit cancel their temperature coefficients in the models that the testbenches simulate. Every type has a positive coefficient there except res_xhigh_po. Its body is declared at about -2.5e-3, but on a resistor whose value depends on its terminal voltages, and ngspice drops the model's coefficients on such a resistor, so in simulation the body does not move with temperature (a plain resistor with a voltage term in its value shows the same). Its heads move by -2.7 % at -40 C and -7.3 % at 85 C, which cannot cancel a linear coefficient. The kit models the heads of res_high_po without a temperature coefficient and the body at +5.1e-4, so a res_high_po with a short body has the smallest coefficient of the kit.

The termination is now three res_high_po in parallel, two of 5.73 by 0.6 um and one of 1.41 by 2.9 um, 50.5 ohm at 27 C. Heads are 55 % of the larger two. In a DC deck of the resistors alone the termination moves by -1.3 % at -40 C and +1.6 % at 85 C, and it does so at the typical, high and low resistor corners alike (50.5, 57.2 and 43.7 ohm at 27 C). The kit's model contains the heads of res_high_po, so no r is added. The flatness rests on that model, whose file keeps head coefficients (tc1 -4.3e-4, tc2 1.2e-5) only in a comment, so silicon can move more than the simulation shows. Two resistors of 5.73 by 0.5 um, the generator's minimum length, give 50.5 ohm alone, but Magic's DRC flags the generator's own device of that length when it is read back from GDS (P+ poly.1a), which is why the bodies are 0.6 um long and a third resistor brings the pair from 53.4 down to 50.5 ohm.

The table gives the isolation of the mismatch-free circuit at its trimmed code for each held point. The columns come from `signoff sim signoff/fatmixer.toml isolation --corner tt --samples 0`, with `--schematic` for the first two, after `make annotate` for the third, and from `signoff sim sweeps/crossings.toml isolation --corner tt_rlow --samples 0` and `--corner tt_rhigh` for the last two. The trimmed code is zero except at tt_rlow, where it is 1. The fourth column runs the extracted run's own deck in plain ngspice at code zero with a 2 ps maximum step instead of 4 ps.

| Point | res_generic_po, schematic | res_high_po, schematic | res_high_po, extracted | Extracted, 2 ps | Extracted, tt_rlow | Extracted, tt_rhigh |
|---|---|---|---|---|---|---|
| 1.8 V, 27 C (trim) | -126.6 dB | -119.7 dB | -113.0 dB | -115.3 dB | -102.0 dB | -103.3 dB |
| 1.62 V, -40 C | -103.9 dB | -122.9 dB | -106.3 dB | -104.5 dB | -100.7 dB | -102.7 dB |
| 1.62 V, 85 C | -107.2 dB | -114.2 dB | -114.1 dB | -114.9 dB | -102.3 dB | -104.1 dB |
| 1.98 V, -40 C | -102.6 dB | -121.4 dB | -106.1 dB | -113.6 dB | -101.8 dB | -101.0 dB |
| 1.98 V, 85 C | -92.4 dB | -90.3 dB | -98.7 dB | -110.5 dB | -103.2 dB | -103.1 dB |

The cold end, -98.6 dB on the extracted core in run E, is now -106.1 dB. The figure at 1.98 V and 85 C is numerical and does not come from the termination. In an 80 ns run of that point with the 4 ps step, the IF pins carry a differential excursion of up to 1.8 mV from about 15 to 37 ns that the IF nodes of the core do not show (0.05 mV), and the measurement window of the last 24 LO periods before 40 ns catches its end. A termination of exactly 50 ohm, which leaves the schematic symmetric, gives an excursion of the same size and the opposite sign, so it grows from numerical noise. With a 2 ps step, or with trapezoidal integration, it does not appear, and with the 4 ps step windows ending at 45 ns or later read -115 dB or better. The 4 ps step was chosen on mismatch samples (Numerical floor of a mismatch sample), and on the mismatch-free circuit at this point it is not accurate enough. The ripple's path was not changed, because the remaining figure does not come from it. With the 8 ps step and 32 ns runs that the isolation testbenches now use, the extracted mismatch-free circuit reads -109.5, -106.9, -114.2, -102.5 and -113.4 dB at the trim point, 1.62 V and -40 C, 1.62 V and 85 C, 1.98 V and -40 C, and 1.98 V and 85 C (runs M and T in the README), so the floor row is met with 2.5 dB to spare. At the crossings with the passives at their corners it reads -99.5 to -99.6 dB (run N), because the termination follows the passives while the RF source does not.

The conversion gain at ff (`signoff sim signoff/fatmixer.toml convert --corner ff --at code=0`, extracted) is 6.98 dB, against 6.97 dB in run E. With three mismatch samples at tt (`--samples 3`) the iso row holds at -85.2 dB at worst, and every sample gains 16.4 to 27.4 dB from its trim. That worst figure is sample 3 at 1.98 V and 85 C (code 5), which reads -91.6 dB with a 2 ps step, so the step matters there too.

The 5.73 by 0.5 um pair, simulated before the DRC run, gave -109.8, -108.2, -115.8, -108.9 and -95.4 dB at the same points on the extracted core and -100.2 dB at worst at tt_rlow.

## Run time of the extracted core

Magic extracts every drawn finger as its own transistor, so the first extracted core held 175 transistors against 36 in the schematic, and a 40 ns isolation run took 2.2 times as long. The annotated extraction now merges parallel fingers of one transistor into one device with nf, summing each junction on its own net. A merged device draws one mismatch sample over its whole area, which is what the sum of its fingers draws, and LVS merges the same fingers. Its runs take about as long as the schematic's.

## Quad switch size and gate resistance

Over the 96 samples of run D on the extracted core, the zero-code residue was 0.168 as wide across its principal axis as along it, and the axis lay 7.6 degrees from the full-scale injection. The decomposition put the largest across-axis terms in the quad switch thresholds, so the switches were enlarged from 16 by 0.15 um, first to 24 by 0.2 um and then to 32 by 0.2 um, with the gate resistors retuned for each size. None of the changes is kept, and the quad is as before (see the last paragraphs). The residue axes come from the trimstats testbench over seeds 1 to 96 at tt and the injection from the trimpath testbench at codes +15 and -15. The gap is the residue axis less the mean of the two injection angles. Each extracted run followed `make annotate`, and the runs were made with

```
TRIM_ZERO_ONLY=1 TRIM_SAMPLES=96 TRIM_WORKERS=3 signoff sim signoff/fatmixer.toml trimstats --corner tt [--schematic] --out build/RUN
signoff sim signoff/fatmixer.toml trimpath --corner tt [--schematic] --out build/RUN
```

except quad_s1r (TRIM_SAMPLES=24, TRIM_WORKERS=2) and the last row (`TRIM_WORKERS=3 make sigma` and `TRIM_WORKERS=4 make trimsets`). The extracted runs of different drawings are not the same draws even with the same seeds, because the extraction orders the devices differently, so they compare only as statistics.

| Run | Core | Switches (um) | Gate resistor (ohm) | Minor to major | Residue axis (deg) | Injection at +15 and -15 (deg) | Gap (deg) |
|---|---|---|---|---|---|---|---|
| D and C (README) | E | 16 x 0.15 | 1082 | 0.168 | -167.9 | -175.5 | +7.6 |
| quad_tp0, quad_tpe0 | S, E | 16 x 0.15 | 1082 | | | -170.4, -170.7 (S); -176.5, -176.1 (E) | |
| quad_s1, quad_tp1 | S | 24 x 0.2 | 724 | 0.125 | -165.6 | -154.2, -154.0 | -11.5 |
| quad_s1r, quad_tp1r | S | 24 x 0.2 | 1082 | 0.112 (24 samples) | -177.9 | -142.7, -142.2 | -35.5 |
| quad_e1, quad_tpe1 | E | 24 x 0.2 | 724 | 0.158 | -168.3 | -144.2, -143.6 | -24.4 |
| quad_s2, quad_tp2 | S | 32 x 0.2 | 418 | 0.151 | -157.3 | -158.2, -156.7 | +0.2 |
| quad_e2, quad_tpe2 | E | 24 x 0.2 | 341 | 0.147 | -152.2 | -144.5, -148.5 | -5.7 |
| sigma and trimsets, quad_tpe3 | E | 24 x 0.2 | 219 | 0.146 | -146.0 | -146.3, -147.1 | +0.7 |

The first 24 samples of quad_s1 give 0.096 and -167.4 degrees, against which quad_s1r is compared. The rows of runs quad_tp0 and quad_tpe0 were made on an export of the previous commit, to separate the effect of the quad from that of the tree since run C.

The larger switches narrowed the minor axis far less than their threshold sigma (0.71 and 0.61 of the first switches) would suggest. 24 by 0.2 um gave 0.146 to 0.158 on the extracted core, and 32 by 0.2 um gave a wider minor axis than 24 by 0.2 um on the schematic. Between quad_s1 and quad_s2, which draw the same samples, each residue moved by 1.9e-5 of the LO rms beyond a common rotation, about the size of the minor axis itself and of the scatter of the transient (Numerical floor of a mismatch sample). The across-axis part is therefore not mostly the switch thresholds, and the aim of 0.08 was not reached. The third attempt allowed on the minor axis was not made. Of the two sizes, 24 by 0.2 um gave the narrower minor axis with less gate capacitance to drive.

The injection measured at the IF pins turns with the quad. Going from 16 to 24 um (and from 1082 to 724 ohm) turned the full-scale injection of the extracted core by about 32 degrees and made it 22 to 24 % smaller, and on the schematic raising the gate resistor from 724 to 1082 ohm turned the injection by +11.6 degrees while the residue turned by -10.5 degrees. The schematic does not predict the gap on the extracted core (-11.5 against -24.4 degrees at 724 ohm), so the gate resistor was set on the extracted core, to 219 ohm (a 2 by 6.2 um res_generic_po whose heads of five licon are a third of the total). On the extracted core the residue axis then lay 0.7 degrees from the full-scale injection, and codes 2 to 15 lay within 4 degrees of it. Code 1 lay 8 to 12 degrees off, at a level where the transient does not resolve the angle.

The smaller injection and a larger residue (-80.4 dB rms along the axis, against -81.2 dB in run D) left the full scale (2.22e-4 of the LO, 10 % less than before) at about 2.3 sigma at tt instead of 2.84.

With 24 by 0.2 um switches and 219 ohm, conversion gain, power and headroom from the convert testbench at code zero on the extracted core, against run E, were:

| Corner | Gain | Power | Tail Vds | Pair Vds, least | Quad source |
|---|---|---|---|---|---|
| tt | 9.72 dB (9.22) | 2.69 mW (2.69) | 229 mV (229) | 246 mV (232) | 631 mV (591) |
| ss | 11.66 dB (11.17) | 2.32 mW (2.32) | 226 mV (226) | 229 mV (197) | 617 mV (552) |
| ff | 7.58 dB (6.97) | 3.04 mW (3.04) | 221 mV (222) | 231 mV (250) | 601 mV (602) |

These come from `signoff sim signoff/fatmixer.toml convert --corner CORNER --at code=0 --out build/quad_cv_CORNER`. With --schematic the convert testbench stops at its headroom lines, because it probed the tail by its extracted name (xgm_tail), so the schematic gain at ff was read from cg_db in the run's log. It was 8.30 dB, and it was 8.06 dB with the 724 ohm gate resistor. The gain of the 32 um switches was not measured. The pair headroom at ff was 19 mV lower while the mean of the quad sources was unchanged, probably because the stronger gate drive deepens their dips. The mismatch-free floor (`signoff sim signoff/fatmixer.toml isolation --corner tt --samples 0 --out build/quad_floor`) read -97.5 dB at 1.62 V and -40 C and -98.6 dB at 1.98 V and -40 C, against -100.9 and -98.6 dB on the previous commit, so its worst held value was 1.1 dB worse. The drawn core passed `make heads` and signoff/core.toml (coupling asymmetry 0.037 fF at ff), and it measured 149.9 by 129.4 um. The tail is now a port of fm_gm and a net of fm_core, so it has the same name in both, and `--schematic` convert prints every line. The powerdown testbench named the tail by the old name in its initial conditions, and the first clean-clone run after the change (55d9149) failed at pd_current and pd_float with an ngspice .ic error; it names the fm_core net now (run X).

The trim search over the same 96 samples (trimsets) then failed although the axes agreed. The median isolation improved by only 8.3 dB, against 16.8 dB in run D, and 0.9 % of random sets of 11 samples reached a median gain of 12 dB (median of the sets 8.1 dB, tenth percentile 6.3 dB), against 88 %. The trimmed value of a sample tracks its zero-code value about 8 to 10 dB lower (for example -76.4 to -86.1 dB and -79.2 to -89.0 dB), which is what an injection about 20 degrees off that sample's residue would leave. The trimpath testbench measures the injection on the mismatch-free circuit, and since the injection turns with the quad, a sample whose pair and switches are unbalanced is likely to see its own injection angle. Agreement of the two axes in these testbenches is therefore no proof of trim gain, and every change to the quad must be judged on the trim search itself.

A short check with 24 by 0.2 um switches and the 724 ohm resistor of run quad_e1 (`TRIM_SAMPLES=11 TRIM_WORKERS=4 signoff sim signoff/fatmixer.toml trimstats --corner tt --out build/quad_t11_r724`, 11 samples with the search) gave a median gain of 18.4 dB, although its axes lay 24 degrees apart. The drawn core passed signoff/core.toml with it (coupling asymmetry 0.043 fF). This single set of 11 samples does not settle the rate over sets, and the 96-sample run was not made for lack of time. The same core loses elsewhere. The least pair Vds at ff falls to 212 mV (250 mV in run E) with a gain of 7.24 dB, and at tt and ss the pair reads 225 and 207 mV. The mismatch-free floor reads -94.0 dB at 1.98 V and -40 C and -99.9 dB at 1.62 V and -40 C, 4.6 dB worse than the previous commit at its worst held value (runs quad_cv_tt_r724, quad_cv_ss_r724, quad_cv_ff_r724 and quad_floor_r724, made with the commands above).

The quad therefore stays at 16 by 0.15 um with 1082 ohm of gate resistance. 24 by 0.2 um with about 724 ohm would need the 96-sample trim search to beat the 88 % of sets of run D, and its floor and its pair headroom at ff to be recovered, before it could be taken.

The turn of the injection with the quad was numerical. With tight tolerances (run P in the README, doc/trim.md, Numerical floor) the full-scale injection of the mismatch-free core is 2.52e-4 of the LO at -171 degrees with these switches and their 219 ohm gate resistors, and 2.53e-4 at -172 degrees with the first ones, at 4 and 8 ps alike. The gate resistor was therefore set against an error of the simulation and not against the circuit.

The 8 ps step that the isolation testbenches now use (Minor axis made of step scatter) gives the same verdict. There the residue axis of the larger switches read -141.3 degrees against a full-scale injection at -164 degrees, and at tt no sample of eleven gained 12 dB from its trim, the median gain was 7.6 dB and the mismatch-free floor -98.2 dB (run O in the README). The axis that the 219 ohm gate resistor had aligned at 4 ps does not hold at 8 ps, and at the testbenches' tolerances the larger switches leave a numerical error of 4.4e-5 on the full-scale injection against 1.1e-5 for the first ones. The ff gain that the larger switches gave (7.58 dB extracted) is given up, leaving 6.98 dB against the 6 dB limit. Both sizes count as attempts on the minor axis, neither of which the testbenches resolve.

## Minor axis made of step scatter

The residue's minor axis, 0.168 of the major one in run D, was the lever that the design review asked to halve. Run H repeated the zero-code residue of the same 96 seeds with an 8 ps step and 32 ns runs in place of 4 ps and 40 ns. The two runs differ sample by sample by 2.67e-5 of the LO rms, with 1.96e-5 along the residue's axis and 1.81e-5 across it, which is as large as the minor axis itself. With the 8 ps step the minor axis is 0.133 and the principal axis moves from -167.9 to -172.6 degrees, within 2.1 to 2.3 degrees of the full-scale injection at 8 ps (run I). Since the numerical error of a run at 8 ps cannot exceed the minor axis that it measures, the error at 4 ps is at least 1.5e-5 on each axis, and most of run D's minor axis and of its 7.6 degree axis error came from the simulation and not from the circuit. The isolation testbenches now use the 8 ps step (doc/trim.md, Numerical floor), which also takes a third of the time. The error was later traced to the simulator's tolerances rather than the step. With reltol 1e-6, vntol 1e-9 and chgtol 1e-18, 32 of the samples give a minor axis of 0.053 with the residue's axis within about 1 degree of the injection's (run U, doc/trim.md, Numerical floor).

## A 3.5 sigma residue at ff

The stress testbench (benches/stress.py, `make stress`) takes the two samples of the 96 at tt with the largest residue on either side of the trim axis (seeds 93 and 40, 3.06 and 2.59 sigma at tt), scales every mismatch of the sample at ff until its zero-code residue is 3.5 sigma of the tt residue within 3 %, trims it at 1.8 V and 27 C and holds the code at the four extremes. Mismatch scaled by more than about 3 times is not a fair stand-in, because the residue stops being proportional to it (seed 3 of the signoff draw moved by 2.8 dB for 9 % more scaling, and seed 10 fell by 7.9 dB when its scaling rose from 3.1 to 4.7), so the testbench refuses factors above 4.

Attempt 1, the bank as built (run L): seed 93 (scaled by 1.05) held -78.2 dB at worst and seed 40 (scaled by 1.42) -73.9 dB, at 1.98 V and -40 C, which misses the -78 dB aim and the specification's -75 dB. Both run into full scale (codes -15 and +15), and seed 40 is left at -80.2 dB at the trim point.

Run V took seed 40's scaled deck and the mismatch-free core at ff through the session at the trim point and the four extremes, codes 0 and +15, and repeated the trim point with reltol 1e-6, vntol 1e-9 and chgtol 1e-18, because at 1.8 V and 27 C the testbenches' tolerances leave errors of 4e-5 to 5e-5 of the LO at ff (Numerical floor in doc/trim.md), while every point at -40 C or at 1.98 V holds its phasor from window to window. Against the tight trim point (a residue of 3.27e-4 at 9 degrees, a full-scale injection of 2.22e-4 at -170 degrees), the residue grows by 35 % at 1.62 V and -40 C and by 64 % at 1.98 V and -40 C and falls by 27 to 29 % at 85 C, about T^-1.5, turning by no more than 10 degrees. The full-scale injection grows by 6 % and 34 % at -40 C, falls by 17 % and 1 % at 85 C, and turns by up to 9 degrees. The first version of this note read a residue that hardly moves with supply and turns by 32 degrees, and an injection that turns at ff, from run K, whose trim point carried that numerical error. The bank follows about 87 % of the switches' on-resistance, which at ff moves as T^0.75 (20.8, 25.2 and 29.0 ohm for the 27.6 um LSB switch at -40, 27 and 85 C and 1.8 V), so its injection tracks the residue only in part. Two causes add at -40 C: the part of the residue beyond full scale, which grows with the residue, and the tracking gap.

Attempt 2, the bank's switches at 0.5 um length, widened to the same on-resistance (run W, the extracted core's netlist edited): their on-resistance moves as T^1.2 (15.3, 20.8 and 26.1 ohm), and the full-scale injection's ratio between -40 and 85 C at 1.62 V rises from 1.27 to 1.48 against the residue's 1.91. The larger channel turns the injection by about 15 degrees off the residue's axis, so seed 40 is left at -78.4 dB at the trim point and holds -74.7 dB at worst. 1 um switches track a little better and turn the injection by 37 degrees. Not kept.

Attempt 3, full scale raised by 39 % with trim capacitors of 7.79 um instead of 7.17 um (run W): seed 40 trims to -92.1 dB at code +15 and holds -79.1 dB at worst (1.62 V, -40 C), which meets the aim. Full scale is then about 4.2 sigma at tt and the LSB 0.28 sigma, outside the 2.5 to 3 sigma that the design review set so that the LSB stays near 0.2 sigma (Trim section of the design review, R9 as revised by F2). Not adopted here: it trades the review's range for the stress case, and the trim-gain rows and the trim-set figure would have to be measured again with it.

Analysis: full scale at ff is 0.83 of tt's because the injection goes as C^2 r^2 / ron and the ff corner takes the low passives (MIM capacitance -11 %, poly -12.7 %), while the residue follows the devices only. With full scale at the top of the review's range, a residue of 3.5 sigma at ff is left partly trimmed by about 1 sigma, and that remainder grows with the residue's T^-1.5 to the -75 dB limit at -40 C. Holding it under -78 dB needs about 3.5 sigma of full scale at ff (attempt 3), or a bank whose injection does not fall with the passive corner and follows the residue's temperature law within about 10 %. The case stays in signoff/pending with the best figure of the design as built (-73.9 dB) and of attempt 3 (-79.1 dB).

## Trim rows judged at the numerical floor

The trim_gain and trim_median rows were met in every CI run, but on a draw of samples other than signoff's, the isolation testbench's tolerances (reltol 1e-4 with the default chgtol) left 1e-5 to 6e-5 of the LO of numerical error on each residue, as large as the trimmed values. The search on the largest sample picked code -7 and read -91.0 dB where a tighter run read about -84 dB for the same code, and the share of samples gaining 12 dB read 0.64, 0.27 or 0.45 by the settings alone. The rows were met by numerical chance as much as by the circuit. A converged reference (`make converged`, doc/trim.md, Converged reference) now runs the whole procedure at reltol 1e-6, vntol 1e-9 and chgtol 1e-18, and the testbench's error against it is added to every trimmed and held value that CI judges. At the reference's settings every sample at tt gains 12 dB or more (median gain 19.5 dB), and the worst held value over tt, ss and ff is -90.6 dB (run AA). With the testbench's error added, CI can no longer show the trim gain or the mismatch-free floor, and those rows stand open in CI with the reference's figures. The testbench's tolerances were kept, because the cheaper arrangements tried stayed at 9e-6 to 7e-5 of error, and the reference's settings cost 37 times as much.

Two details of the deck were found on the way. With reltol 1e-7, or with the tolerances set by an option line after a reset, or with the macro's VSS on a 0 V source, a run can stop 40 fs in with 'timestep too small' at the decoder's power-down nodes, and an abstol of 1e-15 A does the same at reltol 1e-7. Two samples of run AA stopped this way at the reference's own settings. The deck now carries one set of tolerances, read with the deck, and stays on the simulator's ground unless the ground is moved.

## Trim rows under the testbench's bound

With the isolation testbench's error bound at tt (4.9e-5 of the LO) added to every trimmed value, CI read trim_gain 0 and trim_median -0.5 dB, although the converged reference gave 1.0 and 19.5 dB. The bound was as large as the median zero-code residue (6e-5), so no sample could show a gain, and it was added to the trimmed side only, which overstated every gain that it left. The reference's own 24-period fits were good to about 7e-6, and with that much taken on both sides fewer than half of the samples gained 12 dB. The fix measures the zero and kept codes with 96-period fits at a 64 ns stop, checked against 240-period fits at 128 ns and against a moved ground, and takes the measured bound (2.62e-6) on both sides of every gain. Both rows are then met on the extracted core (0.82 and 15.97 dB, run AL), while CI, at its testbench's cost, still cannot show them. Sample 7 gains 11.4 dB even without the bound: its search, at 24-period precision, kept code -1 at 3.5e-6, which the long fit reads as 6.8e-6, so on residues near one LSB the search's own precision costs part of the gain.

## The plot reader and the no-gain line

Once the bound was taken on both sides of every gain, the isolation testbench printed 'trim gain with the bound: none (the bound takes the whole zero-code value)' in place of trim_gain_db for a sample whose zero-code value the bound takes whole, and scripts/plots.py, which reads every line of that log as name = value and fails on any other, stopped on run AM's ff sample 5. Its test records were typed before the line existed, so the tests passed. The reader now takes that one line, built from the testbench's own text, as a line without a figure, and still fails on any other prose line; both cases are tests of tests/test_plots.py.

## The CPU sampler watched itself

scripts/cputime.py charges every process whose working folder lies under the watched clone. For run AO it was started from inside that clone, so it counted itself as a process of the run, never saw the run end and had to be stopped, and its figures were lost; run AM's sampler had been started elsewhere and is unaffected. The sampler now leaves out its own process, and a test starts a watch in the watched folder and finds no process.

## Model block runs

The first cut of the model took k_sw from the quad's static steering curve under a sine of the LO's peak, 0.94 at tt, and read 10.07 dB of conversion gain against the transistors' 9.22 dB, 0.85 dB over the model_agreement limit of 0.5 dB. The static curve leaves out the current that the quad source nodes' capacitance takes at each crossing and the pair's output impedance. k_sw now comes from a transient of the quad, loads and followers fed at the quad source nodes by a known current at 2.40 GHz (0.79 to 0.80), and Gm from the pair's short-circuit current with those nodes shorted at RF, so the model agrees within 0.25 dB at every corner (run AC).

Three other faults of the first block runs were found on the way. The pair's DC sweep drove one gate from VRF and left the other at VRF, so the driven gate's bias resistor drew its current out of the 20 uA bias stack, VRF fell and the pair's differential current went to zero beyond 40 mV; both gates are now driven apart. The transconductor's noise was first taken with the quad source nodes shorted, which grounds the switches' sources and adds their noise at its largest (6.7e-22 against 4.0e-22 A^2/Hz at 2.40 GHz); it is now taken as the current that leaves a quad held switched. The IF noise with the quad held balanced read 47 nV per root hertz at the pins, most of it the switches, which conduct together only near the LO's crossings; it is now averaged over static drives along the LO cycle, with the pair's own low-frequency share taken out.

## A planted fault for the model rows

The specification asks for a planted circuit fault that moves a figure of the model enough to fail a model row. The IIP3 row was the first aim, and no single slip outside the drawn core took the model's IIP3 below -10 dBm in three attempts, each a change of the extracted netlist's schematic cells run through the model's block runs (the figures marked as estimates take k_sw as 0.79 and were not run through the quad transient).

1. A starved tail, the bias mirror's reference diode written 40 um wide instead of 4 um (tail 0.1 mA): -6.9 dBm at tt and -8.3 dBm at ss. With 80 and 200 um the pair block alone gives -8.1 dBm at ss. In weak inversion the pair's intercept stops falling near 0.24 V at the gates.
2. The followers: standard threshold instead of lvt -6.5 dBm, bodies on VSS -3.6 dBm, four times the sink width -8.0 dBm (estimate), a tenth of the follower's width -9.7 dBm (estimate), all at ss, where the IF pins sit lowest.
3. The bias replicas: the VLO drop resistor 64, 23 or 11.5 um long instead of 46 um, -3.7 to -6.4 dBm, and the VRF replica's resistor 50 or 75 um long instead of 25 um, -6.2 to +0.5 dBm (estimates at ss and tt).

The starved tail of attempt 1 fails model_agreement (at tt the model gives -9.0 dB and the transistors -19.8 dB), but its quad transient and its conversion transient take 10 to 15 minutes each, against about one minute for the designed circuit, so three corners would take CI past its budget. The VLO slip of attempt 3, run through the whole model testbench, fails model_agreement at normal speed: with the drop resistor 23 um long, VLO and the quad source nodes sit lower, the pair's Gm at ss falls from 5.72 to 4.08 mS as its drains near triode, and the model gives 7.37 dB against the transistors' 10.00 dB, 2.63 dB apart. The model's block runs take the pair and the quad apart, and at that edge they no longer describe the two together. This slip is the planted fault (tests/faults/low_vlo.patch, caught by model_agreement at ss), and the IIP3 row's margin of 6 dB or more over every slip tried is recorded here.

## The per-sample model of the trim rows

A model of each of signoff's 11 samples (benches/trimstats.py --model, fatmixer/terms.py) was built to take trim_gain and trim_median in CI, with a bound measured against the long fits of `make converged` (run AN, fatmixer/converged.csv). The review's rule is that the model's largest difference plus run AN's own bound b (2.624e-6) must leave both rows met on run AN's figures, about 2.9e-6 of headroom for the difference. Three attempts were recorded, each on the extracted core at tt, 1.8 V and 27 C.

1. A linear model (run AP, samples 4, 5 and 11 only): the mismatch-free long fit at code zero, the odd part of plus and minus ten sigma of each pair transistor, quad switch, follower, load resistor and the termination at abstol 1e-10, and the T networks' injection by AC with each sample's own network values, carried to the IF pins by a transfer calibrated with an imposed current in phase and in quadrature. Largest difference 7.6e-6 (sample 11 at its kept code; sample 4 within 2.8e-6). Amplified draws (every device of a group at plus and minus three times the sample's draw, run AP) showed what was missing: on sample 11 the pair and the quad gate resistors, moved together to plus and minus three times their draw, left an even part of 2.2e-5 of the LO, where the pair alone left 2.3e-6 and the pair with the gate bias resistors or the capacitors about 3.7e-6. The gate resistors set the timing of the commutation, and that timing acts on the pair's imbalance, a product of two draws that no single-device term holds.
2. The quad gate resistors as terms of their own and crossed with the pair's offset, from four runs each at plus and minus ten sigma of the gate resistor and of the pair (run AR, all 11 samples, `make modelcheck`). Sample 11 came to 2.8e-6 at code zero, and the model's search kept the transistors' code on all 11 samples, but the largest difference stayed at 8.0e-6 (sample 5, 7.6e-6 at code zero). Over the 11 samples the zero-code differences share an offset of +2.9e-6 in quadrature (the kept codes +3.7e-6), and what remains of sample 5 lies along the trim axis (-5.8e-6).
3. The devices that the model still left out, each at plus and minus ten sigma (run AP): the follower sinks (9.5e-6 and 5.5e-6 at ten sigma), the quad gate bias resistors (0.7e-6 and 1.5e-6) and the pair's gate bias resistors (1.9e-6 and 0.9e-6). Added to run AR's model they move the samples by up to 2.2e-6 but bring none closer: the largest difference rose to 9.4e-6 (sample 5), so they were not kept, and the model does not pay their 12 runs. Leaving the followers and the termination out of run AR's model, to save six runs, moved samples by up to 3.3e-6 and the largest difference to 8.3e-6, so they stay in.

The best difference is that of attempt 2, 7.99e-6, and the model's bound is 7.99e-6 plus b, 1.07e-5 rounded up (fatmixer/trim.py, with run AR and the circuits' digest). With it the model reads trim_gain 0.09 and trim_median 10.13 dB (runs AR and AS), and both rows stand unmet in signoff/pending with the transistors' 0.82 and 15.97 dB (run AL) as their best figures. The model's search keeps the transistors' code on every one of the 11 samples, and without the bound the model gives 0.82 and 21.3 dB (17.5 dB with b alone).

Two measurements bound what any such comparison can show. A sample's draw carried into the mismatch-free deck by alter reads back to 15 digits (tests/test_draw.py), yet the carried deck of sample 5, run with the same long fit as run AN, read 2.7e-6 from run AN's value of the same sample: a 1e-15 change of the values moves the step control and the long fit's error with it, so each long fit of a sample is good to about 2.7e-6 and no better. The mismatch-free circuit's long fit, the model's base, moved by only 0.54e-6 with the macro's ground at -1.23 V (run AP), because its symmetry cancels most of the error, so the shared offset is not the base's. The linearity check (`make linearity`, run AQ) ran each term at 3 and 10 sigma at the reference's tolerances, whose 24-period fits are good to about 5e-6 a run, so at 3 sigma it resolves the pair's slope to about 2 % and none of the smaller terms; the two pair transistors' slopes read 8.5 % and 9.1 % apart, mostly in phase.

## The per-sample model past CI's budget

With the per-sample model in its trimstats testbench, CI on a fresh clone of an idle machine took 50 minutes and 262 CPU minutes (run AS), past the budget of 200 CPU minutes and, on a 2-core machine, past the 120 minutes in which a CI run lands. The model's transient block runs took 79 of them: the mismatch-free long fit at code zero 25 minutes, and each of the 34 runs at abstol 1e-10 90 to 120 seconds with the other testbenches sharing the cores, against the 30 to 60 seconds that the plan assumed and with no long fit in it. Neither can be cut without moving the model away from the bound that run AR measured: a 32 ns fit of the base reads 2.9e-6 from the long fit, and the sensitivity runs' odd parts are already where their error and the terms meet. CI therefore keeps the isolation testbench's search in trimstats (0 and -23.35 dB with its bound, run AT), the model runs in `make modelcheck` (`benches/trimstats.py --model`), and both trim rows stand unmet in signoff/pending with the model's and the transistors' figures.
