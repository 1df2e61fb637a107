# JOIDS I channel

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
OPENVAF ?= openvaf
PDK_ROOT ?= /opt/pdk
KLAYOUT_RUN := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r
CONFIG := signoff/joids.toml
CORNER ?= tt
RUN ?= build/signoff/joids
NOISE_RUN ?= $(RUN)

.PHONY: all deps layout model snapshot datasheet check test signoff release pending channel sim crossings clean

all: layout model
	$(PYTHON) -m compileall -q measurement tests

# install the packages that the scripts and tests import
deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt

# draw the transconductor core
layout: build/gds/ds_pairs.gds

build/gds/ds_pairs.gds: layout/ds_pairs.py
	$(KLAYOUT_RUN) layout/ds_pairs.py

# compile the behavioural model
model: build/model/joids_i.osdi

build/model/joids_i.osdi: model/joids_i.va
	mkdir -p build/model
	$(OPENVAF) model/joids_i.va -o $@

snapshot: doc/ds_pairs_layout.png

doc/ds_pairs_layout.png: layout/snapshot.py build/gds/ds_pairs.gds
	$(KLAYOUT_RUN) layout/snapshot.py

# draw the datasheet plots and table from a finished sign-off run
datasheet: deps
	$(PYTHON) -m measurement.datasheet $(RUN) --noise $(NOISE_RUN)

check: deps all test pending signoff

test: deps
	$(PYTHON) -m pytest -v tests

signoff: deps layout model
	$(SIGNOFF) run signoff/ds_pairs.toml
	$(SIGNOFF) run $(CONFIG)

# the release bars, with nothing left open
release: deps layout model
	$(SIGNOFF) run signoff/ds_pairs.toml --release
	$(SIGNOFF) run $(CONFIG) --release

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

channel: deps layout model
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER)

sim: deps layout model
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

crossings: deps layout model
	$(SIGNOFF) sim benches/crossings.toml oppoint startup cmfb_loop bandwidth twotone channel noise aux_dc \
		--corner ff_hot_low,ss_bcs,ff_wcs -j 8

clean:
	rm -rf build
