# tapcoiltune build

PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
BUILD := build

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlist rtl check test signoff records start halfstep mismatch clean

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

JOBS ?= $(shell nproc 2>/dev/null || echo 2)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

# Tests of the project's own measurements, then the logic benches
LOGIC_BENCHES := $(basename $(notdir $(wildcard tests/logic/tb_*.sv)))

check: all
	@status=0; \
	tclsh tests/run.tcl || status=1; \
	mkdir -p $(BUILD)/logic; \
	for bench in $(LOGIC_BENCHES); do \
	  echo "== $$bench"; \
	  if ! $(IVERILOG) -s $$bench -o $(BUILD)/logic/$$bench.vvp $(RTL) tests/logic/$$bench.sv \
	      > $(BUILD)/logic/$$bench.build.log 2>&1; then \
	    cat $(BUILD)/logic/$$bench.build.log; echo "$$bench did not compile"; status=1; continue; \
	  fi; \
	  vvp -n $(BUILD)/logic/$$bench.vvp > $(BUILD)/logic/$$bench.log 2>&1 || status=1; \
	  grep -v 'finish called' $(BUILD)/logic/$$bench.log; \
	done; \
	exit $$status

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

# Settled start of the whole-circuit benches, from the triangle block at each corner
start: all
	tclsh tools/startgen.tcl benches/lib/start.spice

# Window, strobe and DR edges of the lock bench at a 10 ns and a 5 ns maximum step
HALFSTEP := build/signoff/records.sim
halfstep: all
	signoff sim records/records.toml lockshort --corner tt
	signoff sim records/records.toml lockhalf --corner tt
	tclsh tools/edges.tcl $(HALFSTEP).lockshort/spec/lockshort/tt/timing.txt \
	  $(HALFSTEP).lockhalf/spec/lockhalf/tt/timing.txt

# Sampler offset over 30 fixed-seed samples at tt. A degree is 35.6 mV of reading at the switch
# nodes: the sampler bench at tt moves its reading 11.23 mV over 7 ns of current-zero offset.
MISMATCH := build/signoff/records.sim.sampler_mismatch/spec/sampler_mismatch
mismatch: all
	signoff sim records/records.toml sampler_mismatch --corner tt --samples 30
	tclsh tools/sigma.tcl $(MISMATCH) 35.6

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
