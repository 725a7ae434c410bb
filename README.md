# fatmixer

fatmixer is a 2.4 GHz double-balanced active down-conversion mixer for the receive path of a low-power radio, built as a hard macro on SKY130 (sky130A). A single-ended RF input drives an nfet differential pair whose second gate is terminated like the RF source. A Gilbert quad driven by an AC-coupled LO commutates the pair's currents into res_high_po loads, and a differential source follower drives the IF pins. The IF drives a sampled filter that folds LO residue, so the residue that the quad leaves at the LO frequency is cancelled by four capacitor T networks. Each T couples an LO pin to an IF node through two 107 fF MIM capacitors, and its middle node is shunted to VSS by a binary string of res_generic_po units bypassed by nfets. The shunt turns the injected current from quadrature to in phase with the switched residue. A 5-bit sign-and-magnitude code selects the cross or the straight pair and sets its shunt resistance. The production trim (fatmixer/trim.py) finds that code at 1.8 V and 27 C, and the code is then held over supply and temperature.

```
            VDD
             |  header (PD)
        +----+----+
       R_L||C_L  R_L||C_L          trim pairs, four T networks
        |         |                 cross:    LOP->IFIN  LON->IFIP
  IFIP  +--+  +---+ IFIN            straight: LOP->IFIP  LON->IFIN
        |  quad   |  <-- LOP/LON    C1 - mid - C2, mid shunted by bank
        |  M1..M4 |      (AC-coupled, biased at VLO)
        +--+   +--+
           |   |
  RF -||- M5   M6 -||- 50 ohm to VSS      IFIP/IFIN -> source followers -> IFP/IFN
           +-+-+   (both gates biased at VRF)  (1 pF || 10 kohm per pin)
             | tail, mirrored from IBIAS
            VSS
```

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RF | in | single-ended 2.40 GHz from 50 ohm, AC-coupled on chip |
| LOP, LON | in | differential 2.41 GHz, 0 dBm from 100 ohm, AC-coupled on chip |
| IBIAS | in | 20 uA sunk into the bias mirror |
| PD | in | power-down, active high |
| TRIM4 | in | sign: 1 selects the cross pair, 0 the straight pair |
| TRIM3..TRIM0 | in | trim magnitude, binary, static |
| IFP, IFN | out | differential IF, 5 to 20 MHz, into 1 pF in parallel with 10 kohm per pin |

## Results

Every figure below names the run that made it and whether it comes from the extracted core (E), the schematic (S) or the model (M). The whole-circuit testbenches simulate the drawn core extracted (capacitance only, with the drawn contact heads) and the bias, buffer and decoder from their schematics, so a figure marked E is the whole circuit with the core extracted. The model (fatmixer/model.py, doc/model.md) takes its parameters from block runs of the same circuit at each corner.

