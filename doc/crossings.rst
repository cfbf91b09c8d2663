Crossings
=========

The five corners of the sign-off pair slow process with low supplies and fast process with high
supplies, and move resistors and capacitors with the transistors. The shortest bench of each block
was run once more at the four crossings that the specification's ranges also allow. They are kept out
of CI and run by ``make crossings``, which calls ``signoff sim benches/crossings.toml`` with
``--samples 0``. That configuration includes signoff/ridvane.toml and adds these corners:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - res and cap
     - Temperature
     - VDD
     - VDDH
     - What it stresses
   * - fast_hot_low
     - ff
     - bcs
     - 125 C
     - 1.08 V
     - 3.0 V
     - fast leakage and droop with the least headroom
   * - slow_fast_passives
     - ss
     - bcs
     - 125 C
     - 1.08 V
     - 3.0 V
     - the break-before-make gap (rppd and MIM) against slow edges, the smallest rail capacitor
   * - fast_slow_passives
     - ff
     - wcs
     - -40 C
     - 1.32 V
     - 3.6 V
     - fast edges against a long gap, loop gain at its highest
   * - slow_cold_apart
     - ss
     - wcs
     - -40 C
     - 1.08 V
     - 3.6 V
     - the trim shifter's write against the widest VDDH

The figures below are from one run of the benches that ``make crossings`` names, with the row hold in, on the netlists of
commit 4588ad6 (ridvane_railok with the series resistor on its FB input), except the trim_write
rows, which come from ``signoff sim benches/crossings.toml trim_write`` after that deck got the
macro frame's node shunt (design notes, Regulator). The wordline, startup, startup_row and static
benches simulate the slice of four rows from its extracted layout (capacitance only) and every
other block from its schematic. The loop, trim and trim_write benches have no rows, so they are
schematic throughout. trim_write sets VDDH to 3.0 V and 3.6 V at each crossing, as its row does at
every corner.

Results
-------

Every row was met at every crossing. Two blocks were mended on the way: the row hold's input, whose
gate capacitance on FB took the gain margin at fast_slow_passives with 1 mA to 9.46 dB before the
series resistor went in, and the trim_write deck, which stopped at that crossing with VDDH 3.6 V
before it had the node shunt (design notes, Regulator).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - fast_hot_low
     - slow_fast_passives
     - fast_slow_passives
     - slow_cold_apart
   * - wordline rise (ns)
     - at most 6, stretch 4
     - 2.43
     - 3.37
     - 1.76
     - 3.00
   * - wordline glitch (mV)
     - at most 150
     - 98.4
     - 92.2
     - 97.1
     - 89.1
   * - droop (mV)
     - at most 60
     - 45.8
     - 44.6
     - 36.8
     - 35.9
   * - recovery (ns)
     - at most 150
     - 37.2
     - 38.7
     - 27.7
     - 29.1
   * - third rows, A3 late by 0.2 ns
     - 0
     - 0
     - 0
     - 0
     - 0
   * - phase margin, worst of four loads (deg)
     - at least 50
     - 90.7 (0 A)
     - 90.1 (0 A)
     - 102.4 (0 A)
     - 101.9 (0 A)
   * - gain margin, worst of four loads (dB)
     - at least 10
     - 14.5 (1 mA)
     - 15.1 (1 mA)
     - 11.3 (1 mA)
     - 12.0 (1 mA)
   * - trim reach up (mV)
     - at least 200
     - 263.3
     - 262.3
     - 260.0
     - 259.8
   * - trim reach down (mV)
     - at least 200
     - 224.5
     - 225.5
     - 226.5
     - 226.7
   * - rail after trim at 27 C (mV)
     - at most 20
     - 1.41
     - 1.17
     - 1.67
     - 1.42
   * - rail after trim, -40 to 125 C, VDDH 3.0 to 3.6 V (mV)
     - at most 45
     - 3.66
     - 2.63
     - 4.16
     - 2.94
   * - RAILOK over the rail where the trimmed rail regulates
     - at least 0.9
     - 0.99984
     - 0.99999
     - 0.99984
     - 0.99999
   * - trim bits that fail to flip, VDDH 3.0 and 3.6 V
     - 0
     - 0
     - 0
     - 0
     - 0
   * - slowest trim bit flip, VDDH 3.0 / 3.6 V (ns)
     - within 1000
     - 85.2 / 69.6
     - 98.9 / 77.6
     - 52.0 / 40.0
     - 61.5 / 46.6
   * - start-up settle time (us)
     - at most 20
     - 1.38
     - 1.39
     - 1.27
     - 1.29
   * - largest hv gate voltage at power-up (V)
     - at most 3.3
     - 2.87
     - 2.91
     - 2.95
     - 3.04
   * - largest hv gate voltage at rest (V)
     - at most 3.3
     - 2.50
     - 2.50
     - 2.82
     - 2.75
   * - highest wordline at power-up, EN high, row 5 addressed (V)
     - at most 2.75
     - 2.70
     - 2.71
     - 2.66
     - 2.67

Notes
-----

* The slowest rise, 3.37 ns, is at slow_fast_passives, a little above slow_hot, because the rail
  capacitor is smallest there while the transistors are slow. It stays under the 4 ns stretch row.
* The smallest gain margin is 11.3 dB at fast_slow_passives with 1 mA. Before the row hold it was
  10.7 dB there, and with the row hold and no series resistor 9.46 dB.
* The highest wordline at power-up, 2.71 V at slow_fast_passives, is the closest any figure comes to
  its limit at the crossings (2.75 V).
* The first run of the wordline bench at slow_cold_apart failed its operating point. The bench frame
  then got a 1 TOhm shunt on every node (design notes, Benches), and the figures above are from the
  run after that change.
* The startup bench at 25 and 50 ns print steps stopped with 'timestep too small' at three of these
  crossings. It now keeps 50 ns with trtol=1 (design notes, Benches), and the two start-up rows
  above are from that bench.
