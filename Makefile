# Ridvane build: leaf netlists from xschem, then benches through signoff

PDK := ihp-sg13g2
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG := signoff/ridvane.toml
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists symbols test walk bench signoff clean

all: netlists

HAND := $(wildcard netlist/*.spice)
PROBES := build/bench/hv_macro.inc build/bench/hv_startup.inc

netlists: $(NETLISTS) $(PROBES)

# xschem needs its own folder under HOME, which CI starts without
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(dir $@) $(HOME)/.xschem
	$(XSCHEM) -o $(dir $@) $<
	@test -s $@

# hv gate probes of the whole-macro benches, from the built netlists
build/bench/hv_macro.inc: benches/lib/macro.sp $(NETLISTS) $(HAND) ridvane/hvprobe.py
	@mkdir -p $(dir $@)
	python3 -m ridvane.hvprobe $< --master ridvane --netlist $(NETLISTS) $(HAND) --out $@

build/bench/hv_startup.inc: benches/startup.sp $(NETLISTS) $(HAND) ridvane/hvprobe.py
	@mkdir -p $(dir $@)
	python3 -m ridvane.hvprobe $< --master startup_bench --netlist $< $(NETLISTS) $(HAND) --out $@

# symbols are generated from the schematics and committed
symbols:
	@mkdir -p $(HOME)/.xschem
	cd cells && for cell in $(CELLS); do \
	  xschem -n -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' --command 'xschem make_symbol; exit' $$cell.sch || exit 1; \
	done

test: netlists
	python3 -m pytest -q tests

walk: netlists
	signoff sim $(CONFIG) walk --corner $(CORNER)

bench: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
