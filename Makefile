# JOIDS I channel

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/joids.toml
CORNER ?= tt

.PHONY: all deps check test signoff pending channel sim crossings clean

all:
	$(PYTHON) -m compileall -q measurement tests

# install the packages that the scripts and tests import
deps:
	$(PYTHON) -m pip install --no-cache-dir --quiet --disable-pip-version-check -r requirements.txt

check: deps all test pending signoff

test: deps
	$(PYTHON) -m pytest -v tests

signoff: deps
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

channel: deps
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER)

sim: deps
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

crossings: deps
	$(SIGNOFF) sim benches/crossings.toml oppoint startup cmfb_loop bandwidth twotone channel noise \
		--corner ff_hot_low,ss_bcs,ff_wcs -j 8

clean:
	rm -rf build
