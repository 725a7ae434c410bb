# fatmixer datasheet

fatmixer is a 2.4 GHz double-balanced active down-conversion mixer for the receive path of a low-power radio, delivered as a hard macro on SKY130 (sky130A). A single-ended RF input at 2.40 GHz from 50 ohm is converted by a 2.41 GHz differential LO to a differential IF of 5 to 20 MHz. The IF drives a sampled filter, which folds any LO residue into its band, so the macro cancels the residue of its switching quad with a trimmed capacitor network. A 5-bit static code, found once at 1.8 V and 27 C and then held, sets the cancellation. The core draws about 1 mA from a single 1.62 to 1.98 V supply, and a power-down input stops every current and pulls the IF pins to ground.

## Block diagram

```
                      VDD
                       |  header, off in power-down
                  +----+----+
                 R_L||C_L  R_L||C_L             trim: four capacitor T networks
                  |         |                     cross pair    LOP->IFIN, LON->IFIP
          IFIP    +--+  +---+   IFIN              straight pair LOP->IFIP, LON->IFIN
                  |  quad   |  <-- LOP, LON       C - mid - C, mid shunted by a
                  +--+   +--+      (AC-coupled)   switched res_generic_po bank
                     |   |
  RF -||- gate 1 -- pair -- gate 2 -||- 50 ohm          IFIP, IFIN -> source followers -> IFP, IFN
                     tail, mirrored from IBIAS
                       |
                      VSS          PD, TRIM4..TRIM0 -> decoder (sky130_fd_sc_hd cells) -> bank gates, PDB
```

