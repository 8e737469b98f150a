# Sequencer build

BUILD   := ../build/rtl
DESIGN  := sequencer.sv
COSIM   := sequencer_cosim.sv
RESET   := sequencer_reset_tb.sv
LIBRARY := $(BUILD)/sequencer_cosim.so
VERILATOR_DIR := $(BUILD)/verilator

.PHONY: all lint reset clean

all: lint $(LIBRARY) $(BUILD)/sequencer_reset.vvp

# Lint the design
lint:
	@echo "lint sequencer"
	@verilator --lint-only -Wall --quiet $(DESIGN)

# Build the d_cosim library with vlnggen
# vlnggen names the library after the first .v file on its command line,
# so it gets a link to the wrapper with that extension.
$(LIBRARY): $(DESIGN) $(COSIM)
	@echo "verilate sequencer_cosim"
	@rm -rf $(VERILATOR_DIR) $@
	@mkdir -p $(VERILATOR_DIR)
	@ln -s $(abspath $(COSIM)) $(VERILATOR_DIR)/sequencer_cosim.v
	@cd $(VERILATOR_DIR) && ngspice vlnggen -- --build-jobs 1 --top-module sequencer_cosim \
	  sequencer_cosim.v $(abspath $(DESIGN)) >vlnggen.log 2>&1 || true
	@test -f $(VERILATOR_DIR)/sequencer_cosim.so || { cat $(VERILATOR_DIR)/vlnggen.log; echo "vlnggen failed"; exit 1; }
	@mv $(VERILATOR_DIR)/sequencer_cosim.so $@

# Compile the reset test
$(BUILD)/sequencer_reset.vvp: $(DESIGN) $(RESET)
	@echo "compile sequencer reset test"
	@mkdir -p $(BUILD)
	@iverilog -g2012 -Wall -o $@ $(DESIGN) $(RESET)

# Run the reset test
reset: $(BUILD)/sequencer_reset.vvp
	@vvp -n $<

clean:
	rm -rf $(BUILD)
