PYTHON ?= python3
KIT_VERILOG := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
LOGIC := build/logic
CONFIG := signoff/teatunewake.toml

.PHONY: all packages test pytest signoff demo clean

all: $(LOGIC)/cal_logic_syn.v $(LOGIC)/cal_logic.spice $(LOGIC)/cal_logic_cosim.vvp

# LOGIC
$(LOGIC)/cal_logic_syn.v: rtl/cal_logic.sv flow/synth.tcl
	mkdir -p $(LOGIC)
	TMPDIR=/tmp LOGIC_OUT=$(LOGIC) yosys -q -c flow/synth.tcl -l $(LOGIC)/synth.log

$(LOGIC)/cal_logic.spice: $(LOGIC)/cal_logic_syn.v tools/logic_spice.py
	$(PYTHON) -m tools.logic_spice $< $@

$(LOGIC)/cal_logic_cosim.vvp: benches/logic/cal_logic_cosim.v $(LOGIC)/cal_logic_syn.v
	iverilog -g2012 -gno-specify -s cal_logic_cosim -o $@ $^ $(KIT_VERILOG)/sg13g2_udp.v $(KIT_VERILOG)/sg13g2_stdcell.v

# PYTHON PACKAGES
# pip returns at once when requirements.txt is already met, so the targets that import
# these packages always ask for them.
packages:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt

# TESTS
test: all pytest signoff

pytest: all packages
	$(PYTHON) -m pytest -q tests

signoff: all packages
	signoff run $(CONFIG); status=$$?; echo "--- signoff/pending"; cat signoff/pending; exit $$status

# DEMO
demo: all packages
	signoff sim $(CONFIG) burst --corner tt --samples 0
	$(PYTHON) -m tools.demo

clean:
	rm -rf build
