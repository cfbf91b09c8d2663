# Ridvane build: leaf netlists from xschem, then benches through signoff

PDK := ihp-sg13g2
PYTHON_EXE ?= python3
export PDK
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
XSCHEM := xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory'
CONFIG := signoff/ridvane.toml
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists layout cosim picture symbols test walk bench signoff plots timing crossings trim_engine flow linearity mismatch slice_rc datasheet characterise clean

all: netlists layout cosim

HAND := $(wildcard netlist/*.spice)
PROBES := build/bench/hv_macro.inc build/bench/hv_startup.inc build/bench/hv_static.inc

# The whole-macro benches simulate the extracted slice, so its layout is built with the netlists.
netlists: $(NETLISTS) $(PROBES) layout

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
PROBE_FRAME_startup := benches/lib/startup_frame.sp
PROBE_SOURCE_static := benches/static.sp
PROBE_MASTER_static := static_bench

# cells that signoff/ridvane.toml simulates from their extracted layout, whose inner nets have flat names
DRAWN := ridvane_slice4

.SECONDEXPANSION:
build/bench/hv_%.inc: $$(PROBE_SOURCE_$$*) $$(PROBE_FRAME_$$*) $(NETLISTS) $(HAND) ridvane/hvprobe.py
	@mkdir -p $(dir $@)
	python3 -m ridvane.hvprobe $< --master $(PROBE_MASTER_$*) --netlist $< $(PROBE_FRAME_$*) $(NETLISTS) $(HAND) $(addprefix --drawn ,$(DRAWN)) --out $@

# TRIM ENGINE FOR D_COSIM
# The wrapper comes first, so its timescale also holds for the engine.
COSIM := build/cosim/ridvane_trim_store.vvp

cosim: $(COSIM)

$(COSIM): benches/lib/ridvane_trim_store.sv rtl/ridvane_trim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s ridvane_trim_store -o $@ $^

# SLICE AND COLUMN LAYOUT
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
SLICE_GDS := build/layout/ridvane_slice4.gds
COLUMN_GDS := build/layout/ridvane_column.gds

layout: $(SLICE_GDS) $(COLUMN_GDS) build/netlist/ridvane_slice4_lvs.spice build/netlist/ridvane_column_lvs.spice build/bench/ridvane_array6.sp

# Magic does not stop on a script error in batch mode, so the GDS is removed first and checked after.
$(SLICE_GDS): layout/ridvane_slice4.tcl
	@mkdir -p $(dir $@)
	@rm -f $@
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > magic.log 2>&1
	@test -s $@ || { echo "layout: no GDS, see $(dir $@)magic.log" >&2; exit 1; }
	@grep -h '^ridvane_slice4:' $(dir $@)magic.log

# the column reads the slice's GDS back and places it four times
$(COLUMN_GDS): layout/ridvane_column.tcl $(SLICE_GDS)
	@rm -f $@
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) ../../$< < /dev/null > column.log 2>&1
	@test -s $@ || { echo "layout: no GDS, see $(dir $@)column.log" >&2; exit 1; }
	@grep -h '^ridvane_column:' $(dir $@)column.log

# the schematic that LVS reads: the slice and its leaf cells
build/netlist/ridvane_slice4_lvs.spice: build/netlist/ridvane_nand4.spice build/netlist/ridvane_ls.spice build/netlist/ridvane_wldrv.spice netlist/ridvane_slice4.spice
	cat $^ > $@

build/netlist/ridvane_column_lvs.spice: build/netlist/ridvane_slice4_lvs.spice netlist/ridvane_column.spice
	cat $^ > $@

# wordline ladder of the slice bench: its four rows and the neighbour on each side
build/bench/ridvane_array6.sp: ridvane/array.py
	@mkdir -p $(dir $@)
	python3 -m ridvane.array --rows 6 > $@

picture: $(SLICE_GDS) $(COLUMN_GDS)
	$(PYTHON_EXE) -m ridvane.layout_png $(SLICE_GDS) --out doc/slice_layout.png --width 900
	$(PYTHON_EXE) -m ridvane.layout_png $(COLUMN_GDS) --out doc/column_layout.png --width 360

# symbols are generated from the schematics and committed; xschem saves each schematic in its own format on the way.
# An existing symbol is removed first, because xschem without a display keeps it and says nothing. No netlist is
# written here, because it would lack its subcircuit line and still look newer than the schematic to make.
symbols:
	@mkdir -p $(HOME)/.xschem
	cd cells && for cell in $(CELLS); do \
	  rm -f $$cell.sym && xschem -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' --command 'xschem make_symbol; exit' $$cell.sch || exit 1; \
	done

# the tests read only tests/ and the model's sources, so nothing is built first
test:
	python3 -m pytest -q tests

walk: netlists
	signoff sim $(CONFIG) walk --corner $(CORNER)

# The names are checked first, because signoff empties the run folder before it reads them.
bench:
	@python3 -m ridvane.names $(CONFIG) '$(BENCH)' '$(CORNER)'
	$(MAKE) netlists cosim
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: netlists cosim
	signoff run $(CONFIG)

# trim engine: Icarus bench and reset test, and the stock OpenROAD flow with its slack at the slow and fast corners
trim_engine:
	bash benches/trim_engine/run.sh

flow:
	bash flow/run.sh

# plots of the walk, the edge 7 to 8 and the transient trim at tt; matplotlib is needed only here
PLOT_RUNS := build/plots
plots: netlists cosim
	python3 -m pip install -q --disable-pip-version-check matplotlib
	signoff sim $(CONFIG) walk wordline trim_transient --corner tt --out $(PLOT_RUNS)
	python3 -m ridvane.plot walk $(PLOT_RUNS)/spec/walk/tt doc/walk_tt.png --label "signoff sim walk, tt, extracted slice"
	python3 -m ridvane.plot edge $(PLOT_RUNS)/spec/wordline/tt doc/wordline_tt.png --label "signoff sim wordline, tt, extracted slice"
	python3 -m ridvane.plot trim $(PLOT_RUNS)/spec/trim_transient/tt_temp_27 doc/trim_transient_tt.png --label "signoff sim trim_transient, tt, schematic regulator"
	signoff sim $(CONFIG) loop --corner slow_cold --at iload=1m --out $(PLOT_RUNS)/loop
	python3 -m ridvane.plot loop $(PLOT_RUNS)/loop/spec/loop/slow_cold_iload_1m doc/loop_slow_cold_1m.png --label "signoff sim loop, slow_cold, 1 mA, schematic"
	signoff sim $(CONFIG) startup_row --corner slow_hot --out $(PLOT_RUNS)/startup_row
	python3 -m ridvane.plot powerup $(PLOT_RUNS)/startup_row/spec/startup_row/slow_hot doc/powerup_slow_hot.png --row 5 --label "signoff sim startup_row, slow_hot, extracted slice"

# one trim of the engine's RTL, clock by clock, drawn as the datasheet's timing diagram
timing:
	@mkdir -p build/timing
	iverilog -g2012 -s trim_timing_tb -o build/timing/trim_timing.vvp benches/trim_engine/trim_timing_tb.sv rtl/ridvane_trim.sv
	vvp -n build/timing/trim_timing.vvp > build/timing/trim_timing.txt
	python3 -m pip install -q --disable-pip-version-check matplotlib
	python3 -m ridvane.plot timing build/timing/trim_timing.txt doc/trim_timing.png --label "make timing, engine RTL in Icarus"

# each block's shortest bench at the crossings of the specification's ranges, outside CI; doc/crossings.rst keeps
# the figures
CROSSINGS := fast_hot_low,slow_fast_passives,fast_slow_passives,slow_cold_apart
CROSSING_BENCHES := wordline loop trim trim_write startup startup_row static
crossings: netlists
	signoff sim benches/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 --out build/crossings

# figures table of the datasheet, from the values of the last whole sign-off of both configurations
datasheet:
	python3 -m ridvane.datasheet --config signoff/ridvane.toml --values build/signoff/ridvane/spec/values.csv \
	  --config signoff/slice.toml --values build/signoff/slice/spec/values.csv --out doc/datasheet_figures.rst \
	  --readme README.md
	python3 -m pip install -q --disable-pip-version-check matplotlib
	python3 -m ridvane.plot corners build/signoff/ridvane/spec/values.csv doc/rise_corners.png --row rise --label "signoff run, extracted slice"

# RECORDS OUTSIDE CI
# The rail at every code beside the model at the five corners, and the trim of 300 mismatch seeds at tt by the
# model from short transistor runs. A run that fails is written into the record, and the target then fails.
RECORDS := benches/records.toml
RECORD_CORNERS := tt,slow_hot,slow_cold,fast_hot,fast_cold
linearity: netlists
	python3 -m pip install -q --disable-pip-version-check matplotlib
	-signoff sim $(RECORDS) linearity model_blocks --corner $(RECORD_CORNERS) -j 2 --out build/linearity
	python3 -m ridvane.records linearity build/linearity --doc doc/linearity.rst --plot doc/linearity.png

# The slice bench at every corner and the wordline bench at its two judged corners, with the slice's wire
# resistance extracted as well; doc/slice_rc.rst keeps the figures beside those with capacitance only.
slice_rc: netlists
	signoff sim signoff/slice.toml slice --corner $(RECORD_CORNERS) -D slice_parasitics=rc -j 2 --out build/slice_rc/slice
	signoff sim $(CONFIG) wordline --corner slow_hot,fast_hot -D slice_parasitics=rc -j 2 --out build/slice_rc/wordline

mismatch: netlists
	python3 -m pip install -q --disable-pip-version-check matplotlib
	-signoff sim $(RECORDS) trim_seed --corner tt --samples 300 -j 2 --out build/mismatch
	signoff sim $(RECORDS) model_blocks --corner tt -j 1 --out build/mismatch_model
	python3 -m ridvane.records mismatch build/mismatch build/mismatch_model --samples 300 --doc doc/mismatch.rst --plot doc/mismatch.png

# Timing, supply current and pin capacitance of the whole macro at the five corners, outside CI. The access cycle is
# searched by bisection, at most three walks a corner. A run that fails is written into doc/characterisation.rst, and
# the target then fails.
characterise: netlists
	-python3 -m ridvane.characterisation run --out build/characterise --corners $(RECORD_CORNERS) -j 2
	python3 -m ridvane.characterisation record build/characterise --doc doc/characterisation.rst

clean:
	rm -rf build
