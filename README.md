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

Every figure below comes from the schematic (S), simulated with junction areas and estimated wire loads. No core is drawn yet, so none comes from an extracted layout (E), and the model (M) is not built. Each figure names the run that made it.

| Run | What was run | Commit |
|---|---|---|
| A | `signoff run signoff/fatmixer.toml`, every row at tt, ss and ff | 28206c1 |
| B | `signoff run signoff/fatmixer.toml`, every row at tt, ss and ff | cf909c8 |
| C | `make trimpath` at tt with the residue axis of run B | cf909c8 |

Run A had the earlier reference switch, which starved the bias at ss, and a different draw of mismatch samples. Its figures at tt stand only where they are named below.

| Row | Limit | Figure | Where | From | Run | Status |
|---|---|---|---|---|---|---|
| Conversion gain (cg) | at least 6 dB | 6.72 dB (8.95 at tt, 10.89 at ss) | ff | S | B | met |
| Isolation, trimmed at 1.8 V and 27 C and held (iso) | at most -75 dB | -82.5 dB, worst of 165 held values | ss, sample 3 | S | B | met |
| Samples gaining 12 dB by trim (trim_gain) | at least 0.5 | 0.45 (0.55 in run A) | tt | S | B | missed, pending |
| Median isolation at code zero less median after trim (trim_median) | at least 12 dB | 6.9 dB (15.6 dB in run A) | tt | S | B | missed, pending |
| Isolation of the mismatch-free circuit (iso_floor) | at most -100 dB | -105.9 dB | tt, held at 1.98 V and 85 C | S | B | met |
| Two-tone IIP3 (iip3) | at least -10 dBm | not built | | M | | pending |
| Supply power (power) | at most 5 mW | 2.69 mW | tt | S | B | met |
| Power-down current with the LO applied (pd_current) | at most 2 uA | 0.012 uA | ff, 85 C, 1.98 V | S | B | met |
| Floating nodes in power-down (pd_float) | 0 | 0 | tt, ss, ff | S | B | met |
| Wake-up to within 1 dB (wakeup) | at most 1 us | 0.36 us | ss | S | B | met |
| DSB noise figure (nf, stretch) | at most 16 dB | not built | | M | | pending |
| Conversion at tt with both pairs at full scale (function_tt) | at least 6 dB | 8.94 dB | tt, code 15 | S | B | met |
| Conversion at every corner with both pairs at full scale (function) | at least 6 dB | 6.72 dB | ff, code 15 | S | B | met |
| Model against transistors (model_agreement) | at most 0.5 dB | not built | | M | | pending |
| Logic testbench, reset test and flow | 0 failures, 0 unknown, slack at least 0, 0 violations | not built | | | | pending |

Headroom from the convert testbench in run B (minimum over the last 100 ns of tail and pair drain-source voltage, mean quad source and IF levels):

| Corner | Tail Vds | Pair Vds, least | Quad source | IF, internal | IF pins | Power |
|---|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 229 mV | 229 mV | 612 mV | 1227 mV | 578 mV | 2.69 mW |
| ss, 1.62 V, -40 C | 225 mV | 194 mV | 573 mV | 971 mV | 284 mV | 2.32 mW |
| ff, 1.98 V, 85 C | 221 mV | 248 mV | 622 mV | 1461 mV | 847 mV | 3.04 mW |

Isolation by corner in run B, over the 11 samples:

| Corner | Median at code zero | Median after trim | Worst held value |
|---|---|---|---|
| tt | -87.5 dB | -94.3 dB | -82.6 dB |
| ss | -89.1 dB | -98.9 dB | -82.5 dB |
| ff | -83.9 dB | -96.1 dB | -83.9 dB |

The trim network, its phase against the residue and the trim procedure are described in doc/trim.md.

## Running

The main job is the conversion testbench at the typical corner, and the second command runs the project's tests:

```
make convert
make test
```

`make convert` runs `signoff sim signoff/fatmixer.toml convert --corner tt`, and `make test` runs `python3 -m pytest -q -p no:cacheprovider tests`. `make isolation`, `make powerdown`, `make wakeup` and `make trimpath` run the other testbenches at one corner (`CORNER=ss` or `CORNER=ff` selects another). `make ctrl` regenerates circuits/fm_ctrl.spice from the RTL, and `make gmid` regenerates the gm/ID tables in doc/gmid.

## Sign-off

The project needs the `signoff` command, which judges every figure against the specification's limits. `signoff run signoff/fatmixer.toml` runs every testbench at the typical, slow and fast corners, with an 11-sample fixed-seed mismatch run where matching matters, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, the list of rows and parts not yet met or built, which CI prints. CI (`.ci/run`) rebuilds the decoder netlist and checks it against the committed one, runs the tests, runs `signoff run` on every configuration in signoff/ and fails on SIGNOFF FAIL or SIGNOFF ERROR.

The tools are ngspice 45 with libngspice (the isolation testbenches hold one session open through it), Yosys with read_slang, Python 3.11 with numpy and pytest, and the SKY130 PDK under $PDK_ROOT. matplotlib is not installed here, so no plots are committed yet.

## Testbenches

| Testbench | What it does | Runs | First run | In run B |
|---|---|---|---|---|
| convert | RF at -30 dBm available and LO at 0 dBm for 200 ns, single-bin DFT over the last 10 MHz period; also supply power and the headroom of tail, pair and quad | 3 corners, codes 0, 15 and 31 | 107 s | 82 s |
| isolation | RF off, trim search at 1.8 V and 27 C, then the held code at the corner and at the four supply and temperature extremes, in one ngspice session | 11 samples at each corner, and the mismatch-free circuit at tt | 245 s (30 ns trapezoidal runs, mismatch-free) | 290 to 400 s |
| trimstats | the trim search of the same 11 samples at tt, one process a core, for the median gain | once at tt | 480 s on 8 cores | 480 s |
| powerdown | PD high for 300 ns from starts at VSS and at VDD, with the LO applied and absent, IBIAS fed through a pfet mirror | 3 corners | 112 s | 110 s |
| wakeup | PD released at 100 ns, 10 MHz IF envelope over 2 us | 3 corners | 754 s (trapezoidal) | 490 to 770 s |
| trimpath | injected phasor of one trim pair against code, mismatch-free, at 1.8 V and 27 C | by hand (`make trimpath`) | about 300 s | |

Times are wall-clock seconds of one run, the first at tt on an otherwise idle core and those of run B with every core busy. Run B took 33 minutes on 8 cores and 236 CPU minutes, and CI on a fresh clone of commit f1848f1 took 32 minutes. On a 2-core machine the same run would take about two hours.

## Design documents

- doc/design_review.rst holds the review of the plan, its findings and the run that covers each.
- doc/design_notes.md holds the design failures met so far, with their causes and fixes.
- doc/trim.md describes the trim network, its measured phase against the residue, and the trim procedure.
- doc/gmid holds the gm/ID tables that the circuits were sized from, generated by scripts/gmid.py.
