# Misard build and runs

SHELL := /bin/bash
export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
FLOW_HOME ?= /opt/orfs/flow
export FLOW_HOME

CELLS := inbuf ecl_div2 outbuf bias lvlshift
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1'

# corner of the own runs
CORNER ?= tt
VCC_tt := 3.3
VCC_ss := 3.0
VCC_ff := 3.6
VCC ?= $(VCC_$(CORNER))
TEMP ?= 27
FIN ?= 14e9

BUILD := build
NETLISTS := $(addprefix $(BUILD)/netlist/,$(addsuffix .spice,$(CELLS)))
COSIM := $(BUILD)/cosim/misard_seq_cosim.so

.DELETE_ON_ERROR:
.PHONY: all netlists cosim sim wake cells test unit smoke cases commands signoff layout pex sens model flow datasheet

all: netlists cosim $(BUILD)/extracted/ecl_div2_merged.spice

netlists: $(NETLISTS)

cosim: $(COSIM)

# netlist one leaf cell
$(BUILD)/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) -o $(abspath $(@D)) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "netlist of $* has no subcircuit"; rm -f $@; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "netlist of $* misses symbols"; rm -f $@; exit 1; }

# sequencer library for d_cosim
$(COSIM): rtl/misard_seq.sv rtl/misard_seq_cosim.sv scripts/build_cosim.sh
	scripts/build_cosim.sh

# corner header for the project's own runs
$(BUILD)/corner/%.spice: scripts/corner_header.sh
	@mkdir -p $(@D)
	scripts/corner_header.sh $(word 1,$(subst _, ,$*)) $(word 2,$(subst _, ,$*)) $(word 3,$(subst _, ,$*)) $(word 4,$(subst _, ,$*)) > $@

# whole macro at one corner
sim: netlists
	scripts/run_bench.py sim --process $(CORNER) --vcc $(VCC) --temp $(TEMP) fin=$(FIN)

# wake-up with the sequencer in co-simulation
wake: netlists cosim
	scripts/run_bench.py wake --process $(CORNER) --vcc $(VCC) --temp $(TEMP)

# cell benches at typical
cells: netlists $(BUILD)/corner/tt_3.3_27_1.2.spice
	@for deck in bench/cells/*.sp; do echo "cell bench $$deck"; ngspice -b $$deck 2>&1 | grep -E '^[a-z_0-9.]+ = ' || exit 1; done

# tests, then sign-off
test: all unit smoke cases commands signoff

unit:
	python3 tests/test_measure.py
	python3 tests/test_merge_fingers.py
	python3 tests/test_noise.py
	python3 tests/test_model.py
	python3 tests/test_model_bench.py
	tests/test_logic_bench.sh
	python3 tests/test_flow_figures.py
	tests/test_symbol.sh
	python3 tests/test_datasheet.py
	python3 tests/test_no_vdig.py

smoke: cosim
	@mkdir -p $(BUILD)/cosim/icarus
	ngspice -b tests/cosim_smoke.sp | tee $(BUILD)/cosim/smoke.log
	@grep -q 'PASS' $(BUILD)/cosim/smoke.log
	iverilog -g2012 -Wall -o $(BUILD)/cosim/icarus/misard_seq_smoke_tb.vvp rtl/misard_seq.sv tests/misard_seq_smoke_tb.sv
	vvp -n $(BUILD)/cosim/icarus/misard_seq_smoke_tb.vvp | tee $(BUILD)/cosim/icarus/smoke.log
	@grep -q ' 0 failed' $(BUILD)/cosim/icarus/smoke.log

cases: netlists $(BUILD)/extracted/ecl_div2_merged.spice
	tests/cases/run_cases.sh
	tests/cases/flow_gate_open.sh
	tests/cases/flow_reset_gate.sh

# the commands that the specification names, as a user types them, side by side
COMMANDS := sim:'sim CORNER=ss VCC=3.0 TEMP=-20 FIN=17e9' wake:'wake CORNER=ff TEMP=85' layout_pex:'layout pex'

commands: all
	@mkdir -p $(BUILD)/commands
	@status=0; jobs=(); \
	for entry in $(COMMANDS); do \
	  name=$${entry%%:*}; words=$${entry#*:}; \
	  echo "commands: make $$words"; \
	  $(MAKE) $$words > $(BUILD)/commands/$$name.log 2>&1 & jobs+=("$$name:$$!"); \
	done; \
	for job in "$${jobs[@]}"; do \
	  wait $${job#*:} || { echo "commands: $${job%%:*} failed"; status=1; }; \
	  grep -E '^[a-z_]+\.[a-z_]+ = |Number of DRC errors|failed|Error' $(BUILD)/commands/$${job%%:*}.log; \
	done; \
	exit $$status

signoff: all
	signoff run signoff/ecl_div2.toml
	signoff run signoff/misard.toml

# model parameters at every locked corner, from the model bench's block runs
model: all
	rm -rf $(BUILD)/model
	signoff sim signoff/misard.toml model --samples 0 --out $(BUILD)/model
	@mkdir -p rtl/params
	@for run in $(BUILD)/model/spec/model/*/; do \
	  corner=$$(basename $$run); \
	  cp $$run/misard_model.params rtl/params/misard_model_$$corner.params || exit 1; \
	  echo "model: wrote rtl/params/misard_model_$$corner.params"; \
	done

