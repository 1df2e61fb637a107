# JOIDS I channel

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/joids.toml
CORNER ?= tt

.PHONY: all check test signoff pending channel sim plots clean

all:
	$(PYTHON) -m compileall -q measurement tests

check: all test signoff pending

test:
	$(PYTHON) -m pytest -v tests

signoff:
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

channel:
	$(SIGNOFF) sim $(CONFIG) channel --corner $(CORNER)

sim:
	$(SIGNOFF) sim $(CONFIG) $(BENCH) --corner $(CORNER)

plots:
	$(PYTHON) -m measurement.plots

clean:
	rm -rf build
