# Putra build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG = signoff/fc_ota.toml
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

.PHONY: install all primitives routes layout picture primitives-doc netlists tables sizing check-layout drops extract compare window unit test signoff clean

all: primitives routes layout netlists

# Install the package and its test tools in editable form when any is missing
install:
	@$(PYTHON) -c "import numpy, scipy, gdstk, jinja2, klayout, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-input -e '.[test]'

primitives: install
	$(PYTHON) -m putra.primitives.gallery

routes: install
	$(PYTHON) -m putra.route.gallery

layout: install
	$(PYTHON) -m putra.layout.fc_ota

picture: layout
	$(PYTHON) -m putra.layout.picture

netlists: install
	$(PYTHON) -m putra.netlist

tables: install
	$(PYTHON) -m putra.gmid

sizing: tables
	$(PYTHON) -m putra.sizing

primitives-doc: primitives
	$(PYTHON) -m putra.primitives.summary

# Judge whatever was built even when the router refuses a part, so that its checks still speak
check-layout: primitives
	@status=0; $(MAKE) --no-print-directory routes layout || status=1; \
		$(PYTHON) -m putra.checks || status=1; exit $$status

drops: layout
	$(SIGNOFF) extract $(CONFIG) fc_ota
	$(PYTHON) -m putra.drops

extract: layout
	$(PYTHON) -m putra.extract

compare: extract drops
	$(PYTHON) -m putra.pex_compare

window: tables
	$(PYTHON) -m putra.attempts

unit: install
	$(PYTHON) -m pytest -q tests

signoff: all
	$(SIGNOFF) run $(CONFIG)

test: unit check-layout drops compare signoff

clean:
	rm -rf build
