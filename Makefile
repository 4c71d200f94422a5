CELLS := bias_core ref_buf dco_ring dco_dac dco_buf div23_cell div_retime \
         tdc_line tdc_saff tdc_count tdc_ctrl out_buf
XSCHEM_RC := xschem/xschemrc
NETLIST_DIR := build/netlist
NETLISTS := $(CELLS:%=$(NETLIST_DIR)/%.spice)
PYTHON ?= python3

RTL_SOURCES := $(wildcard rtl/*.sv)

.PHONY: all setup tools netlist rtl estimate test loop check clean model

all: netlist rtl

setup: tools
	$(PYTHON) -m pip install -q -r requirements.txt
	@mkdir -p $(HOME)/.xschem

tools:
	@for tool in ngspice xschem iverilog vvp signoff; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done

.PHONY: schematics
schematics:
	$(PYTHON) xschem/gen/dco.py
	$(PYTHON) xschem/gen/divider.py
	$(PYTHON) xschem/gen/tdc.py

netlist: $(NETLISTS)

$(NETLIST_DIR)/%.spice: xschem/%.sch $(XSCHEM_RC)
	@mkdir -p $(NETLIST_DIR) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEM_RC) -o $(NETLIST_DIR) -N $*.spice $<
	@test -s $@

rtl: build/rtl/pll_cosim.vvp

build/rtl/pll_cosim.vvp: $(RTL_SOURCES) benches/cosim/pll_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s pll_cosim $(RTL_SOURCES) benches/cosim/pll_cosim.sv

estimate: $(RTL_SOURCES) flow/estimate.ys flow/estimate.tcl
	@mkdir -p build/estimate
	yosys -q -l build/estimate/yosys.log flow/estimate.ys
	sta -no_splash -exit flow/estimate.tcl | tee build/estimate/sta.log

test: setup all
	PYTHONPATH=benches $(PYTHON) -m pytest -q tests

# The bench's progress goes to its command.log, which signoff keeps to itself
# until the end, so it is followed here while the run lasts.
LOOP_OUT := build/signoff/loop-tt
LOOP_LOG := $(LOOP_OUT)/spec/loop/tt/command.log

loop: setup all
	@rm -rf $(LOOP_OUT) $(LOOP_OUT).txt; mkdir -p $(dir $(LOOP_OUT))
	@echo "loop bench at tt, progress below; signoff's own output follows at the end"
	@signoff sim signoff/barley.toml loop --corner tt --out $(LOOP_OUT) > $(LOOP_OUT).txt 2>&1 & \
	sim=$$!; \
	while [ ! -f $(LOOP_LOG) ] && kill -0 $$sim 2>/dev/null; do sleep 1; done; \
	if [ -f $(LOOP_LOG) ]; then tail --pid=$$sim -n +1 -f $(LOOP_LOG); fi; \
	wait $$sim; status=$$?; \
	echo; cat $(LOOP_OUT).txt; exit $$status

model: setup
	PYTHONPATH=benches $(PYTHON) benches/modelrun.py tests/cases/model/params_tt.json build/model

check: test
	signoff run signoff/barley.toml
	@echo "pending (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