| Run | What was run | Commit |
|---|---|---|
| C | trimpath at tt, ss and ff, mismatch-free, 4 ps step, on the working tree before 4378f98, whose bank heads were 1.6 % lower than now | bed1f7b and later |
| D | `make trimsets`: the trim search on 96 samples at tt (seeds 1 to 96) | 5241569 |
| E | `bash .ci/run` on a fresh clone, with an empty HOME, no standard input and a read-only copy of shared/ beside it: `signoff run` on signoff/core.toml and signoff/fatmixer.toml | 5241569 |
| F | `make crossings`: convert, powerdown and wakeup at the six crossings of sweeps/crossings.toml, and the isolation testbench with three samples at ss_hot, ff_cold, tt_rhigh and tt_rlow | 5241569 |
| G | four samples of run E's isolation decks at tt, codes zero and trimmed, run through the session to 40 ns at maximum steps of 4, 6 and 8 ps (doc/trim.md, Numerical floor) | 5241569 |
| H | the zero-code residue of the 96 seeds of run D with the 8 ps step (`make sigma`) | 28181bb |
| I | trimpath at tt, ss and ff with the 8 ps step | 28181bb |
| J | `make trimsets` with the 8 ps step | 28181bb |
| K | the mismatch-free core and seed 11 at ff, codes 0, -7 and +-15, at the trim point and the four extremes, through the session with the 8 ps step | 28181bb |
| L | `make stress`: seeds 93 and 40 scaled at ff to a residue of 3.5 sigma, trimmed and held | 98c4c27 (the same circuits as 1bca088) |
| M | the isolation testbench at tt on the mismatch-free circuit with the res_high_po termination (`--samples 0`) | de7224b (the same circuits as 1bca088) |
| N | the isolation testbench with three samples at the six crossings (ss_rlow, ff_rhigh and tt_rlow on de7224b, the others on 1bca088) | de7224b and 1bca088, the same circuits |
| O | the isolation and trimstats testbenches at tt, ss and ff with the larger quad switches that were tried and not kept | 69b96e6 |
| P | the full-scale injection of the mismatch-free core and the residue of one sample with reltol 1e-6, vntol 1e-9 and chgtol 1e-18 at 2, 4 and 8 ps, and the looser settings between (doc/trim.md, Numerical floor) | 69b96e6, 28181bb and 5241569 |
| Q | `make trimsets` with the 8 ps step | 1bca088 |
| R | trimpath at tt, ss and ff with the 8 ps step | 1bca088 |
| S | `make crossings` without its isolation part: convert, powerdown and wakeup at the six crossings | 1bca088 |
| T | `bash .ci/run` on a fresh clone, with an empty HOME and environment, no standard input and a read-only copy of shared/ beside it; repeated on 3a6eb7d with the same figures (14.9 minutes, 90 CPU minutes) | 1bca088 |
| U | the zero-code residue of seeds 1 to 32 at tt from run Q's decks with reltol 1e-6, vntol 1e-9 and chgtol 1e-18 at 8 ps | 1bca088 |
| V | seed 40 scaled to 3.5 sigma at ff (run L's deck) and the mismatch-free core at ff, codes 0 and +15 at the trim point and the four extremes, through the session at 8 ps, the trim point again with reltol 1e-6, vntol 1e-9 and chgtol 1e-18; and the on-resistance of the LSB bank switch at 0.15, 0.5, 1 and 2 um length at ff (doc/design_notes.md, A 3.5 sigma residue at ff) | ff48cb4 |
| W | the isolation testbench on run L's seed-40 deck at ff, with the extracted core as drawn, with its bank switches at 0.5 um (and, codes 0 and +15 only, 1 um) length widened to the same on-resistance, and with trim capacitors of 7.79 um; each variant an edit of the extracted netlist, not a drawn layout | ff48cb4 |
| X | `bash .ci/run` on a fresh clone as in run T, after the tail became a net of fm_core; every figure of run T again, 15.6 minutes on 8 cores and 86 CPU minutes. The same run on 55d9149 failed, because the powerdown testbench still named the tail by its old extracted name | adc3a7b |
| Y | single isolation runs of the zero code at the trim point on signoff's samples 11, 9 and 5 at tt, at the testbench's settings and at a dozen tighter or finer ones (doc/trim.md, Converged reference) | 96561b2 |
| Z | the same three samples run for 128 ns at the testbench's and at the reference's settings, the phasor fitted over every 24-period window and over the last 96 and 240 periods | 96561b2 |
| AA | `make converged` as it then was, now `make bound`: the whole isolation procedure at the reference's settings on the 11 samples and the mismatch-free circuit at tt and the three largest residues at ss and ff, each run repeated at the testbench's settings, with the tighter check and three cheaper arrangements on three samples at tt; samples 1 and 5 at tt stopped with 'timestep too small' while their decks still set the tolerances by an option line after each reset and held VSS on a 0 V source, and were rerun with the tolerances in the deck; samples 1, 7, 8, 9 and 10 and the mismatch-free circuit at tt and sample 3 at ff ran the same search and held points with each run in a process of its own; the figures are taken from each sample's log with converged.py's parse and testbench_error; 1250 CPU minutes in the finished runs, about three hours on 8 cores | db8f5b8 to 9b95bc8, the same circuits |
| AB | `bash .ci/run` on a fresh clone, with an empty HOME and environment, no standard input and a read-only copy of shared/ beside it, with the error bounds of run AA in the isolation testbench and the conversion gain at 12 supply and temperature points | 9b95bc8 |
| AC | `make model` at tt, ss and ff: the model's block runs, its figures and the transistors' conversion gain | the working tree that became 8bab86f |
| AD | `make held`: the model's feedthrough terms at the trim point and the four extremes at tt, ss and ff, and three samples at tt trimmed at the testbench's settings and measured at the converged settings at code zero and the held code at the five points | the working tree that became 8bab86f |
| AE | `make trimpath` at tt | the working tree that became 8bab86f, the same circuits as 9b95bc8 |
| AF | `make logic` and `make flow` | 8bab86f |
| AG | `make twotone`: the two-tone transient of the whole circuit at tt, ss and ff at -30 and -20 dBm a tone, with reltol 1e-5, vntol 1e-8 and chgtol 1e-18 | 7689f10 |
| AH | the model testbench's quad run and conversion transient at tt (run AC's decks) with reltol 1e-6, vntol 1e-9 and chgtol 1e-18, the quad run with its stop 100 ns later at the testbench's tolerances, and the conversion transient with its stop 100 ns later at the tighter ones | 8bab86f |
| AI | `bash .ci/run` on a fresh clone, with an empty HOME and environment, no standard input and a read-only copy of shared/ beside it, with the model, logic and flow testbenches and the decoder fault; other simulations of this list ran beside it | 38451f0 |
| AJ | `bash .ci/run` on a fresh clone as in run AI, with the planted circuit fault of the model (the VLO replica's drop resistor at half its length) | 31fa08e |
| AK | `bash .ci/run` on a fresh clone as in run AI, after the plot tests' records became hand-written text files | b99f5bc |
| AL | `make converged`: the trim search at the reference's settings on signoff's 11 samples and the mismatch-free circuit at tt, their zero and kept codes again with 96-period fits at a 64 ns stop, the kept code held at the four extremes, and the long fits checked against 240-period fits at 128 ns and against VSS at -1.23 V on samples 11, 4 and 5, seven workers; its run folder was not kept | 4a4d823 |
| AN | `make converged` again on run AL's circuits and code, for the datasheet's isolation plot: every figure of run AL to the printed digit; 1238 CPU minutes summed over its runs, 3 hours 35 minutes on seven workers, with runs AM and AO sharing the cores for its first 55 and last 20 minutes; its log, simulator output, is not committed | 4a4d823, the working tree committed as e9575c9 with only documents changed |
| AM | `bash .ci/run` on a fresh clone as in run AI, with both trim rows read from the trimstats testbench and every trim gain bounded on both sides, while run AN's seven workers shared the 8 cores; the CPU time of each testbench sampled from /proc by scripts/cputime.py | e9575c9 (the circuits and code of 4a4d823) |
| AO | `bash .ci/run` on a fresh clone as in run AI, after the plot reader took the isolation testbench's no-gain line; run AN's last runs shared the cores for its first 20 minutes; every figure of run AM again. Its CPU sampler was started inside the clone, counted itself and was stopped, so it gave no figures (doc/design_notes.md, The CPU sampler watched itself) | f37a237 |
| AP | session scripts calling fatmixer/terms.py's block runs on the extracted core at tt, samples 4, 5 and 11 (not a make target): the first linear per-sample model (attempt 1), every non-network or network device of a sample at plus and minus three times its draw, the pair with the quad, the bias, the loads and the gate resistors in turn (which found the gate resistors' term crossed with the pair), sample 5's draw carried into the mismatch-free deck with the long fit (read back to 15 digits, 2.7e-6 from run AN's value), the pair at ten sigma at the reference's tolerances and with a 64 ns fit, the mismatch-free long fit with the macro's ground moved, and the sinks' and bias resistors' terms of attempt 3 | 2bdbb97 and the working tree that became 7352a4d, run AN's circuits |
| AQ | `make linearity`: every moved device of the per-sample model at 3 and 10 sigma at the reference's tolerances, 52 runs, 512 CPU minutes with run AR sharing the cores | the working tree that became 7352a4d |
| AR | `make modelcheck`: the per-sample model (the trimstats testbench with --model, as CI then ran it) on signoff's 11 samples at tt, beside run AN's long fits at each sample's zero and kept codes (attempt 2); 80 CPU minutes of transient runs with run AQ sharing the cores | the working tree that became 7352a4d |
| AS | `bash .ci/run` on a fresh clone as in run AI, on an otherwise idle machine, with both trim rows from the per-sample model in the trimstats testbench (trim_gain 0.0909, trim_median 10.127 dB): exit 0, 50.2 minutes and 262 CPU minutes, past the budget of 200, 79 of them the model's block runs; so the model left CI (doc/design_notes.md, The per-sample model past CI's budget) | 6418b93 |
| AT | `bash .ci/run` on a fresh clone as in run AI, on an otherwise idle machine, with the isolation testbench's search back in trimstats and the per-sample model in `make modelcheck`; the CPU time of each testbench sampled by scripts/cputime.py | 18379fa |

