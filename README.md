# Ridvane

Ridvane is the wordline drive macro of an embedded non-volatile memory on IHP SG13G2. It takes a
4-bit address from 1.2 V logic and drives one of 16 wordlines to a regulated read level of 2.50 V.
The level comes from VDDH through an hv PMOS pass device, is set by a single-stage OTA against the
bench reference and a 5-bit rppd trim divider, and is trimmed once in production against a 2.50 V
tester level on a pad by a continuous-time comparator. Each row has a static NAND4 decode, a
complementary-source level shifter and an hv CMOS driver.

```
 A[3:0], EN --> ridvane_addrbuf --> A0T..A3C (8 lines, break-before-make, low when EN is low)
                VDD absent -------> HOLD
                               |
                               v
               4 x ridvane_slice4 (per row: nand4 -> ls -> wldrv) --> WL[15:0] --> array
                               ^ VWL
 VDDH -> ridvane_pass (hv PMOS, compensation, 32-tap rppd string, hv tap tree) -> VWL -+- 50 pF cap_cmim
            ^ gate                  | FB                                              |
         ridvane_ota <-- VREF       ^                                                 +-> ridvane_cmp <-- VTEST (pad)
            ^ bias     TRIM[4:0] -> 5 x ridvane_trimls on VDDH                              |      ^ CMPEN
         ridvane_bias <-- IBIAS                                                            v CMPOUT
 ridvane_vddhdet and ridvane_railok (rows held until the rail regulates and after VDDH rises) --> RAILOK --> addrbuf
 ridvane_sink (rail to VSS above the rail's recent mean while the rail is above its target)
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | logic supply |
| VDDH | supply | 3.0 to 3.6 V | feeds the rail, the OTA, the comparator and the trim shifters |
| VSS | ground | 0 V | |
| A[3:0] | input | VDD | row address; the bits may arrive at most 0.2 ns apart |
| EN | input | VDD | low deselects every row |
| TRIM[4:0] | input | VDD | stored trim code, 10000 is the untrimmed middle, a higher code gives a higher rail |
| VREF | input | 1.20 V | reference from the bench, about 10 kohm source |
| IBIAS | input | 5 uA | bias current from the bench, sunk by the macro |
| CMPEN | input | VDD | comparator enable; CMPOUT is low while it is low |
| VTEST | input | 2.50 V | tester level on a pad |
| CMPOUT | output | VDD | high when the rail is above the trip point, half an LSB above VTEST |
| VWL | output | 2.50 V | the rail, for observation |
| WL[15:0] | output | 0 or VWL | wordlines |

VDD and VDDH may come up in either order, each ramping in 10 us or more, with VREF and IBIAS present
first. The row hold (ridvane_railok with ridvane_vddhdet) keeps every row low during power-up, once the
rail is high enough for its devices to act, until the rail has sat in a window around its regulated
level for about 2 us, and again whenever VDDH rises through about 2.7 V. With VDD up before VDDH ramps
and EN high, the addressed row follows the rail early in the VDDH ramp, until the rail is high enough
for the hold to act. In normal operation the hold is disarmed, so a load release or a VDDH step inside
3.0 to 3.6 V deselects no row, and a rail sink (ridvane_sink) limits how far a release lifts the rail.
doc/regulator.rst describes the regulator, the hold and the sink. The address bits must reach the pins
within 0.2 ns of each other. The predecoded lines are built to rise after they fall, and the wordline
bench applies 0.2 ns of skew on A3.

The subcircuit `ridvane` in netlist/ridvane.spice has the ports in this order: VDD VDDH VSS A0 A1 A2
A3 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF IBIAS CMPEN VTEST CMPOUT VWL WL0 ... WL15.

## Trim engine

The successive-approximation trim engine (rtl/ridvane_trim.sv) is placed in the product's logic and
drives the macro's TRIM and CMPEN.

| Port | Direction | Function |
|---|---|---|
| CLK | input | 10 MHz clock |
| RSTN | input | reset, active low, asserted asynchronously and released by logic clocked by CLK |
| START | input | a rising edge starts a trim, ignored while a trim runs; driven by logic clocked by CLK, high for at least one clock |
| CMPOUT | input | comparator output, asynchronous, sampled through two flip-flops |
| STORED[4:0] | input | code of the non-volatile store |
| TRIM[4:0] | output | STORED from reset and whenever no trim runs, trial codes between START and DONE |
| CMPEN | output | comparator enable, high during a trim |
| DONE | output | high from the end of a trim until the next START |
| CODE[4:0] | output | result, valid while DONE is high |

The clock after START's rising edge raises CMPEN and puts 10000 on TRIM. The first trial code is
held for 64 clocks (32 for the comparator and the rail to settle, 32 for the trial) and each later
code for 32 clocks. Each decision uses CMPOUT as sampled two clocks before it, and a high CMPOUT
clears the bit under trial. DONE rises and CMPEN falls 192 clocks (19.2 us) after CMPEN rose, and
TRIM returns to STORED. The tester procedure is in doc/datasheet.rst.

## Results

All figures below come from `signoff run signoff/ridvane.toml` and `signoff run signoff/slice.toml`
as .ci/run calls them on a clean clone (the run named under CI time below), at the five corners of
the locked limits (tt; slow_hot and slow_cold: ss, VDD 1.08 V, VDDH 3.0 V, 125 and -40 C; fast_hot
and fast_cold: ff, VDD 1.32 V, VDDH 3.6 V). Rows with mismatch run 30 fixed seeds at tt. Every bench
of the whole macro simulates the slice of four rows from its extracted layout (capacitance only) and
every other block from its schematic with estimated wire loads. "From" is the sign-off's label of
each run's netlist, and it reads "schematic" for those mixed runs too. "Simulated" says what the
runs simulated: `make datasheet` reads it from the cells of each run folder, and gives it for the
model, the trim engine and the flow by figure. Rows without a limit are the
regulator's figures, given for the datasheet at tt. `make datasheet` writes the table from the run's
values, and doc/datasheet.rst gives the least, typical and greatest figure of every row with its
condition.

<!-- results table, generated by python3 -m ridvane.datasheet; do not edit by hand -->
| Row | Limit | Worst | Where | From | Simulated | Status |
|---|---|---|---|---|---|---|
| function_tt | at most 0 | 0 count | tt | schematic | schematic with the extracted slice | met |
| function | at most 0 | 0 count | all 5 runs | schematic | schematic with the extracted slice | met |
| startup | at most 20 | 1.587 us | slow_hot | schematic | schematic with the extracted slice | met |
| rise | at most 6 | 3.702 ns | slow_hot | schematic | schematic with the extracted slice | met |
| rise_stretch (stretch) | at most 4 | 3.702 ns | slow_hot | schematic | schematic with the extracted slice | met |
| glitch | at most 150 | 98.78 mV | fast_hot | schematic | schematic with the extracted slice | met |
| droop | at most 60 | 45.52 mV | fast_hot | schematic | schematic with the extracted slice | met |
| recovery | at most 150 | 46.96 ns | slow_hot | schematic | schematic with the extracted slice | met |
| phase_margin | at least 50 | 74.02 deg | fast_hot iload=0 | schematic | schematic | met |
| rail_trim_27 | at most 20 | 1.595 mV | slow_hot | schematic | schematic | met |
| rail_trim_27_mismatch | at most 20 | 10.01 mV | tt sample 4 | schematic | schematic | met |
| rail_trim_full | at most 45 | 3.992 mV | fast_hot | schematic | schematic | met |
| rail_trim_full_mismatch | at most 45 | 10.98 mV | tt sample 4 | schematic | schematic | met |
| trim_reach_up | at least 200 | 252.3 mV | slow_hot | schematic | schematic | met |
| trim_reach_down | at least 200 | 217.1 mV | slow_hot | schematic | schematic | met |
| idle_rail_current | at most 2 | 0.3503 uA | fast_hot | schematic | schematic with the extracted slice | met |
| power | at most 0.7 | 0.5861 mW | tt | schematic | schematic with the extracted slice | met |
| model_rise | at most 10 | 1.923 % | slow_hot | schematic | model against the macro with the extracted slice | met |
| trim_engine_bench | at most 0 | 0 count | tt | configured | RTL and model | met |
| trim_engine_reset | at most 0 | 0 count | tt | configured | RTL | met |
| trim_engine_route | at most 0 | 0 count | tt | configured | routed layout | met |
| trim_engine_setup_slow | at least 0 | 78.67 ns | tt | configured | routed layout | met |
| trim_engine_hold_slow | at least 0 | 0.296 ns | tt | configured | routed layout | met |
| trim_engine_setup_fast | at least 0 | 79.44 ns | tt | configured | routed layout | met |
| trim_engine_hold_fast | at least 0 | 0.125 ns | tt | configured | routed layout | met |
| hv_gate_walk | at most 3.3 | 3.137 V | fast_hot | schematic | schematic with the extracted slice | met |
| hv_gate_static | at most 3.3 | 3.142 V | fast_hot | schematic | schematic with the extracted slice | met |
| address_skew | at most 0 | 0 count | all 5 runs | schematic | schematic with the extracted slice | met |
| hv_gate_startup | at most 3.3 | 3.201 V | fast_hot | schematic | schematic with the extracted slice | met |
| powerup_row | at most 2.75 | 2.568 V | fast_hot | schematic | schematic with the extracted slice | met |
| row_kept | at most 0 | 0 count | all 5 runs | schematic | schematic with the extracted slice | met |
| rail_peak | at most 2.75 | 2.73 V | fast_hot | schematic | schematic with the extracted slice | met |
| hold_release | at most 5 | 3.543 us | slow_hot fb_mv=8 | schematic | schematic | met |
| hold_release_mismatch | at most 5 | 3.222 us | tt fb_mv=-8 sample 23 | schematic | schematic | met |
| railok_regulated | at least 0.9 | 1 V/V | fast_hot | schematic | schematic | met |
| railok_regulated_mismatch | at least 0.9 | 1 V/V | tt sample 4 | schematic | schematic | met |
| gain_margin | at least 10 | 35.12 dB | slow_cold iload=10u | schematic | schematic | met |
| loop_vm | at least 0.7 | 0.8803 1 | fast_hot iload=0 | schematic | schematic | met |
| rail_code_change | at most 50 | 10.64 mV | fast_cold | schematic | schematic | met |
| load_regulation | none, recorded | -2.855 mV/mA | tt | schematic | schematic | recorded |
| line_regulation | none, recorded | -0.1532 mV/V | tt | schematic | schematic | recorded |
| psrr_10k | none, recorded | 40.2 dB | tt | schematic | schematic | recorded |
| psrr_100k | none, recorded | 20.23 dB | tt | schematic | schematic | recorded |
| psrr_1m | none, recorded | 2.618 dB | tt | schematic | schematic | recorded |
| psrr_worst | none, recorded | 1.474 dB | tt | schematic | schematic | recorded |
| psrr_worst_frequency | none, recorded | 1.585 MHz | tt | schematic | schematic | recorded |
| rail_noise | none, recorded | 116.1 uV | tt | schematic | schematic | recorded |
| load_step_undershoot | none, recorded | 288.9 mV | tt | schematic | schematic | recorded |
| load_step_settle | none, recorded | 448 ns | tt | schematic | schematic | recorded |
| load_release_overshoot | none, recorded | 120.1 mV | tt | schematic | schematic | recorded |
| load_release_settle | none, recorded | 726.2 ns | tt | schematic | schematic | recorded |
| vddh_step | none, recorded | 96.24 mV | tt | schematic | schematic | recorded |
| vddh_step_settle | none, recorded | 662.4 ns | tt | schematic | schematic | recorded |
| vddh_back | none, recorded | 123.8 mV | tt | schematic | schematic | recorded |
| vddh_back_settle | none, recorded | 512.4 ns | tt | schematic | schematic | recorded |
| code_change_settle | none, recorded | 1065 ns | tt | schematic | schematic | recorded |
| trim_offset | at most 20 | 5.576 mV | fast_hot temp=27 vddh=3.3 | schematic | schematic | met |
| trim_write | at most 0 | 0 count | all 10 runs | schematic | schematic | met |
| trim_transient | at most 20 | 5.684 mV | fast_hot temp=27 | schematic | schematic | met |
| rise_by_model | at most 6 | 3.457 ns | slow_hot | schematic | model | met |
| break_before_make | at least 0 | 0.2957 ns | fast_cold | schematic | address buffer schematic | met |
| trim_engine_gates | at most 0 | 0 count | tt | configured | routed netlist | met |
| slice_rise | at most 6 | 2.356 ns | slow_hot | layout | schematic with the extracted slice | met |
<!-- end of the results table -->

The walk steps through the 16 rows at 100 ns a step after a 1 us lead with EN low, then lowers EN.
Each step is judged on every row 98 ns after it starts, and over the whole step on third-row pulses
and on the rail, which must stay within 60 mV of its level before the walk. The power-up benches run
their two supply orders one after the other on one macro, so each prints its largest hv gate voltage
for each order.

The trim_offset searches land on 11000 with VREF 1.14 V and on 01000 with VREF 1.26 V at every
corner, at 27 C and VDDH 3.3 V. The trim_write row runs at VDDH 3.0 V and 3.6 V at each corner, so
slow_cold with VDDH 3.6 V is ss, -40 C, VDD 1.08 V and VDDH 3.6 V. The trim_transient row runs the
trim engine's own RTL in Icarus, through ngspice's d_cosim, against the regulator, trim shifters and
comparator on transistors, with each corner's process and supplies at 27 C. A bench-side store
loads CODE into STORED as DONE rises, because TRIM returns to the stored code once DONE is high, and
the rail is read 3.5 us later. Every corner lands on 11000. The engine's clock there is an XSPICE
digital oscillator, because it reaches only the RTL and a clock through a stdcell buffer cost 14.2
CPU minutes a corner. The power bench also records the rail sag and the selected row's level for
accesses every 25 ns. These have no limit, and the sag is not the droop row, which is defined on one
wordline charge.

The planted faults are each caught, and signoff counts all four: the clamp gate of a trim shifter on
VDDH fails hv_gate_static at the fast corners, the driver's 4 um pull-up fails rise_by_model at
slow_hot (8.24 ns), the comparator's polarity
swapped in the engine fails trim_engine_bench, and a via left out of the slice's NAND4 fails LVS. The
two circuit faults run their bench at the corner that catches them (fast_hot and slow_hot), as an
own test of the fault check, because the row's check would run every corner of the bench.

The benches of `make crossings`, startup_row among them, were run outside CI at four crossings of
the specification's ranges on the netlists of commit 0a04f55, with the first row hold and before the
repairs of the last review (the hold, the sink, the loop's zero and the DC paths). They were not run
again since. Every row was met there, and doc/crossings.rst keeps the figures. That run found the gain margin at 9.46 dB at the crossing
fast_slow_passives with 1 mA, taken by the row hold's input on FB; a series resistor on that input
brought it to 11.3 dB (doc/design_notes.rst, Regulator).

## CI time

The run of .ci/run on a clean clone of commit 50b6b28 with an empty HOME, with the machine to itself,
exited 0 and took 92.4 CPU minutes (user and system time of every process, as .ci/run prints it) and
853 s of wall time on 8 cores. Both configurations ended SIGNOFF PASS, and signoff/pending held no row.
The lock check was not applicable there, because the clone had no ../shared/lock beside it. On a
2-core machine the wall time would be about half the CPU time, about 46 minutes, which is derived and
was not measured; it is inside the 120 minutes that CI has there and outside the 30 minutes that the
specification aims at. The last run, on a clean clone of commit 3a4a3bb with an empty HOME on 8 cores,
exited 0 in 62.3 CPU minutes and 593 s of wall time, with both configurations SIGNOFF PASS and
signoff/pending empty; make datasheet there left the results tables unchanged. The table below is from
the run of 50b6b28.

The table adds up, for each bench, the wall time of each of its runs from the run folder's deck to
its last file (`python3 -m ridvane.runtimes`), which is the CPU time of a single-thread run while the
machine has a core for each run. The model bench gives the CPU time that it prints for its block and
macro runs. The flow runs on 2 threads and its figure is wall time.

| Part | Runs | CPU minutes |
|---|---|---|
| build and tests | | about 1 |
| walk (100 ns a step) | 5 | 11.9 |
| startup (both supply orders a run) | 5 | 10.7 |
| startup_row (both supply orders a run) | 5 | 10.7 |
| trim (5 corners and 30 seeds at tt) | 35 | 9.3 |
| wordline | 5 | 7.6 |
| model (block and macro runs at 5 corners) | 5 | 6.2 |
| hold_steps | 5 | 5.3 |
| power | 1 | 4.3 |
| loop (5 corners, 4 loads, 3 codes a run) | 20 | 2.7 |
| trim_write (VDDH 3.0 and 3.6 V) | 10 | 2.6 |
| rail_steps | 5 | 2.4 |
| trim_transient | 5 | 2.3 |
| static | 5 | 2.2 |
| trim_offset | 5 | 1.9 |
| flow (2 threads, wall time) | 1 | 1.9 |
| hold (5 corners, 2 offsets, and 30 seeds at tt) | 40 | 1.8 |
| regulator | 5 | 0.8 |
| idle | 1 | 0.3 |
| trim_engine, RTL and routed netlist | 1 | under 0.1 |
| faults: static at fast_hot and model at slow_hot, each clean and planted, with builds, and the engine fault | 5 | about 2.3 (114 s of wall time) |
| slice configuration (slice bench at 5 corners, DRC, LVS, extraction, layout fault) | 5 | 3.4 and about 0.4 |

## Plots

`make plots` runs the walk, the wordline and the transient trim benches at tt, the loop at slow_cold
with 1 mA and the power-up with a row addressed at slow_hot, and draws them. The five below were
drawn by the same plot commands from those runs of the clean-clone CI run of commit 50b6b28.

![Address walk at tt](doc/walk_tt.png)

![Edge 7 to 8 at tt](doc/wordline_tt.png)

![Transient trim at tt](doc/trim_transient_tt.png)

![Loop gain at slow_cold with 1 mA](doc/loop_slow_cold_1m.png)

![Power-up with row 5 addressed at slow_hot](doc/powerup_slow_hot.png)

## Layout

The slice of four rows is drawn by layout/ridvane_slice4.tcl in Magic with the kit's device
generators. Each row is a strip at a pitch of 6.70 um, set by the 5 um fingers of the driver's
output PMOS, with NAND4, level shifter and driver from left to right. The rows are mirrored in pairs,
so two rows share each VSS and VWL rail, and the VSS rails at the top and bottom of the slice are
centred on its edges, so abutted slices share them. A0T, A0C, A1T, A1C, HOLD, VDD, VWL and VSS run
vertically on metal4, and A2 and A3 enter as pins on the slice's left edge.

* Every row's supply and wordline current passes through multi-cut via stacks from metal1 to metal4,
  and the wordline leaves on a 0.9 um metal2 strap.
* Substrate and well tie strips run under the shared rails along each row.
* The level shifter's hv NMOS pair is one device cell in one orientation with a dummy finger at each
  end. Its hv PMOS pair is mirrored about the pair's centre, with a dummy at each outer end, so both
  devices see the same well edge and neighbours; the cross-coupling wires are mirror images.

The drawn slice is 51.83 um by 26.80 um. The column of 16 rows (layout/ridvane_column.tcl) abuts four
slices as the macro places them and is 54.41 um by 108.36 um. Both are cells of signoff/slice.toml:
DRC runs the kit's KLayout deck without its antenna and density rules, which signoff does not run on
these cells, and LVS compares each with its netlist (netlist/ridvane_slice4.spice,
netlist/ridvane_column.spice). The regulator, comparator, trim shifters, row hold, rail sink and
address buffer are not drawn. ``make slice_rc`` runs the slice bench once with wire resistance
extracted as well and records rise and glitch beside the capacitance-only figures
(doc/slice_rc.rst).

![Slice of four rows](doc/slice_layout.png)

![Column of 16 rows](doc/column_layout.png)

## Use

Tools that the project needs and does not install, with the versions that the results below were
made with:

| Tool | Version |
|---|---|
| ngspice (with its XSPICE d_cosim) | 45 |
| xschem | 3.4.7 |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| KLayout | 0.30.8 |
| Icarus Verilog (iverilog, vvp and libvvp) | 13.0 |
| Yosys (with read_slang) | 0.69 |
| OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME` | 26Q2 |
| IHP SG13G2 PDK under `$PDK_ROOT` | 0.3.0 |
| Python | 3.11 |
| signoff, the sign-off command of this machine | 1.6c |

