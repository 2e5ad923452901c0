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

.PHONY: all build netlists typ interval idd idd-transistors rate arrhenius mc test unit review signoff check core dose logic

all: build

build: netlists logic-cosim logic-cells

netlists: $(NETLISTS)

# one xschem at a time: parallel starts without a private undo store lose netlists
.NOTPARALLEL: $(NETLISTS)
build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(HOME)/.xschem build/netlist
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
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
	$(SIM) interval --corner $(CORNER) --at temp=$(or $(TEMP),27) | tee build/interval.txt | grep -E '^interval|count|freq_khz|acc_word|repeated'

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

mc: netlists
	@tclsh tcl/arguments.tcl CORNER=$(CORNER) $(if $(VDD),VDD=$(VDD))
	$(SIM) rate --corner $(CORNER) --at temp=27 $(if $(VDD),--at vdd=$(VDD)) --samples 30

dose:
	@echo "make dose: not built yet; the model is listed in signoff/pending" >&2; exit 1

logic:
	@echo "make logic: the logic bench and the flow are not built yet; they are listed in signoff/pending" >&2; exit 1

# tests
test: unit logic-test review

unit:
	tclsh tests/run.tcl

review: netlists
	tclsh tests/design_review.tcl

# both configurations run, whatever the first one's verdict
signoff: build
	@status=0; \
	signoff run $(CONFIG) || status=1; \
	signoff run signoff/liarra_core.toml || status=1; \
	echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

check: build test signoff
