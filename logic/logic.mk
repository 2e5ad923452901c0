LOGIC_RTL := rtl/liarra_logic.sv
LOGIC_STDCELL := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell

.PHONY: logic-cosim logic-cells logic-test routed flow flow-picture

logic-cosim: build/logic/liarra_logic_cosim.so
logic-cells: build/logic/liarra_logic.spice

# vlnggen names its library after a .v source, so a build from .sv files
# comes out as build/logic/.so, and ngspice exits 0 even when Verilator fails
build/logic/liarra_logic_cosim.so: rtl/liarra_logic_cosim.sv $(LOGIC_RTL)
	@mkdir -p build/logic
	rm -rf build/logic/_obj_dir build/logic/.so $@
	cd build/logic && ngspice vlnggen -- -j 1 --top-module liarra_logic_cosim \
	  $(CURDIR)/rtl/liarra_logic_cosim.sv $(CURDIR)/$(LOGIC_RTL) > vlnggen.log 2>&1
	@test -f build/logic/.so || { tail -20 build/logic/vlnggen.log; exit 1; }
	mv build/logic/.so $@

build/logic/liarra_logic.spice: $(LOGIC_RTL) logic/synth.ys logic/stdcell_spice.tcl logic/clock_tree.tcl logic/check_pins.tcl
	@mkdir -p build/logic
	ln -sfn $(LOGIC_STDCELL) build/logic/stdcell
	TMPDIR=/tmp yosys -q -l build/logic/synth.log -s logic/synth.ys
	tclsh logic/check_pins.tcl build/logic/stdcell/spice/sg13g2_stdcell.spice $@ \
	  build/logic/liarra_logic_cells.v || { rm -f $@; exit 1; }

logic-test:
	SIGNOFF_DIR=build/logic/bench tclsh benches/logic.tcl strict

# the stock OpenROAD flow, once, as a build step: the flow bench reads its
# reports and the supply-current testbench its routed netlist
FLOW_HOME ?= /opt/orfs/flow
FLOW_SOURCES := $(LOGIC_RTL) $(wildcard logic/flow/*.mk logic/flow/*.sdc logic/flow/*.tcl)
FLOW_RESULTS := build/flow/results/ihp-sg13g2/liarra_logic/base
LOGIC_ROUTED := build/flow/liarra_logic_routed.v

build: $(LOGIC_ROUTED)

routed: $(LOGIC_ROUTED)

# the flow's make runs apart from this one, so no variable given here
# reaches it; it gets 3 threads
$(LOGIC_ROUTED): $(FLOW_SOURCES)
	rm -rf build/flow
	@mkdir -p build/flow
	@start=$$(date +%s); \
	env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C $(FLOW_HOME) DESIGN_CONFIG=$(CURDIR)/logic/flow/config.mk \
	  WORK_HOME=$(CURDIR)/build/flow NUM_CORES=3 finish >build/flow/flow.log 2>&1 \
	  || { tail -30 build/flow/flow.log; exit 1; }; \
	echo "flow_wall_s = $$(( $$(date +%s) - start ))" | tee build/flow/wall.txt
	FLOW_RESULTS=$(FLOW_RESULTS) FLOW_TIMING=build/flow/liarra_logic_timing.rpt FLOW_NETLIST=$@.part \
	  openroad -no_init -threads 1 -exit logic/flow/report.tcl >build/flow/report.log 2>&1 \
	  || { tail -20 build/flow/report.log; rm -f $@.part; exit 1; }
	mv $@.part $@

flow: $(LOGIC_ROUTED)
	signoff sim $(CONFIG) flow --corner tt

flow-picture: $(LOGIC_ROUTED)
	$(PYTHON_EXE) layout/picture.py $(FLOW_RESULTS)/6_final.gds doc/liarra_logic_routed.png 600 600