The transconductor is an nfet pair with a mirrored tail of 1.0 mA. Its second gate is terminated like the RF source, so that both gates see the same impedance. The quad commutates the pair's currents into res_high_po loads of 1.2 kohm with MIM capacitors that place the IF pole near 150 MHz, and differential source followers in deep n-well drive the IF pins. The residue of the quad (a DC imbalance of the pair switched at the LO rate, in phase with the LO) is cancelled by a current injected from the LO pins through a T network whose middle node is shunted by a binary resistor bank. The shunt turns the injected current from quadrature to in phase with the residue. The sign bit selects the cross or the straight pair of networks, and the magnitude sets the bank.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one supply for the analog blocks and the decoder |
| RF | input | single-ended 2.40 GHz from 50 ohm, AC-coupled on chip (2.0 pF to the pair's gate) |
| LOP, LON | input | differential 2.41 GHz, 0 dBm from 100 ohm, AC-coupled on chip (0.5 pF to each quad gate) |
| IBIAS | input | 20 uA sunk into the bias mirror, from a source that tolerates being tied to VDD in power-down |
| PD | input | power-down, active high, CMOS level |
| TRIM4 | input | trim sign: 1 selects the cross pair, 0 the straight pair |
| TRIM3..TRIM0 | input | trim magnitude, binary, static |
| IFP, IFN | output | differential IF, 5 to 20 MHz, for a load of 1 pF in parallel with 10 kohm per pin to VSS |

The IF pins are DC-coupled. Their common mode is 0.28 V at ss, 1.62 V and -40 C, 0.58 V at tt and 0.85 V at ff, 1.98 V and 85 C (run T), so the next stage must accept it or couple them through capacitors.

## Operating conditions

| Condition | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| RF frequency | | 2.40 | | GHz |
| LO frequency | | 2.41 | | GHz |
| LO power, differential from 100 ohm | | 0 | | dBm |
| IBIAS | | 20 | | uA |
| IF load per pin | | 1 pF parallel 10 kohm | | |

## Electrical characteristics

Each figure is marked by where it comes from: E is the whole circuit on transistors with the drawn core extracted (capacitance only), S the same with every block from its schematic, and M the behavioural model (fatmixer/model.py), whose parameters come from block runs at the same corner. Minimum and maximum are taken over the process corners tt, ss (low supply, -40 C) and ff (high supply, 85 C) and, where stated, over supply and temperature at each corner. The runs are listed in the README.

| Parameter | Conditions | Min | Typ | Max | Unit | Mark | Run |
|---|---|---|---|---|---|---|---|
| Conversion gain, IF pins over RF pin | -30 dBm available, code 0, every corner at 1.62 and 1.98 V and -40 and 85 C | 6.68 | 9.22 | 11.59 | dB | E | AB, typical AC |
| Conversion gain with both trim pairs at full scale | codes 15 and 31 | 6.98 | 9.21 | | dB | E | AB |
| Two-tone IIP3, available power | 2.400 and 2.390 GHz | -3.6 | -1.8 | -1.1 | dBm | M | AC |
| Two-tone IIP3, transistors | 2.400 and 2.390 GHz at -30 and -20 dBm a tone, IM3 slope 3 +- 0.3 | -4.7 | -3.0 | -1.7 | dBm | E | AG |
| DSB noise figure, estimate | | 15.9 | 17.9 | 19.4 | dB | M | AC |
| Supply power | tt, 1.8 V, 27 C | | 2.69 | 3.05 | mW | E | AB |
| Power-down supply current | LO applied, ff, 1.98 V, 85 C | | | 0.012 | uA | E | AB |
| Wake-up, PD release to IF within 1 dB | every corner | | 0.33 | 0.38 | us | E | AB |
| Model against transistors, conversion gain | same corner | 0.07 | 0.25 | 0.25 | dB | M, E | AC |

The typical conversion gain is that of the transistors at tt, 1.8 V and 27 C in run AC. The maximum supply power is at ss, 1.98 V and -40 C. The noise figure is an estimate from .noise runs scaled for switching, because ngspice has no periodic noise analysis (doc/model.md, Noise figure). The model's IIP3 reads 0.6 to 1.2 dB above the two-tone transient of the transistors, which counts only where the third-order product rises with a slope of 3 plus or minus 0.3.

## LO-to-IF isolation

Isolation is the differential LO fundamental at the IF pins over that at the LO pins, with RF off. Before trim it is set by the pair's mismatch, which the quad switches at the LO rate. After trim the code found at 1.8 V and 27 C is held, and the figure is taken at the corner's own supply and temperature and at the four extremes of 1.62 and 1.98 V and -40 and 85 C. The isolation figure is a residue near 1e-4 of the LO on IF nodes at 1.2 V, so the simulator's tolerances decide it. The figures at tt come from the extracted core with long converged fits (`make converged`, run AL): each sample is trimmed by the production procedure at reltol 1e-6, vntol 1e-9 and chgtol 1e-18, its zero and kept codes are measured again with a 96-period fit at a 64 ns stop, good to 2.62e-6 of the LO, and the kept code is held. Every trim gain takes that bound off the zero-code value and adds it to the trimmed one. The figures at ss and ff come from the converged reference of run AA, with 24-period fits at a 32 ns stop, good to about 7e-6. The CI testbench's held values, to which its measured error is added (4.9e-5 of the LO at tt, 2.3e-5 at ss, 3.8e-5 at ff), are given beside them. Figures before trim are at code zero, and figures after trim hold the code that the same run's search keeps.

| Figure | tt | ss | ff | Mark | Run |
|---|---|---|---|---|---|
| Before trim, median of the mismatch samples (code zero, 1.8 V, 27 C) | -84.4 dB | -82.7 dB | -80.6 dB | E | AL, AA |
| Before trim, sigma along the residue's axis (96 samples, testbench's tolerances) | -81.5 dB | | | E | Q |
| After trim at 1.8 V and 27 C, median | -103.6 dB | -101.6 dB | -103.2 dB | E | AL, AA |
| After trim, held, worst over the five supply and temperature points | -92.4 dB | -92.7 dB | -90.6 dB | E | AL, AA |
| After trim, held, worst, CI testbench with its error bound | -80.1 dB | -85.5 dB | -78.0 dB | E | AM |
| Median gain of the trim, bound on both sides (trim_median) | 16.0 dB | | | E | AL |
| Samples gaining 12 dB, bound on both sides (trim_gain) | 9 of 11 | | | E | AL |
| Median gain and samples gaining 12 dB, per-sample model with its bound on both sides | 10.1 dB, 1 of 11 | | | M | AS |
| Mismatch-free circuit after trim, held, worst | -105.2 dB | | | E | AL |

