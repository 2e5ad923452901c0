MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
KIT_DRC := $(PDK_ROOT)/$(PDK)/libs.tech/klayout/tech/drc/run_drc.py
CORE_GDS := build/layout/liarra_core.gds

.PHONY: core core-gds core-drc core-picture

CORE_FINGERS := build/extracted/liarra_core_fingers.spice

# the models configuration simulates the extracted core, its fingers merged
build: $(CORE_FINGERS)

$(CORE_FINGERS): $(CORE_GDS) $(NETLISTS) layout/merge_fingers.tcl tcl/waves.tcl
	signoff extract signoff/liarra_core.toml liarra_core
	tclsh layout/merge_fingers.tcl build/extracted/liarra_core.spice $@

core: core-drc netlists
	signoff run -j 2 signoff/liarra_core.toml

core-gds: $(CORE_GDS)

$(CORE_GDS): layout/liarra_core.tcl
	@mkdir -p build/layout
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/liarra_core.tcl \
	  </dev/null >magic.log 2>&1
	@grep '^liarra_core:' build/layout/magic.log && test -s $@ || { tail build/layout/magic.log; rm -f $@; exit 1; }

# the kit's deck on one thread, density aside (a block, not a die)
core-drc: $(CORE_GDS)
	rm -rf build/layout/drc
	$(PYTHON_EXE) $(KIT_DRC) --path=$(CORE_GDS) --topcell=liarra_core --run_dir=build/layout/drc \
	  --mp=1 --density_thr=1 --no_density >build/layout/drc.log 2>&1 || { tail build/layout/drc.log; exit 1; }
	@grep -q 'Total DRC Run time' build/layout/drc.log || { echo "the DRC run did not finish"; exit 1; }
	@errors=$$(cat build/layout/drc/*.lyrdb | grep -c '<item>'); echo "drc_errors = $$errors"; test $$errors -eq 0

core-picture: $(CORE_GDS)
	$(PYTHON_EXE) layout/picture.py $(CORE_GDS) doc/liarra_core_layout.png
