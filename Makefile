# Emmlox build and checks

include pdk.env
PDK_ROOT ?= $(PDK_ROOT_DEFAULT)
export PDK_ROOT

CONFIG := signoff/emmlox.toml
SIGNOFF := signoff

# crossings of the specification's ranges, in runs/crossings.toml
CROSSINGS ?= slow_hot fast_hot_low ss_bcs_cold ff_wcs_hot
BENCHES ?= bias regen band

.PHONY: sim test unit signoff pending mismatch crossings phase-split trap-q12 bias-dc cases clean pex schematic

# whole circuit at typical, with progress and a table of its figures
sim: pex
	tclsh tools/figures.tcl sim $(CONFIG) function tt --samples 0

test: unit signoff pending

unit:
	tclsh tests/all.tcl

# drawn core first, then every locked row on the whole circuit
signoff: layout pex
	$(SIGNOFF) run signoff/emmlox_core.toml
	$(SIGNOFF) run $(CONFIG)

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# every bench on the schematic with estimated wire loads, three corners, no
# mismatch, for the README's schematic column; a missed row does not stop it
schematic:
	for bench in regen bias function ringdown band; do \
		echo "schematic: $$bench"; \
		$(SIGNOFF) sim runs/schematic.toml $$bench --samples 0 --out build/schematic/$$bench > build/schematic.$$bench.log 2>&1; \
		grep '^row' build/schematic.$$bench.log; \
	done

# early phase record: 16 mismatch samples at typical
mismatch: pex
	$(SIGNOFF) sim $(CONFIG) function --corner tt --samples 16

# each block's shortest bench at the crossings, outside CI
crossings: pex
	tclsh tools/figures.tcl crossings runs/crossings.toml runs/crossings.md \
		"$(CROSSINGS)" "$(BENCHES)" \
		"make crossings CROSSINGS='$(CROSSINGS)' BENCHES='$(BENCHES)'"

# he_bias alone at tt, run by hand
bias-dc:
	mkdir -p build/bias_dc
	cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit build/bias_dc/
	cd build/bias_dc && PDK=ihp-sg13g2 ngspice -b $(CURDIR)/benches/bias_dc.spice

cases:
	tclsh tests/cases/generate.tcl

clean:
	rm -rf build

# I/Q phase spread split by device group, 8 samples at tt
phase-split:
	tclsh tools/phase_split.tcl 8 tt 3

# drawn core: Magic in batch, then EXTBlock over the rppd resistors
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT_GDS := build/layout/emmlox_core.gds build/layout/he_channel.gds build/layout/he_bias.gds

.PHONY: layout layout-plot

layout: $(LAYOUT_GDS) build/layout/emmlox_core.spice

$(LAYOUT_GDS) &: layout/emmlox_core.tcl layout/he_bias.tcl layout/extblock.py layout/subcell.py
	@echo "layout: drawing the core with Magic"
	mkdir -p build/layout
	PDK_ROOT=$(PDK_ROOT) magic -dnull -noconsole -rcfile $(MAGICRC) layout/emmlox_core.tcl < /dev/null > build/layout/magic.log 2>&1 \
		|| { tail -20 build/layout/magic.log; exit 1; }
	@grep -q "emmlox_core: writing" build/layout/magic.log || { tail -20 build/layout/magic.log; exit 1; }
	@grep "writing" build/layout/magic.log
	$(PYTHON_EXE) layout/extblock.py build/layout/emmlox_core.gds
	$(PYTHON_EXE) layout/subcell.py build/layout/emmlox_core.gds he_channel build/layout/he_channel.gds
	$(PYTHON_EXE) layout/subcell.py build/layout/emmlox_core.gds he_bias build/layout/he_bias.gds

build/layout/emmlox_core.spice: layout/lvs_netlist.tcl $(wildcard circuits/*.spice)
	tclsh layout/lvs_netlist.tcl

# extracted core and bias block for simulation, each MOS as one device
PEX := build/layout/emmlox_core_pex.spice build/layout/he_bias_pex.spice

pex: $(PEX)

$(PEX) &: $(LAYOUT_GDS) build/layout/emmlox_core.spice layout/pex_netlist.py
	$(SIGNOFF) extract signoff/emmlox_core.toml -D pex= emmlox_core he_bias
	$(PYTHON_EXE) layout/pex_netlist.py --ground-dc build/extracted/emmlox_core.spice build/layout/emmlox_core_pex.spice
	$(PYTHON_EXE) layout/pex_netlist.py build/extracted/he_bias.spice build/layout/he_bias_pex.spice

# layout picture for the README
layout-plot: build/layout/emmlox_core.gds
	$(PYTHON_EXE) doc/figures/layout_plot.py build/layout/emmlox_core.gds doc/figures/layout.png 1800

# band bench at tt with the trap inductor's Q at 28 GHz lowered to 12
trap-q12:
	tclsh tools/trap_q12.tcl

# real-number model in Verilator, built once for the model bench of every corner
MODEL_SOURCES := model/emmlox_model.sv model/emmlox_model_tb.sv

.PHONY: model

model: build/model/emmlox_model_tb

build/model/emmlox_model_tb: $(MODEL_SOURCES)
	@echo "model: building the Verilator testbench"
	mkdir -p build/model
	verilator --binary --timing --no-sched-zero-delay --unroll-count 1 -O2 --top-module emmlox_model_tb --Mdir build/model/obj \
		-o ../emmlox_model_tb $(MODEL_SOURCES) > build/model/build.log 2>&1 || { tail -30 build/model/build.log; exit 1; }
