Ridvane datasheet
=================

Ridvane drives the 16 wordlines of an embedded NVM array on IHP SG13G2 to a regulated read level of
2.50 V. A 4-bit address from 1.2 V logic is decoded per row by a static NAND4, shifted to the rail by
a complementary-source level shifter and buffered by an hv CMOS driver. The rail comes from VDDH
through an hv PMOS pass device, set by a single-stage OTA against the reference VREF and a 5-bit rppd
trim divider, and is held up by 50 pF of cap_cmim. The level is trimmed once in production: a
successive-approximation trim engine in the product's logic compares the rail with a 2.50 V tester
level on the pad VTEST through a continuous-time comparator, and the code found is kept in the
product's non-volatile store.

While the rail is above regulation, for example while VDDH ramps up, every row is held low. The
rows follow the rail again once it is back within the hold's trip.

Operation
---------

* With EN high, the row addressed by A[3:0] rises to VWL and every other row stays low. With EN low
  every row is low.
* The address bits may arrive at most 0.2 ns apart. The predecoded lines are break-before-make, so
  no third row rises on an address edge.
* TRIM[4:0] sets the rail in steps of about 15 mV (12.6 to 19.9 mV over the codes and corners). 10000
  is the untrimmed middle and a higher code gives a higher rail.
* VDD and VDDH may come up in either order, each ramping in 10 us or more. Until VDD passes about
  0.8 V, and while the rail is above regulation, every row is held low.
* CMPEN enables the trim comparator. CMPOUT is high when the rail is above VTEST plus half an LSB, and
  low while CMPEN is low.

Ports
-----

.. list-table::
   :header-rows: 1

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
     - feeds the rail, the OTA, the comparator and the trim shifters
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
     - the rail, for observation
   * - WL[15:0]
     - output
     - 0 or VWL
     - wordlines, each a 16-segment ladder of 500 ohm and 0.5 pF with 50 fF to each neighbour

Trim engine
-----------

The trim engine (rtl/ridvane_trim.sv, sg13g2_stdcell) is placed in the product's logic and drives
TRIM and CMPEN.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - CLK
     - input
     - 10 MHz clock
   * - RSTN
     - input
     - reset, active low, asserted asynchronously and released by logic clocked by CLK
   * - START
     - input
     - a rising edge starts a trim, ignored while a trim runs; driven by logic clocked by CLK, high for
       at least one clock
   * - CMPOUT
     - input
     - comparator output, asynchronous, sampled through two flip-flops
   * - STORED[4:0]
     - input
     - code of the non-volatile store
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
bit under trial. DONE rises and CMPEN falls 192 clocks (19.2 us) after CMPEN rose, and TRIM returns to
STORED. The routed engine is 2694 um2 at 34% utilisation in the stock OpenROAD flow.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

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
   * - address skew
     - at most 0.2 ns
   * - rail load
     - 0 to 1 mA
   * - trim
     - at 27 C, VDD 1.20 V, VDDH 3.3 V, CLK 10 MHz

Figures
-------

Every row below was judged by the project's sign-off command at the five corners: tt (tt, VDD
1.20 V, VDDH 3.3 V, 27 C), slow_hot and slow_cold (ss, 1.08 V, 3.0 V, 125 and -40 C), fast_hot and
fast_cold (ff, 1.32 V, 3.6 V, 125 and -40 C). Rows with seeds ran 30 fixed mismatch seeds at tt.
Typical is the figure at tt. "From" names the netlist that sets the figure: every bench of the whole
macro simulates the slices from their extracted layout (capacitance only) and every other block from
its schematic with estimated wire loads. The figures come from the clean-clone run of .ci/run that the
README names (``signoff run signoff/ridvane.toml`` and ``signoff run signoff/slice.toml``).

.. include:: datasheet_figures.rst

Every row of the table is met. The stretch row rise_stretch (at most 4 ns) is met too.

.. image:: rise_corners.png

.. image:: wordline_tt.png

.. image:: loop_slow_cold_1m.png

.. image:: powerup_slow_hot.png

Trim
----

The trim divider is monotonic by construction, because its tap tree carries no current. ``make
linearity`` ran every code on the transistors at the five corners beside the model's rail
(doc/linearity.rst): every step rises, from 12.6 to 19.9 mV, and the model is within 0.14 mV of the
transistors at every code.

.. image:: linearity.png

``make mismatch`` trimmed 300 mismatch seeds at tt with the model, from a short transistor run of
the regulator and comparator for each seed (doc/mismatch.rst): the trimmed rail is 0.53 mV low on
average with a sigma of 4.63 mV, and the worst seed is 11.4 mV low. These figures come from the model.

.. image:: mismatch.png

One whole trim was run on the transistor-level regulator, trim shifters and comparator, with the
engine's own RTL in Icarus through ngspice's d_cosim, VREF 5% low and STORED 10000 (bench
trim_transient, own row trim_transient). A bench-side store loads CODE into STORED as DONE rises, and
the rail is read 3.5 us later. The engine's clock is an XSPICE digital oscillator, because it reaches
only the RTL and a clock through a stdcell buffer cost 14.2 CPU minutes a corner. Every corner lands
on 11000.

.. image:: trim_transient_tt.png

Tester procedure
----------------

1. Apply VDD 1.20 V and VDDH 3.3 V at 27 C, VREF and IBIAS as in the port table, and 2.500 V on
   VTEST. EN is low, so no row is read during the trim. CLK runs at 10 MHz.
2. Release RSTN. TRIM then carries STORED.
3. Raise START for at least one clock. CMPEN rises on the next clock.
4. Wait for DONE, 192 clocks (19.2 us) after CMPEN rose. Read CODE while DONE is high.
5. Write CODE into the non-volatile store, and load it into STORED.
6. Wait at least 32 clocks (3.2 us) after STORED has changed. Before that the rail may still move,
   because TRIM returns to the old STORED at DONE.
7. Measure VWL on its observation pin. The part passes if VWL is within 20 mV of 2.500 V. CODE 00000
   or 11111 means that the trim ran out of range, and the part fails unless VWL still passes.

The trim takes about 23 us of test time from START to the check, plus the time to write the store.

Unmet and open items
--------------------

* No row of the specification is unmet or out of reach.
* The trip of the row hold is not a row of the sign-off (see Known limits).

Known limits
------------

* The row hold trips about 120 mV above the regulated rail (118.7 mV at tt, 116.5 mV at fast_hot,
  schematic), not at a fixed level. With a stored code
  near 11111 (2.75 V), a row can therefore reach about 2.85 V during power-up. The power-up row is
  judged at code 10000 only.
* A downward trim step of more than about 4 LSB holds the rows for up to about 1 us. No row is read
  during a trim.
* Supply ramps faster than 10 us were not simulated. The rail overshoot grows with the ramp rate.
* During a trim, each code change that clears a bit lifts the rail by 50 to 118 mV for about 100 ns
  (transient trim at the five corners, schematic regulator). It settles long before the decision
  3.2 us later. Its cause was not studied.
* The comparator's output pulses high for 170 to 280 ns after CMPEN rises. The engine waits 32 clocks
  before its first decision.