In runs AJ, AK, AM, AO, AS and AT, signoff/core.toml is SIGNOFF PASS and signoff/fatmixer.toml SIGNOFF OPEN with 15 of 18 rows met, and its three planted faults are caught (the model fault by model_agreement at every corner, 2.17 to 2.63 dB). The open rows are trim_gain, trim_median and iso_floor, which the isolation testbench cannot show once its own error is added, and which the transistors meet with long converged fits (run AL). A model of each sample (doc/model.md, Per-sample feedthrough) was built to hold the two trim rows in CI; its difference from the long fits, 7.99e-6 of the LO at worst (run AR), leaves both rows unmet once it is taken on both sides of every gain, after three recorded attempts, and its block runs took CI to 262 CPU minutes (run AS), so it runs in `make modelcheck` and not in CI. Every figure that run AB gave is the same in runs AI, AJ, AK, AM and AO, except the two trim rows, which run AM takes with the bound on both sides of every gain.

| Row | Limit | Figure | Where | From | Run | Status |
|---|---|---|---|---|---|---|
| Conversion gain (cg) | at least 6 dB | 6.68 dB, worst of 12 supply and temperature points at each corner | ff, 1.62 V, 85 C | E | AB | met |
| Isolation, trimmed at 1.8 V and 27 C and held (iso) | at most -75 dB | -78.0 dB, worst of 165 held values with the testbench's error bound added; -90.6 dB at the reference's settings (run AA) | ff, sample 1 | E | AB | met |
| Samples gaining 12 dB by trim (trim_gain) | at least 0.5 | 0 with the testbench's bound on both sides (CI); 0.09 by the per-sample model with its bound of 1.07e-5 on both sides (M, runs AR and AS); 0.82 (9 of 11) on the transistors with long fits and their bound on both sides (run AL) | tt | E | AT | unmet after three attempts, pending |
| Median isolation at code zero less median after trim (trim_median) | at least 12 dB | -23.35 dB with the testbench's bound on both sides (CI); 10.13 dB by the per-sample model with its bound on both sides (M, runs AR and AS); 15.97 dB on the transistors with long fits and their bound on both sides (run AL) | tt | E | AT | unmet after three attempts, pending |
| Isolation of the mismatch-free circuit (iso_floor) | at most -100 dB | -94.6 dB with the testbench's bound; -105.2 dB on the transistors with long fits, -101.8 dB with their bound added (run AL) | tt, held at 1.98 V and -40 C (run AL: 1.62 V, -40 C) | E | AT | pending |
| Two-tone IIP3 (iip3) | at least -10 dBm | -3.6 dBm, worst of tt, ss and ff; the two-tone transient of the transistors gives -4.7 dBm at ss (run AG, E) | ss | M | AC | met |
| Supply power (power) | at most 5 mW | 2.69 mW | tt | E | AB | met |
| Power-down current with the LO applied (pd_current) | at most 2 uA | 0.012 uA | ff, 85 C, 1.98 V | E | AB | met |
| Floating nodes in power-down (pd_float) | 0 | 0 | tt, ss, ff | E | AB | met |
| Wake-up to within 1 dB (wakeup) | at most 1 us | 0.38 us | ss | E | AB | met |
| DSB noise figure (nf, stretch) | at most 16 dB | 19.4 dB, an estimate from .noise (17.9 dB at tt, 15.9 dB at ss) | ff | M | AC | missed, stretch |
| Conversion at tt with both pairs at full scale (function_tt) | at least 6 dB | 9.21 dB | tt, code 31 | E | AB | met |
| Conversion at every corner with both pairs at full scale (function) | at least 6 dB | 6.98 dB | ff, code 31 | E | AB | met |
| Model against transistors (model_agreement) | at most 0.5 dB | 0.25 dB (model 8.97 dB, transistors 9.22 dB) | tt | M, E | AC | met |
| Decoder testbench (logic_bench), reset test (logic_reset) | 0 failures, 0 unknown outputs | 0 failures of 64 combinations, 0 unknown outputs | tt (no corner bears on it) | RTL | AF | met |
| Decoder flow: setup and hold slack, violations (flow_setup, flow_hold, flow_route) | at least 0 ns, at least 0 ns, 0 | 3.86 ns, 0.29 ns, 0 | slow and fast | routed | AF | met |
| Drawn core: DRC, LVS, LO-to-IF coupling asymmetry | 0 errors, match, at most 0.05 fF | 0, match, 0.037 fF | ss | E | AB | met |

