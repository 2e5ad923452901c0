export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

# a recipe that pipes into tee keeps the exit code of its command
SHELL := /bin/bash
.SHELLFLAGS := -o pipefail -c

CONFIG := signoff/liarra.toml
SIM := signoff sim $(CONFIG)
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
LEAVES := liarra_divider liarra_sensor liarra_ladder liarra_cco
NETLISTS := $(LEAVES:%=build/netlist/%.spice)

CORNER ?= tt

.PHONY: all build netlists typ interval idd idd-transistors rate arrhenius chain-trim coarse mc test unit signoff check core dose logic dose-arguments settling settling-power settling-coarse supply noise plots

all: build

build: netlists logic-cosim logic-cells

netlists: $(NETLISTS)

# one xschem at a time, each with the private undo store of
# xschem/netlist.tcl, because parallel starts lose netlists
.NOTPARALLEL: netlists
build/netlist/%.spice: xschem/%.sch xschem/netlist.tcl
	@mkdir -p $(HOME)/.xschem build/netlist
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'source $(CURDIR)/xschem/netlist.tcl' \
	  -o $(CURDIR)/build/netlist -N $*.spice $*.sch >/dev/null
	@grep -q '^\.subckt $*' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

include logic/logic.mk
include layout/layout.mk

# commands of the datasheet
typ: build
	$(SIM) whole --corner tt --at temp=27 | tee build/typ.txt | grep -E '^whole|freq_khz|acc_word'

# the product's 40 ms interval, up to 2 hours at 85 C; not part of CI
interval: build
	@tclsh tcl/arguments.tcl CORNER=$(CORNER) TEMP=$(or $(TEMP),27)
	$(SIM) interval --corner $(CORNER) --at temp=$(or $(TEMP),27) | tee build/interval.txt | grep -E '^interval|count|period|freq_khz|acc_word|repeated'

# supply current at one corner, and its logic windows on transistors (about 35 minutes, not part of CI)
idd: build
	@tclsh tcl/arguments.tcl CORNER=$(CORNER) TEMP=$(or $(TEMP),27)
	$(SIM) idd --corner $(CORNER) --at temp=$(or $(TEMP),27) | tee build/idd.txt | grep -E '^idd|_ua|_fc|cco_hz'

idd-transistors: build
	@tclsh tcl/arguments.tcl CORNER=$(CORNER) TEMP=$(or $(TEMP),27)
	$(SIM) idd_transistors --corner $(CORNER) --at temp=$(or $(TEMP),27) | tee build/idd_transistors.txt | grep -E '^idd|_ua|_fc|cco_hz'

rate: netlists
	@tclsh tcl/arguments.tcl CORNER=$(CORNER) $(if $(CODE),CODE=$(CODE)) $(if $(VDD),VDD=$(VDD)) $(if $(TEMP),TEMP=$(TEMP))
	$(SIM) rate --corner $(CORNER) --samples 0 $(if $(CODE),--at code=$(CODE)) $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP)) $(if $(filter -%,$(TEMP)),--at tstop=12e-3)

arrhenius: netlists
	@tclsh tcl/arguments.tcl CORNER=$(CORNER) $(if $(CODE),CODE=$(CODE))
	$(SIM) arrhenius --corner $(CORNER) $(if $(CODE),--at code=$(CODE))

# the first release's trim, a search on chain rate decks, against the DC
# trim at one corner; outside CI
chain-trim: build
	@tclsh tcl/arguments.tcl CORNER=$(CORNER)
	$(SIM) chain_trim --corner $(CORNER) --out build/signoff/liarra.sim.chain_trim_$(CORNER) \
	  | tee build/chain_trim_$(CORNER).txt | grep -E '^chain_trim|trim_code|trim_ea_ev|difference'