At tt the median gain is 19.3 dB without the bound. Run AN repeated run AL on the same circuits and gave the same figures; the plot of the samples below is drawn from runs AN and AM. The reference of run AA took the 11 samples of signoff's mismatch run at tt and the three with the largest residue at ss and at ff. The trim gain figures above are the transistors' (E, `make converged`). The model of each sample (M, doc/model.md, Per-sample feedthrough), with its bound of 1.07e-5 of the LO (its largest difference from run AN's long fits, 7.99e-6, plus their own 2.62e-6, run AR) on both sides of every gain, gives 0.09 and 10.1 dB, so both rows stand open after three recorded attempts; it runs in `make modelcheck`, because its block runs would take CI past its CPU budget (run AS). The model alone gives 9 of 11 samples and 21.3 dB, and keeps the transistors' code on every sample. The mismatch-free floor cannot be shown in CI with its testbench's bound and stands open as well (README, Results).

## Trim

The trim is made once, at 1.8 V and 27 C with RF off and the LO applied, and the code is then held over supply and temperature. The production procedure (fatmixer/trim.py) works in signed magnitude from -15 to +15:

1. Measure the complex LO phasor at the IF pins (a single-bin DFT at f_LO over whole LO periods, referred to the LO pins) at codes 0, +15 and -15.
2. On each side, take the straight line from code 0 to that side's full scale and the magnitude along it (0 to 15) that leaves the least residue. Keep the side whose predicted residue is smaller, and round to a code.
3. Measure that code and its neighbours within the range, and keep the one with the smallest measured residue.

| Signed code | TRIM4 | TRIM3..TRIM0 | Active pair |
|---|---|---|---|
| +1 to +15 | 1 | the magnitude, binary | cross (LOP to IFIN, LON to IFIP) |
| 0 | 0 (or 1) | 0000 | none: both pairs at code zero inject equal and opposite currents |
| -1 to -15 | 0 | the magnitude, binary | straight (LOP to IFIP, LON to IFIN) |

One step injects 1.69e-5 of the LO (-95.4 dB) and full scale 2.52e-4 (-72.0 dB) at tt (run AE). Full scale is 2.99 sigma of the untrimmed residue at tt, 3.39 at ss and 2.44 to 2.71 at ff (run R).

### Held-trim range

The residue and the injection drift apart when the code is held away from 1.8 V and 27 C, because the residue follows the pair's gm and the injection the bank's resistance and the MIM capacitors. The model carries each term's drift to the four extremes (doc/model.md, Held trim). A residue of R that is trimmed to nothing at the trim point returns at each extreme as R times the difference of the two drifts, and beyond full scale the untrimmed part adds. The largest residue that stays within -75 dB at every supply and temperature point, with the mismatch-free floor (-104.8 dB) added in the worst phase, is:

| Corner | Full scale | Largest residue held within -75 dB | Binding point |
|---|---|---|---|
| tt | 2.98 sigma | 4.05 sigma | 1.98 V, -40 C |
| ss | 3.38 sigma | 3.49 sigma | 1.98 V, -40 C |
| ff | 2.61 sigma | 3.42 sigma | 1.62 V, -40 C |

Sigma is that of the untrimmed residue at tt along its axis, 8.42e-5 of the LO (-81.5 dB, 96 samples, run Q), and the figures are the model's (M, run AD). The model's held values agree with the converged isolation testbench on three samples at tt within 1.5e-5 of the LO (doc/model.md, Held trim). A residue of 3.5 sigma at ff, held at 1.98 V and -40 C, read -73.9 dB at the testbench's tolerances (run L).

## Power-down and wake-up

With PD high every bias current stops, the header above the loads opens, and every bias, replica and signal node is clamped to VSS or tied to a rail, so no node floats whether the LO is applied or not (0 floating nodes at every corner, run AB). The IF pins are pulled to VSS. IBIAS is tied to VDD, so a current source fed from VDD sees no voltage. The supply current with the LO applied is 0.012 uA at ff, 1.98 V and 85 C (run AB).

When PD falls, the bias lines settle and the IF amplitude comes within 1 dB of its final value in 0.33 us at tt, 0.38 us at ss and 0.29 us at ff (run AB). The trim code takes effect as soon as PD is low, because the decoder is static.

## Decoder

The decoder turns PD and TRIM into the eight bank gates and the power-down controls. It is synthesised from rtl/fm_ctrl.sv to ten sky130_fd_sc_hd cells of drive 2 or 4, whose SPICE netlist is part of every transistor run. Its inputs are static in operation. Routed by the kit's stock OpenROAD flow and timed from input to output against a 10 ns virtual clock with 2 ns at each side and a 5 % derate, its worst setup slack is 3.86 ns and its worst hold slack 0.29 ns over the slow and fast corners, with no routing or antenna violation (run AF).

## Layout

The drawn core holds the transconductor, the quad, the loads and the four trim networks. It measures 165.8 by 141.2 um. The bias, the followers and the decoder are not drawn yet and are simulated from their schematics. The core's pins are labelled on metal at the positions below, with the origin at the middle of its lower edge.

| Pin | Layer | x (um) | y (um) |
|---|---|---|---|
| RF | met4 | -80.9 | 4.2 |
| LOP | met4 | -67.7 | 108.3 |
| LON | met4 | 67.7 | 108.3 |
| IFIP | met2 | -65.0 | 87.6 |
| IFIN | met2 | -65.0 | 86.4 |
| VRF | met2 | 0.0 | 7.0 |
| VBT | met1 | -21.3 | 4.8 |
| VLO | met2 | 0.0 | 31.8 |
| PD | met2 | -13.9 | 6.1 |
| GC3..GC0 | met4 | -65.0 | 118.2 to 138.6 |
| GS3..GS0 | met4 | -65.0 | 114.2 to 134.6 |
| VDD | met2 | 7.2 | 70.8 |
| VSS | met2 | -82.4 | 0.0 |

![drawn core](layout.png)

## Curves

The plots below are generated by scripts/plots.py from the runs named in each plot.

![conversion gain against corner, supply and temperature](plots/cg.png)

![trim injection against signed code, transistors and model](plots/isolation_code.png)

![isolation of the mismatch samples before and after trim](plots/isolation_samples.png)

![IF envelope after power-down is released](plots/wakeup.png)
