# fatmixer

fatmixer is a 2.4 GHz double-balanced active down-conversion mixer for the receive path of a low-power radio, built as a hard macro on SKY130 (sky130A). A single-ended RF input drives an nfet differential pair whose second gate is terminated like the RF source. A Gilbert quad driven by an AC-coupled LO commutates the pair's currents into res_high_po loads, and a differential source follower drives the IF pins. The IF drives a sampled filter that folds LO residue, so the residue that the quad leaves at the LO frequency is cancelled by four capacitor T networks. Each T couples an LO pin to an IF node through two 100 fF MIM capacitors, and its middle node is shunted to VSS by a binary string of res_generic_po segments bypassed by nfets. The shunt turns the injected current from quadrature to in phase with the switched residue. A 5-bit sign-and-magnitude code selects the cross or the straight pair and sets its shunt resistance. The production trim (fatmixer/trim.py) finds that code at 1.8 V and 27 C, and the code is then held over supply and temperature.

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

RESULTS_TABLE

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

| Testbench | What it does | Runs | CPU time of one run |
|---|---|---|---|
| convert | RF at -30 dBm available and LO at 0 dBm for 200 ns, single-bin DFT over the last 10 MHz period; also supply power and the headroom of tail, pair and quad | 3 corners, codes 0, 15 and 31 | 87 s |
| isolation | RF off, trim search at 1.8 V and 27 C, then the held code at the corner and at the four supply and temperature extremes, in one ngspice session | 11 samples at each corner, and the mismatch-free circuit at tt | 5.2 min |
| trimstats | the trim search of the same 11 samples at tt, for the median gain | once at tt | 11 x 3 min, 4 at a time |
| powerdown | PD high for 300 ns from starts at VSS and at VDD, with the LO applied and absent, IBIAS fed through a pfet mirror | 3 corners | 2.5 min |
| wakeup | PD released at 100 ns, 10 MHz IF envelope over 2 us | 3 corners | 12.5 min |
| trimpath | injected phasor of one trim pair against code, mismatch-free, at 1.8 V and 27 C | by hand | 5 min |

CPU times are from the first runs at tt on this machine. The whole run of `signoff run` takes about 250 CPU minutes, so CI needs about 35 minutes on 8 cores.

## Design documents

- doc/design_review.rst holds the review of the plan, its findings and the run that covers each.
- doc/design_notes.md holds the design failures met so far, with their causes and fixes.
- doc/trim.md describes the trim network, its measured phase against the residue, and the trim procedure.
- doc/gmid holds the gm/ID tables that the circuits were sized from, generated by scripts/gmid.py.
