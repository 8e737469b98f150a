# Invarail build

XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS     := bias error_amp buffer pass_device overshoot divider window_comparator test_load
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
CONFIGS   := $(wildcard signoff/*.toml)
CONFIG    := signoff/invarail.toml

.PHONY: all netlist rtl test function signoff clean

all: netlist rtl function

# Netlist each leaf cell as a subcircuit
netlist: $(NETLISTS)

build/netlist/%.spice: schematic/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(@D) -N $(@F) $< >build/netlist/$*.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "netlist $* failed"; cat build/netlist/$*.log; rm -f $@; exit 1; }

rtl:
	@$(MAKE) -s -C rtl

# Run the whole circuit at the typical corner
function: netlist rtl
	signoff sim $(CONFIG) function --corner tt

test:
	bash tests/run_all.sh

clean:
	rm -rf build
