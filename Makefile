# proquad: tests, the main bench at tt, and sign-off

CONFIG := signoff/proquad.toml
PYTHON := python3

.PHONY: all test sideband lo-chain mixer harmonic signoff ci clean

all: test sideband

test:
	$(PYTHON) -m pytest -q tests

sideband:
	signoff sim $(CONFIG) sideband --corner tt --samples 0

lo-chain:
	signoff sim $(CONFIG) lo_chain --corner tt

mixer:
	signoff sim $(CONFIG) mixer --corner tt

harmonic:
	$(PYTHON) -m proquad.harmonic

signoff:
	signoff run $(CONFIG)

ci:
	CI=true bash .ci/run

clean:
	rm -rf build