`signoff` runs the kit's KLayout DRC deck and netgen for the drawn cells. `signoff run` judges every
row of the specification and prints a verdict as its last line. Only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failure is listed in signoff/pending.

The Python packages of the measurements and tests are installed with

    python3 -m pip install -r requirements.txt

and matplotlib, which only the plots need, is installed by the targets that draw them.

Run the tests of the project's own measurements (the command that CI runs). They read only tests/
and the model's sources, so nothing is built first:

    make test

Run the walk of the whole macro at the typical corner and print its figures:

    make walk

It builds the netlists and the slice's layout (about 10 s) and then runs one ngspice job that prints
nothing for about 2 minutes on one core of this machine.

`make bench BENCH=wordline CORNER=slow_hot` runs any bench of signoff/ridvane.toml at any of its
corners (several corners separated by commas). The names are checked before signoff is called,
because signoff empties the run folder first. `make layout` builds the GDS of the slice and of the
column from their scripts, and `make picture` draws doc/slice_layout.png and doc/column_layout.png
from them with KLayout's Python module (`PYTHON_EXE` must name a Python that has it). `make slice_rc`
runs the slice and wordline benches once on an extraction with wire resistance (doc/slice_rc.rst).
`make plots` draws the plots of the walk, the edge 7 to 8, the transient trim, the loop gain and the
power-up, and `make timing` the trim timing diagram. `make crossings` runs the benches at the
crossings of doc/crossings.rst. `make trim_engine` runs the engine's Icarus bench and reset test,
and `make flow` runs the engine through the OpenROAD flow (ihp-sg13g2, sg13g2_stdcell, 10 MHz, 2
threads) into build/flow, prints its routing violations and its setup and hold slack at the slow and
fast corners with a 5% derate, and runs the bench and the reset test again on the routed netlist.
`make linearity` runs all 32 trim codes on the transistors at the five corners beside the model's
rail and writes doc/linearity.rst, and `make mismatch` trims 300 mismatch seeds at tt with the
model, from a short transistor run of the regulator and comparator for each seed, and writes
doc/mismatch.rst. `make characterise` runs the timing, supply current and pin capacitance benches
of benches/characterise.toml at the five corners and writes doc/characterisation.rst, whose tables
the datasheet includes. After a whole sign-off, `make datasheet` writes the figures table of
doc/datasheet.rst, the results table of this README and the plot of the rise against corner, and
`python3 -m ridvane.runtimes build/signoff/ridvane` sums the time of its runs by bench. `bash .ci/run` builds everything, runs the
tests and the whole sign-off of both configurations, and prints signoff/pending with its own wall
and CPU time.

## Layout of the repository

| Folder | Content |
|---|---|
| cells | xschem schematics and symbols of the leaf cells; symbols are generated by `make symbols` |
| layout | Magic Tcl script of the slice of four rows |
| netlist | hand-written SPICE above the leaf cells |
| rtl | the trim engine in SystemVerilog |
| model | real-number SystemVerilog model of the macro, its testbench and the trim search of the mismatch record |
| flow | the trim engine's OpenROAD flow script, configuration and constraints |
| benches | ngspice decks; benches/lib holds the bench frames, the wordline array load and the trim engine's d_cosim wrapper; benches/trim_engine holds the engine's Icarus bench and reset test; benches/records.toml the records outside CI |
| ridvane | Python measurements that ngspice's meas cannot make, the model bench and its records, the array generator, the hv gate probe, the datasheet table, the plots and the layout picture |
| signoff | the sign-off configurations of the macro and of the slice, the locked limits and the pending list |
| tests | pytest tests of the measurements; own inputs in tests/cases, planted faults in tests/faults |
| doc | datasheet, regulator description, design review, design notes, characterisation, crossings, model, linearity, mismatch and slice resistance records, and plots |
