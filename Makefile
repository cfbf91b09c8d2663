# Ridvane build: leaf netlists from xschem, then benches through signoff

PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG := signoff/ridvane.toml
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists symbols test walk bench signoff plots clean

all: netlists

HAND := $(wildcard netlist/*.spice)
PROBES := build/bench/hv_macro.inc build/bench/hv_startup.inc build/bench/hv_static.inc

netlists: $(NETLISTS) $(PROBES)

# xschem needs its own folder under HOME, which CI starts without, and runs in cells to find the leaf symbols
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd cells && $(XSCHEM) -o ../$(dir $@) $(notdir $<)
	@test -s $@

# the address buffer netlist carries the bit cell inside it
build/netlist/ridvane_addrbuf.spice: cells/ridvane_addrbit.sch cells/ridvane_addrbit.sym

# hv gate probes of the whole-macro benches, from the built netlists
PROBE_SOURCE_macro := benches/lib/macro.sp
PROBE_MASTER_macro := ridvane
PROBE_SOURCE_startup := benches/startup.sp
PROBE_MASTER_startup := startup_bench
PROBE_SOURCE_static := benches/static.sp
PROBE_MASTER_static := static_bench

.SECONDEXPANSION:
build/bench/hv_%.inc: $$(PROBE_SOURCE_$$*) $(NETLISTS) $(HAND) ridvane/hvprobe.py
	@mkdir -p $(dir $@)
	python3 -m ridvane.hvprobe $< --master $(PROBE_MASTER_$*) --netlist $< $(NETLISTS) $(HAND) --out $@

# symbols are generated from the schematics and committed; xschem saves each schematic in its own format on the way.
# An existing symbol is removed first, because xschem without a display keeps it and says nothing. No netlist is
# written here, because it would lack its subcircuit line and still look newer than the schematic to make.
symbols:
	@mkdir -p $(HOME)/.xschem
	cd cells && for cell in $(CELLS); do \
	  rm -f $$cell.sym && xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' --command 'xschem make_symbol; exit' $$cell.sch || exit 1; \
	done

test: netlists
	python3 -m pytest -q tests

walk: netlists
	signoff sim $(CONFIG) walk --corner $(CORNER)

bench: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists
	signoff run $(CONFIG)

# plots of the walk and the edge 7 to 8 at tt; matplotlib is needed only here
PLOT_RUNS := build/plots
plots: netlists
	python3 -m pip install -q --disable-pip-version-check matplotlib
	signoff sim $(CONFIG) walk wordline --corner tt --out $(PLOT_RUNS)
	python3 -m ridvane.plot walk $(PLOT_RUNS)/spec/walk/tt doc/walk_tt.png --label "signoff sim walk, tt"
	python3 -m ridvane.plot edge $(PLOT_RUNS)/spec/wordline/tt doc/wordline_tt.png --label "signoff sim wordline, tt"

clean:
	rm -rf build
