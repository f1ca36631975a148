# Putra build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/fc_ota.toml

.PHONY: all primitives routes primitives-doc netlists tables sizing check-layout unit test signoff clean

all: primitives routes netlists

primitives:
	$(PYTHON) -m putra.primitives.gallery

routes:
	$(PYTHON) -m putra.route.gallery

netlists:
	$(PYTHON) -m putra.netlist

tables:
	$(PYTHON) -m putra.gmid

sizing: tables
	$(PYTHON) -m putra.sizing

primitives-doc: primitives
	$(PYTHON) -m putra.primitives.summary

check-layout: primitives routes
	$(PYTHON) -m putra.checks

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

test: unit check-layout signoff

clean:
	rm -rf build
