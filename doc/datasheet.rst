Ridvane datasheet
=================

Ridvane drives the 16 wordlines of an embedded NVM array on IHP SG13G2 to a regulated read level of
2.50 V. A 4-bit address from 1.2 V logic is decoded per row by a static NAND4, shifted to the rail by
a complementary-source level shifter and buffered by an hv CMOS driver. The rail VWL comes from VDDH
through an hv PMOS pass device, set by a single-stage OTA against the reference VREF and a 5-bit rppd
trim divider, and is held up by 50 pF of cap_cmim. The level is trimmed once in production: a
successive-approximation trim engine in the product's logic compares the rail with a 2.50 V tester
level on the pad VTEST through a continuous-time comparator, and the code found is kept in the
product's non-volatile store.

Operation
---------

* With EN high, the row addressed by A[3:0] rises to VWL and every other row stays low. With EN low
  every row is low.
* The address bits may arrive at most 0.2 ns apart. The predecoded lines are break-before-make, so
  no third row rises on an address edge.
* TRIM[4:0] sets the rail in steps of about 15 mV (12.6 to 19.9 mV over the codes and corners). 10000
  is the untrimmed middle and a higher code gives a higher rail.
* CMPEN enables the trim comparator. CMPOUT is high when the rail is above VTEST plus half an LSB, and
  low while CMPEN is low.
* Every row is held low during power-up, once the rail is high enough for the hold to act, until the
  rail has regulated for about 2 us, and again for about 3 us whenever VDDH rises through about 2.7 V.
  With VDD up before VDDH ramps and EN high, the addressed row follows the rail early in the VDDH ramp,
  until the rail is high enough for the hold to act. In normal operation the hold is disarmed and draws
  no current, so a load release or a VDDH step inside 3.0 to 3.6 V never deselects a row.
* A rail sink limits how far the rail rises when the load is released. It turns on in proportion
  once the rail is about 60 mV above its own mean of the last few microseconds.
* While VDD is absent every row is held low by a detector on the rail, in either supply order.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 10 14 64

   * - Port
     - Direction
     - Level
     - Function
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - logic supply
   * - VDDH
     - supply
     - 3.0 to 3.6 V
     - feeds the rail, the OTA, the comparator, the trim shifters and the rail sink
   * - VSS
     - ground
     - 0 V
     -
   * - A[3:0]
     - input
     - VDD
     - row address, at most 0.2 ns of skew
   * - EN
     - input
     - VDD
     - low deselects every row
   * - TRIM[4:0]
     - input
     - VDD
     - trim code, from the trim engine
   * - VREF
     - input
     - 1.20 V
     - reference, about 10 kohm source
   * - IBIAS
     - input
     - 5 uA
     - bias current, sunk by the macro
   * - CMPEN
     - input
     - VDD
     - comparator enable, from the trim engine
   * - VTEST
     - input
     - 2.50 V
     - tester level on a pad
   * - CMPOUT
     - output
     - VDD
     - high when the rail is above the trip point
   * - VWL
     - output
     - 2.50 V
     - the rail, for observation only
   * - WL[15:0]
     - output
     - 0 or VWL
     - wordlines, each a 16-segment ladder of 500 ohm and 0.5 pF with 50 fF to each neighbour

The subcircuit ``ridvane`` in netlist/ridvane.spice has the ports in this order: VDD VDDH VSS A0 A1
A2 A3 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF IBIAS CMPEN VTEST CMPOUT VWL WL0 ... WL15.

Absolute maximum ratings
------------------------

Beyond these the macro may be damaged. Between them and the operating conditions it is not
characterised.

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - Quantity
     - Limit
     - Basis
   * - VDDH to VSS
     - 3.6 V
     - the highest VDDH simulated; every hv device then stays within 3.3 V from gate to source and
       drain (own rows hv_gate_walk, hv_gate_static, hv_gate_startup). Above 3.6 V that was not shown.
   * - any hv device, gate to source or drain
     - 3.3 V
     - SG13G2 Process Specification, sections 2.4 (HV-NMOS) and 2.5 (HV-PMOS)
   * - VDD to VSS
     - 1.65 V
     - SG13G2 Process Specification, sections 2.1 (NMOS) and 2.2 (PMOS), at 125 C
   * - A[3:0], EN, TRIM[4:0], CMPEN
     - VSS to VDD
     - the pins drive LV gates only, with no clamp to either supply
   * - VTEST, VREF
     - VSS to 3.3 V
     - each reaches hv gates only
   * - temperature
     - -40 to 125 C
     - the range simulated
   * - rail load, DC
     - 1 mA
     - the range of the loop bench; the wordlines' charge is drawn in pulses

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Condition
     - Range
   * - VDD
     - 1.08 to 1.32 V
   * - VDDH
     - 3.0 to 3.6 V
   * - temperature
     - -40 to 125 C
   * - supply ramps
     - 10 us or slower, either order
   * - VREF, IBIAS
     - 1.20 V and 5 uA, present before either supply ramps
   * - address skew
     - at most 0.2 ns
   * - rail load
     - 0 to 1 mA
   * - trim
     - at 27 C, VDD 1.20 V, VDDH 3.3 V, CLK at most 10 MHz