Conversion gain at every corner over the supply and temperature range (cg, run AB, the core extracted):

| Corner | 1.62 V, -40 C | 1.98 V, -40 C | 1.62 V, 85 C | 1.98 V, 85 C |
|---|---|---|---|---|
| tt | 10.22 dB | 10.52 dB | 7.99 dB | 8.27 dB |
| ss | 11.16 dB | 11.59 dB | 8.62 dB | 9.40 dB |
| ff | 9.09 dB | 9.36 dB | 6.68 dB | 6.98 dB |

Headroom and power from the convert testbench in run T (minimum over the last 100 ns of tail and pair drain-source voltage, mean quad source and IF levels):

| Corner | Tail Vds | Pair Vds, least | Quad source | IF, internal | IF pins | Power |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 229 mV | 232 mV | 591 mV | 1226 mV | 578 mV | 2.69 mW |
| ss, 1.62 V, -40 C | 226 mV | 197 mV | 552 mV | 971 mV | 283 mV | 2.32 mW |
| ff, 1.98 V, 85 C | 222 mV | 250 mV | 602 mV | 1460 mV | 846 mV | 3.04 mW |

The extraction costs about 0.8 dB of gain at ff against the schematic, which gave 7.81 dB before the termination was changed (doc/design_notes.md, Conversion gain at ff).

