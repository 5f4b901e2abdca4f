# Lint and synthesis of the lane logic
SOURCES := rx_gearbox.sv prbs_gen.sv prbs_check.sv rx_train.sv rx_regs.sv rx_logic.sv
TOP := rx_logic

.PHONY: all lint synth

all: lint synth

lint:
	verilator --lint-only -Wall --top-module $(TOP) $(SOURCES)

synth:
	mkdir -p ../build/rtl
	yosys -q -l ../build/rtl/synth.log -p "read_slang $(SOURCES) --top $(TOP); synth -top $(TOP); stat"
	grep -A40 "Printing statistics" ../build/rtl/synth.log | head -60
