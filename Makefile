PYTHON ?= python3
CORNER ?= tt
CONFIG = signoff/fatmixer.toml

.PHONY: all ctrl gmid convert isolation powerdown wakeup trimpath test signoff ci clean layout heads annotate core

all: ctrl

ctrl: circuits/fm_ctrl.spice

circuits/fm_ctrl.spice: rtl/fm_ctrl.sv scripts/synth_ctrl.tcl scripts/ctrl_to_spice.py
	TMPDIR=/tmp yosys -q -c scripts/synth_ctrl.tcl
	$(PYTHON) scripts/ctrl_to_spice.py

gmid:
	$(PYTHON) scripts/gmid.py

convert isolation powerdown wakeup: ctrl
	signoff sim $(CONFIG) $@ --corner $(CORNER)

trimpath: ctrl
	signoff sim $(CONFIG) trimpath --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider tests

signoff: ctrl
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
