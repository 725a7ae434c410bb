PYTHON ?= python3
CORNER ?= tt
CONFIG = signoff/fatmixer.toml

.PHONY: all ctrl gmid convert isolation powerdown wakeup trimpath test signoff ci clean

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

ci:
	bash .ci/run

clean:
	rm -rf build