# datasheet from the sign-off output and make sens, with its plots
datasheet:
	@python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install -q matplotlib
	python3 scripts/datasheet.py

# input sensitivity of the extracted ecl_div2, 6 to 24 GHz, every locked corner
sens: all
	scripts/sens.py --jobs $(or $(JOBS),4)

# sequencer through the stock OpenROAD flow, and its idle current for the model
flow:
	@mkdir -p $(BUILD)/flow
	set -o pipefail; scripts/flow.sh | tee $(BUILD)/flow/figures.txt
	@current=$$(sed -n 's/^sleep_current_ua = \([-+0-9.eE]*\)$$/\1/p' $(BUILD)/flow/figures.txt); \
	  [[ -n "$$current" ]] || { echo "flow: the flow printed no sleep_current_ua"; exit 1; }; \
	  printf '# Idle VDIG current of the routed sequencer in uA, written by make flow from scripts/flow.sh\nicc_sequencer_ua %s\n' \
	    "$$current" > rtl/params/misard_seq_sleep.params; \
	  echo "flow: wrote rtl/params/misard_seq_sleep.params"

# first ecl_div2, drawn, with the PDK's DRC deck on one thread
KLAYOUT_TECH := $(PDK_ROOT)/$(PDK)/libs.tech/klayout

$(BUILD)/gds/ecl_div2.gds: layout/ecl_div2.py
	@mkdir -p $(@D)
	KLAYOUT_PATH=$(KLAYOUT_TECH) klayout -zz -rd output=$@ -r $<

layout: $(BUILD)/gds/ecl_div2.gds
	rm -rf $(BUILD)/drc/ecl_div2
	python3 $(KLAYOUT_TECH)/tech/drc/run_drc.py --path=$< --topcell=ecl_div2 --run_dir=$(BUILD)/drc/ecl_div2 \
		--mp=1 --density_thr=1 --no_density

# extract and match it, and merge its parallel fingers for the macro's runs
$(BUILD)/extracted/ecl_div2.spice: $(BUILD)/gds/ecl_div2.gds $(BUILD)/netlist/ecl_div2.spice
	signoff extract signoff/ecl_div2.toml ecl_div2

$(BUILD)/extracted/ecl_div2_merged.spice: $(BUILD)/extracted/ecl_div2.spice scripts/merge_fingers.py
	python3 scripts/merge_fingers.py $< $@

# the whole macro at typical with the extracted cell in both dividers
pex: layout $(BUILD)/extracted/ecl_div2_merged.spice
	scripts/run_bench.py sim --extracted --process tt --vcc 3.3 --temp 27 fin=$(FIN)
