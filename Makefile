# URBIS build
CELLS   := ladder bias coarse_cmp refsw resamp fine_cmp clkgen
NETDIR  := build/netlist
XSCHEM  := xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set undo_type memory; set top_is_subckt 1'
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV    := build/venv
MAGIC   := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists layout layout-plot stair crossed thresholds calibrate test unit signoff pending clean

all: netlists cosim layout $(VENV)/ready

# Python packages the benches and tests import
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

include rtl/enc.mk

netlists: $(CELLS:%=$(NETDIR)/%.spice)

# netlist one leaf cell
$(NETDIR)/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p $(NETDIR) $(HOME)/.xschem
	$(XSCHEM) -o $(NETDIR) --netlist_filename $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt line"; rm -f $@; exit 1; }

# residue amplifier layout, GDS only in build/
layout: build/gds/resamp.gds build/lvs/resamp.spice

# LVS netlist: the schematic without its estimated wire loads, which the extraction replaces
build/lvs/resamp.spice: build/netlist/resamp.spice
	@mkdir -p build/lvs
	grep -v '^Cw' $< > $@

build/gds/resamp.gds: layout/resamp.tcl
	$(MAGIC) layout/resamp.tcl

# layout picture for the datasheet, not run by CI
layout-plot: build/gds/resamp.gds
	$(KLAYOUT_PYTHON) layout/plot.py build/gds/resamp.gds doc/plots/resamp_layout.png 400

# staircase at typical, one line a step
stair: all
	signoff sim signoff/urbis.toml adc_stair --corner tt
	@cat build/signoff/urbis.sim.adc_stair/spec/adc_stair/tt/command.log

# blocks at the crossed corners, outside CI
crossed: all
	signoff run signoff/crossed/crossed.toml -j 2

# codes across every coarse threshold at every corner, outside CI
thresholds: all
	signoff run signoff/threshold/threshold.toml -j $(or $(JOBS),8)

# CPU of one period of the frozen calibration deck, the unit of CI's run time
calibrate: cosim $(VENV)/ready
	python3 tools/calibration/calibrate.py

# unit tests, every sign-off configuration, then what is still open
test: all unit signoff pending

unit:
	python3 -m pytest -q tests

# Run the configurations one after the other, each on every core, because two at once put
# twice as many simulations as cores on the machine. Print each log and fail if any run failed.
signoff:
	@mkdir -p build/logs
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; \
	  signoff run $$config > build/logs/$$name.log 2>&1; code=$$?; \
	  cat build/logs/$$name.log; \
	  [ $$code = 0 ] || status=1; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
