# ragpll build, tests and sign-off
PYTHON ?= python3
COSIM := build/cosim/divider_cosim.so
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all tables test pytest signoff pending runs clean

all: $(COSIM)

# divider for ngspice d_cosim, built by ngspice's own Verilator script
$(COSIM): rtl/divider.sv rtl/divider_cosim.v
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/divider_cosim.v ../../rtl/divider.sv > vlnggen.log 2>&1
	test -f $@ || (cat build/cosim/vlnggen.log; exit 1)

tables:
	$(PYTHON) tables/generate.py
	$(PYTHON) tables/stage.py

pytest:
	$(PYTHON) -m pytest -q tests

test: all pytest
	@set -e; for config in $(CONFIGS); do signoff run $$config; done
	@$(MAKE) --no-print-directory pending

signoff: all
	signoff run signoff/ragpll.toml

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build
