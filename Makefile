# ------------------------------------------------------------------------------
# Makefile    build, block benches and sign-off of shearcap
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build

.PHONY: install all gmid unit array lvs figure drawn pictures rtl logic blocks mismatch crossings undershoot plots test signoff clean

all: unit array drawn rtl

install:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# ------------------------------------------------------------------------------
# Device tables
# ------------------------------------------------------------------------------

gmid:
	$(PYTHON) tools/gmid.py --out $(BUILD)/gmid

# ------------------------------------------------------------------------------
# Capacitor unit and array
# ------------------------------------------------------------------------------

unit:
	$(PYTHON) layout/sar_unit.py --out $(BUILD)/layout
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc $(CURDIR)/layout/sar_unit.tcl > sar_unit_magic.log 2>&1
	$(PYTHON) layout/type_unit.py --build $(BUILD)/layout --out cells/sar_unit.spice

array: unit
	$(PYTHON) layout/sar_array.py --out $(BUILD)/layout
	$(PYTHON) layout/type_array.py --out cells/sar_array.spice

# signoff's LVS flattens the array, so netgen runs here with the unit as a
# black box
lvs: array
	$(PYTHON) layout/lvs_array.py --gds $(BUILD)/layout/sar_array.gds --schematic cells/sar_array.spice --out $(BUILD)/lvs

figure: array
	$(PYTHON) layout/plot_array.py --gds $(BUILD)/layout/sar_array.gds --out doc/figures/sar_array_layout.png

# ------------------------------------------------------------------------------
# Transistor blocks
# ------------------------------------------------------------------------------

# Each block is drawn by its own Magic script from the kit's device generators,
# in a folder of its own, since the generated device cells are named by their
# parameters alone.
DRAWN := sar_comparator sar_top_switch sar_input_switch sar_drivers sar_powerdown
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

drawn: $(DRAWN:%=$(BUILD)/layout/%.gds)

$(BUILD)/layout/%.gds: layout/%.tcl layout/paint.tcl
	rm -rf $(BUILD)/layout/$* && mkdir -p $(BUILD)/layout/$*
	cd $(BUILD)/layout/$* && $(MAGIC) $(CURDIR)/layout/$*.tcl > magic.log 2>&1 || (tail -20 magic.log; false)
	test -s $@

pictures: drawn
	$(PYTHON) layout/plot_blocks.py --gds $(BUILD)/layout --out doc/figures/sar_blocks_layout.png --run "commit $$(git rev-parse --short HEAD)"

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

# The logic instantiates the kit's clock gate, so every compile reads the
# kit's own functional models, and -s names the root among the kit's cells.
PDK_ROOT    ?= /opt/pdk
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
KIT_MODELS  := -DFUNCTIONAL -DUNIT_DELAY= $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v

rtl:
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -s sar_cosim -o $(BUILD)/rtl/sar_logic.vvp rtl/sar_logic.sv rtl/sar_cosim.sv $(KIT_MODELS)

logic:
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -s sar_logic_tb -o $(BUILD)/logic/sar_logic_tb.vvp rtl/sar_logic.sv benches/logic/sar_logic_tb.sv $(KIT_MODELS)
	vvp -n $(BUILD)/logic/sar_logic_tb.vvp

# ------------------------------------------------------------------------------
# Block benches outside sign-off
# ------------------------------------------------------------------------------

blocks: rtl
	$(SIGNOFF) sim signoff/shearcap.toml switch_settle --corner ss_cold
	$(SIGNOFF) sim signoff/shearcap.toml driver_settle --corner ss_cold
	$(SIGNOFF) sim signoff/shearcap.toml pd_entry --corner ff_hot

# Four fixed seeds of device mismatch at tt, about 3.5 CPU minutes each
mismatch: all
	$(SIGNOFF) sim benches/mismatch.toml convert --corner tt --samples 4 -j 4 --out $(BUILD)/mismatch
	$(PYTHON) tools/mismatch_table.py $(BUILD)/mismatch | tee $(BUILD)/mismatch/table.md

# Shortest bench of each block at ss_cold, ff_lowv, ss_fastpass and ff_slowpass,
# and the powerdown, wakeup and convert benches at the four supply splits too,
# three runs at a time, table in build/crossings/table.md
crossings: all
	$(PYTHON) tools/crossings.py --out $(BUILD)/crossings --jobs 3

# Code error and lowest top plate of six conversions at tt, ss_cold and ff_hot,
# about 2 CPU minutes a corner, table in build/undershoot/table.md
undershoot: all
	$(SIGNOFF) sim benches/undershoot.toml undershoot --corner tt,ss_cold,ff_hot -j 3 --out $(BUILD)/undershoot
	$(PYTHON) tools/undershoot_table.py $(BUILD)/undershoot | tee $(BUILD)/undershoot/table.md

# Datasheet figures in doc/figures and the energy table in build/plots/energy.md.
# The model curves need the model and agreement benches, and stop the target
# with an error until both exist. The logic's power comes from the flow
# bench's gate-level VCD, run here unless FLOW names the --out folder of a
# flow bench run.
PLOT_CORNERS := tt,ss_cold,ff_hot

plots: all
	$(if $(FLOW),,$(SIGNOFF) sim signoff/shearcap.toml flow --out $(BUILD)/plots/flow)
	$(SIGNOFF) sim benches/plots.toml energy --corner $(PLOT_CORNERS) -j 2 --out $(BUILD)/plots/energy
	$(PYTHON) tools/plots.py energy $(BUILD)/plots/energy --flow $(or $(FLOW),$(BUILD)/plots/flow) > $(BUILD)/plots/energy.md
	cat $(BUILD)/plots/energy.md
	$(SIGNOFF) sim signoff/shearcap.toml wakeup --corner tt --out $(BUILD)/plots/wakeup
	$(PYTHON) tools/plots.py wakeup $(BUILD)/plots/wakeup
	$(SIGNOFF) sim signoff/shearcap.toml model --corner $(PLOT_CORNERS) -j 2 --out $(BUILD)/plots/model
	$(SIGNOFF) sim signoff/shearcap.toml agreement --corner $(PLOT_CORNERS) -j 2 --out $(BUILD)/plots/agreement
	$(PYTHON) tools/plots.py model $(BUILD)/plots/model $(BUILD)/plots/agreement

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all lvs
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/shearcap.toml
	$(SIGNOFF) run signoff/sar_array.toml
	status=0; for block in $(DRAWN); do $(SIGNOFF) run signoff/$$block.toml || status=1; done; exit $$status

clean:
	rm -rf $(BUILD)
