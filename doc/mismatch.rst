Trim over mismatch seeds
========================

The rail was trimmed for 300 mismatch seeds at tt, 27 C and VDDH 3.3 V. Each seed's regulator
and trim comparator were simulated on their own at code 10000, without the rows, whose idle
current of about 0.1 uA against a string current of about 50 uA does not move the rail
(benches/trim_seed.sp, schematic). That run gives the seed's rail at 10000 and the comparator's
trip from a sweep of VTEST. The model then searches the five bits on settled points as the trim
bench does, with the seed's loop offset set so that its rail at 10000 is the seed's, its
comparator offset set from the seed's trip, and the string's total and LSB from the block runs
of model_blocks at tt without mismatch. A mismatch of the string shows only in the rail at
10000, so the other codes keep the nominal steps. All figures come from one ``make mismatch``
run (``signoff sim benches/records.toml trim_seed --samples 300`` at tt, model_blocks at tt, and
``python3 -m ridvane.records mismatch``, which wrote this page).

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - seeds trimmed
     - 300 of 300
   * - trimmed rail minus 2.50 V, mean
     - -0.53 mV
   * - trimmed rail minus 2.50 V, sigma
     - 4.63 mV
   * - trimmed rail minus 2.50 V, worst
     - -11.38 mV (sample 20, code 01111)
   * - rail at 10000 before trim minus 2.50 V, mean and sigma
     - +1.30 mV, 6.71 mV
   * - comparator trip above VTEST, mean and sigma
     - 7.80 mV, 1.49 mV (nominal 7.80 mV)
   * - codes stored
     - 01111, 10000, 10001

The limit of the specification is 20 mV at 27 C after trim.

.. image:: mismatch.png

Every one of the 300 seeds gave a settled rail and a trip inside the sweep.