The isolation testbench that CI runs (reltol 1e-4 with the default chgtol) carries up to 4.9e-5 of the LO of numerical error against a converged reference, as large as the residues it trims, so its trimmed and held values are judged with that error added, and each trim gain with it taken off the zero-code value and added to the trimmed one (doc/trim.md, Error bound). The reference runs the same procedure at reltol 1e-6, vntol 1e-9 and chgtol 1e-18 (`make bound`, run AA). The trim rows on the transistors come from `make converged` (run AL): the search at the reference's settings on signoff's 11 samples at tt, their zero and kept codes again with 96-period fits at a 64 ns stop, the kept code held at the four extremes, and the bound of those fits measured on three samples (2.62e-6 of the LO) and taken on both sides of every gain (doc/trim.md, Trim rows on the transistors). Each figure holds the code that its own search keeps: CI's the isolation testbench's search at its settings, run AL's its search at the reference's settings. CI's figures, with the bound, are what CI can show.

| Row | Limit | Transistors, run AL (E) | Reference, run AA (E) | CI with the bound, run AM (E) | Status in CI |
|---|---|---|---|---|---|
| iso, worst held value | at most -75 dB | -92.4 dB at tt (sample 10, 1.62 V, -40 C) | -92.4 dB at tt, -92.7 dB at ss, -90.6 dB at ff | -80.1 dB at tt, -85.5 dB at ss, -78.0 dB at ff | met |
| trim_gain, share gaining 12 dB | at least 0.5 | 0.82 (9 of 11) with b = 2.62e-6 on both sides, 0.91 without | 1.0 (11 of 11, 13.5 to 32.9 dB), without a bound | 0 | pending |
| trim_median, median gain | at least 12 dB | 15.97 dB with b on both sides, 19.27 dB without | 19.5 dB, without a bound | -23.35 dB | pending |
| iso_floor, mismatch-free circuit | at most -100 dB | -105.2 dB (1.62 V, -40 C), -101.8 dB with b added | -104.8 dB (1.98 V, -40 C) | -94.6 dB | pending |

Run AA takes the 11 samples at tt and the three largest residues of the 11 at ss and at ff. At tt the zero-code isolation has a median of -84.4 dB and the trimmed one -103.9 dB, at ss -82.7 and -101.6 dB, and at ff -80.6 and -103.2 dB. The testbench's largest error against it is 4.87e-5 of the LO at tt, 2.25e-5 at ss and 3.76e-5 at ff, and 1.06e-5 on the mismatch-free circuit, which CI takes as its bounds (4.9e-5, 2.3e-5, 3.8e-5 and 1.1e-5). No cheaper arrangement came within 3e-6 of the reference in three attempts. The reference itself, with 24-period fits at a 32 ns stop, is good to about 7e-6 of the LO, too coarse for the trim rows, which is why run AL measures the zero and kept codes with the longer fits. Run AL's medians at tt are -84.37 dB at code zero and -103.64 dB after trim, and 9 of its 11 samples gain 12 dB with the bound (samples 5 and 7, the two smallest residues, do not). It took 1826 CPU minutes, 4 hours 24 minutes on seven workers. Run AN repeated it on the same circuits and code and gave every figure to the printed digit (doc/trim.md, Trim rows on the transistors).

Over the 11 samples of run AA at tt the zero-code residue is -84.3 dB rms along its principal axis and 0.046 of that across it, and the axis lies within 0.7 degree of the full-scale injection, which meets the aims of 0.08 and 2 degrees that run Q, at the testbench's tolerances, missed (0.156 and 4.4 degrees over 96 samples). Full scale is 2.99 sigma at tt, 3.39 at ss and 2.44 to 2.71 at ff (run R, at the testbench's tolerances). Over random sets of 11 of run Q's 96 samples, 91.6 % reach a median gain of 12 dB (aim 95 %), a figure that the search at the reference's settings has not been run to confirm. A residue of 3.5 sigma at ff, trimmed and held, reads -73.9 dB at 1.98 V and -40 C on the positive side at the testbench's tolerances (run L), which misses the limit, because the bank's steps follow the on-resistance of its switches over supply and temperature (doc/design_notes.md, A 3.5 sigma residue at ff). Both stand in signoff/pending.

At the crossings of sweeps/crossings.toml (run S for convert at code zero, powerdown and wakeup, run N for the isolation testbench on three samples), every row that these testbenches hold is met with the core extracted, except the mismatch-free floor, which reads -99.5 to -99.6 dB at tt_rlow, ss_rlow and ff_rhigh (pending item crossing-floor):

