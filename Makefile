# Views, sign-off and tests of the droop monitor.

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
ifndef PDK_ROOT
$(error PDK_ROOT must name the folder that holds sky130A)
endif
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc

# element sizes, chosen by the size step: the line element and the bin's inverter
ELEMENT_WN ?= 0.42
ELEMENT_WP ?= 1.0
ELEMENT_L ?= 0.35
BIN_WN ?= 0.5
BIN_WP ?= 1.0
BIN_L ?= 0.35

# characterisation copies of the line and bin elements at fixed sizes, and two wider bins
# (cells/schematics.py)
VARIANTS := $(foreach length,l35 l50 l70,$(foreach cell,dl_buffer dl_latch dl_tgate tdc_bin tdc_bin_buffer,$(cell)_$(length))) \
    tdc_bin_w64_l35 tdc_bin_w100_l35
CELLS := dl_buffer dl_latch dl_tgate tdc_latch tdc_bin tdc_bin_buffer tdc_pulse tdc_clock dff \
    launch_path clk_spine inv nand2 nor2 xor2 mux2 sel_buf tdc_encoder $(VARIANTS)
SIZES := --wn $(ELEMENT_WN) --wp $(ELEMENT_WP) --l $(ELEMENT_L)
BIN_SIZES := --wn $(BIN_WN) --wp $(BIN_WP) --l $(BIN_L)
cell_sizes = $(if $(filter tdc_bin tdc_bin_buffer,$(1)),$(BIN_SIZES),$(SIZES))
# The layouts take their device tables from the schematic script, found on PYTHONPATH. The
# encoder's layout places the instances its generator types out, which need the package's model.
LAYOUT_SOURCES := $(wildcard layout/*.py) cells/schematics.py cells/tdc_encoder.py sizing/droop_sensor.json
ASSEMBLE = PYTHONPATH=cells:src$${PYTHONPATH:+:$$PYTHONPATH} $(KLAYOUT_PYTHON) layout/assemble.py

.PHONY: views netlists layouts rules signoff test check characterise models-check sizing clean FORCE

views: netlists layouts

check: views rules
	signoff run signoff/droop_monitor.toml
	$(MAKE) models-check
	$(PYTHON) -m pytest -q tests
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: views
	signoff run signoff/droop_monitor.toml

test:
	$(PYTHON) -m pytest -q tests

# the element models: characterise writes the committed data, models-check runs everything
# again into build/ and holds it to the committed files
characterise: views
	weydroopsizer characterise
	weydroopsizer fit

models-check:
	weydroopsizer characterise --out build/characterisation
	weydroopsizer fit --data build/characterisation --models build/models.json \
	    --report build/fit_report.txt --plots build/plots
	weydroopsizer compare data/characterisation build/characterisation \
	    --models data/models.json build/models.json

# the sizing, from the committed models; the tests hold the committed file to a fresh run
sizing:
	weydroopsizer size --mv-per-bin 10 --plots doc/figures

# our own device rules on every netlist built: element devices lvt at L 0.35 um or more, W 0.42 um
# or more, no m= on our subcircuits
rules: netlists
	$(PYTHON) cells/device_rules.py $(CELLS:%=build/netlist/%.spice)

# the size stamp changes only when the element size does, so views rebuild on a new size
build/sizes: FORCE
	@mkdir -p build
	@echo "$(SIZES) $(BIN_SIZES)" | cmp -s - $@ || echo "$(SIZES) $(BIN_SIZES)" > $@

# schematics and netlists

build/sch/stamp: cells/schematics.py cells/tdc_encoder.py sizing/droop_sensor.json build/sizes
	$(PYTHON) cells/schematics.py $(SIZES) --bin-wn $(BIN_WN) --bin-wp $(BIN_WP) --bin-l $(BIN_L) --out build/sch
	$(PYTHON) cells/tdc_encoder.py --sizing sizing/droop_sensor.json --out build/sch
	@touch $@

netlists: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: build/sch/stamp
	@mkdir -p build/netlist $(HOME)/.xschem
	cd build/sch && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_subckt 1; set lvs_netlist 1; set undo_type memory' \
	    -o ../netlist -N $*.spice $*.sch
	@grep -q '^.subckt $* ' $@ || { echo "no subcircuit $* in $@"; rm -f $@; exit 1; }

# devices and layouts

build/devices/list: $(LAYOUT_SOURCES) build/sizes
	@mkdir -p build/devices
	for cell in $(CELLS); do \
	    sizes="$(SIZES)"; case $$cell in tdc_bin|tdc_bin_buffer) sizes="$(BIN_SIZES)";; esac; \
	    $(ASSEMBLE) $$cell $$sizes --devices build/devices/$$cell.list || exit 1; \
	done
	sort -u build/devices/*.list > $@

build/devices/stamp: build/devices/list layout/devices.tcl
	DEVICE_LIST=build/devices/list DEVICE_DIR=build/devices \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/devices.tcl > build/devices/magic.log 2>&1 \
	    || { cat build/devices/magic.log; exit 1; }
	@grep -q '^devices.tcl: wrote' build/devices/magic.log || { cat build/devices/magic.log; exit 1; }
	@touch $@

layouts: $(CELLS:%=build/gds/%.gds)

build/gds/%.gds: build/devices/stamp $(LAYOUT_SOURCES)
	@mkdir -p build/gds
	DEVICE_DIR=build/devices $(ASSEMBLE) $* $(call cell_sizes,$*) --gds $@

clean:
	rm -rf build
