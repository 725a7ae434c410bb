PYTHON ?= python3
CORNER ?= tt
CONFIG = signoff/fatmixer.toml

.PHONY: all ctrl gmid convert isolation powerdown wakeup trimpath test signoff ci clean layout heads annotate core bank residue sigma trimsets stress crossings converged modelcheck linearity bound model held logic flow twotone plots

all: ctrl

ctrl: circuits/fm_ctrl.spice

circuits/fm_ctrl.spice: rtl/fm_ctrl.sv scripts/synth_ctrl.tcl scripts/ctrl_to_spice.py
	TMPDIR=/tmp yosys -q -c scripts/synth_ctrl.tcl
	$(PYTHON) scripts/ctrl_to_spice.py

gmid:
	$(PYTHON) scripts/gmid.py

convert isolation powerdown wakeup trimpath bank model: ctrl annotate
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# the sensitivity run perturbs devices by their schematic names, so it runs on the schematic core
residue: ctrl
	signoff sim $(CONFIG) residue --corner $(CORNER) --schematic

# longer runs, recorded in the README: residue statistics and the median trim gain over 96 samples
# at tt, and the short testbenches at the crossings of process, supply, temperature and passives
SAMPLES ?= 96
CROSSINGS = ss_hot,ff_cold,tt_rhigh,tt_rlow,ss_rlow,ff_rhigh

sigma: ctrl annotate
	TRIM_ZERO_ONLY=1 TRIM_SAMPLES=$(SAMPLES) signoff sim $(CONFIG) trimstats --corner tt --out build/sigma

trimsets: ctrl annotate
	TRIM_SAMPLES=$(SAMPLES) signoff sim $(CONFIG) trimstats --corner tt --out build/trimsets

# the two samples of the 96 at tt with the largest residue on either side (seeds 93 and 40),
# their mismatch scaled at ff to a residue of 3.5 sigma
stress: ctrl annotate
	signoff sim $(CONFIG) stress --corner ff --out build/stress

# the trim rows on the transistors: the search and the held code of the 11 samples and the mismatch-free
# circuit at tt with 96-period fits at 64 ns, checked on three samples against 240-period fits at 128 ns
# and against the ground moved
WORKERS ?= 8

converged: ctrl annotate
	TRIM_WORKERS=$(WORKERS) signoff sim $(CONFIG) converged --corner tt --samples 0 --out build/converged/trim

# the per-sample model (trimstats --model), beside make converged's figures (fatmixer/converged.csv)
modelcheck: ctrl annotate
	TRIM_WORKERS=$(WORKERS) signoff sim $(CONFIG) modelcheck --corner tt --samples 0 --out build/modelcheck

# the model's terms at 3 and 10 sigma at the reference's settings
linearity: ctrl annotate
	TRIM_WORKERS=$(WORKERS) signoff sim $(CONFIG) linearity --corner tt --samples 0 --out build/linearity

# the testbench's error bound: the isolation procedure at the reference's settings beside the testbench's,
# every sample at tt and the three largest residues at ss and ff; six workers at tt and two at ss and ff
bound: ctrl annotate
	TRIM_WORKERS=6 signoff sim $(CONFIG) bound --corner tt --out build/bound/tt & typical=$$!; \
	TRIM_WORKERS=2 signoff sim $(CONFIG) bound --corner ss,ff --out build/bound/edges; edges=$$?; \
	wait $$typical && exit $$edges

# two-tone intermodulation of the whole circuit at two tone levels, one corner after another
twotone: ctrl annotate
	TWOTONE_WORKERS=2 signoff sim -j 1 $(CONFIG) twotone --corner tt,ss,ff --out build/twotone

# the datasheet's plots, from a sign-off folder and the converged, trimpath and held runs at tt; the runs' names
# go into each plot's footnote, so they have no defaults
PLOTS_SIGNOFF ?= build/signoff/fatmixer
CONVERGED_DIR ?= build/converged/trim
TRIMPATH_DIR ?= build/trimpath_tt
HELD_DIR ?= build/held/terms

plots:
	$(PYTHON) scripts/plots.py --signoff $(PLOTS_SIGNOFF) --run $(PLOTS_RUN) \
		--converged $(CONVERGED_DIR) --converged-run $(CONVERGED_RUN) \
		--trimpath $(TRIMPATH_DIR) --trimpath-run $(TRIMPATH_RUN) --held $(HELD_DIR) --held-run $(HELD_RUN)

logic: ctrl
	signoff sim $(CONFIG) logic --corner tt

flow: ctrl
	signoff sim $(CONFIG) flow --corner tt

# the held trim: the model's terms at the trim point and the four extremes at every corner, and
# three samples at tt with the prediction beside the isolation testbench at the converged settings
held: ctrl annotate
	signoff sim $(CONFIG) held --corner tt,ss,ff --samples 0 --out build/held/terms & terms=$$!; \
	signoff sim $(CONFIG) held --corner tt --samples 3 --out build/held/samples; samples=$$?; \
	wait $$terms && exit $$samples

crossings: ctrl annotate
	signoff sim sweeps/crossings.toml convert --corner $(CROSSINGS) --at code=0 --out build/crossings/convert
	signoff sim sweeps/crossings.toml powerdown wakeup --corner $(CROSSINGS) --out build/crossings/powerdown
	signoff sim sweeps/crossings.toml isolation --corner ss_hot,ff_cold,tt_rhigh,tt_rlow --samples 3 --out build/crossings/isolation

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: ctrl annotate
	signoff run $(CONFIG)

# the drawn core, its contact heads and its extraction with the heads annotated
CORE_CELLS = fm_core fm_gm fm_quad fm_load fm_trim

layout: build/gds/fm_core.gds

build/gds/fm_core.gds: layout/fm_core.py layout/sizes.py layout/devices.tcl $(CORE_CELLS:%=circuits/%.spice)
	TMPDIR=/tmp $(PYTHON) layout/fm_core.py

heads: layout
	$(PYTHON) layout/heads.py

annotate: layout
	TMPDIR=/tmp signoff extract -D annotated= signoff/core.toml
	$(PYTHON) layout/annotate.py

core: annotate
	TMPDIR=/tmp signoff run signoff/core.toml

ci:
	bash .ci/run

clean:
	rm -rf build
