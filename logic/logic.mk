LOGIC_RTL := rtl/liarra_logic.sv
LOGIC_STDCELL := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell
LOGIC_TESTS := reset_tb directed_tb

.PHONY: logic-cosim logic-cells logic-test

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
	@mkdir -p build/logic
	@status=0; \
	for test in $(LOGIC_TESTS); do \
	  iverilog -g2012 -o build/logic/$$test.vvp $(LOGIC_RTL) tests/logic/$$test.sv && \
	  vvp -n build/logic/$$test.vvp || status=1; \
	done; \
	exit $$status
