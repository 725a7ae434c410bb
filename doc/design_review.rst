Design review
=============

The plan was reviewed against the specification before any circuit was designed. Each finding below was
shown by a case worked by hand from the plan and the kit's model files, not by simulation. The plan was
corrected for each, and the last column names the testbench or run that now covers it. Findings R1 to
R12 come from the first review. Finding S1 comes from a second reading of the plan and the
specification. Findings F1 to F7 come from a review of the first transistor-level cut, and each of them
was measured on that circuit. Findings F8 to F11 come from a review of the signed-off drawn core, and
were measured on its extraction. Findings F12 to F18 come from a review of the trim rows as CI judged
them with the converged reference of run AA, and were measured on the extracted core. Findings F19 to
F21 come from a review of the plan for a model of each mismatch sample that holds the trim rows in CI.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With only VBT and VRF clamped in power-down, the tail node and both quad source nodes connect to
       nothing but off transistors. Started from VSS and from VDD they stay more than 1 V apart after
       2 us.
     - serious
     - PD nfets pull the tail node and both pair drains to VSS, and every bias and replica node is
       clamped or returned to VSS through its resistor.
     - powerdown bench, both starts, LO applied and absent (pd_float)
   * - R2
     - A clamp on the reference diode passes the 20 uA of a supply-fed IBIAS source straight to VSS, so
       the power-down current reads 20 uA.
     - serious
     - A series nfet opens the reference diode in power-down and a pfet ties IBIAS to VDD, so the source
       sees no voltage. The testbench feeds IBIAS from VDD through a pfet mirror.
     - powerdown bench at ff, 85 C, 1.98 V (pd_current)
   * - R3
     - The unreachable residue, the numerical floor and the LSB remainder add up to about -88 dB, so
       the trimmed median cannot gain 12 dB over a zero-code median near -77 dB in most seeds.
     - serious
     - Everything that trim cannot reach is held under -100 dB at typical, shown by the mismatch-free
       circuit. The design aims at a 16 dB median gain.
     - own row iso_floor; trim_gain
   * - R4
     - The T network's lag grows with the bypass switches' resistance and the string's node
       capacitance, so a large sample keeps about one sigma in quadrature after trim.
     - serious
     - The injection's lag is matched to the residue's lag within 5 degrees over magnitudes 1 to 8 and
       10 degrees at full scale, counting the switches and the node capacitance.
     - trimpath bench beside the residue phases of the isolation run at typical; iso
   * - R5
     - From 27 C to -40 C the pair's gm rises by a quarter at fixed current, so about 31 % of the
       residue returns with the code held, and a sample beyond 2.5 sigma fails at ss.
     - serious
     - The pair is 1.6 times larger in W and L at the same W/L and current. The held code is checked
       at the four supply and temperature extremes of every corner.
     - isolation bench, every held value printed as iso_db (iso)
   * - R6
     - The 2 f_LO ripple on the quad source nodes returns through both pair Cgd. The RF gate sees
       50 ohm while a bypassed second gate sees far less, which leaves a quadrature term near -83 dB.
     - serious
     - The second gate is coupled through an identical capacitor into an on-chip 50 ohm
       res_generic_po, so both gates see the same impedance, and the RF pin is terminated by its 50 ohm
       source in every isolation run.
     - own row iso_floor
   * - R7
     - Lone diode replicas for VRF and VLO put the tail node near 0.05 V, so the tail mirror is in
       triode and the pair leaves saturation at every LO crossing.
     - serious
     - VRF is made by a diode-connected pair replica over the tail headroom, and VLO by a
       diode-connected switch replica over the quad source level.
     - convert bench, with tail, pair and quad voltages printed beside cg_db
   * - R8
     - At ff, 1.98 V, 85 C with low resistance, gm/ID, R_L, follower body effect and the quad source
       capacitance leave about 6.6 dB against a 6 dB limit before wiring.
     - serious
     - The followers are lvt devices with the body tied to the source in deep n-well, and each quad
       source node is kept under 50 fF.
     - convert bench at ff (cg, function)
   * - R9
     - Fifteen steps cannot give a full scale of 4 sigma and an LSB of a quarter sigma at once, and the
       injection moves with the passive corners while the residue does not.
     - minor
     - Full scale is 4 sigma at typical with an LSB of a fifteenth of it. Full scale stays above 3 sigma
       at ff and the LSB under 0.5 sigma at ss. Revised by F2: full scale is near 3 sigma at typical,
       so that the LSB is near 0.2 sigma, and a 3.5 sigma residue must still hold under -78 dB at ff.
     - trimpath at tt, ss and ff, full scale and LSB in sigma recorded in doc/trim.md, and ``make
       stress`` for the 3.5 sigma residue, which misses at -40 C after three attempts; 39 % more full
       scale meets it outside the revised range (pending item stress-3.5-sigma)
   * - R10
     - Neighbours taken in raw 5-bit order cross the sign boundary.
     - minor
     - The search works in signed magnitude from -15 to +15 and maps to TRIM only at the pins.
     - tests of the trim procedure with residues needing +1, -1, 0 and both ends
   * - R11
     - Seven ngspice starts a sample and 2 us power-down runs with the LO make CI take 25 to 38 minutes.
     - minor
     - One ngspice session a sample with alterparam and reset, and 300 ns power-down runs. The CPU time
       of each testbench's first run is recorded.
     - CPU times in the README
   * - R12
     - A capacitance-only extraction does not show the resistance of a small res_generic_po segment
       and its contacts.
     - minor
     - Each segment's resistance, contacts included, is checked by hand when the core is drawn.
     - ``make heads`` in CI: the drawn licon and mcon of every res_generic_po against its schematic
       value, table in doc/trim.md
   * - S1
     - trim_hit counts samples that each gain 12 dB, which is the median of the gains, not the gain of
       the median. Three samples going from -76 to -90 dB, five from -82 to -90 dB and three from -88 to
       -101 dB give a hit rate of 0.55 while the median improves by only 8 dB.
     - serious
     - trim_hit is kept, and an own row compares the median isolation at code zero with the median
       after trim over the same 11 samples at typical, 1.8 V and 27 C.
     - own row trim_median (trimstats bench)
   * - F1
     - The isolation, median and phase testbenches drove ngspice through libngspice from the
       project's root, where the .spiceinit of the plain decks is not read, so the kit ran without its
       compatibility mode. Sample 2 at tt read -100.3 dB at code zero through the session and -77.3 dB
       in a plain deck of the same text. Every isolation figure of the first cut was void.
     - serious
     - The session sends the kit's mode lines (ngbehavior=hsa, ng_nomodcheck) and the lines of the
       exported .spiceinit before it reads a deck, and refuses a deck that ngspice did not read in
       that mode.
     - tests/test_session.py: one mismatch sample at code zero through the session and through a plain
       ``ngspice -b`` run of the same text, equal within 0.01 dB and 0.1 degree
   * - F2
     - Full scale was 7.5 sigma of the zero-code residue (sigma -80.3 dB over 96 samples, full scale
       -62.8 dB), so the LSB of 0.5 sigma left the typical sample half trimmed.
     - serious
     - Full scale is set near 2.5 to 3 sigma at typical with sigma taken from 96 samples, so the LSB is
       near 0.2 sigma.
     - ``make trimsets`` (96 samples at tt, residue_major_db) beside trimpath at tt, ss and ff
   * - F3
     - The principal axis of the sampled residue lay 5.6 degrees from the injection's axis.
     - serious
     - The isolation testbenches run at an 8 ps step, where most of the angle turned out to be
       numerical: the axes lie 2.1 to 4.4 degrees apart at the testbenches' tolerances, and with
       tight tolerances 32 samples put the residue's axis within about 1 degree of the injection's. The quad hardly moves
       the injection, so the gate resistance is left as it was (pending items trim-axis and
       iso-numerics).
     - trimpath at tt beside the residue axis of ``make trimsets``
   * - F4
     - In 200 draws of the four T networks the step error was 0.9 LSB rms at the 7-to-8 transition
       and 10 % of the banks were not monotonic, from res_generic_po mismatch on segments of 1.75 to
       5.9 um2 and steps taken as the difference between a segment and its switch.
     - serious
     - Every segment is built from one 22.5 by 1.6 um unit and every switch from one 3.45 um finger,
       each switch 6.65 times its segment, so the steps are binary by construction at every corner.
     - bank testbench, 200 draws (worst step error, monotonic draws, code-zero offset)
   * - F5
     - The residue's minor axis was 0.16 of its major axis, a term that a single-axis trim cannot
       reach, from a source not known.
     - serious
     - A sensitivity testbench gives the phasor of every mismatch term for one sigma of its source.
       The largest terms off the axis are the quad switch thresholds and the bank segments. Two larger
       quad switches did not narrow the minor axis beyond the testbenches' numerical error, which is
       as large as the minor axis itself, and lost the trim, so they were not kept. With tight
       tolerances 32 samples give a minor axis of 0.053 (pending item residue-minor-axis).
     - residue testbench at tt (``make residue``) beside ``make trimsets``
   * - F6
     - Conversion gain at ff was 6.72 dB on the schematic, 0.72 dB over the limit before extraction.
     - serious
     - The pair is 64 um wide rather than 48 um, which raises gm/ID, and the VRF replica follows it.
     - convert at ff (cg, function), and the crossings
   * - F7
     - The median testbench wrote its own sample headers for seeds 1 to 11 and so ignored another
       draw of samples. A simulator output file was committed, and the README said that matplotlib was
       not installed although the package registry serves it.
     - minor
     - The median testbench takes its seeds from a draw number with signoff's own rule
       (TRIM_DRAW, to be given beside ``--seed``). The output file is removed and ignored, and CI
       installs gdstk and matplotlib.
     - tests/test_trimstats.py (seeds of a draw)
   * - F8
     - On a mismatch draw at tt with the extracted core, the isolation testbench's tolerances (reltol
       1e-4, default chgtol) left 1e-5 to 6e-5 of the LO of numerical error on each residue. The
       search on the largest sample picked code -7 and read -91.0 dB, where with chgtol 1e-18 the
       same code read about -84 dB and the search picked -12, and trim_gain read 0.64, 0.27 or 0.45
       by the settings alone.
     - serious
     - ``make bound`` (named ``make converged`` until F13) runs the whole procedure at reltol 1e-6,
       vntol 1e-9 and chgtol 1e-18 on every sample at tt and the three largest residues at ss and
       ff, checked against tolerances ten times tighter and a stop four times longer on three
       samples (good to about 7e-6 of the LO against an aim of 3e-6; the trim rows now rest on the
       longer fits of F13). No cheaper arrangement came within 3e-6 of it in three attempts, so CI
       keeps its testbench and adds the testbench's measured error at the corner to every trimmed
       and held value, and takes it on both sides of every trim gain (F15). A test holds the
       testbench's tolerances to the validated ones.
     - run AA (``make bound``, then named ``make converged``), run AB (CI with the bound),
       tests/test_isolation.py
   * - F9
     - With the code held, the residue of one sample at tt rose by 28 % at 1.62 V and -40 C while the
       injection stayed, so about 0.28 of the residue returned there (near -86 dB for that sample),
       and this ratio, not the LSB, bounds the largest residue that the iso row can hold.
     - minor
     - The model's switched, gate-drain and cross-path terms are taken at the trim point and the four
       extremes, and predict a sample's held values from its figures at the trim point. The datasheet
       states the largest residue that holds -75 dB at each corner (4.05, 3.49 and 3.42 sigma at tt,
       ss and ff).
     - ``make held`` (run AD): the terms at tt, ss and ff, and three samples at tt beside the isolation
       testbench at the converged settings, agreeing within 1.5e-5 of the LO
   * - F10
     - The cg row was judged at each corner's own supply and temperature only. At ff with 1.62 V and
       85 C the extracted core gives 6.68 dB, 0.68 dB over the limit, a point that no run covered.
     - serious
     - The cg row is taken at 1.62 and 1.98 V and at -40 and 85 C at every corner, 12 points.
     - convert testbench in CI, run AB
   * - F11
     - A two-tone run of the whole circuit read the 30 MHz product about 63 dB under the fundamental,
       flat from -40 to -25 dBm a tone, which is not intermodulation, and gave a false IIP3 of -9.9 dBm
       at tt and -12.2 dBm at ff from -30 dBm tones.
     - serious
     - The floor is the integration error at the LO's edges, which turns with the phase between RF and
       LO once per 10 MHz beat and puts lines on every harmonic of 10 MHz. It stays with reltol
       tightened and goes with chgtol 1e-18, so the two-tone testbench runs at reltol 1e-5, vntol 1e-8
       and chgtol 1e-18, where the 30 MHz bin reads the product within 0.2 dB of the converged
       settings. An IIP3 counts only where the product rises with a slope of 3 plus or minus 0.3
       between -30 and -20 dBm, which holds at tt, ss and ff (-3.0, -4.7 and -1.7 dBm).
     - ``make twotone`` (run AG) beside the model's IIP3 (run AC), tests/test_twotone.py (a flat floor
       is rejected)
   * - F12
     - CI added the isolation testbench's error bound at tt (4.9e-5 of the LO) to every trimmed value.
       The median zero-code residue is 6e-5, so no sample could show 12 dB, and CI read trim_gain 0
       and trim_median -0.5 dB where the converged reference gave 1.0 and 19.5 dB.
     - serious
     - The transistors' figures of both trim rows come from ``make converged``, resolved to a measured
       bound of 2.62e-6 of the LO: 0.82 and 15.97 dB with the bound on both sides. CI keeps its
       testbench, and both rows stand in signoff/pending with those figures until a model of each
       sample holds them in CI.
     - run AL (``make converged``), signoff/pending
   * - F13
     - With the converged reference's own error (6.6e-6 of the LO in run AA) as the bound, trim_gain
       reads 0.45. A 24-period fit at a 32 ns stop is good to about 5e-6 and cannot show the row.
     - serious
     - The zero and kept codes are measured again with a 96-period fit at a 64 ns stop, and the fit is
       checked on samples 11, 4 and 5 at both codes against a 240-period fit at 128 ns and against
       the same fit with the macro's ground at -1.23 V. The largest difference, 2.62e-6, is the bound.
     - run AL, tests/test_converged.py
   * - F14
     - A converged search of the 11 samples costs 103 to 123 CPU minutes even with the code stepped
       inside one transient, because a step of 2.5e-4 of the LO needs about 3.5 ns to settle, so CI
       would reach 217 to 246 CPU minutes, past 120 minutes on a 2-core machine.
     - serious
     - CI keeps the isolation and trimstats testbenches at their own settings. The converged figures
       are a make target whose results and CPU time are recorded in the README.
     - CPU time of each testbench in run AM, the 1826 CPU minutes of run AL
   * - F15
     - The bound was added to the trimmed value only. Sample 5 (2.07e-5 at code zero, 1.9e-6 trimmed
       in run AA) gains 12.5 dB with a 3e-6 bound on the trimmed side and 11.2 dB with it taken off
       the zero-code value too.
     - serious
     - Every bounded gain is 20 log((abs(z) - b) / (abs(t) + b)). Where the bound is as large as the
       zero-code value, the sample shows no gain. The isolation testbench's trim_hit, the trimstats
       testbench's trim_hit_share and trim_median_gain_db and the converged figures all take it so.
     - tests/test_isolation.py (the case above), tests/test_trimstats.py (a known case in both
       orders, a bound larger than the zero-code value, missing and garbled search output)
   * - F16
     - A search steered at the testbench's tolerances moves the kept code by up to about six codes,
       and trim.search keeps its values of codes 0 and +-15, so a cheap kept value can beat
       neighbours measured at converged settings.
     - serious
     - Every value that one search compares is taken at one precision. ``make converged`` steers the
       whole search at the reference's settings and then measures the zero and kept codes again with
       the long fit. The isolation testbench's search runs at its own settings throughout.
     - tests/test_converged.py (every steering run at the reference's settings), run AL
   * - F17
     - signoff stops with SIGNOFF ERROR while the project's own trim_median row and the locked one
       share a name.
     - minor
     - The project's own row was taken out in the commit that copied the lock with both trim rows.
     - ``signoff validate`` and run AM
   * - F18
     - The iso row holds the code that the isolation testbench's search keeps, while the trim rows
       credited another search's code (F8's sample: -7 held, -12 credited).
     - minor
     - ``make converged`` holds the code that its own search keeps, so its trim rows and its held
       values refer to one code. In CI the isolation and trimstats testbenches run the same search at
       the same settings on the same samples. Each figure in the README and the datasheet names the
       search whose code it holds.
     - run AL, README (Results)
   * - F19
     - A model fed by a static LO sweep, an AC run of the trim networks and mismatch-free transfers
       leaves out the followers, the load heads, the termination and the quad's commutation timing,
       about 1e-5 of the LO rms along the trim axis in the decomposition of doc/trim.md, whose terms
       came from single runs at the testbench's tolerances and are not resolved.
     - serious
     - Every term is measured again on the extracted core with the device moved by plus and minus ten
       sigma at abstol 1e-10 and the reference's other tolerances, taking the odd part: the pair, each
       quad switch, each follower, each load resistor and the termination. The quad gate resistors,
       which set the commutation's timing, are moved with the pair's offset as well, because their
       term acts on the pair's imbalance (on sample 11, the pair and the gate resistors moved together
       to plus and minus three times their draw left an even part of 2.2e-5 of the LO, the pair alone
       2.3e-6). The T networks are taken by AC runs of the macro with each sample's own network
       values.
     - ``make modelcheck`` (run AR; in CI in run AS, whose cost keeps it out of CI), ``make linearity``
       (run AQ)
   * - F20
     - A bound taken as the model's difference from the transistors leaves out the transistors' own
       error (sample 5: a hit at 16.6 dB with a 1e-6 model difference, 11.2 dB once the transistors'
       2e-6 is added), and a full-scale calibration at 32 ns carries 5e-6.
     - serious
     - The model's bound is its largest difference from ``make converged`` at the zero and kept codes
       of the 11 samples plus that run's own bound b. The injection's transfer is calibrated by a
       current in phase and in quadrature with the LO that moves the feedthrough by about 44 times the
       full-scale injection; the model's block runs fail when it is less than 40 times.
     - fatmixer/terms.py (the check), ``make modelcheck`` (run AR)
   * - F21
     - A bound measured once cannot follow a later circuit edit, and a guard run on one sample trips
       with a probability near one half when an unseen term of 1.2 times the bound appears.
     - serious
     - The bound is written beside its constant (fatmixer/trim.py) with the run that measured it and a
       digest of the circuits and layout sources, and a test fails when the sources' digest differs,
       so that an edit runs ``make converged`` and ``make modelcheck`` again. No single-sample guard is
       used.
     - tests/test_trim.py (the digest), run AR
