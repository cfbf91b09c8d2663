Regulator, row hold and rail sink
=================================

The rail VWL is regulated from VDDH by an hv PMOS pass device (ridvane_pass) under a single-stage
OTA (ridvane_ota) that compares the tap of a 32-tap rppd string with VREF. The rail carries 50 pF of
cap_cmim and the wordline charge of one row at a time. Around the loop sit three circuits that act
only at the edges of normal operation: the row hold (ridvane_railok with its VDDH detector
ridvane_vddhdet), which keeps every row deselected until the rail regulates, once the rail is high
enough for its devices to act; the rail sink (ridvane_sink), which limits how far the rail rises
when the load is released; and the trim shifters with their tap tree drivers, which change the code
without leaving the tap open.

Loop and compensation
---------------------

The loop is Miller-compensated from the rail to the pass gate. A fixed nulling resistor cannot serve
0 to 1 mA, because the pass device's gm moves from about 0.7 mS at no load to about 7 mS at 1 mA
over the corners. The zero therefore tracks that gm:

* A triode hv PMOS (MZ) is in series with the Miller capacitor. A replica of a hundredth of the pass
  device's width (MR) carries a copy of its current, a 1:1 mirror draws it through two diodes (MC at
  the pass gate's level, MY below it), and MY's gate drives MZ. MZ's resistance times the pass
  device's gm is 8 to 16 over load, against 14 for a zero on the second pole.
* A minimum pass current: a copy of the replica current is compared with 0.25 uA from NBIAS, and below
  it a 1:160 mirror pulls the pass gate down, so the pass device keeps about 15 uA. This keeps the
  gate from winding up while the string alone discharges the rail after a downward code change. An
  NMOS cascode with its gate on the rail protects the mirror's output device from VDDH.

The replica branches draw about 1.5 uA at no load and 23 uA at 1 mA from VDDH. The loop bench breaks
the loop at the rail, runs codes 00000, 10000 and 11111 with loads of 0, 10 uA, 100 uA and 1 mA at
every corner, and reports the phase margin, the gain margin, the number of unity crossings and the
smallest \|1+L\| over frequency (own row loop_vm, at least 0.7).

Trim code changes
-----------------

Each of the five trim bits is shifted to VDDH by a ridvane_trimls, whose output falls through its
clamp and rises through a long, weak PMOS. Each tap tree gate has a PMOS from VDDH, driven by the
opposite shifter output, that raises it as fast as that output falls, and a 1 MOhm rhigh to its own
shifter output that sets its level and lowers it slowly. The new switch of every level closes before
the old one opens, so FB is never left open. The own row rail_code_change bounds how far the rail
goes beyond the span between its old and new levels on full-scale and one-LSB changes each way (at
most 50 mV).

Row hold
--------

The row hold keeps every wordline low (RAILOK low at the address buffer) while the rail is not yet
regulated, once the rail is high enough for its devices to act, and must not act in normal
operation.

* It runs from VHOLD, which the macro ties to the rail, so its current counts in the rail's idle
  current while it draws.
* It is armed at power-up, because its timer capacitor (20 by 20 um cap_cmim) starts empty, and again
  whenever VDDH rises through about 2.7 V. The VDDH detector compares a divided VDDH with VREF and
  reaches the timer only through an 8 by 8 um capacitor, so its rising edge arms the hold and its
  level cannot. A VDDH step inside 3.0 to 3.6 V never crosses 2.7 V and does not arm it.
* While armed, two comparators place FB in a window, from about 45 mV of rail under the regulated
  level to about 120 mV over it (VREF and FB each reach the pair through 65 kOhm). Once FB has sat in
  the window for about 2 us the timer node flips, the state latches through a PMOS on ARMED, the
  comparators' tails are cut by a series switch, and RAILOK rises. Disarmed, the hold draws only
  leakage and the few nA of its trickles (about 20 nA at fast_hot).
* The VDD-absent detector in the address buffer keeps holding the rows while VDD is absent, in either
  supply order.

Rail sink
---------

With the hold disarmed, a release of 1 mA lifts the rail by 226 to 280 mV, which on a rail trimmed to
the top of its range passes 2.75 V. The sink compares the rail with its own mean over about 2.6 us
(rhigh and 40 by 40 um cap_cmim) and turns on in proportion above about 60 mV: its detector's output
current, less a fixed 3 uA, sets the gate of a 20 um hv NMOS from the rail to VSS through an rppd. It
sinks 1 mA at 107 to 151 mV and 2 mA at 128 to 199 mV above the mean over the corners. While the hold
is armed the sink is off and its mean follows the rail through a PMOS, so it does not act at power-up.
It is linear, not switched, so that the OTA sees the error and takes the current back over.

An upward trim code step, or the recovery from a load step, also lifts the rail above a lagging mean.
A small comparator of FB against VREF, whose FB device is 1.5 times wider so that it flips only once
FB is about 16 mV under VREF, therefore lets the mean follow the rail through a PMOS whenever the rail
is below its target. Its pair is 12 um2 a side, so that its offset stays well inside those 16 mV. It draws about 0.2 uA from the rail through VHOLD, so that it counts with the
rows, and reaches FB and VREF through 65 kOhm each.

The own rows row_kept and rail_peak take a selected row through a 1 mA release and a VDDH step from
3.0 to 3.6 V and back in 100 ns each, with VREF raised so that the rail sits 45 mV above 2.50 V:
the selected row's far end never falls below 90% of the rail, and the rail stays at or under 2.75 V.
The same bench then draws 1 mA for 0.5 us and for 0.3 us, so that each release comes while the rail
still recovers and the mean may still follow it.

Supplies of the extra circuits
------------------------------

.. list-table::
   :header-rows: 1

   * - Circuit
     - From VDDH
     - From the rail (VHOLD or VWL)
   * - VDDH detector
     - divider and comparator, about 0.5 uA, always
     - output stage, static CMOS
   * - row hold
     - nothing
     - window comparators and timer while armed; leakage once disarmed, with every
       comparator output pulled to the rail by a PMOS on ARMED
   * - rail sink
     - detector, mirror and the fixed 3 uA, always
     - the sink device, off at rest; the target comparator, about 0.2 uA
   * - pass replica and minimum current
     - 1.5 uA at no load, 23 uA at 1 mA
     - nothing

The idle row counts every current from the rail, the hold's among them while it draws. The VDDH
figures of the power row and of the characterisation record count the rest.

Operating points
----------------

Every node has a DC path, so each deck finds its operating point without a shunt:

* each clamp node of each trim shifter sinks 3 to 5 nA to VSS through a long hv NMOS on NBIAS;
* the comparator clamps its mirror gates while CMPEN is low, and a 4 nA trickle from NBIAS holds its
  tail and pair;
* the address bit pulls its stacked nodes to VDD and VSS while EN is low;
* in the pass cell, a trickle from NBIAS holds the source of the minimum-current cascode, and a long NMOS on
  NBIAS joins the Miller node to the pass gate, off in regulation, for dropout;
* in the row hold, trickles from NBIAS hold both diode nodes of the window pair and the timer's charge node,
  which would otherwise float with their side of the pair off.

The inner nodes of each NAND4 with its inputs low, and the idle stack of the address bit with EN
high, are ordinary static CMOS stacks and are left to leakage.