Figures
-------

The project's sign-off command judged every row below, each at the corners that its last column
names. The corners are tt (tt, VDD 1.20 V, VDDH 3.3 V, 27 C), slow_hot and slow_cold (ss, 1.08 V,
3.0 V, 125 and -40 C), fast_hot and fast_cold (ff, 1.32 V, 3.6 V, 125 and -40 C). Rows with seeds ran
30 fixed mismatch seeds at tt. The typical figure is the worst over the row's conditions at tt, and
a row without a limit shows its figure at tt. "From" is the sign-off's own label of the run's
netlist. Every bench of the whole macro simulates the slices from their extracted layout
(capacitance only) and every other block from its schematic with estimated wire loads, and the
sign-off labels such a run "schematic", because part of it is. "Simulated" says what the runs
simulated, read from the cells of each run folder, and for the model, the trim engine and the flow
given by figure. The table is generated by ``make datasheet`` from the values of the clean-clone run
of .ci/run that the README names (commit 50b6b28).

.. include:: datasheet_figures.rst

Every row of the table is met. The regulator's figures (load and line regulation, rejection of VDDH,
noise, load and VDDH steps and code changes) have no limit in the specification and are given for
the integrator.

.. image:: rise_corners.png

.. image:: wordline_tt.png

.. image:: loop_slow_cold_1m.png

.. image:: powerup_slow_hot.png

Timing
------

The figures of this section and the next two come from ``make characterise``, which runs its own
benches on the whole macro at the five corners of the sign-off, with the extracted slices
(doc/characterisation.rst, which the target writes and which names the commit that it ran on). No
row of the sign-off judges them.

Each delay starts where the pin crosses VDD/2 (the first address pin to cross, for an address edge),
and ends where the row's far end crosses its share of the rail. The access cycle is the shortest step
at which a walk over rows 4 to 11 and then EN low still passes the walk bench's checks. CMPOUT is
valid after CMPEN rises once it has crossed VDD/2 for the last time.

.. include:: characterisation.rst
   :start-after: .. timing table begins
   :end-before: .. timing table ends

Supply current
--------------

Currents are averages over a settled window of each state. The VDDH figures leave out the 5 uA of
IBIAS, which the bench feeds from VDDH and which is given apart. While the row hold is armed, during
power-up and for about 3 us after VDDH rises through 2.7 V, its comparators draw from the rail as
well. Once it is disarmed it draws only leakage.

.. include:: characterisation.rst
   :start-after: .. current table begins
   :end-before: .. current table ends

Pin capacitance
---------------

A pin's capacitance is the charge that an ideal source delivers to it over a 200 ps edge and the
20 ns after it, divided by the swing, so it holds the charge of the inner nodes that switch.

.. include:: characterisation.rst
   :start-after: .. pins table begins
   :end-before: .. pins table ends

Trim
----

The trim divider is monotonic by construction, because its tap tree carries no current. ``make
linearity`` ran every code on the transistors at the five corners beside the model's rail
(doc/linearity.rst, on the netlists of commit 47ce6ee, before the repairs of the last review): every
step rose, from 12.6 to 19.9 mV. ``make mismatch`` trimmed 300 mismatch seeds at tt with the model,
from a short transistor run of the regulator and comparator for each seed (doc/mismatch.rst, commit
58346bc): the trimmed rail was 0.53 mV low on average with a sigma of 4.63 mV. Neither record was run
again on the present circuits. The sign-off's own trim rows (rail_trim_27, rail_trim_full and their
mismatch rows, trim_reach, trim_transient) were.

.. image:: linearity.png

.. image:: mismatch.png

Trim engine
-----------

The trim engine (rtl/ridvane_trim.sv, sg13g2_stdcell) is placed in the product's logic and drives
TRIM and CMPEN.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - clock, at most 10 MHz
   * - RSTN
     - input
     - reset, active low, asserted asynchronously and released by logic clocked by CLK
   * - START
     - input
     - a rising edge starts a trim, ignored while a trim runs; driven by logic clocked by CLK, 0 or 1
       from the release of RSTN, high for at least one clock
   * - CMPOUT
     - input
     - comparator output, asynchronous, sampled through two flip-flops
   * - STORED[4:0]
     - input
     - code of the non-volatile store, 10000 until the store has been read
   * - TRIM[4:0]
     - output
     - STORED from reset and whenever no trim runs, trial codes between START and DONE
   * - CMPEN
     - output
     - comparator enable, high during a trim
   * - DONE
     - output
     - high from the end of a trim until the next START
   * - CODE[4:0]
     - output
     - result, valid while DONE is high