| Crossing | Process, supply, temperature, passives | Gain | Power | Power-down current | Floating nodes | Wake-up | Isolation, worst held | Mismatch-free floor |
|---|---|---|---|---|---|---|---|---|
| ss_hot | ss, 1.62 V, 85 C, high | 8.62 dB | 2.35 mW | 0.0015 uA | 0 | 0.37 us | -91.5 dB | -100.3 dB |
| ff_cold | ff, 1.62 V, -40 C, low | 9.09 dB | 2.27 mW | 0.0002 uA | 0 | 0.33 us | -81.1 dB | -102.6 dB |
| tt_rhigh | tt, 1.8 V, 27 C, high | 10.08 dB | 2.67 mW | 0.0004 uA | 0 | 0.35 us | -89.0 dB | -100.5 dB |
| tt_rlow | tt, 1.8 V, 27 C, low | 7.94 dB | 2.70 mW | 0.0004 uA | 0 | 0.32 us | -86.3 dB | -99.5 dB |
| ss_rlow | ss, 1.62 V, -40 C, low | 8.94 dB | 2.36 mW | 0.0002 uA | 0 | 0.33 us | -87.4 dB | -99.6 dB |
| ff_rhigh | ff, 1.98 V, 85 C, high | 9.25 dB | 3.01 mW | 0.0119 uA | 0 | 0.33 us | -90.9 dB | -99.6 dB |

The trim gains at least 12 dB on every sample at five crossings, and on one of three at ss_rlow, where two samples gain 11.3 and 11.4 dB. The specification takes the trim gain at typical only.

The trim network, its bank and contact heads, the residue, its decomposition and the trim procedure are described in doc/trim.md.

## Layout

The core (fm_gm, fm_quad, fm_load and the four fm_trim) is drawn by layout/fm_core.py with gdstk, from devices that Magic's SKY130 generator draws (layout/devices.tcl). The script reads every device's size from the schematic, so the drawing follows it, and places and routes every device by hand. The pair is in common centroid, the quad interdigitated, and the four T networks sit on the axis of symmetry in cross, straight, straight, cross order, with their bank units stacked row by row across the four networks. LOP and LON run as a mirrored pair, and a VSS screen separates the quad's LO capacitors from the load capacitors. The core measures 165.8 by 141.2 um (23,415 um2 in signoff's figure).

![fm_core layout](doc/layout.png)

signoff/core.toml judges the drawn core: DRC in Magic and KLayout, LVS in netgen, and its one row, the LO-to-IF coupling asymmetry of the extracted core (at most 0.05 fF; 0.032 to 0.037 fF over tt, ss and ff in run T, worst at ss). The whole-circuit testbenches simulate the extracted core (capacitance only) with the contact heads of every res_generic_po added from the drawing (layout/annotate.py) and the parallel fingers of each transistor merged. `make heads` counts the drawn licon and mcon of every res_generic_po head and fails where a resistor is more than 2 % off its schematic value.

## Running

The main job is the conversion testbench at the typical corner, and the second command runs the project's tests:

```
make convert
make test
```

