# ------------------------------------------------------------------------------
# Makefile    build, block benches and sign-off of shearcap
# ------------------------------------------------------------------------------

PYTHON  ?= python3
SIGNOFF ?= signoff
BUILD   := build

.PHONY: install all gmid unit array rtl logic blocks crossings test signoff clean

all: unit array rtl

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
	$(PYTHON) layout/type_array.py --unit cells/sar_unit.spice --out cells/sar_array.spice

# ------------------------------------------------------------------------------
# Logic
# ------------------------------------------------------------------------------

rtl:
	mkdir -p $(BUILD)/rtl
	iverilog -g2012 -o $(BUILD)/rtl/sar_logic.vvp rtl/sar_logic.sv rtl/sar_cosim.sv

logic:
	mkdir -p $(BUILD)/logic
	iverilog -g2012 -o $(BUILD)/logic/sar_logic_tb.vvp rtl/sar_logic.sv benches/logic/sar_logic_tb.sv
	vvp -n $(BUILD)/logic/sar_logic_tb.vvp

# ------------------------------------------------------------------------------
# Block benches outside sign-off
# ------------------------------------------------------------------------------

blocks:
	$(SIGNOFF) sim signoff/shearcap.toml switch_settle --corner ss_cold
	$(SIGNOFF) sim signoff/shearcap.toml driver_settle --corner ss_cold

# Shortest bench of each block at ss_cold, ff_lowv, ss_fastpass and ff_slowpass,
# three runs at a time, table in build/crossings/table.md
crossings: all
	$(PYTHON) tools/crossings.py --out $(BUILD)/crossings --jobs 3

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------

test: all
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/shearcap.toml

clean:
	rm -rf $(BUILD)
