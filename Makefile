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

estimate: $(RTL_SOURCES) flow/estimate.synth.tcl flow/estimate.sta.tcl
	@mkdir -p build/estimate
	yosys -q -l build/estimate/yosys.log -c flow/estimate.synth.tcl
	sta -no_splash -exit flow/estimate.sta.tcl | tee build/estimate/sta.log

test: setup all
	PYTHONPATH=benches $(PYTHON) -m pytest -q tests

loop: setup all
	signoff sim signoff/barley.toml loop --corner tt

model: setup
	PYTHONPATH=benches $(PYTHON) benches/modelrun.py tests/cases/model/params_tt.json build/model

check: test
	signoff run signoff/barley.toml
	@echo "pending (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