`make convert` runs `signoff sim signoff/fatmixer.toml convert --corner tt`, and `make test` runs `python3 -m pytest -q -p no:cacheprovider tests`. `make isolation`, `make powerdown`, `make wakeup`, `make trimpath` and `make bank` run the other testbenches at one corner (`CORNER=ss` or `CORNER=ff` selects another), after `make annotate` has drawn and extracted the core. `make core` signs off the drawn core, `make residue` runs the sensitivity testbench on the schematic, `make trimsets` runs the trim search on 96 samples at tt, `make sigma` the zero-code residue of the same samples alone, `make stress` two samples scaled at ff to a residue of 3.5 sigma, `make converged` the trim rows on the transistors with long converged fits, `make modelcheck` the per-sample model beside those fits (fatmixer/converged.csv, generated from run AN's log by scripts/converged_figures.py), `make linearity` the model's terms at 3 and 10 sigma, `make bound` the isolation procedure at converged settings beside the testbench's, and `make crossings` the short testbenches at the crossings of sweeps/crossings.toml. `make model` runs the model testbench at one corner, `make held` the held-trim comparison, `make twotone` the two-tone check at the three corners, `make logic` and `make flow` the decoder's testbench and its flow, and `make plots` the datasheet's plots from a sign-off folder and the converged, trimpath and held runs. `make ctrl` regenerates circuits/fm_ctrl.spice from the RTL, and `make gmid` regenerates the gm/ID tables in doc/gmid.

## Sign-off

The project needs the `signoff` command, which judges every figure against the specification's limits. `signoff run signoff/fatmixer.toml` runs every testbench at the typical, slow and fast corners, with an 11-sample fixed-seed mismatch run where matching matters, and `signoff run signoff/core.toml` checks the drawn core. The last line of each is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of rows and parts not yet met or built, which CI prints. CI (`.ci/run`) rebuilds the decoder netlist and checks it against the committed one, runs the tests, draws and extracts the core and checks its contact heads, runs `signoff run` on every configuration in signoff/ and fails on SIGNOFF FAIL or SIGNOFF ERROR.

Four faults are planted by patches to a copy of the project (tests/faults), each of which must turn a passing row into a failing one: the VRF power-down clamp left out of the bias (caught by pd_float), the VLO replica's drop resistor at half its length, which puts the pair at the edge of triode at ss so that the model's gain falls 2.6 dB under the transistors' (caught by model_agreement), the VSS screen between the LO and load capacitors left out of the drawing (caught by the coupling asymmetry row), and the decoder's cross and straight bank gates swapped (caught by logic_bench).

The tools are ngspice 45 with libngspice (the isolation testbenches hold one session open through it, in the kit's compatibility mode), Yosys with read_slang, Magic, netgen and KLayout, Icarus Verilog, OpenROAD with its stock flow (ORFS) in $FLOW_HOME, Python 3.11 with numpy, pytest, gdstk and matplotlib, and the SKY130 PDK under $PDK_ROOT.

## Testbenches

| Testbench | What it does | Runs | Time of one run in run T | CPU minutes in CI, run AT |
|---|---|---|---|---|
| convert | RF at -30 dBm available and LO at 0 dBm for 200 ns, single-bin DFT over the last 10 MHz period; also supply power and the headroom of tail, pair and quad | 3 corners, codes 0, 15 and 31 | 66 to 139 s | 39.4 |
| isolation | RF off, trim search at 1.8 V and 27 C, then the held code at the corner and at the four supply and temperature extremes, 32 ns runs with an 8 ps step in one ngspice session, each phasor fitted over the last 24 LO periods; every trimmed and held value with the testbench's error bound at the corner added | 11 samples at each corner, and the mismatch-free circuit at tt | 52 to 89 s | 57.3 |
| trimstats | the trim search of the same 11 samples at tt, one process a core, for the median gain; with TRIM_SAMPLES it also gives the residue's axes and the gain over random sets; with --model (`make modelcheck`) the trim rows by the per-sample model instead (doc/model.md, Per-sample feedthrough), about 80 CPU minutes, which CI cannot add (run AS) | once at tt | 115 s on 8 cores | 11.8 |
| powerdown | PD high for 300 ns from starts at VSS and at VDD, with the LO applied and absent, IBIAS fed through a pfet mirror | 3 corners, and the planted fault | 112 to 122 s | 8.4, and 8.7 for the planted fault |
| wakeup | PD released at 100 ns, 10 MHz IF envelope over 1.4 us with a 20 ps step | 3 corners | 292 to 335 s | 25.3 |
| trimpath | injected phasor of the trim pairs against code, mismatch-free, at 1.8 V and 27 C | by hand (`make trimpath`) | about 1.5 minutes | not in CI |
| stress | two samples scaled at ff to a residue of 3.5 sigma, trimmed and held | by hand (`make stress`) | about 2 minutes | not in CI |
| converged | the trim search at the reference's settings, the zero and kept codes again with a 96-period fit at a 64 ns stop, the kept code held at the four extremes, and the convergence check of the long fit on samples 11, 4 and 5 | by hand (`make converged`), every sample and the mismatch-free circuit at tt | 1826 CPU minutes, about 115 a sample and 333 for the check, 4.4 hours on seven workers (run AL); 1238 CPU minutes, 3.6 hours, with less sharing (run AN) | not in CI |
| modelcheck | the trimstats testbench's per-sample model (`--model`): the samples' draws read at an operating point, the model's block runs of the mismatch-free core (the long fit at code zero, 34 runs at plus and minus ten sigma of a device or of a calibration current, one AC run of the macro for each sample), the production search on each sample's model, the rows with the model's bound on both sides, and the model beside make converged's long fits of the 11 samples at their zero and kept codes | by hand (`make modelcheck`) | 80 CPU minutes, 32 minutes on five workers with run AQ sharing the cores (run AR); 79 CPU minutes inside CI (run AS) | not in CI |
| linearity | each moved device of the model at plus and minus 3 and 10 sigma at the reference's tolerances | by hand (`make linearity`) | 512 CPU minutes, 94 minutes on six workers with run AR and run AP's scripts sharing the cores (run AQ) | not in CI |
| bound | the isolation procedure at the reference's settings, each run repeated at the testbench's; the tighter and longer checks and three cheaper arrangements on three samples at tt | by hand (`make bound`), every sample at tt, the three largest residues at ss and ff | about 50 CPU minutes a sample, 25 a check run (run AA) | not in CI |
| bank | the four T networks alone in an AC analysis at 2.41 GHz, every signed code, 200 mismatch draws on two processes | by hand (`make bank`) | about 1 minute | not in CI |
| residue | the zero-code residue for one sigma of each mismatch source, on the schematic | by hand (`make residue`) | 23 minutes, 45 CPU minutes (run before the 8 ps step) | not in CI |
| model | the model's block runs (AC, DC, .noise and one transient of the quad), its figures, then the transistors' own conversion transient | 3 corners, and the planted fault | about 3.5 CPU minutes a corner (run AC) | 13.2, and 12.5 for the planted fault |
| logic | the decoder's self-checking testbench over the 64 combinations of PD and TRIM, on the RTL and on the synthesised netlist, and the reset test, in Icarus | once | 1 s | under 0.1, and under 0.1 for the planted fault |
| flow | the kit's stock OpenROAD flow (sky130hd) on the synthesised decoder, timed at its slow and fast corners with a 5 % derate | once | 44 s | 0.6 |
| twotone | two tones at 2.400 and 2.390 GHz at -30 and -20 dBm, IM3 at 30 MHz, at reltol 1e-5, vntol 1e-8 and chgtol 1e-18 | by hand (`make twotone`) | 4 to 8 CPU minutes a level | not in CI |
| held | the model's feedthrough terms at the trim point and the four extremes, and on a sample the prediction beside the isolation testbench at the converged settings | by hand (`make held`) | about 1 minute a point for the terms, 40 minutes a sample | not in CI |

Times are wall-clock seconds with every core busy, taken from the times of each run's files. Run AS, with the per-sample model in trimstats, took 50.2 minutes and 262 CPU minutes on an otherwise idle machine (user and system time of the whole of .ci/run, measured with /usr/bin/time), past the budget of 200; its sampler gave trimstats 80.6, isolation 56.2, convert 43.8, wakeup 28.0, model 18.0 (fault 11.6), powerdown 11.2 (fault 8.1) and flow 0.7 CPU minutes, 259.5 in all. Run AT, with the isolation testbench's search back in trimstats, took 34.0 minutes and 180.5 CPU minutes on an otherwise idle machine, so a 2-core machine would need about 90 minutes; its sampler, started from outside the clone as the run began, gave the last column of the table above, 178.5 CPU minutes in all, and every figure of values.csv was that of run AS except the two trim rows. That is more than run AK's 123 and run AO's 163 CPU minutes on the same circuits and testbenches, apart from trimstats; the cause was not found, and the margin to the budget of 200 is 20 CPU minutes. Run AM took 48.7 minutes and 171 CPU minutes (user and system time of the whole of .ci/run, measured with /usr/bin/time), with the seven workers of run AN sharing the 8 cores for its whole length, so a 2-core machine would need about 86 minutes. Its sampler summed the user and system time of every process of each testbench over all its corners, sampled every 0.5 s from /proc by scripts/cputime.py: 168.7 of the 171 minutes (convert 39.3, isolation 52.9, wakeup 24.4, model 12.9 and 12.0 for its fault, trimstats 10.2, powerdown 7.7 and 8.4 for its fault, flow 0.5), the rest being the tests, the drawing and extraction and the core's sign-off, which the sampler, started while the core was being signed off, saw only in part. The sampler loses up to 0.5 s at the end of each process, so its figures are a little low. Run AO took 33.8 minutes and 163 CPU minutes, with run AN's last runs sharing the cores for its first 20 minutes, so a 2-core machine would need about 82 minutes. Runs AM and AO are more than run AK's 123 CPU minutes; how much of that the shared cores added is not known, since CI was not run on an idle machine in this stop. Run AK took 22.8 minutes on 8 cores and 123 CPU minutes, run AJ 23.4 minutes and 127 CPU minutes (user and system time of the whole of .ci/run, measured with /usr/bin/time), against the aim of 150 CPU minutes, so a 2-core machine would need about 64 minutes. Run AI, without the model fault and with other simulations running beside it, took 24.0 minutes and 117 CPU minutes. Run AB took 18.0 minutes on 8 cores and 102 CPU minutes (user and system time of the whole of .ci/run, measured with /usr/bin/time), the 12 supply and temperature points of the cg row included, so a 2-core machine would need about 51 minutes. Run X took 15.6 minutes on 8 cores and 86 CPU minutes, run T 13.8 minutes and 85 CPU minutes (user and system time of the whole of .ci/run, measured with /usr/bin/time), against the aim of 150 CPU minutes, so a 2-core machine would need about 45 minutes. Run E, with 40 ns isolation runs at a 4 ps step, took 28.3 minutes and 200 CPU minutes. Run Q took 12 minutes on 5 workers.

## Design documents

- doc/datasheet.md describes the macro for a designer who integrates it, with its plots in doc/plots, generated by scripts/plots.py.
- doc/model.md describes the behavioural model, its block runs, its agreement with the transistors, the two-tone check, the per-sample feedthrough model that holds the trim rows in CI, and the held trim.
- doc/design_review.rst holds the review of the plan, its findings and the run that covers each.
- doc/design_notes.md holds the design failures met so far, with their causes and fixes.
- doc/trim.md describes the trim network and its bank, the contact heads, the residue and the range, the decomposition of the residue, the numerical floor of the isolation transient, and the trim procedure.
- doc/gmid holds the gm/ID tables that the circuits were sized from, generated by scripts/gmid.py.
