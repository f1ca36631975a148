# Putra build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/fc_ota.toml

.PHONY: all primitives routes layout picture primitives-doc netlists tables sizing check-layout drops extract compare unit test signoff clean

all: primitives routes layout netlists

primitives:
	$(PYTHON) -m putra.primitives.gallery

routes:
	$(PYTHON) -m putra.route.gallery

layout:
	$(PYTHON) -m putra.layout.fc_ota

picture: layout
	$(PYTHON) -m putra.layout.picture

netlists:
	$(PYTHON) -m putra.netlist

tables:
	$(PYTHON) -m putra.gmid

sizing: tables
	$(PYTHON) -m putra.sizing

primitives-doc: primitives
	$(PYTHON) -m putra.primitives.summary

check-layout: primitives routes layout
	$(PYTHON) -m putra.checks

drops: layout
	$(SIGNOFF) extract $(CONFIG) fc_ota
	$(PYTHON) -m putra.drops

extract: layout
	$(PYTHON) -m putra.extract

compare: extract drops
	$(PYTHON) -m putra.pex_compare

unit:
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

test: unit check-layout drops compare signoff

clean:
	rm -rf build
