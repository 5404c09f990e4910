PYTHON ?= python3
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
LOGIC := build/logic
CONFIG := signoff/teatunewake.toml
MASTER_CONFIG := signoff/cal_master.toml
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout

.PHONY: all layout packages test pytest signoff demo model-sweep clean

all: $(LOGIC)/cal_logic_syn.v $(LOGIC)/cal_logic.spice $(LOGIC)/cal_logic_cosim.vvp layout

# LOGIC
$(LOGIC)/cal_logic_syn.v: rtl/cal_logic.sv flow/synth.tcl
	mkdir -p $(LOGIC)
	TMPDIR=/tmp LOGIC_OUT=$(LOGIC) yosys -q -c flow/synth.tcl -l $(LOGIC)/synth.log

$(LOGIC)/cal_logic.spice: $(LOGIC)/cal_logic_syn.v tools/logic_spice.py
	$(PYTHON) -m tools.logic_spice $< $@

$(LOGIC)/cal_logic_cosim.vvp: benches/logic/cal_logic_cosim.v $(LOGIC)/cal_logic_syn.v
	iverilog -g2012 -gno-specify -s cal_logic_cosim -o $@ $^ $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v

# LAYOUT
# LVS compares the layout with the cells less their wire-load estimates, which are no devices.
layout: build/layout/cal_master.gds build/lvs/cal_master.spice

build/layout/cal_master.gds: layout/cal_master.py layout/blocks.py cells/cal_master.spice
	mkdir -p build/layout
	KLAYOUT_PATH=$(KLAYOUT_PATH) klayout -zz -r layout/cal_master.py

build/lvs/cal_master.spice: tools/lvs_netlist.py cells/cal_master.spice cells/ota.spice cells/peakdet.spice cells/holdamp.spice cells/strongarm.spice
	$(PYTHON) -m tools.lvs_netlist $@

# PYTHON PACKAGES
# pip returns at once when requirements.txt is already met, so the targets that import
# these packages always ask for them.
packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# TESTS
test: all pytest signoff

pytest: all packages
	$(PYTHON) -m pytest -q tests

# The master's own run is short and goes beside the channel's on three cores.
signoff: all packages
	mkdir -p build
	signoff run $(MASTER_CONFIG) -j 3 > build/signoff_master.log 2>&1 & master=$$!; \
	signoff run $(CONFIG); channel=$$?; \
	wait $$master; master_status=$$?; \
	echo "--- $(MASTER_CONFIG)"; cat build/signoff_master.log; \
	echo "--- signoff/pending"; cat signoff/pending; \
	test $$channel -eq 0 && test $$master_status -eq 0

# DEMO
demo: all packages
	signoff sim $(CONFIG) burst --corner tt --samples 0
	$(PYTHON) -m tools.demo

# MODEL SWEEPS
# Too long for CI. The model bench runs at the three corners first, unless RUNS names an out
# folder that already holds them (build/signoff/teatunewake after a CI build).
SWEEP_JOBS ?= 3

model-sweep: all packages
	$(PYTHON) -m tools.model_sweep --jobs $(SWEEP_JOBS) $(if $(RUNS),--runs $(RUNS))

clean:
	rm -rf build
