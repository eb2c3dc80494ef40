# ------------------------------------------------------------------------------
# Makefile  Thorn-wren simulation, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/lna.toml
BENCHES := wake p1db p1db_se model model_p1db tran ac sp noise power startup cm off off_blocker ac_se sp_se noise_se power_se cm_se
JOBS    ?= $(shell nproc)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
LAYOUTS := $(patsubst layout/%.py,%,$(wildcard layout/tw_*.py))

.PHONY: sim test pytest signoff tables clean layout picture crossings model twotone datasheet rc

# every bench at tt side by side, then the results table
sim: layout model
	@$(SIGNOFF) sim $(CONFIG) $(BENCHES) --corner tt -j $(JOBS) --out build/signoff/sim
	@echo; cat build/signoff/sim/spec/table.md

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# each configuration whole; a run that ends in FAIL or ERROR stops make
signoff: layout model
	@for config in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$config"; \
	  $(SIGNOFF) run $$config || exit 1; \
	done

# every drawn block's GDS, one script a block; with PICTURE=1 each script also
# draws its picture into doc/
# Each KLayout run gets a temporary folder of its own, because the kit's PCell
# library writes and then deletes a fixed file name in it (bondpad_code_pre.py),
# and two builds at once, as the faults check runs them, race on that file.
layout:
	@mkdir -p build/layout
	@for cell in $(LAYOUTS); do \
	  tmp=$$(mktemp -d) || exit 1; \
	  TMPDIR=$$tmp $(KLAYOUT) -r layout/$$cell.py -rd out=build/layout/$$cell.gds \
	    $(if $(PICTURE),-rd png=doc/$$cell.png); \
	  status=$$?; rm -rf $$tmp; [ $$status -eq 0 ] || exit 1; \
	done

# Verilog-A model, compiled from source for the model bench
model:
	@mkdir -p build/model
	openvaf model/tw_lna.va -o build/model/tw_lna.osdi

# each block's picture for doc/, drawn by its own script
picture:
	@$(MAKE) --no-print-directory layout PICTURE=1

tables:
	$(PYTHON) sizing/gmid.py build --plot

# each block's shortest bench at the crossings of the ranges, outside CI
# The results table is rewritten even when a row is missed, and the exit
# status is signoff's.
crossings: layout
	@$(SIGNOFF) run crossings/lna_crossings.toml --only spec -j 2; status=$$?; \
	$(PYTHON) doc/crossings_table.py --update doc/crossings.rst || exit 1; \
	$(PYTHON) doc/crossings_table.py; \
	exit $$status

# noise and balance on RC-extracted blocks beside the C-only extraction,
# outside CI; the RC record's table is rewritten from both runs
rc: layout
	$(SIGNOFF) run records/rc.toml --only spec -j 2 || exit 1
	$(SIGNOFF) run records/rc.toml --only spec -D wires=c --out build/signoff/rc_c -j 2 || exit 1
	$(PYTHON) doc/rc_table.py --update doc/rc_record.rst
	$(PYTHON) doc/rc_table.py

# two-tone run of the transistors at typical, high gain, outside CI
twotone: layout
	$(SIGNOFF) sim records/twotone.toml twotone --corner tt

# datasheet plots and tables from the last full run of signoff/lna.toml and
# the two-tone run; needs matplotlib, which CI does not install
datasheet:
	$(PYTHON) doc/plots.py
	$(PYTHON) doc/datasheet_tables.py --update doc/datasheet.rst

clean:
	rm -rf build
