# JOIDS I channel

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT ?= klayout
OPENVAF ?= openvaf
PDK_ROOT ?= /opt/pdk
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CONFIG := signoff/joids.toml
DRAWN := ds_pairs mixer_quad lo_buffer lo_quadrature ds_tails cm_reference cmfb cgm_bias ds_loads rf_bias bb_keeper
CELL_CONFIGS = $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
RUN ?= build/signoff/joids
NOISE_RUN ?= $(RUN)

.PHONY: all deps layout model snapshot datasheet check test signoff release pending channel sim crossings convergence clean

all: layout model
	$(PYTHON) -m compileall -q measurement tests

# install the packages that the scripts and tests import
deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt

# draw every cell that has a layout script
layout: $(DRAWN:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -r $<

# the two resistor pairs that hang from vcm share one script
build/gds/rf_bias.gds build/gds/bb_keeper.gds: build/gds/%.gds: layout/vcm_pairs.py
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd cell=$* -r $<

# compile the behavioural model
model: build/model/joids_i.osdi

build/model/joids_i.osdi: model/joids_i.va
	mkdir -p build/model
	$(OPENVAF) model/joids_i.va -o $@

snapshot: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: layout/snapshot.py build/gds/%.gds
	$(KLAYOUT_ENV) $(KLAYOUT) -zz -rd cell=$* -r layout/snapshot.py

# draw the datasheet plots and table from a finished sign-off run
datasheet: deps
	$(PYTHON) -m measurement.datasheet $(RUN) --noise $(NOISE_RUN)

check: deps all test pending signoff

test: deps
	$(PYTHON) -m pytest -v tests

signoff: deps layout model
	for config in $(CELL_CONFIGS); do $(SIGNOFF) run $$config || exit 1; done
	$(SIGNOFF) run $(CONFIG)

# the release bars, with nothing left open
release: deps layout model
	for config in $(CELL_CONFIGS); do $(SIGNOFF) run $$config --release || exit 1; done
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
	$(SIGNOFF) sim benches/crossings_iq.toml lo_phases divider_range --corner ff_hot_low,ss_bcs,ff_wcs -j 8

# record and step study of the long transients, outside CI
STUDY_RUN := build/signoff/joids.sim.channel+channel_ac+twotone+model

convergence: deps layout model
	$(SIGNOFF) sim $(CONFIG) channel channel_ac twotone model --corner tt,ss_hot,ss_cold,ff_cold -j 4
	$(SIGNOFF) sim $(CONFIG) model_inband --corner tt
	$(PYTHON) -m measurement.convergence $(STUDY_RUN)/spec/*/*/ build/signoff/joids.sim.model_inband/spec/model_inband/tt -j 8

clean:
	rm -rf build
