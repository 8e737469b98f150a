# Invarail build

XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS     := bias error_amp buffer pass_device overshoot divider window_comparator test_load
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
CONFIGS   := $(wildcard signoff/*.toml)
CONFIG    := signoff/invarail.toml

.PHONY: all netlist rtl model layout layout-images test function signoff datasheet clean

all: netlist rtl model layout function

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

# Compile the Verilog-A model for ngspice
model: build/model/invarail.osdi

build/model/invarail.osdi: model/invarail.va
	@mkdir -p $(@D)
	@echo "model invarail"
	@openvaf $< -o $@ >build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; rm -f $@; exit 1; }

# Draw each cell from its Magic script
# Every script runs on each call, since a patched script in a copied tree may look older than its GDS.
layout:
	@mkdir -p build/layout
	@for script in layout/*.tcl; do \
	  cell=$$(basename $$script .tcl); \
	  echo "layout $$cell"; \
	  rm -f build/layout/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) $$script </dev/null >build/layout/$$cell.log 2>&1; \
	  test -s build/layout/$$cell.gds || { echo "layout $$cell failed"; cat build/layout/$$cell.log; exit 1; }; \
	done

# Render each drawn cell for the documents
layout-images: layout
	@for gds in build/layout/*.gds; do \
	  klayout -zz -r layout/render.py -rd gds=$$gds -rd png=doc/$$(basename $$gds .gds)_layout.png; \
	done

# Run the whole circuit at the typical corner
function: netlist rtl layout
	signoff sim $(CONFIG) function --corner tt

# Run the datasheet's sweeps and draw its plots, outside CI
datasheet: netlist rtl model layout
	bash datasheet/sweep.sh
	python3 datasheet/plot.py

test:
	bash tests/run_all.sh

clean:
	rm -rf build
