Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who were given only
the specification and the plan. They worked concrete cases through it by hand and reported faults
with a failing case each. A second reading of the plan and the specification found four more cases
(S1 to S4), and a review of the first cut, read as netlists, schematics and waveforms of a clean
sign-off run, found F1 to F10. The plan of the remaining parts and of the power-up repair was then
given, with the specification, to one more reviewer who had no part in it, who found P1 to P11. The
tables keep each fault, the fix that was made or the reason for none, and the test or run that covers
it.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Regulator at zero load, slow_hot. The pass device carries only the string current, its second
       pole sits near 0.6 to 1 MHz and a plain Miller zero near 7 MHz, leaving 25 to 33 degrees.
     - breaks phase margin and recovery
     - Compensation designed at zero load and slow_hot (ridvane_pass).
     - loop bench at iload 0, 10u, 100u and 1m at every corner (row phase_margin); wordline bench
       (row recovery)
   * - R2
     - Trim shifters on VDDH at 3.6 V put 3.6 V on hv PMOS gates and fail to write at VDD 1.08 V.
       Moved to the rail, the tap tree opens at the lowest codes.
     - breaks the device rating and the trim
     - ridvane_trimls on VDDH with its low level clamped one hv threshold above ground and long,
       weak PMOS.
     - trim bench at every corner (rows trim_reach_up, trim_reach_down); largest hv gate voltage in
       the walk, start-up and static benches (own rows hv_gate_walk, hv_gate_startup,
       hv_gate_static)
   * - R3
     - VDDH rises before VDD. The row shifters have no input, so any row may latch selected and
       drive its wordline to the rail.
     - breaks start-up, read hazard
     - VDD-absent detector in ridvane_addrbuf drives HOLD, and an hv NMOS in each ridvane_wldrv
       holds its row deselected.
     - startup bench in both supply orders at every corner (row startup); settle time counts only
       once every wordline is low
   * - R4
     - One trim decision per 10 MHz clock leaves about 44 mV unsettled at the decision, and CMPOUT
       is not synchronised.
     - breaks the production trim
     - The engine holds each trial code for 32 clocks and samples CMPOUT through two flip-flops.
     - trim engine bench (row trim_engine_bench: trials of 32 clocks on the model's slowest
       settling, and CMPOUT inverted over the two clocks before each decision); transient trim
       through d_cosim, the engine's RTL on the transistor-level regulator and comparator at every
       corner (own row trim_transient)
   * - R5
     - START arrives with or before CMPEN, so the MSB is decided with the comparator's tail off and
       the trim ends on 11111.
     - breaks the trim
     - The engine raises CMPEN, waits 32 clocks, and drops it at DONE. CMPOUT is held low while the
       comparator is disabled (ridvane_cmp).
     - trim engine bench (row trim_engine_bench: CMPEN one clock after START, no decision before
       64 clocks, with the comparator's start-up pulse added to CMPOUT) and Icarus reset test (row
       trim_engine_reset)
   * - R6
     - Address edge 0 to 15. Each complement line lags its true line, so every row is selected for
       that moment.
     - breaks droop and function
     - Predecoded lines are break-before-make: each line rises late and falls early
       (ridvane_addrbuf).
     - model bench's address buffer run at every corner (own row break_before_make: the least gap
       from a line's fall to its complement's rise at VDD/2); wordline bench, edges 7 to 8, 0 to 15
       and 15 to 0 (own row address_skew counts any third row); walk bench counts any third row
       above 10% of the rail (rows function_tt, function)
   * - R7
     - Droop on one wordline charge at the bcs capacitor, with the deselecting driver's gate charge
       and junction and crowbar charge, is 47 to 52 mV against 60 mV.
     - costs margin
     - Budget corrected. More MIM is added if the droop row misses.
     - wordline bench at every corner (row droop)
   * - R8
     - CPU time of the whole sign-off run was under-counted.
     - costs margin against 30 minutes
     - Budget corrected. The two mismatch rows of the trim share one set of 30 runs.
     - CI wall time, printed by .ci/run

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The engine drives TRIM but has no input for the stored code. After a power cycle in the field
       it drives its reset value 10000, and a part trimmed to 11000 runs 124 mV low.
     - breaks the trimmed rail after every power cycle
     - The engine gets a stored-code input. TRIM follows it from reset and whenever no trim runs, and
       carries trial codes only between START and DONE (rule in the trim engine's description in
       the datasheet).
     - trim engine bench, with STORED other than 10000 before START, after DONE and after reset (row
       trim_engine_bench), and the reset test (row trim_engine_reset)
   * - S2
     - The trim shifter's clamp carries only leakage at rest and decays to 0.1 to 0.2 V, so the
       cross-coupled PMOS on that node sees 3.4 to 3.5 V at VDDH 3.6 V.
     - breaks the device rating at the fast corners
     - Each clamp carries a standing current (ridvane_trimls).
     - static bench, operating point at codes 10000 and 01111 at every corner, fast corners at VDDH
       3.6 V and -40 and 125 C (own row hv_gate_static)
   * - S3
     - The walk at 50 ns a step adds up three droops of 47 mV before the regulator recovers, so it
       must break its own 60 mV rail check.
     - breaks the function rows by bench design
     - The walk steps every 200 ns, which the 150 ns recovery supports, and keeps the 60 mV check.
       The power bench records the rail sag and the selected row's level for accesses every 25 ns.
     - walk bench (rows function_tt, function); power bench figures sag_mv and row_level_pct,
       recorded only
   * - S4
     - A skew of 1 ns between address bits decodes 0000 between rows 7 and 8, and row 0 starts to
       rise. The plan gave no skew limit and no bench applied skew.
     - breaks droop and function for a user
     - The port table states a maximum address skew of 0.2 ns. Each predecoded line rises at least
       0.25 ns later than it falls (ridvane_addrbuf).
     - wordline bench, edges 7 to 8 and 8 to 7 with A3 late by 0.2 ns (own row address_skew). One
       circuit serves every bit, so only A3 is skewed.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - Every leaf schematic joined its pins by labels and held no wire, so none could be read as a
       circuit at a design review.
     - costs review and maintenance
     - ridvane_nand4, ridvane_ls, ridvane_wldrv and ridvane_addrbuf are drawn with wires, signal
       left to right, supplies at the top and bottom. The four address bits are one bit cell
       (ridvane_addrbit) placed four times. ridvane_bias, ridvane_ota, ridvane_trimls and ridvane_cmp
       are drawn the same way, and ridvane_pass draws its 31 unit resistors and each level of the tap
       tree as vector instances that keep the old device and net names. Each port carries
       sim_pinnumber, so the port order is unchanged.
     - built netlists before and after: sorted device lines with the internal nets mapped one to one
       are identical for the nine cells, and netgen matches old against new; the wordline bench at tt
       gave the same figures to every printed digit for the row cells, and the loop and trim benches
       at tt, with the trim bench's 30 seeds, for the regulator and comparator cells; the clamp
       fault, remade for the new drawing, still fails hv_gate_static (3.60 V at fast_hot)
   * - F2
     - Phase margin was read at the first unity crossing only, while the loop gain stays just under
       unity for about a decade above it.
     - costs margin
     - The loop measurement takes the worst phase margin over every unity crossing, and the worst
       gain margin over every crossing of -180 degrees. A loop whose phase never reaches -180
       degrees gets no gain margin figure and a plain message, so its row fails as unmeasured.
     - loop bench at every corner and load (rows phase_margin, worst 90.9 deg at fast_hot with no
       load, and own row gain_margin, at least 10 dB, worst 12.1 dB at slow_cold with 1 mA, schematic,
       clean-clone run of 0a04f55); tests with three unity crossings and with two and three phase crossings, worst first
       and last, and with a two-pole loop
   * - F3
     - CI cost about 165 CPU minutes, too much for a 2-core machine with the layout, the faults, the
       model and the flow still to come.
     - breaks landing
     - The walk, wordline and power benches start from a settled operating point with 1 TOhm on
       every node, and the post script fails a record that does not open settled. The trim bench
       sets codes by alter without reset and sweeps the stored code over temperature and VDDH from
       one operating point. Print steps follow what each bench measures, and every bench but the
       loop and trim decks uses KLU.
     - CPU minutes printed by .ci/run: 96.3 on a clean clone, with the extracted slice, the slice's
       configuration and both faults, against 100 (911 s of wall time on 8 cores)
   * - F4
     - The exact bench reference put every search at 10000 or a neighbour, so the trim's range was
       never searched.
     - hides a trim fault
     - Searches with VREF at 1.14 V and 1.26 V, at 27 C and VDDH 3.3 V (bench trim_offset). They
       land on 11000 and 01000 at every corner.
     - own row trim_offset at every corner, at most 20 mV (5.42 mV at fast_hot in the clean-clone
       sign-off, schematic)
   * - F5
     - The plots needed matplotlib, which nothing installed.
     - breaks a user's first run of the plots
     - make plots installs matplotlib and draws both plots from runs at tt.
     - make plots, which drew doc/walk_tt.png and doc/wordline_tt.png
   * - F6
     - No bench wrote a trim latch at VDD 1.08 V against VDDH 3.6 V, where the write margin is about
       half of what slow_cold shows.
     - costs margin, unverified
     - Bench trim_write writes the complement of a held code and back through stdcell buffers, on
       the regulator with its tap tree. No bit failed, so ridvane_trimls is unchanged. A pull-down
       cut from 2 um to 0.22 um still flipped, in a copy that is not kept.
     - own row trim_write at every corner with VDDH 3.0 and 3.6 V, which at slow_cold is ss, -40 C,
       VDD 1.08 V and VDDH 3.6 V (no failure, slowest flip 47 ns there and 99 ns at slow_hot
       with 3.0 V, schematic); make crossings at slow_cold_apart
   * - F7
     - The rail followed VDDH to 2.84 to 2.99 V during a 10 us power-up at every corner, and a row
       selected then passed it to the array.
     - breaks the read level at power-up
     - Keeping the rail under 2.75 V was rejected, because a gate clamp that cuts the OTA's slew also
       starves the pass device at 1 mA and a faster slew moves the compensation. Every row is held
       low while the rail is above regulation: ridvane_railok compares FB with VREF and pulls the
       VDD-absent detector's node in ridvane_addrbuf, which drives HOLD.
     - own row powerup_row on bench startup_row, EN high and row 5 addressed, VDD first and VDD 1 us
       after VDDH, at most 2.75 V at every corner (worst 2.71 V at slow_hot, extracted slice); own rows
       railok_regulated and railok_regulated_mismatch
   * - F8
     - After DONE, TRIM returns to STORED, so a transient trim read after DONE sees the old code. A
       stuck engine passes with STORED 10000 and a correct one fails with VREF off.
     - breaks the only whole-circuit trim check
     - The bench's wrapper models the store, which takes CODE as DONE rises. The rail is read 3.5 us
       after DONE, and the bench fails if the TRIM pins differ from CODE.
     - own row trim_transient at every corner's process and supplies at 27 C, VREF 1.14 V
       (11000 at every corner, worst 5.51 mV at fast_hot, schematic); without the store load the deck stops (hand run at tt: code 11000, TRIM pins
       10000)
   * - F9
     - A circuit fault moves the block runs and the whole-macro edge together, so it cannot fail
       model_rise while the comparison stays honest.
     - breaks the fault check
     - Own row rise_by_model on the model's own rise, worst of every edge between two rows, and the
       fault driver_pullup_narrow (the driver's output pull-up 4 um instead of 40 um, in the schematic
       and in the layout script).
     - model bench at every corner (worst 3.36 ns at slow_hot, model); the fault fails the row at
       slow_hot (8.15 ns) and slow_cold (6.28 ns), and meets it at tt (5.53 ns), fast_hot (5.52 ns)
       and fast_cold (4.00 ns). The model bench's operating points, fragile with the row hold in, are tried
       under up to four solver lines (design notes, Model), and signoff counts the fault as caught.
   * - F10
     - The planned runs added up to about 157 CPU minutes once the static bench, the slice's
       configuration, the searches, the transient trim and the faults' reruns were counted.
     - costs margin on a 2-core machine
     - The model's comparison is a settled edge 7 to 8 of 14 ns, the own row of the model reads the
       model bench, the transient trim starts from a settled point and its clock reaches only the RTL,
       the power-up with a row addressed runs in its own deck, and the README lists the CPU minutes of
       every part of CI.
     - CPU minutes printed by .ci/run on a clean clone (131.0 on commit 0a04f55 with 1197 s of wall
       time on 8 cores, against 150; 128.7 and 1177 s on 2d0fd5d; earlier 127.0 on 633d6a0 and 129.3
       on 2b91dc0)

