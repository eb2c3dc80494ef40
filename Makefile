# ------------------------------------------------------------------------------
# Makefile  Thorn-wren simulation, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lna.toml
BENCHES := tran ac sp noise p1db power startup
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff tables clean

# every bench at tt, then the results table
sim:
	@for bench in $(BENCHES); do \
	  $(SIGNOFF) sim $(CONFIG) $$bench --corner tt || exit 1; \
	done
	@echo; head -n 2 build/signoff/lna.sim.tran/spec/table.md
	@for bench in $(BENCHES); do tail -n +3 build/signoff/lna.sim.$$bench/spec/table.md; done

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# each configuration whole; a run that ends in FAIL or ERROR stops make
signoff:
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

tables:
	$(PYTHON) sizing/gmid.py build --plot

clean:
	rm -rf build
