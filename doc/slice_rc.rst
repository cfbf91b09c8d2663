Slice with wire resistance
==========================

Every bench of the macro simulates the slice extracted with capacitance only. For this record the
slice was extracted with the resistance of its wires, contacts and vias as well (signoff's
parasitics "rc", through Magic), and the row path was run on that netlist. A row draws 3.6 to
4.7 mA from VWL and returns it to VSS while its wordline charges, so this is where the supply
stacks and the wordline strap would show.

The figures below were made on commit 11e9a75 by ``make slice_rc``, which runs the slice bench at
every corner and the wordline bench at slow_hot and fast_hot, where the rise and glitch rows are
worst (10.7 CPU minutes). The capacitance-only figures come from the same drawing, by
``signoff sim signoff/slice.toml slice`` at every corner and
``signoff sim signoff/ridvane.toml wordline`` at slow_hot and fast_hot. All are from the extracted
slice, with every other block of the macro simulated from its schematic.

Slice alone
-----------

Line edge at the slice pin to the far end of the wordline at 90% of VWL, worst of the four rows
(row slice_rise).

.. list-table::
   :header-rows: 1

   * - Corner
     - Capacitance only (ns)
     - With resistance (ns)
   * - tt
     - 1.616
     - 1.621
   * - slow_hot
     - 2.357
     - 2.354
   * - slow_cold
     - 1.908
     - 1.901
   * - fast_hot
     - 1.578
     - 1.587
   * - fast_cold
     - 1.213
     - 1.222

Whole macro
-----------

Wordline bench, worst over its edges (rows rise, glitch, droop and recovery).

.. list-table::
   :header-rows: 1

   * - Corner
     - Extraction
     - Rise (ns)
     - Glitch (mV)
     - Droop (mV)
     - Recovery (ns)
   * - slow_hot
     - capacitance only
     - 3.520
     - 92.4
     - 36.9
     - 42.2
   * - slow_hot
     - with resistance
     - 3.514
     - 92.9
     - 36.9
     - 42.2
   * - fast_hot
     - capacitance only
     - 2.150
     - 98.6
     - 45.7
     - 36.6
   * - fast_hot
     - with resistance
     - 2.157
     - 98.8
     - 45.6
     - 36.6

Resistance moves the slice's rise by at most 9 ps, the macro's rise by 7 ps and the glitch by
0.5 mV, all within the limits by the same margins as before. The stacks from the metal4 lines to a
rail have 6 to 12 cuts a level, so a row sees a few ohms of supply resistance against the driver's
pull-up of about 500 ohm.

The drawing before this one had one cut a level at each stack and its wordline on 0.3 um of
metal2. Its slice bench at slow_hot gave 2.277 ns with capacitance only and 2.332 ns with
resistance (one run each of the slice of commit 53be2f3, not kept in CI), so resistance cost it
56 ps there. The present drawing is 22 ps slower than that with resistance, because the
dummies and wiring of the level shifter's pairs add capacitance.

Only the slice and wordline benches were run with resistance. The walk, power-up, power and idle
benches were not.
