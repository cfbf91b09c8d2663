Design notes
============

Each design failure met while building Ridvane, with its cause and the fix that was made.

Benches
-------

* The walk at 50 ns a step could not meet its own 60 mV rail check. Each step takes about 2.3 pC
  from the rail, and the regulator needs more than 100 ns to put it back, so three steps add up to
  about 100 mV. The walk now steps every 200 ns.
* The first wordline array named its coupling capacitors with a K prefix, which ngspice reads as
  mutual inductance. They are now C elements.
