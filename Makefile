# Putra build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/fc_ota.toml

.PHONY: all primitives check-layout unit test signoff clean

all: primitives

primitives:
	$(PYTHON) -m putra.primitives.gallery

check-layout: primitives
	$(PYTHON) -m putra.checks

unit:
	$(PYTHON) -m pytest -q tests

signoff: primitives
	$(SIGNOFF) run $(CONFIG)

test: unit check-layout signoff

clean:
	rm -rf build
