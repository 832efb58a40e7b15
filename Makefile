# proquad: tests, the main bench at tt, and sign-off

CONFIG := signoff/proquad.toml
PYTHON := python3

.PHONY: all test sideband lo-chain mixer model trim-dac cosim trim noise-trim harmonic crossings noise lo-range bb-range logic flow sweep montecarlo plots layout layout-png signoff ci clean

all: test sideband

test:
	$(PYTHON) -m pytest -q tests

sideband: layout
	signoff sim $(CONFIG) sideband --corner tt --samples 0

lo-chain: layout
	signoff sim $(CONFIG) lo_chain --corner tt

mixer: layout
	signoff sim $(CONFIG) mixer --corner tt

model: layout
	signoff sim $(CONFIG) model --corner tt

trim-dac:
	signoff sim $(CONFIG) trim_dac --corner tt

cosim:
	signoff sim $(CONFIG) cosim --corner tt

# the trim search over the 16 mismatch samples at tt, as sign-off runs it
trim: layout
	signoff sim $(CONFIG) trim --corner tt --samples 16

# the noise estimate with both trim codes at full scale, doc/noise_trim.rst
noise-trim: layout
	$(PYTHON) -m proquad.noise --table --code 63

harmonic:
	$(PYTHON) -m proquad.harmonic

crossings: layout
	$(PYTHON) -m proquad.crossings

noise: layout
	$(PYTHON) -m proquad.noise --table

lo-range: layout
	$(PYTHON) -m proquad.lo_range

bb-range: layout
	$(PYTHON) -m proquad.bb_range

logic:
	$(PYTHON) -m proquad.logic

flow:
	$(PYTHON) -m proquad.flow

# the model over the band and over mismatch, recorded in doc/ and never run by CI
sweep: layout
	$(PYTHON) -m proquad.sweep sweep

montecarlo: layout
	$(PYTHON) -m proquad.sweep montecarlo

plots: layout-png
	$(PYTHON) -m proquad.plots

# A Tcl error leaves Magic at its prompt, so stdin is closed and the GDS checked. The mixer's
# extraction, its parallel fingers merged, is the netlist that the sign-off simulates.
layout:
	rm -f build/gds/qgen.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/qgen.tcl </dev/null >/dev/null
	test -s build/gds/qgen.gds
	rm -f build/gds/mixer.gds
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/mixer.tcl </dev/null >/dev/null
	test -s build/gds/mixer.gds
	signoff extract -D mixer_netlist= signoff/mixer.toml mixer >/dev/null
	$(PYTHON) -m proquad.extracted build/extracted/mixer.spice build/merged/mixer.spice

# $PYTHON_EXE is the interpreter with KLayout's module
layout-png: layout
	$(PYTHON_EXE) layout/layout_png.py qgen
	$(PYTHON_EXE) layout/layout_png.py mixer

signoff: layout
	signoff run $(CONFIG)
	signoff run signoff/qgen.toml
	signoff run signoff/mixer.toml

ci:
	CI=true bash .ci/run

clean:
	rm -rf build
