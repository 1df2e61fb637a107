# JOIDS I channel

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
PDK_ROOT ?= /opt/pdk
KLAYOUT_RUN := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r
CONFIG := signoff/joids.toml
CORNER ?= tt

.PHONY: all check test signoff pending channel sim crossings layout snapshot clean

all: layout
	$(PYTHON) -m compileall -q measurement tests

layout: build/gds/ds_pairs.gds

build/gds/ds_pairs.gds: layout/ds_pairs.py
	$(KLAYOUT_RUN) layout/ds_pairs.py

snapshot: doc/ds_pairs_layout.png

doc/ds_pairs_layout.png: layout/snapshot.py build/gds/ds_pairs.gds
	$(KLAYOUT_RUN) layout/snapshot.py

check: all test pending signoff

test:
	$(PYTHON) -m pytest -v tests

signoff: layout
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run signoff/ds_pairs.toml

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

channel:
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER)

sim:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

crossings:
	$(SIGNOFF) sim benches/crossings.toml oppoint startup cmfb_loop bandwidth twotone channel noise \
		--corner ff_hot_low,ss_bcs,ff_wcs -j 8

clean:
	rm -rf build
