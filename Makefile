CELLS := bias_core ref_buf dco_ring dco_dac dco_buf div23_cell div_retime \
         tdc_line tdc_saff tdc_count tdc_clock tdc_dith tdc_ctrl out_buf
XSCHEM_RC := xschem/xschemrc
NETLIST_DIR := build/netlist
NETLISTS := $(CELLS:%=$(NETLIST_DIR)/%.spice)
PYTHON ?= python3

RTL_SOURCES := $(wildcard rtl/*.sv)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
# twice the cores, so the long loop, model and osc runs start before the queue of TDC samples drains
SIGNOFF_JOBS ?= $(shell echo $$(( $$(nproc) * 2 )))

.PHONY: all setup tools netlist rtl estimate test loop model check clean crossings

# crossings of the specified ranges, each block's shortest bench, outside CI
CROSSING_BENCHES := div tdc reach
CROSSING_CASES := ss_cold ff_hot_low tt_rc_high tt_rc_low
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach case,$(CROSSING_CASES),crossing-$(bench)-$(case)))

all: netlist rtl

setup: tools
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p $(HOME)/.xschem

tools:
	@for tool in ngspice xschem iverilog vvp verilator g++ signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

netlist: $(NETLISTS)

$(NETLIST_DIR)/%.spice: xschem/%.sch $(XSCHEM_RC)
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) -o $(NETLIST_DIR) -N $*.spice $<
	@test -s $@

rtl: build/rtl/pll_cosim.vvp

build/rtl/pll_cosim.vvp: $(RTL_SOURCES) benches/cosim/pll_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s pll_cosim $(RTL_SOURCES) benches/cosim/pll_cosim.sv

estimate: $(RTL_SOURCES) flow/estimate.synth.tcl flow/estimate.sta.tcl
	@mkdir -p build/estimate
	yosys -q -l build/estimate/yosys.log -c flow/estimate.synth.tcl
	sta -no_splash -exit flow/estimate.sta.tcl | tee build/estimate/sta.log

test: setup all
	PYTHONPATH=benches $(PYTHON) -m pytest -q tests

# The bench's progress goes to its command.log, which signoff keeps to itself
# until the end, so it is followed here while the run lasts. The target fails
# unless every loop row is met.
LOOP_OUT := build/signoff/loop-tt
LOOP_LOG := $(LOOP_OUT)/spec/loop/tt/command.log

loop: setup all
	@rm -rf $(LOOP_OUT) $(LOOP_OUT).txt; mkdir -p $(dir $(LOOP_OUT))
	@echo "loop bench at tt, about 30 CPU-minutes on one core; each step prints when it begins and ends"
	@signoff sim signoff/barley.toml loop --corner tt --out $(LOOP_OUT) > $(LOOP_OUT).txt 2>&1 & \
	sim=$$!; \
	while [ ! -f $(LOOP_LOG) ] && kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	if [ -f $(LOOP_LOG) ]; then tail --pid=$$sim -n +1 -f $(LOOP_LOG); fi; \
	wait $$sim; status=$$?; \
	echo; echo "signoff sim exit $$status, its output in $(LOOP_OUT).txt:"; cat $(LOOP_OUT).txt; \
	echo; PYTHONPATH=benches $(PYTHON) benches/loop.py --summary $(LOOP_OUT).txt

model: setup
	PYTHONPATH=benches $(PYTHON) benches/modelrun.py tests/cases/model/params_tt.json build/model

# run every configuration even after one fails, and fail a run whose last line is no verdict
check: test
	@test -n "$(CONFIGS)" || { echo "no configuration in signoff/"; exit 1; }
	@mkdir -p build/check; status=0; \
	for config in $(CONFIGS); do \
	  log=build/check/$$(basename $$config .toml).log; \
	  { signoff run -j $(SIGNOFF_JOBS) $$config; echo "signoff exit $$?"; } 2>&1 | tee $$log; \
	  verdict=$$(tail -n 2 $$log | head -n 1); \
	  case "$$verdict" in \
	    "SIGNOFF PASS"*|"SIGNOFF OPEN"*) grep -qx 'signoff exit 0' $$log || status=1 ;; \
	    *) status=1 ;; \
	  esac; \
	done; \
	echo; echo "verdicts:"; \
	for config in $(CONFIGS); do \
	  verdict=$$(tail -n 2 build/check/$$(basename $$config .toml).log | head -n 1); \
	  case "$$verdict" in SIGNOFF*) ;; *) verdict="no verdict" ;; esac; \
	  echo "  $$config: $$verdict"; \
	done; \
	echo "pending (signoff/pending):"; cat signoff/pending; \
	exit $$status

crossings: $(CROSSING_RUNS)

crossing-%: setup all
	@mkdir -p build/crossings
	{ signoff sim tests/crossings/crossings.toml --corner $(word 2,$(subst -, ,$*)) $(word 1,$(subst -, ,$*)) -j 1 \
	  --out build/crossings/$*; echo "signoff exit $$?"; } 2>&1 | tee build/crossings/$*.log
	@grep -qx 'signoff exit 0' build/crossings/$*.log

clean:
	rm -rf build
