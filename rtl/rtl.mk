# Loop logic build and tests

BUILD ?= build
RTL_SOURCES := rtl/bosun_logic.sv rtl/bosun_regs.sv rtl/bosun_sequencer.sv rtl/bosun_counter.sv \
    rtl/bosun_gears.sv rtl/bosun_mover.sv rtl/bosun_kick.sv rtl/bosun_filter.sv rtl/bosun_resync.sv
RTL_HEADERS := rtl/bosun_kick_table.svh
COSIM_SOURCES := rtl/bosun_cosim.sv $(RTL_SOURCES)
COSIM_DIR := $(BUILD)/cosim
COSIM_LIB := $(COSIM_DIR)/bosun_cosim.so
PI_TB_DIR := $(BUILD)/pi_tb
PI_ICARUS_DIR := $(BUILD)/pi_tb_icarus
RESET_DIR := $(BUILD)/reset_tb

.PHONY: cosim lint-rtl test-rtl test-pi test-pi-icarus test-cosim test-reset synth-rtl

cosim: $(COSIM_LIB)

lint-rtl:
	verilator --lint-only -Wall -Irtl --top-module bosun_cosim $(COSIM_SOURCES)

# Build the d_cosim library with vlnggen
# vlnggen names its output after the first .v file it is given. With .sv sources it
# writes .so and _obj_dir, so the library is renamed. Its exit status does not show a
# failed Verilator run, so the library itself is checked. d_cosim takes its pins in
# the order of the generated header, so that order is checked too.
$(COSIM_LIB): $(COSIM_SOURCES) $(RTL_HEADERS) rtl/rtl.mk
	rm -rf $(COSIM_DIR)
	mkdir -p $(COSIM_DIR)/home
	cd $(COSIM_DIR) && HOME=$(abspath $(COSIM_DIR)/home) ngspice vlnggen -- -Wall -I$(abspath rtl) \
	    --top-module bosun_cosim $(abspath $(COSIM_SOURCES)) > vlnggen.log 2>&1 \
	    || { tail -30 vlnggen.log; exit 1; }
	@test -f $(COSIM_DIR)/.so || { tail -30 $(COSIM_DIR)/vlnggen.log; \
	    echo "cosim: no library built, see $(COSIM_DIR)/vlnggen.log"; exit 1; }
	@cat $(COSIM_DIR)/_obj_dir/inputs.h $(COSIM_DIR)/_obj_dir/outputs.h | grep VL_DATA \
	    | tr -d ' \n' | grep -qx 'VL_DATA(,digital_in,28,0)VL_DATA(,digital_out_low,31,0)VL_DATA(,digital_out_high,24,0)' \
	    || { echo "cosim: unexpected port order in $(COSIM_DIR)/_obj_dir"; exit 1; }
	mv $(COSIM_DIR)/.so $(COSIM_LIB)
	@echo "cosim: built $(COSIM_LIB)"

# Build and run the logic testbench in Verilator
$(PI_TB_DIR)/pi_tb: tb/pi_tb.sv $(COSIM_SOURCES) $(RTL_HEADERS) rtl/rtl.mk
	rm -rf $(PI_TB_DIR)
	mkdir -p $(PI_TB_DIR)
	verilator --binary --timing -Wall -Irtl -j 2 --Mdir $(PI_TB_DIR) --top-module pi_tb -o pi_tb \
	    tb/pi_tb.sv $(COSIM_SOURCES) > $(PI_TB_DIR)/verilator.log 2>&1 \
	    || { tail -30 $(PI_TB_DIR)/verilator.log; exit 1; }

test-pi: $(PI_TB_DIR)/pi_tb
	$(PI_TB_DIR)/pi_tb

# Run the same testbench in Icarus, which also shows unknown outputs
# The RTL carries no timescale and inherits the testbench's on purpose, so that
# warning is turned off.
test-pi-icarus: tb/pi_tb.sv $(COSIM_SOURCES) $(RTL_HEADERS)
	mkdir -p $(PI_ICARUS_DIR)
	iverilog -g2012 -Wall -Wno-timescale -Irtl -s pi_tb -o $(PI_ICARUS_DIR)/pi_tb.vvp \
	    tb/pi_tb.sv $(COSIM_SOURCES)
	vvp -n $(PI_ICARUS_DIR)/pi_tb.vvp

test-cosim: $(COSIM_LIB)
	bash tb/cosim_smoke.sh

# Release reset between REF edges in Icarus and count unknown outputs
test-reset: tb/reset_tb.sv $(RTL_SOURCES) $(RTL_HEADERS)
	SIGNOFF_DIR=$(abspath $(RESET_DIR)) bash bench/reset.sh | tee $(RESET_DIR).out
	@grep -qx 'unknown_outputs = 0' $(RESET_DIR).out || { echo "reset: unknown outputs after reset"; exit 1; }

test-rtl: lint-rtl test-pi test-pi-icarus test-cosim test-reset

# Synthesize the logic with Yosys and fail on latches or check problems
SYNTH_DIR := $(BUILD)/synth
synth-rtl: $(RTL_SOURCES) $(RTL_HEADERS)
	mkdir -p $(SYNTH_DIR)
	yosys -l $(SYNTH_DIR)/yosys.log -p "read_slang -Irtl $(RTL_SOURCES) --top bosun_logic; \
	    synth -top bosun_logic; check -assert; select -assert-none t:\$$_DLATCH* t:\$$dlatch*; \
	    tee -o $(SYNTH_DIR)/stat.txt stat" > /dev/null \
	    || { tail -20 $(SYNTH_DIR)/yosys.log; echo "synth: failed, see $(SYNTH_DIR)/yosys.log"; exit 1; }
	@echo "synth: bosun_logic latch-free, $$(awk '/cells$$/ { print $$1; exit }' $(SYNTH_DIR)/stat.txt) cells"