# energy at COARSE 0, 1 and 2 against its share of the COARSE = 3 energy
coarse: build
	@tclsh tcl/arguments.tcl CORNER=$(CORNER)
	$(SIM) coarse --corner $(CORNER) --out build/signoff/liarra.sim.coarse_$(CORNER) \
	  | tee build/coarse_$(CORNER).txt | grep -E '^coarse|error_pct|at COARSE'

mc: netlists
	@tclsh tcl/arguments.tcl CORNER=$(CORNER) $(if $(VDD),VDD=$(VDD))
	$(SIM) rate --corner $(CORNER) --at temp=27 $(if $(VDD),--at vdd=$(VDD)) --samples 30

# a stepped temperature history on the model, whose parameters come from
# this corner's block runs. signoff's exit code also judges the rows, which
# hold at n = 4 only, so make dose fails on a failed or unmeasured run alone
DOSE_N := $(or $(N),4)
DOSE_HISTORY := $(or $(HISTORY),benches/model_history.txt)
DOSE_LOGS := build/signoff/liarra.sim.model/spec/model/*/command.log

# the arguments are checked before the build, which holds the flow
dose: dose-arguments
	$(MAKE) build
	LIARRA_HISTORY=$(DOSE_HISTORY) $(SIM) model --corner $(CORNER) --at n=$(DOSE_N) > build/dose.txt; \
	if grep -q -e 'exited with' -e 'not measured' build/dose.txt; then \
	  cat build/dose.txt >&2; echo "make dose: the model testbench failed" >&2; exit 1; \
	fi
	@grep -q '^dose_ea_ev = ' $(DOSE_LOGS) || \
	  { echo "make dose: the model testbench printed no dose; see build/dose.txt" >&2; exit 1; }
	@grep -h -E '^(temperature history|dose at|dose =|dose_ea_ev|power|fine_code|freq_error_pct)' $(DOSE_LOGS)

dose-arguments:
	@tclsh tcl/arguments.tcl CORNER=$(CORNER) N=$(DOSE_N) HISTORY=$(DOSE_HISTORY)

logic: routed
	$(SIM) logic --corner tt | tee build/logic_bench.txt | grep -E '^logic|failures|unknown_outputs'
	$(SIM) flow --corner tt | tee build/flow.txt | grep -E '^flow|violations|slack'

# datasheet runs outside CI: rate settling at ss, -40 C, 1.08 V after power-up
# and after a coarse step (about 20 minutes each, so run them with make -j2),
# the rate against the supply, and the output current's noise
settling: settling-power settling-coarse

settling-power settling-coarse: build
	$(SIM) $(subst -,_,$@) --corner ss --out build/signoff/liarra.sim.$(subst -,_,$@) \
	  | tee build/$@.txt | grep -E '^settling|settl'

supply: build
	@tclsh tcl/arguments.tcl CORNER=$(CORNER)
	$(SIM) supply --corner $(CORNER) --at temp=27 --out build/signoff/liarra.sim.supply_$(CORNER) \
	  | tee build/supply_$(CORNER).txt | grep -E '^supply|rate at|coefficient|ratio'

noise: build
	@tclsh tcl/arguments.tcl CORNER=$(CORNER) TEMP=$(or $(TEMP),27)
	$(SIM) noise --corner $(CORNER) --at temp=$(or $(TEMP),27) | tee build/noise.txt | grep -E '^noise|noise|current'

# the datasheet's plots, from the last whole run and the datasheet runs; the
# plotting package lives in a private environment under build/
PLOT_PYTHON := build/plot-env/bin/python
$(PLOT_PYTHON):
	python3 -m venv build/plot-env
	build/plot-env/bin/pip install -q matplotlib

plots: $(PLOT_PYTHON)
	$(PLOT_PYTHON) doc/plots.py build/signoff doc

# tests
test: unit logic-test

unit:
	tclsh tests/run.tcl

# both configurations run, whatever the first one's verdict
signoff: build
	@status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/liarra_core.toml || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

check: build test signoff
