# tapcoiltune build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlist rtl check test signoff records clean

RTL := rtl/ttune_integrator.sv rtl/ttune_sequencer.sv rtl/ttune_logic.sv
IVERILOG := iverilog -g2012

all: netlist rtl

netlist: $(NETLISTS)

rtl: $(BUILD)/rtl/ttune_logic.vvp $(BUILD)/rtl/ttune_logic_preload.vvp

# Compile the logic for d_cosim
$(BUILD)/rtl/ttune_logic.vvp: $(RTL)
	@mkdir -p $(dir $@)
	@echo "compile ttune_logic"
	@$(IVERILOG) -s ttune_logic -o $@ $(RTL) > $@.log 2>&1 || { cat $@.log; rm -f $@; exit 1; }

$(BUILD)/rtl/ttune_logic_preload.vvp: $(RTL) benches/rtl/ttune_logic_preload.sv
	@mkdir -p $(dir $@)
	@echo "compile ttune_logic_preload"
	@$(IVERILOG) -s ttune_logic_preload -o $@ $^ > $@.log 2>&1 || { cat $@.log; rm -f $@; exit 1; }

JOBS ?= 8
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Tests of the project's own measurements
check: all
	@tclsh tests/run.tcl
	@$(IVERILOG) -o $(BUILD)/tb_sequencer.vvp rtl/ttune_sequencer.sv tests/logic/tb_sequencer.sv
	@vvp -n $(BUILD)/tb_sequencer.vvp > $(BUILD)/tb_sequencer.log; status=$$?; \
	  grep -v 'finish called' $(BUILD)/tb_sequencer.log; exit $$status

# Sign off every configuration, then list what stays open
signoff: all
	@for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config -j $(JOBS) || exit 1; \
	done
	@echo "== signoff/pending"
	@cat signoff/pending

test: check signoff

# Runs recorded outside CI
records: all
	signoff sim records/records.toml clockstop --corner tt

# Netlist each leaf cell as a subcircuit
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) $< > $(BUILD)/netlist/$*.log 2>&1
	@test -s $@ || { echo "xschem wrote no netlist for $*"; cat $(BUILD)/netlist/$*.log; exit 1; }

clean:
	rm -rf $(BUILD)
