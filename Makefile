# ragpll build, tests and sign-off
PYTHON ?= python3
COSIM := build/cosim/divider_cosim.so
GDS := build/layout/vco_core.gds

.PHONY: all tables test pytest signoff pending runs wake clean

all: $(COSIM) $(GDS) build/extracted/vco_core_merged.spice

# divider for ngspice d_cosim, built by ngspice's own Verilator script
$(COSIM): rtl/divider.sv rtl/divider_cosim.v
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../rtl/divider_cosim.v ../../rtl/divider.sv > vlnggen.log 2>&1
	test -f $@ || (cat build/cosim/vlnggen.log; exit 1)

# VCO core layout: kit PCells through KLayout, placed and wired by gdstk
$(GDS): layout/vco_core.py layout/pcells.py
	$(PYTHON) layout/vco_core.py --out $@

# VCO core as Magic extracts it, with shorted dummies dropped and fingers merged.
# The extraction runs with merged empty, because the configuration names the
# netlist that this rule writes.
build/extracted/vco_core_merged.spice: $(GDS) layout/merge_fingers.py signoff/vco_core.toml cells/vco_core.sp cells/delay_cell.sp
	signoff extract -D merged= --out build/extracted/log signoff/vco_core.toml vco_core
	$(PYTHON) layout/merge_fingers.py build/extracted/vco_core.spice --out $@

tables:
	$(PYTHON) tables/generate.py
	$(PYTHON) tables/stage.py

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn core's configuration runs on two cores beside the main one, whose spec stage
# ends on a few long loop runs with cores to spare; its report is printed after.
test: all pytest
	@status=0; \
	signoff run signoff/vco_core.toml -j 2 > build/vco_core-signoff.log 2>&1 & core=$$!; \
	signoff run signoff/ragpll.toml || status=1; \
	wait $$core || status=1; \
	cat build/vco_core-signoff.log; \
	$(MAKE) --no-print-directory pending; \
	exit $$status

signoff: all
	signoff run signoff/ragpll.toml

pending:
	@echo "== signoff/pending"; cat signoff/pending

clean:
	rm -rf build

# records of the design review's runs, committed under runs/
RECORD := $(PYTHON) -m ragpll.record

runs: runs/r1_bias_headroom.txt runs/r2_pump_kick.txt runs/r3_operating_point.txt runs/r5_startup.txt runs/r7_window.txt

runs/r1_bias_headroom.txt: all
	$(RECORD) benches/biasdc.sp --corners ss_cold ss_hot --out $@ \
	  --title "bias generator across vctrl: amplifier tail V_DS and replica error"

runs/r2_pump_kick.txt: all
	$(RECORD) benches/kick.sp --corners tt ss_hot ss_cold ff_hot ff_cold --post "$(PYTHON) benches/kick.py" --out $@ \
	  --title "pumps held UP then DN for 200 ns each: vbp, ring, latch, prescaler and converter swings, ring cycles per div_clk period"

runs/r3_operating_point.txt: all
	$(PYTHON) -m ragpll.opoint --out $@

runs/r5_startup.txt: all
	$(RECORD) benches/startup.sp --corners tt ss_hot ss_cold ff_hot ff_cold --out $@ \
	  --title "power-down release with ref running and run low: bias_ns, f_start_mhz, vctrl drift"

runs/r7_window.txt: all
	$(RECORD) benches/vco.sp --corners tt ss_cold ff_hot --out $@ \
	  --title "tuning window ends from pump-1 headroom, and the frequencies there"

# each block's shortest bench at the crossed cases, outside CI (about an hour of one core)
runs/crossings.txt: all
	$(PYTHON) -m ragpll.crossings --out $@

# full transistor wake at typical, outside CI (about 35 minutes of one core)
wake: all
	$(PYTHON) benches/wake.py --corner tt --out runs/wake_tt.txt