The clock after START's rising edge raises CMPEN and puts 10000 on TRIM. The first trial code is held
for 64 clocks (32 for the comparator and the rail to settle, 32 for the trial) and each later code
for 32 clocks. Each decision uses CMPOUT as sampled two clocks before it, and a high CMPOUT clears the
bit under trial. DONE rises and CMPEN falls 192 clocks after CMPEN rose, and TRIM returns to STORED.

.. image:: trim_timing.png

The diagram is drawn by ``make timing`` from the engine's RTL in Icarus, with CMPOUT from a rail
model that lands on 11000.

* CLK may run at 10 MHz at most. The 32 clocks of each trial are sized from the rail's settling at
  slow_hot, where a downward step of 8 LSB is discharged by the string current alone, so a faster
  clock decides on an unsettled rail. A slower clock only lengthens the trim. The routed engine has
  78.7 ns of setup slack at 10 MHz at its slow corner, so the logic is not the limit.
* START and RSTN must arrive within 20 ns after the rising clock edge, the input delay at which the
  flow timed them, and START must be 0 or 1 (never unknown) once RSTN is high. DONE, CODE, CMPEN and
  TRIM are valid 20 ns before the next edge.
* The routed engine is 2694 um2 at 34% utilisation in the stock OpenROAD flow for ihp-sg13g2, with
  the flow's single typical RC extraction for both timing corners.

Power-up and boot
-----------------

The figures assume VREF and IBIAS present, at their levels, before either supply ramps: the power-up
benches drive them from ideal sources from time zero. A reference that comes up with VDDH delays the
rail's regulation and with it the release of the rows.

1. Ramp VDD and VDDH in either order, each in 10 us or more. The rows are held as Operation says (own
   row powerup_row bounds the addressed row's peak, and startup, run with EN low, has every wordline low
   until the rail has settled).
2. Hold RSTN low until both supplies are up, so that the engine starts with TRIM equal to STORED.
3. Drive STORED with 10000 until the store has been read. The rail then sits at its untrimmed level,
   within trim_reach of 2.50 V.
4. Read the store into STORED. The rail moves to the trimmed level within about 1.4 us
   (code_change_settle); wait 3.2 us (32 clocks at 10 MHz) before the first read.
5. The rows are released about 2 us after the rail first regulates (own row startup), and then
   follow EN and the address.

Tester procedure
----------------

1. Apply VDD 1.20 V and VDDH 3.3 V at 27 C, VREF and IBIAS as in the port table, and 2.500 V on
   VTEST with the tester's source within 2 mV; the source's error adds to the trimmed rail one for
   one. Hold RSTN low while the supplies ramp.
2. Release RSTN once the supplies have settled, and wait 20 us for the rail and the row hold to
   settle (startup). EN is low, so no row is read during the trim. CLK runs at 10 MHz.
3. Raise START for at least one clock. CMPEN rises on the next clock.
4. Wait for DONE, 192 clocks (19.2 us) after CMPEN rose. Read CODE while DONE is high.
5. Write CODE into the non-volatile store, and load it into STORED.
6. Wait at least 32 clocks (3.2 us) after STORED has changed, because TRIM returns to the old STORED
   at DONE and the rail follows.
7. Measure VWL on its observation pin with a meter of known uncertainty U. The part passes if VWL is
   within 20 mV minus U of 2.500 V (rail_trim_27 allows 20 mV). CODE 00000 or 11111 means that the
   trim ran out of range, and the part fails unless VWL still passes.

The trim takes about 23 us of test time from START to the check, plus the settle wait and the time
to write the store.

Area and what is drawn
----------------------

* The slice of four rows (ridvane_slice4) is drawn in Magic: 51.83 by 26.80 um at a row pitch of
  6.70 um, DRC clean in the kit's KLayout deck, LVS clean, and resimulated from its extraction.
* The column of 16 rows (ridvane_column), four slices abutted as the macro places them, sharing the
  VSS rail centred on each boundary, is drawn too: 54.41 by 108.36 um, DRC and LVS clean.
* The address buffer, the regulator, the row hold, the rail sink, the trim shifters and the
  comparator are schematics with estimated wire loads and are not drawn. The rail's decoupling alone
  is ten cap_cmim plates of 57.6 by 57.6 um (33,200 um2). The macro's area is therefore not known.
* The trim engine is placed and routed by the stock flow (2694 um2) in the product's logic.

Known limits
------------

* Supply ramps faster than 10 us were not simulated. The rail's overshoot grows with the ramp rate.
* The row hold's detector arms on VDDH rising through about 2.7 V. A VDDH that dips below that and
  comes back holds the rows for about 3 us, as at power-up.
* The rail's peak through a load release has little margin with mismatch. The own row rail_peak
  (at most 2.75 V, rail trimmed 45 mV high) is met at every corner without mismatch, but a run with
  10 mismatch seeds at fast_hot, outside CI, peaked at 2.749 V on a 1 mA pulse of 0.3 or 0.5 us
  (design review, M2). A longer mismatch run may exceed 2.75 V.
* The macro's area beyond the column is not known, because the regulator and its companions are not
  drawn.
* The flow times both corners of the engine on one typical RC extraction.
