# csf build and checks
PYTHON ?= python3
BUILD := build

.PHONY: all rtl measure test test-measure signoff whole pending clean

all: rtl measure

# LOGIC IMAGE FOR NGSPICE d_cosim
rtl: $(BUILD)/rtl/csf_ctrl.vvp

$(BUILD)/rtl/csf_ctrl.vvp: rtl/csf_ctrl_cosim.sv rtl/csf_ctrl.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# MEASUREMENT TOOLS
measure: $(BUILD)/measure/wrdata_measure.vvp

$(BUILD)/measure/wrdata_measure.vvp: measure/measure_pkg.sv measure/wrdata_measure.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# TESTS AND SIGN-OFF
test: all test-measure signoff

test-measure: all
	$(PYTHON) -m pytest -q tests/measure

signoff: all
	signoff run signoff/csf.toml; status=$$?; echo "signoff/pending:"; cat signoff/pending; exit $$status

# the whole macro at the typical corner, figures printed
whole: all
	signoff sim signoff/csf.toml whole --corner tt

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

clean:
	rm -rf $(BUILD)