Review of the remaining plan
----------------------------

The plan of the trim engine, the model, the transient trim and the row hold of F7 was reviewed by
one reviewer who had no part in it, with the specification alone. The reviewer worked by hand and ran
nothing.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - The loop holds FB at VREF minus the OTA's offset. If that and the detector's own offset exceed
       the detector's built-in trip (18 to 21 mV at -40 C with a 2 to 1 pair), RAILOK stays low and
       every row is held for good.
     - breaks function (yield)
     - The pair is 3 to 1 and four times the area. The trim bench checks RAILOK wherever the trimmed
       rail regulates, from -40 to 125 C and VDDH 3.0 to 3.6 V. The trip itself was measured outside
       CI: 118.7 mV above the trimmed rail at tt and 116.5 mV at fast_hot. It is not a row, because
       its sweep did not converge cheaply (design notes).
     - own rows railok_regulated and railok_regulated_mismatch (RAILOK at least 0.9 of the rail, every
       corner and 30 seeds, worst 0.9998); the trip is not run with mismatch
   * - P2
     - With VDDH ramping faster than about 6 us, the rail passes 3.3 V during the overshoot.
     - breaks the device rating
     - None in the circuit. The port table and the datasheet require ramps of 10 us or more, as
       before.
     - startup and startup_row benches at the fastest allowed ramp (own rows hv_gate_startup and
       powerup_row); faster ramps are not run
   * - P3
     - START and RSTN are not synchronised, so an edge near CLK can be seen by some flip-flops only,
       and START held high through reset could start a trim.
     - breaks function
     - The START edge register resets high, so START held through reset starts nothing. START and
       the release of RSTN must come from logic clocked by CLK, and START must stay high for at least
       one clock (port table of the trim engine).
     - trim engine reset test with START at 0, 1 and X through reset (row trim_engine_reset); the
       bench's START held high past DONE
   * - P4
     - At DONE, TRIM returns to the old STORED, so the rail sits at the old code until the store is
       written.
     - costs review
     - None: this is the S1 rule. The tester procedure stores the code, reloads STORED, waits 32
       clocks and only then checks the rail.
     - transient trim with the store (own row trim_transient); tester procedure in the datasheet
   * - P5
     - The hold trips relative to the regulated rail, so with a stored code near 11111 (2.75 V) a row
       can reach about 2.85 V during power-up.
     - costs margin
     - None. powerup_row is judged at code 10000, and the datasheet states that the rows follow the
       rail up to the hold's trip above the regulated level at any stored code.
     - not run at code 11111
   * - P6
     - The plan's budget was summed wrongly, and the 30-minute aim of the specification does not
       hold on a 2-core machine.
     - costs review
     - The README lists the measured CPU minutes of every part of CI. The wall time on 2 cores was
       not measured; it is derived as about half the CPU time, which would miss the 30-minute aim
       and meet the 120-minute limit.
     - CPU and wall time printed by .ci/run
   * - P7
     - The transient trim row's corners at 27 C were undefined, and one transient cannot show the
       45 mV over temperature.
     - costs review
     - The row runs each corner's process and supplies at 27 C. The trimmed rail over -40 to 125 C
       and VDDH 3.0 to 3.6 V is the trim bench's errfull.
     - own row trim_transient; rows rail_trim_full and rail_trim_full_mismatch
   * - P8
     - The rows were released and held again every 100 to 200 ns while VDDH still ramped, so the
       addressed row pulsed several times.
     - costs review
     - A 10 by 10 um gate capacitor on the hold's output delays the release by about 1 us. The row now
       rises, is held and is released once in each order.
     - startup_row bench (waveforms in doc/powerup_slow_hot.png)
   * - P9
     - With the supplies ramped one after the other, the VDDH-first order never hands the hold from
       the VDD-absent detector to the rail detector.
     - costs review
     - The power-up bench with a row addressed brings VDD up 1 us after VDDH, so VDD passes the
       detector's 0.8 V while the rail overshoots.
     - own row powerup_row
   * - P10
     - The model's parameters and the whole-macro edge could come from different netlists.
     - costs review
     - None needed: both simulate the slice from its extracted layout through the same sign-off
       netlist. The comparison is at one rail level (the corner's rail at 10000).
     - model bench (row model_rise)
   * - P11
     - The engine bench's comparator offsets of 4.5 mV may be below 4 sigma of the real offset.
     - costs margin
     - The comparator's offset sigma is 1.44 mV (100 seeds, design notes) and 1.49 mV in the 300-seed
       record, so 4.5 mV is 3 sigma. The mismatch record takes each seed's offsets from its own
       transistor run and says that it is model-based.
     - make mismatch (doc/mismatch.rst)

Review of the signed-off macro
------------------------------

The signed-off macro was read as netlists, layout, benches and waveforms, and run from a clean clone,
by four reviewers who had no part in it, one for each of the circuits, the model with the engine and
the flow, the drawn slice, and the first run of a new user with the datasheet. They found G1 to G17.
A review of the plan for the low-power modes found H1 to H3 in the same circuits (H4 and H5 belong to
the modes). The row hold of P1, P5 and P8 above was replaced by the one of G1 and H1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The row hold was live in normal operation and tripped about 119 mV above the trimmed rail, so a
       1 mA load release or a VDDH step of 0.3 V in 100 ns deselected every row for 1.3 to 1.6 us in
       the middle of an access.
     - breaks a read
     - The hold is armed at power-up and by VDDH rising through about 2.7 V, and disarms, latched,
       once FB has sat in a window for about 2 us, then cuts its tails (ridvane_railok,
       ridvane_vddhdet; doc/regulator.rst).
     - own row row_kept (bench hold_steps: 1 mA release and VDDH 3.0 to 3.6 V and back in 100 ns,
       row 5 selected, every corner, 0 falls); powerup_row in both supply orders
   * - G2
     - The nulling rppd's four bends made it about 105 um long, so the zero sat on the crossover and
       the smallest \|1+L\| was 0.63 at slow_cold with 1 mA. Codes 00000 and 11111 were never run.
     - costs margin, hides a crossing
     - The zero tracks the pass device's gm (H3). The loop bench runs codes 00000, 10000 and 11111
       and reports the worst, with the number of unity crossings.
     - own row loop_vm (at least 0.7, every corner, load and code); rows phase_margin and gain_margin
       over the three codes
   * - G3
     - The idle row did not count the row hold, which drew 1.29 to 1.40 uA from the rail inside
       ridvane_ldo.
     - hides 65% of the row's limit
     - The hold runs from the ldo's VHOLD port, which the macro and the idle bench tie to the rail
       behind the bench's ammeter. Disarmed, it draws only leakage.
     - row idle_rail_current, with the hold counted
   * - G4
     - Operating points rested on nodes that only leakage defined (the off side of each trim shifter,
       the address bit's stacked nodes with EN low, the comparator's mirrors with CMPEN low), mended
       by a 1 TOhm shunt on every node and four solver lines in the model bench.
     - costs every future deck
     - A DC path on each such node (design notes, Operating points). rshunt is gone from every deck,
       and the model bench takes one solver line and fails on ngspice's transient fallback.
     - every bench at every corner in the sign-off run; model bench tests with a stand-in ngspice
   * - G5
     - Each trim code change that cleared a bit kicked the rail up by 34 to 118 mV.
     - breaks the rail bound at a code change
     - The tap tree broke before it made and left FB floating (design notes, Regulator loop). Each tree
       gate now has a PMOS that raises it as fast as the opposite shifter output falls, and the pass
       device keeps a minimum current so its gate does not wind up on a step down. The row bounds the
       excursion beyond the span of the old and new settled levels, because code 11111 settles at
       about 2.76 V, where no absolute 2.75 V bound can hold.
     - own row rail_code_change (bench rail_steps: full-scale and one-LSB changes each way, at most
       50 mV, every corner)
   * - G6
     - Nothing measured the regulator's datasheet figures.
     - missing datasheet figures
     - Benches for load and line regulation, rejection of VDDH at 10 kHz, 100 kHz, 1 MHz and its worst
       frequency, rail noise from 10 Hz to 10 MHz with the resistors' noise checked present, a 0 to
       1 mA load step in 10 ns and a VDDH step of 0.3 V each way.
     - benches regulator and rail_steps, every corner, rows without limit in the datasheet's table
   * - G7
     - The rise row skipped the A3-late edges of the wordline bench.
     - costs margin, unmeasured
     - The wordline post judges all seven edges, the A3-late ones included.
     - row rise
   * - G8
     - The routed netlist of the trim engine was never simulated; its reset test found 1,173 unknowns,
       all from START left at X.
     - hides a gate-level fault
     - The engine bench and the reset test run on the flow's 6_final.v with the kit's cell models.
       START is driven 0 or 1 and checked known once RSTN is high; CMPOUT keeps its X cases.
     - own row trim_engine_gates (failures of both benches on the routed netlist, at most 0)
   * - G9
     - The datasheet's From column was typed by hand and each typical was the first tt run.
     - breaks the datasheet
     - ``make datasheet`` takes From from the netlist column of signoff's values and the typical as
       the worst over the row's conditions at tt.
     - tests of ridvane.datasheet with a changed netlist column and a second load
   * - G10
     - The datasheet lacked a trim timing diagram, conditions beside its figures, absolute maximum
       ratings, current per supply, the engine's clock and START and RSTN timing, a timing table,
       area, power-up assumptions and a tester procedure with guard bands, and said that every row
       ran at five corners.
     - breaks integration
     - doc/datasheet.rst rewritten as a product datasheet. Its timing, current and pin tables are
       included from the generated characterisation record, and its row table names each row's
       condition and corners.
     - doc/datasheet.rst read against the last run
   * - G11
     - The flow was called stock but overrode five platform defaults, and both corners were timed on
       one typical-RC SPEF.
     - over-claims
     - The flow keeps only CORNERS, CORE_UTILIZATION and MAKE_TRACKS, each with its reason (the tracks
       save 1.4 CPU minutes and move no figure by 0.01 ns). The single typical RC is stated.
     - flow bench (rows trim_engine_route, setup and hold slack at both corners)
   * - G12
     - The worst-edge pick behind rise_by_model was untested.
     - hides a model fault
     - The figure's assembly is one function, model_bench.rise_figures.
     - pytest with the worst edge first, last and in both orders
   * - G13
     - Each row's supply entered the slice through one via cut at each level, and the wordline left on
       0.3 um of metal2.
     - costs rise, unmeasured
     - Multi-cut stacks wherever a row's supply or wordline current passes, and a 0.9 um wordline
       strap.
     - slice DRC and LVS; ``make slice_rc`` records rise and glitch with resistance extracted
       (doc/slice_rc.rst)
   * - G14
     - Mirrored slices failed DRC at the shared VSS edge, and nothing checked abutment.
     - breaks the column
     - VSS is centred on the slice boundary, and the 16-row column (four slices as the macro places
       them) is a cell of signoff/slice.toml with its own netlist.
     - column DRC and LVS in the slice configuration
   * - G15
     - The shifter pairs did not share their surroundings, and one well tie served a row from its
       left end.
     - costs latch-up and matching margin
     - Dummies at each end of the shifter pairs, a mirrored PMOS pair, tie strips under the shared
       rails; the README says what is drawn.
     - slice DRC and LVS
   * - G16
     - A new user's first run lacked the pip install, tool versions and the walk's run time; a misspelt
       corner deleted the previous results; make test needed xschem and Magic.
     - breaks a first run
     - README Use section; ``make bench`` checks the bench and corner names before it calls signoff;
       ``make test`` builds nothing.
     - tests of ridvane.names; the clean-clone run of .ci/run
   * - G17
     - DRC clean did not say which rules ran; break-before-make rested on a deck that was not kept; a
       2-core time was derived but not said to be.
     - over-claims
     - The README says that the kit's KLayout deck ran without its antenna and density rules. The own
       row break_before_make measures the gap. P6 says that the 2-core time is derived.
     - own row break_before_make (model bench's address buffer run, every corner)
   * - H1
     - A hold disarmed at its first release disarms before the power-up overshoot's peak, and arming
       on VDDH rising also fired on a 0.3 V step.
     - breaks powerup_row or a read
     - Armed by a VDDH level detector near 2.7 V, whose edge reaches the timer through a capacitor, and
       disarmed by the 2 us window. Power-down does not exist yet; its exit belongs to the modes.
     - powerup_row in both orders; row_kept; own rows hold_release and hold_release_mismatch (VDDH
       rising through the detector to RAILOK, FB 8 mV either side of VREF, at most 5 us)
   * - H2
     - With the hold disarmed, a 1 mA release lifted a rail trimmed 45 mV high past 2.75 V.
     - breaks the rail bound
     - A linear rail sink of about 2 mA above the rail's own mean (ridvane_sink).
     - own row rail_peak (bench hold_steps with VREF raised so that the rail sits 45 mV high, at most
       2.75 V, every corner)
   * - H3
     - No fixed zero gives one crossing from 0 to 1 mA.
     - breaks loop_vm
     - A triode hv PMOS in series with the Miller capacitor, driven from a replica of the pass device.
     - loop_vm, phase_margin and gain_margin at the three codes; the loop plot

Review of the regulator plan
----------------------------

The plan of the changed regulator (doc/regulator.rst: the gm-tracking zero, the minimum pass
current, the make-before-break tap tree, the row hold with its VDDH detector, the rail sink and the
DC paths) was given, with the specification alone, to one reviewer who had no part in it. The
reviewer ran five small decks of kit devices and worked the rest by hand, and found N1 to N6.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - N1
     - VDDH dips below 2.7 V and comes back. An edge of 2.5 V through the 97 fF capacitor into the
       timer's 0.6 pF moves the timer by only 0.35 V, so the hold would not arm again.
     - the plan's function, a gap in its tests
     - None in the circuit: the capacitor drives the gate of an NMOS that discharges the timer node,
       not the timer capacitor. The plan did not say so. The hold bench now dips VDDH to 2.4 V after
       the release, with the rail sagging to 2.3 V, and fails unless the hold arms again.
     - hold bench (rows hold_release and hold_release_mismatch take the later of the two releases)
   * - N2
     - The sink is a local loop of 21 to 48 mS on 50 pF (crossover 67 to 153 MHz), driven from a
       gate node of a few microamperes, and no bench looks at its stability.
     - a gap in the tests
     - None. A development copy of the hold_steps deck stepped the load by 50 uA in 1 ns each way
       while the sink carried the released current (0.2 ns steps, fast_cold and slow_hot, schematic
       with the extracted slice): the rail moved 8 to 31 mV over 150 ns with one overshoot and settled within
       about 20 ns, with no ringing. That deck is not kept in CI.
     - that run; rows row_kept and rail_peak through the release at every corner
   * - N3
     - The minimum-current loop never acts at the loop bench's operating points, so its stability is
       not shown in .ac.
     - a gap in the tests
     - None. It acts after a release and after a code change down, which the hold_steps and
       rail_steps benches run at every corner. No small-signal run of that loop was made.
     - rows rail_code_change and rail_peak, and the settle times of the rail_steps bench
   * - N4
     - At no load the tracking zero's device runs in weak inversion, so its resistance follows the
       threshold mismatch of four pairs exponentially, and the loop bench has no mismatch run.
     - a gap in the tests, may cost phase margin
     - None. The loop bench was run once outside CI with 10 fixed mismatch seeds at no load, at
       slow_cold and fast_hot, schematic, with the deck of commit 0338014. Over the 19 seeds that ran,
       the phase margin was 71.9 to 82.9 degrees and the smallest \|1+L\| 0.859 to 0.937, each with
       one unity crossing (sigma 1.2 degrees and 0.013 at fast_hot). The operating point of one seed
       at slow_cold failed, so that seed gave no figure.
     - that run; rows phase_margin and loop_vm without mismatch at every corner
   * - N5
     - The plan gave no supply for the VDDH detector, the sink's detector and its fixed 3 uA, so
       their currents could land on the rail and break idle_rail_current.
     - may break a row, a gap in the plan
     - The plan now gives each circuit's supply: the detectors and the sink's bias run from VDDH,
       and only the hold's comparators, which are cut once it disarms, draw from the rail.
     - idle_rail_current; the VDDH currents of the power row and the characterisation record
   * - N6
     - The hold releases at whatever code the shifters hold, and a rail at code 11111 (2.70 V or
       more) lifted by a release passes 2.75 V.
     - a gap in the tests
     - None in the circuit. A part stores the code that brings its rail within 45 mV of 2.50 V, so
       after the store is read the highest rail is the one that rail_peak runs. Until then STORED
       is 10000, and the datasheet's boot sequence asks for the store to be read and 3.2 us to pass
       before the first read. Code 11111 on a part that does not need it occurs only during a trim,
       with EN low.
     - rail_peak; rail_code_change on full-scale changes each way

The reviewer could not decide three cases. Gate voltages with VDDH at 3.6 V and the rail near 0 V
are judged by hv_gate_startup in both supply orders, with VREF and IBIAS present from the start, as
the datasheet requires; a late reference was not run. RAILOK drives only an hv PMOS gate in the
address buffer, so its rail swing meets no LV gate. The hold's comparator outputs do not float once
their tails are cut, because a PMOS on ARMED pulls each to the rail.

Review of the rail sink's target comparator
-------------------------------------------

The first transient runs of the merged regulator showed that the rail sink held the rail back after
every upward trim code step (design notes, Row hold and rail sink). The plan was changed so that the
sink's mean follows the rail while FB is under VREF, and the changed plan was given, with the
specification alone, to one more reviewer who had no part in it. The reviewer ran kit devices for
the comparator and a behavioural loop and sink around them, and found M1 to M3.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 27 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - A 1 mA load for 0.3 to 0.75 us, then its release. While the rail recovers the mean follows it,
       and the 0.2 uA comparator frees the mean 42 to 64 ns after the rail passes its threshold, so a
       release inside that window carries the mean up with the rail. The reviewer's behavioural model
       peaked at 2.76 to 2.80 V.
     - breaks rail_peak in a case its bench did not run
     - None in the circuit. A series resistor of 40 kOhm that limits how fast the mean follows was
       tried and taken out, because the rail then had not settled 1.6 us after a full-scale code step
       (signoff sim rail_steps at tt and slow_hot). The hold_steps bench now draws 1 mA for 0.5 us and
       for 0.3 us after its VDDH steps, and the releases set the rail's peak at tt (2.719 against
       2.689 V before).
     - rows row_kept and rail_peak (2.706 to 2.730 V at the five corners, signoff sim hold_steps,
       schematic with the extracted slice)
   * - M2
     - The comparator trips 15 to 23 mV under VREF with a sigma of 5.4 mV for the reviewer's sizes,
       and the OTA's offset adds to it, so on a tail part the mean could follow the rail always and
       blind the sink.
     - costs margin, breaks rail_peak on tail parts
     - The comparator's pair is four times the area (12 um2 a side). A run of hold_steps with 10
       mismatch seeds at fast_cold and at fast_hot, outside CI, on commit 50ee259, gave a peak of
       2.712 to 2.732 V and 2.712 to 2.749 V (sigma 8 and 12 mV). The margin left at fast_hot is
       1 mV, so a longer mismatch run may exceed 2.75 V; rail_peak has no mismatch row.
     - that run
   * - M3
     - While it conducts, the sink closes a second loop of 11 to 48 mS on the rail, and its gate pole
       may leave it 14 to 21 degrees by hand.
     - a gap in the tests
     - None. The development run of N2 stepped the load by 50 uA in 1 ns while the sink carried the
       released current and saw one overshoot and no ringing. No small-signal run of that loop was
       made.
     - the run of N2
