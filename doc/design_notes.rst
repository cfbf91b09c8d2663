Design notes
============

Each design failure met while building Ridvane, with its cause and the fix that was made. A figure
is from the schematic unless its note names the extracted slice. Where no bench of the project is
named, it comes from a development deck of one block that is not kept in the repository.

Row path
--------

* The first address buffer fell in 0.41 ns at tt and rose 1.0 ns later, 1.7 ns at slow_cold. A
  0.5 um NOR NMOS discharged the delay capacitor and three 1 um PMOS in series matched the delay
  resistor, so the delay followed MOS speed. Wider NOR devices and stronger inverters leave the
  rppd and the MIM to set the delay, which is now 0.30 to 0.66 ns (address buffer alone on 70 fF).
* The VDD-absent detector released HOLD at VDD 0.53 V at fast_hot with a 0.5 um by 1 um sense
  NMOS. A 0.3 um by 4 um device moves the release to 0.67 to 0.84 V over the corners.
* At slow_cold with VDD at 0.95 V the shifter's OUTB took 17 ns to fall on deselect. Widening the
  hv NMOS pair from 4 um to 6 um brings it to 1.65 ns for about 30 ps more rise.
* The operating point of the whole row path fails at slow_cold ('timestep too small' on the rail)
  although each cell converges alone. The static bench's operating point of two whole macros ran
  for 15 minutes at slow_cold without an answer. It now sets rshunt=1e12, which puts 1 TOhm on
  every node (about 1 pA at the rail) and converges in seconds. The loop bench gives Newton a
  .nodeset near the regulated state instead, and the benches that power up start from zero
  supplies.

Regulator
---------

* The first trim string gave 2.41 V at code 10000. Its top and bottom resistors were equal, so the
  ratio at the middle tap was wrong. They are now 17.3 um and 15.9 um long with taps 0.9 um apart,
  and code 10000 gives 2.501 V at tt.
* The loop bench's operating point failed at slow_cold with the rows present (NaN nodes and
  'timestep too small' at three of four loads). A .nodeset near the regulated state (rail, string,
  feedback and bias nodes) lets Newton start close to the answer, and every load then converges.
* The trim shifter's clamp sagged to 0.46 V at fast_hot once its standing current was cut to
  about 0.7 uA, which put 3.14 V on a cross-coupled PMOS gate. A narrower and longer clamp diode
  (0.5 um by 2 um) holds the low level at 0.68 V, and the worst static gate voltage is 2.92 V.
* With the supplies ramped in 1 us, the rail followed VDDH to 3.13 V at tt before the loop took
  hold, because the OTA output can only slew at its 10 uA tail current into the 3.8 pF Miller
  capacitor while VDDH rises at 3.3 V/us. With the 10 us ramp of the plan the largest hv gate
  voltage in the walk is 3.03 V at fast_cold. Every bench that powers up now ramps the supplies in
  10 us, and the port table gives 10 us as the fastest supply ramp.
* Even with the 10 us ramp the rail overshot to 2.84 to 2.99 V at every corner (startup bench,
  clean-clone sign-off), for the same reason: the loop is in dropout while VDDH rises through
  2.5 V, and the OTA then needs about 1.2 us to slew the pass gate up. With EN high and a row
  addressed, that row carried 2.94 V at tt. A PMOS diode clamp from the rail to the pass gate was
  tried first (two 2/1 um devices in series) and gave 2.92 V, because a diode cannot pass the OTA's
  10 uA near the idle gate drive and still pass almost nothing at the 1 mA gate drive (1.02 V at
  slow_cold). The rows are now held low while the rail is above regulation (ridvane_railok), and
  the selected row peaks at 2.61 to 2.64 V at the corners (startup bench, own row powerup_row).
* The first hold detector drove the hold line straight from its mirror output, and the rows were
  released and held again every 70 ns until VDDH stopped ramping, because the rail kept rising
  while the loop slewed. With the EN-high instances in the startup deck, that bench cost 8.7 CPU
  minutes at tt. Two inverters now square the output, and the second has a weak pull-up and a
  10 by 10 um gate capacitor, which delay the release by about 1 us. The addressed row now rises,
  is held once and is released once in each order (startup_row bench at tt). A 1 pF cap_cmim on the
  same node stopped the run with 'timestep too small', and a release delay from a 1 pF capacitor
  on the address buffer's detector node was dropped, because it also slowed the VDD-absent hold and
  a row rose at 4.5 us in the VDDH-first order.
* The EN-high instances shared the startup deck at first, so the EN-low pair was solved at every
  time point of the EN-high pair. They now run in their own deck (startup_row), and the two decks
  cost about 2.7 and 4.3 minutes at tt (wall time of single runs on a loaded machine).
* A review found that the detector's trip, set by a 2 to 1 width ratio, is only 18 to 21 mV above
  VREF at -40 C, against the offsets of the OTA and the detector, and an offset beyond it would hold
  every row for good. The pair is now 3 to 1 and four times the area, and the trim bench checks
  RAILOK wherever the trimmed rail regulates, at every corner and with 30 seeds (own rows
  railok_regulated and railok_regulated_mismatch). The row's peak during power-up rose from 2.63 to
  2.67 V at tt with the higher trip.
* A sweep of current pushed into the trimmed rail found the trip at 118.7 mV above the trimmed rail
  at tt and 116.5 mV at fast_hot (signoff sim trim with the sweep added, schematic). Near the trip
  the detector's first inverter draws the pushed current and holds the rail. In 0.2 uA steps the
  sweep cost about 5 CPU minutes a run, and in 4 uA steps the operating point failed at tt on the
  jump to the trip and fell back to gmin and source stepping at every point, so the sweep is not
  in the bench and the trip margin is not a row.
* The row hold cost the loop gain margin: 10.2 dB at slow_cold with 1 mA in the clean-clone sign-off
  (11.5 dB before), and 9.46 dB at the crossing fast_slow_passives with 1 mA, under the 10 dB row
  (make crossings with startup_row added, schematic). The detector's input MF, 8 by 4 um for its
  match, hangs its gate on FB, the tap of the divider's tree, and that capacitance adds a pole near
  the -180 degree crossing at about 21 MHz. At that crossing a pair of a quarter of the area gave
  10.20 dB and one of a sixteenth 10.45 dB, but a smaller pair gives back the match that the 3 to 1
  pair was made large for. An rhigh resistor (w 0.5 um) in series with the gate of MF keeps that
  capacitance off FB. Its length sets two figures against each other, because a long resistor
  brings its own capacitance to FB and delays the hold at power-up (signoff sim loop at
  fast_slow_passives with 1 mA, and signoff sim startup_row at slow_hot, hand edits of the built
  netlist, schematic):

  .. list-table::
     :header-rows: 1

     * - rhigh length
       - gain margin (dB)
       - row peak at power-up (V)
     * - none
       - 9.46
       - 2.71
     * - 12 um
       - 10.68
       - 2.709
     * - 23 um
       - 11.29
       - 2.711
     * - 46 um
       - 11.38
       - 2.714
     * - 92 um
       - 11.08
       - 2.720
     * - 184 um
       - 10.74
       - 2.731

  ridvane_railok now has the 23 um resistor, about 65 kOhm. It carries no current, so the trip does
  not move.
* With that resistor in, the trim_write deck at the crossing fast_slow_passives with VDDH 3.6 V stopped
  at 514 ns with 'timestep too small' at node VREF (make crossings, schematic). Of four changes to its
  solver options tried on that run alone, only the 1 TOhm shunt on every node of the macro's frame
  let it finish, and the deck now has it. signoff sim trim_write then met its row at the five
  corners and the four crossings with both VDDH levels.
* With the row hold in, the operating points of the model's address buffer run (row 0 selected) and
  of its whole-macro run (row 7 selected) failed at tt with 'timestep too small', while slow_cold
  converged (signoff sim model). The row benches whose operating point has EN low were not
  affected. The two decks now take the gmin steps of the trim frame (noopiter, gminfactor 3).
* The power bench then stopped on 'timestep too small' at VREF 0.4 us after EN rose, with KLU (signoff
  sim power, tt). With Sparse it completes, and 0.533 mW came out with both Sparse and KLU with
  tighter tolerances (hand runs of the same deck). The deck selects Sparse, like the loop and trim
  decks.
* The worst gain margin fell from 11.5 dB to 10.2 dB (slow_cold, 1 mA, clean-clone sign-off) after
  the row hold was added, against the 10 dB of the own row. The only change on the loop's path is
  the detector's input device on FB, about 0.1 pF of gate. It was not investigated further.
* In the same clean-clone run, trim_write stopped on 'timestep too small' at VREF at fast_cold with
  VDDH 3.6 V. A vntol of 0.1 uV and an abstol of 0.1 pA let it pass (hand run of the deck that
  signoff wrote: no failure, slowest flip 40 ns), and the deck now sets them. The slice's own bench
  also failed there, because it includes the LDO's leaf netlists by hand and lacked the detector's.
  These are numerical fixes in each deck. The common cause, which the failures name as the VREF
  node, was not found in the circuit.
* With the hold detector in, the startup bench stopped with 'timestep too small' at 16.6 us in the
  VDDH-first order, where the VDD-absent detector flips and the addressed row rises. A vntol of
  0.1 uV and an abstol of 0.1 pA, beside the trtol of 1 that the bench already had, let it pass.

Regulator loop, code changes and figures
----------------------------------------

* The nulling rppd of the first compensation had four bends, and the kit takes its l as one segment
  when b is above zero, so the resistor was about 105 um (27 kOhm) long instead of 20 um. That put the
  zero near 1.6 MHz, on the crossover, and at 1 mA the loop gain stayed within about 2.5 dB of unity up
  to the second pole near 16 MHz. Each unity crossing showed 91 to 129 degrees, but the smallest
  \|1+L\| was 0.63 at slow_cold with 1 mA and 0.66 to 0.73 at the other corners (signoff sim loop at
  the five corners on the netlists of 53be2f3, code 10000, schematic). No fixed zero serves the range,
  because the pass device's gm moves from 0.65 to 1.2 mS at no load to 5.2 to 7.2 mS at 1 mA over the
  corners (operating points of the loop deck).
* The zero now tracks that gm. A triode hv PMOS (MZ) in series with the Miller capacitor gets the
  overdrive of the pass device: a replica of a hundredth of its width (MR) carries its current, a 1:1
  mirror (MN1, MN2) draws that current through two diodes (MC at the level of the pass gate, MY below
  it), and MY's gate drives MZ. MZ's resistance times the pass device's gm is 8 to 9 at no load and 13
  to 16 at 1 mA, against 14 for a zero on the second pole, so the zero follows the pole and the gain
  falls through unity once. The replica branches draw about 1.5 uA at no load and 23 uA at 1 mA from
  VDDH. Over the five corners, four loads and codes 00000, 10000 and 11111 the phase margin is 74 to 87
  degrees, the gain margin 36 to 39 dB and the smallest \|1+L\| 0.88 to 0.96 (signoff sim loop,
  schematic).
* A trim code change that cleared a bit lifted the rail because the tap tree broke before it made. The
  trim shifter's output falls fast, through its clamp, and rises slowly through its long PMOS, and a tree
  switch that passes 1.2 V needs its gate above about 2.4 V, so for about 30 ns after each change both
  switches of every level that changed were off. FB then floated, the falling gates pulled it down
  through their overlap and channel charge (1.20 to 1.07 V at tt), the OTA pulled the pass gate down
  by 50 mV and the rail rose 30 mV before the tree closed again, and only the string current brings it
  back down (a deck of the regulator and idle rows with FB, T0 to T4B and the pass gate saved, tt, with
  the tracking zero in). The same floating tree nodes stopped that deck with 'timestep too small' about
  25 ns after a code change, which is the failure that the transient trim deck had met.
* A 0.5 pF capacitor from the rail to FB cut the kick to 6 mV but the deck still stopped at the next
  code change, and an inverter on each tree gate, with its NMOS source on the shifter's low side, made
  the operating point fail. Each tree gate now has a PMOS from VDDH, driven by the opposite shifter
  output, that raises it as fast as that output falls, and a 1 MOhm rhigh to its own shifter output,
  which sets its levels and lowers it slowly. The new switch of a level closes before the old one
  opens, FB is never left open, and the transients run without a shunt on any node.
* With the tree mended, a full-scale change down undershot the new level by 88 mV at tt. While the
  string alone discharges the rail, the OTA winds the pass gate up to about 3.0 V, and once the rail
  reaches the new level the gate slews back at about 2.7 V/us through the Miller capacitor. A 20 uA
  OTA tail gave 122 mV, a 40 kOhm rppd across MZ 108 mV, a 2 pF Miller capacitor 153 mV, and a 1 pF
  capacitor from the rail to FB 48 mV with a tail of 3 mV still left 1 us later (the same deck without
  the rows, tt). The pass device now has a minimum current: a copy of the replica current is compared
  with 0.25 uA from NBIAS, and below it a 1:160 mirror (MWD, MWC) pulls the pass gate down, so the pass
  device keeps about 15 uA and the gate waits about 0.1 V above its idle level. The undershoot is now
  under 1 mV, and the worst excursion beyond the old and new levels is 9 to 11 mV, on the LSB change
  from 01111 to 10000 (own row rail_code_change). MWC first took 3.13 V from gate to drain at fast_hot
  (signoff sim static), so an NMOS cascode with its gate on the rail (MWK) now sits above it.
* With VDDH up and VDD still absent, the trim shifters have no input, and the tap tree drivers tip each
  shifter to one side where both its outputs used to sit high together. The rail then waits at about
  2.55 V instead of 2.50 V until VDD passes about 0.6 V (startup bench at tt, VDDH first, against the
  same deck on the netlists of 53be2f3). The rows are held low then, and the code is not defined in
  either circuit. The rail also follows VDDH a little longer before the loop takes hold, and the largest
  gate voltage of the power-up rose from 2.94 V to 3.07 V at tt, on the address buffer's PMOS on the
  rail (own row hv_gate_startup, limit 3.3 V).
* The regulator figures and rail_code_change simulate ridvane_ldo without the idle rows. The rows put
  0.8 pF and 52 nA on the rail at tt, beside 50 pF, and with them the transient deck cost 64 s instead of
  12.6 s at tt (ngspice CPU time).
* KLU gives wrong .noise results, so the regulator deck selects Sparse. Its rejection of VDDH is the
  transfer that the noise analysis uses to refer the rail noise to VDDH, and it agreed with an AC
  analysis of the same deck within 0.01 dB at 10 Hz, 10 kHz, 100 kHz, 1 MHz and 2 MHz at tt. A
  development deck gave 9.28 nV/sqrt(Hz) for an rppd of 5.2 kOhm and 32.4 nV/sqrt(Hz) at 10 kHz for an
  rhigh of 65 kOhm, against 9.27 and 32.8 from 4kTR, and the rhigh showed its 1/f noise below that. The
  bench's post fails when the string's rppd or a tree driver's rhigh shows no thermal noise.
* Each code of the loop bench costs a whole operating point, which goes through gmin stepping on the
  rows (600 to 950 iterations), so the bench took 10.8 CPU minutes for the five corners and four loads
  instead of 6.0 (signoff sim loop, both measured on this machine while other runs shared it). KLU lost
  the operating point at no load at slow_cold and fast_cold, as it had before, so the deck keeps Sparse,
  and the AC sweep now has 10 points a decade from 1 kHz. In one of about six runs of the same deck
  side by side with another, the operating point of code 11111 at fast_cold with no load failed and the
  fallback took 403 s; ten runs one at a time converged every time. The cause was not found.

Trim comparator
---------------

* The first tail transistor had its drain and source swapped, so no tail current flowed. It is
  rewired.
* The first mirror sizes gave an offset sigma of 1.74 mV, mostly from the small hv NMOS mirrors.
  Mirrors of 4 um by 8 um bring it to 1.44 mV over 100 seeds at tt (dev deck, schematic).
* OUT pulses high for 170 to 280 ns after EN rises, while the tail current builds up. It is not
  fixed. The trim engine waits 32 clocks after raising CMPEN, so no decision sees it.

Trim engine
-----------

* With START held high through reset, the first engine started a trim on the first clock after
  RSTN rose, although START never rose. The register that finds START's rising edge was reset
  low. TRIM left STORED for the trial codes and CMPEN rose (Icarus reset test on the RTL,
  reset_unknowns = 480). That register now resets high, and the reset test gives 0.
* CMPEN was decoded from the two state bits, and the step from WAIT to TRIAL changes both, so in a
  netlist CMPEN and the select of TRIM could glitch for a gate delay in the middle of the first
  trial. This was found by reading the RTL, not in a run. CMPEN is now a flip-flop of its own, and
  it is the select of TRIM.

Layout
------

* The first drawing of the slice failed three rules of the kit's DRC deck (signoff run
  signoff/slice.toml --only drc,lvs, on the drawn slice). LVS matched from the start.
* The VWL well tap sat under the upper rail, and in the top row only 0.24 um of NWell was left above
  it against the 0.62 um that a thick-oxide tie needs (NW.e1). The tap now sits beside MPA in the
  middle of each row.
* The via stacks down from the metal4 lines left metal2 and metal3 pads of 0.3 um by 0.3 um, under
  the minimum area of 0.144 um2 (M2.d, M3.d). The pads inside a stack are now 0.52 um long.
* The taps were drawn as a single contact box, so Magic placed cuts at the edge of their diffusion
  (Cnt.c, Cnt.g2). Each tap is now diffusion with its contacts 0.07 um inside.

Slice redrawn and column
------------------------

The slice was redrawn with its rows mirrored in pairs, multi-cut supply stacks, a 0.9 um wordline
strap, tie strips under every rail and dummies at the ends of the shifter pairs. The 16-row column
of four slices is a cell of the slice's configuration. These notes come from signoff run
signoff/slice.toml --only drc,lvs on the drawn slice and column.

* The first redrawn slice failed pSD.b, pSD.e and Cnt.g1 along the VWL tie strip between two rows'
  output PMOS. Magic grows pSD 0.4 um beyond every hv PMOS gate, so the implant of the 5 um fingers
  covered the strip. The diffusions now start 0.05 um lower, on a VSS rail of 1.16 um, and the VWL
  and VDD strips are 0.30 um high, which leaves their contacts 0.12 um from the implant at the same
  6.7 um pitch.
* The 0.9 um wordline strap counts as a wide line, and metal2 beside it must keep 0.24 um (M2.e).
  The X track was 0.21 um away. The strap now sits 0.26 um from it.
* A single via on a lower gate contact left metal1 of 0.086 um2 against 0.09 um2 (M1.d), and the
  landing pad of OUT on MPB's gate was 0.09 um2 of metal2 against 0.144 um2 (M2.d). Both pads are
  wider now. The wider pad, used on the NAND's VDD line as well, made a notch beside the PMOS
  strips there (M1.b), so that one keeps the narrow pad.
* A copy of the slice mirrored above another passes DRC (a one-off run of three slices, the middle
  one mirrored, not kept in CI). The first drawing failed there with 35 errors. The column places its
  slices unmirrored, because mirroring a slice would reverse the order of its four wordlines.
* The column takes the row pitch from the slice's wordline labels. Magic writes the cell boundary
  (FIXED_BBOX) into the GDS 200 times too large on this kit, so the slice carries no boundary.
* Magic's findlabel leaves the box empty in batch mode unless a box is set before it, so the first
  column script read no port positions.

Benches
-------

* Every operating point of the trim bench goes through gmin stepping, about 400 to 900 iterations or
  4 to 8 s, and the first trim bench spent about 140 s a run on 14 of them. Newton never converges
  directly on this circuit. Nodesets near the regulated state and on the idle rows converged at tt for
  some codes only and for none of three mismatch seeds, and a DC sweep cannot follow a code step
  (every step fell back to gmin stepping, also with itl2 at 300). The trim decks now set the code with
  alter instead of alterparam and reset, sweep the stored code over temperature and VDDH in one nested
  DC sweep, and step gmin by 3 without the direct attempt (noopiter), which saves about a third of the
  iterations and gives the same rail. A run of the trim bench now takes 46 to 64 s with the same
  figures (signoff sim, schematic, one core).
* A failed operating point is silent: ngspice falls back to a transient solution, and a comparison
  on a missing vector is false. The trim bench clears the plots before every analysis and ends
  with exit 1 in the else branch of every check.
* At slow_cold an operating point of the idle rows at -40 C does not converge from scratch, and the
  fallback hangs for minutes or stops on 'timestep too small'. The trim bench reaches the corner
  temperature by a sweep from 27 C, and sweeps the stored code from 125 C down to -40 C, because an
  operating point at 125 C converges at every corner.
* In ngspice's let, > redirects the output to a file instead of comparing. The first trim write bench
  counted flips as failed for this reason, and its comparisons are now written gt and lt.

* The walk at 50 ns a step would add up the droop of three wordline charges before the regulator
  recovers (about 100 mV against the 60 mV check, by hand calculation), so the walk steps every
  200 ns.
* The first wordline array named its coupling capacitors with a K prefix, which ngspice reads as
  mutual inductance. They are C elements now.
* The loop bench's phase-margin step found no column names, because wrdata writes no header by
  default. The decks set wr_singlescale and wr_vecnames before every wrdata.
* The hv gate probe named ground inside a subcircuit x_hf.0, which ngspice does not know. Node 0
  is global, and the probe now keeps it so.
* The wordline bench stopped at tt with 'timestep too small' on VREF 4 us into the supply ramp,
  where the OTA input saw only its 10 kohm source and no capacitance. The benches now give VREF
  1 pF, the pin and pad of a bench reference, and the run completes.
* With the maximum time step tied to a 0.1 ns print step, the walk took more than 17 minutes at tt.
  The print step is now 1 to 2 ns, and ngspice still takes short steps on every edge.
* The first slice bench computed half of VDD from {vdd} inside its control block, where ngspice
  substitutes no parameter, so every edge measure failed. The bench reads VDD from its supply node.
* With the slice simulated from its layout, the static bench stopped at tt on 640 invalid probe
  expressions (signoff sim signoff/ridvane.toml static, extracted slice). The hv gate probes named
  nets inside the slice by their schematic path (xslice0.xls0.n1), and signoff renames such a probe
  only where the drawn cell is instantiated at the top of the deck. The probe generator now names
  every net below a drawn cell as the flat extraction does (xslice0.xls0_n1), and the static bench
  gives 2.54 V at tt.
* The walk, wordline and power benches spent most of their CPU time in a 12 us supply ramp that
  the startup bench already judges. They now start from an operating point with the supplies up and
  EN low, and the post script fails a record whose rail moves more than 5 mV, sits outside 2.4 to
  2.6 V or has a row above 10% of the rail before EN rises. The wordline bench then took 2.0 CPU
  minutes at tt instead of 4.1 (signoff sim wordline, tt, extracted slice against schematic).
* That operating point failed at ss, -40 C, VDD 1.08 V and VDDH 3.6 V ('Transient op failed,
  timestep too small', signoff sim benches/crossings.toml wordline). The bench frame now shunts
  every node with 1 TOhm, as the static bench does, and the run completes.
* The shortened power bench first judged 40 accesses that ended exactly at the end of its record,
  and the post script refused the run ('the record ends at 2.1e-06 s, before the last access at
  2.1e-06 s'), because the two times differ in the last bit. The bench now judges accesses that end
  inside the record (28 of them, with power averaged over ten cycles after five of warm-up).
* The print step bounds ngspice's time step, so a 2 ns print step held the quiet stretches between
  edges to 2 ns. At 10 ns the wordline deck's transient took 96 s instead of 129 s at tt (hand run
  of the deck that signoff wrote, schematic), and the rise moved by 3 ps, because ngspice still
  takes short steps on every edge. The wordline and power benches print every 10 ns.
* The startup bench at a 25 or 50 ns print step stopped with 'timestep too small' 2.6 to 3.0 us
  into the VDDH ramp at tt, fast_cold and three crossings. ngspice named x_hf.vref, but a dump of
  every node showed the VDD-absent detector's first stage (xaddr net2) moving 0.3 V in 70 ns as the
  rail passed 0.93 V, and a step that crosses it whole does not converge. Neither a 1 TOhm shunt nor
  itl4=50 helped, and a 10 ns print step cost 271 s a run in the clean-clone sign-off. The bench
  now keeps the 50 ns print step and tightens the truncation error control (trtol=1), so ngspice
  takes short steps where the detector moves, and the record ends at 25 us instead of 40. It
  completes at the five corners and the four crossings (signoff sim benches/crossings.toml startup).
* The walk at a 10 ns print step stopped at fast_cold with 'timestep too small' exactly on the edge
  of A0 at 1.6 us, in the clean-clone sign-off, and again with trtol=1. At 5 ns it completes (207 s
  a run against 261 s at 2 ns), so the walk prints every 5 ns.
* The trim bench's sweep of the stored code took a quarter of its run at 21 temperatures. At 11
  temperatures (16.5 C apart) errfull_mv is the same within 0.1 uV at tt, slow_cold and fast_cold,
  because the worst error sits at -40 or 125 C, and three mismatch seeds at each of those corners
  converge as well (signoff sim trim --samples 3, schematic).
* The clean-clone sign-off took 103 CPU minutes after the cuts above. ngspice's KLU solver ran the
  wordline deck in 92 s instead of 109 s (extracted slice) and the trim deck in 48 s instead of
  54 s at tt. At fast_cold and slow_cold every bench gave the figures of the clean-clone run to the
  printed digit (settle time within 0.2 ns), except the loop bench, whose operating point failed
  at three of eight loads. In the next clean-clone sign-off the trim bench's operating point failed for one of
  its 30 mismatch seeds (sample 12). KLU is the default of every bench, and the loop and trim decks
  select Sparse, with which every one of their runs converged in the clean-clone sign-offs.

Transient trim
--------------

* The first transient trim bench fed CLK through a stdcell buffer, like the other logic inputs. Every
  clock edge then cost about 35 time points on the whole regulator and the idle rows, and one run took
  14.2 CPU minutes at tt (hand run of the deck that signoff wrote, KLU, extracted slice). CLK reaches
  only the engine's RTL, so it now comes from an XSPICE digital oscillator. A run takes about 70 s,
  with the same code (11000) and a rail within 5 uV of the buffered run.
* XSPICE cuts trtol to 1 for the whole circuit once any A device is present, which took 57% more
  time points over the first 3 us (hand runs at tt). The deck sets xtrtol=7, the default of every other
  bench.
* d_cosim holds its outputs at zero through the operating point, so the first try started from TRIM
  00000 instead of the stored 10000, and libvvp runs only once in a process, so an op before the
  transient left the transient without an engine (small d_cosim deck, no regulator). The wrapper
  sends TRIM4 inverted and an XSPICE inverter restores it, and the deck has the transient as its only
  analysis.
* With a maximum step of 20 or 50 ns the transient stopped on 'timestep too small' at VREF about
  25 ns after a code change, while the rail overshot (hand runs at tt). A 1 TOhm shunt on every node,
  as in the row benches, lets it complete at 50 ns, and the rail after the store moved by 4 uV.
* The operating point failed at slow_cold with KLU ('Transient op failed, timestep too small', signoff
  sim trim_transient --corner slow_cold) and converges with Sparse, which the deck now selects like
  the other trim decks.
* The first store loaded CODE at the first clock with DONE high. TRIM went back to 10000 at DONE and to
  the new code 100 ns later, while the rail was still moving, and the Icarus shim printed 'time
  reversal' at the load (signoff sim trim_transient, tt), which voids the run. The store now takes CODE
  as DONE rises, so TRIM moves once, from the last trial code to the new code.

Model
-----

* The model's first slice deck took an operating point of its own at code 10000 before it swept VTEST
  around it for the comparator's trip, and each sweep took one more, because every analysis in
  ngspice starts from a new operating point and each of those goes through gmin stepping (600 to 900
  iterations). The model bench cost 5.5 CPU minutes at the five corners. The divider's sweep and a
  sweep of VTEST over a fixed window from 2.47 to 2.515 V now carry the rail, the string current and
  the trip at 10000, the recovery record is 80 ns instead of 100 ns, and the bench took 4.8 CPU
  minutes (signoff sim model, schematic with the extracted slice).
* The first patch of the model's circuit fault drew the driver's pull-up in 0.5 um fingers, whose
  drain strips end below the metal2 track of WL. The drains were left open, no row rose, and every
  corner of model_blocks stopped on its settled-start check instead of giving a rise (signoff sim
  model_blocks on the patched copy, extracted slice). A run that stops catches nothing, so the patch
  carries the drain strips up to the track, and the patched slice matches its schematic in LVS.
* The 4 um pull-up of that fault moves the model's rise to 8.15 ns at slow_hot and 6.28 ns at
  slow_cold, but only to 5.53, 5.52 and 4.00 ns at tt, fast_hot and fast_cold (signoff sim
  model_blocks on the patched copy, extracted slice). The own row rise_by_model catches it at the two
  slow corners. In CI the row reads the model bench itself, so the fault reruns that bench.
* With the row hold in, the clean-clone run of commit 633d6a0 could not count the driver fault as
  caught: on its patched copy the model bench's operating points failed at tt (whole-macro run) and
  fast_cold (address buffer run), so rise_by_model erred there instead of failing. The decks of that
  run were then taken outside the bench and their operating points alone tried for the product and
  the patched copy at the five corners (30 operating points a try, hand runs of ngspice, schematic
  with the extracted slice). The decks' own line (gmin steps with Sparse) failed those two. Newton
  first with Sparse, vntol 1e-7 and abstol 1e-13 passed them but failed the address buffer run at
  slow_cold on both copies and the macro run at slow_cold on the patched copy. KLU with gmin steps
  failed five, Sparse alone four, and nodesets on every analog node of the regulator, the row hold
  and the address buffer's detector, or a start with EN low, failed the same two as the decks' own
  line. Whether an operating point converges turned on details as small as the pull-up's width, or
  on leaving out the gate capacitor of ridvane_railok or the pull of the address buffer. A failure
  ends with NaN on every node, after ngspice names singular matrices at the noise node of a PSP
  transistor and at an inner node of an r3_cmc resistor in the address buffer. The circuit cause was
  not found. The bench was given a second solver line (Newton first, Sparse, vntol 1e-7, abstol
  1e-13), tried only when the first one's operating point fails, with the failed attempt's log kept
  beside the run and any other error failing at once. On the patched copy tt and fast_cold then gave
  rise_by_model 5.53 and 4.00 ns and model_rise 1.64% and 1.32% (signoff sim model at each corner,
  extracted slice).
* The series resistor of the row hold's input (Regulator above) moved the failures again: with the
  first 0.5 MOhm resistor the product's address buffer run failed at tt under both lines (signoff
  sim model at tt). With the 23 um resistor, the same 30 operating points were tried under four
  lines (hand runs of ngspice on the decks of the clean-clone run, with the new ridvane_railok): the
  decks' former lines failed 4, Newton first with tight tolerances 2, gmin steps by a factor of 2
  with Sparse and the shunt 1, and Sparse with the shunt and ngspice's own order of Newton, gmin
  steps and source steps none. The bench now tries the four in that order, from the one that failed
  least, and no point failed under every line.
* The trim seed bench first took an operating point and then swept VTEST around its rail, 6.6 s of
  CPU a seed, which put 300 seeds over 30 CPU minutes. One sweep over a fixed window from 2.46 to
  2.525 V in 0.5 mV steps needs a single operating point, and ``make mismatch`` took 17.5 CPU
  minutes with the model's block runs and search.

Schematics
----------

* make symbols never renewed a symbol. Without a display, xschem keeps a symbol that already exists
  and says nothing, and the rule's own netlist run left files in build/netlist without their .subckt
  line, which make then took as current. The rule now removes each symbol first and writes no
  netlist.
* make_symbol orders a symbol's pins by their height on the sheet, and the netlist follows the
  symbol. A schematic drawn with ground at the bottom would move VSS in the port list. The cells
  drawn with wires carry sim_pinnumber on every port instance in the order of their .subckt line,
  and a port added later needs one too.
* The first wired drawing of the trim shifter shorted OUT to OUTB. xschem joins two wires wherever
  the end of one lies on the other, and the OUT column was drawn in two pieces that met exactly
  where the OUTB line crossed it on the way to its pin. The comparison of the built netlist with
  the one from before the redraw showed it (make netlists, schematic), and the OUT column is now
  one wire past that line.

Row hold and rail sink
----------------------

The row hold (ridvane_railok) is armed at power-up, because its timer capacitor starts empty, and again
whenever VDDH rises through about 2.7 V (ridvane_vddhdet). It disarms once the rail has sat inside a
window, from about 45 mV under the regulated level to about 120 mV over it, for about 2 us, and then
cuts its comparator, so that it draws only leakage. The rail sink (ridvane_sink) turns on in proportion
once the rail rises about 60 mV above its own 2.6 us mean, and is held off while the hold is armed.

* The first hold took the VDDH detector's output as a level into its timer and kept its state in a
  cross-coupled latch. The operating point of the macro with EN low then failed at tt and at both
  cold corners, in 4 to 6 of 10 trial points (development deck of the macro's operating point, five
  corners at VDDH 3.0 and 3.6 V, schematic), while each new cell converged alone. Two causes were
  found. The comparator's tail gate was switched between NBIAS and VSS by two NMOS, and in a half-armed
  state both conducted, pulled NBIAS to 0.26 V and took every bias of the regulator with it, a
  consistent wrong solution. The detector's output, a comparison of 0.16 uA, swung high wherever gmin
  or source stepping loaded its mirror, so the hold had to arm and flip back inside the continuation.
  The tail is now cut by a switch in series with its mirror device, the detector reaches the timer only
  through an 8 by 8 um capacitor (its rising edge arms, its level cannot), and the state is the timer
  node itself, held high by a PMOS on ARMED. All 10 points then converged.
* The first sink was a comparator that switched a 10 um NMOS fully on or off. After a 1 mA release the
  rail chattered between 2.31 and 2.67 V at about 40 MHz for microseconds (development deck of the
  macro, tt, schematic), because the chatter averaged to the rail's mean, the OTA saw no error and the
  sink carried the released current in place of the pass device. That run also cost 5 CPU minutes for
  7 us. The sink is now linear: its detector's output current, less a fixed 3 uA, sets the gate of the
  sink through a resistor, so the rail settles about 80 mV above its mean and the OTA sees the error.
* With an rhigh gate resistor the sink gave at most about 1 mA at slow_hot and fast_hot, where rhigh
  is low and the detector's pair is soft at 125 C, and the rail reached 2.751 V through the VDDH step
  at slow_hot. An rppd resistor, a mirror ratio of three and the 3 uA subtraction give 1 mA at 107 to
  151 mV and 2 mA at 128 to 199 mV above the mean over the five corners (development deck of the sink
  alone, rail ramped 250 mV in 200 ns).
* At power-up the sink's mean lagged the ramping rail by several hundred millivolts. At the disarm the
  sink then pulled the rail 100 mV down, and the startup settle time rose from 1.25 to 4.7 us at tt
  (signoff sim startup, tt). The mean now follows the rail through a PMOS while the hold is armed.
* The detector's mirror first ran at 0.08 uA, where its diode node has a time constant near 10 us, and
  it tripped at 2.85 to 2.88 V on a 10 us ramp against 2.70 V in a DC sweep (development deck of the
  detector alone, five corners). A 1 um mirror at 0.47 uA leaves it 0.14 to 0.18 V late on that ramp.
  It was left there, because the window, not the detector, decides when the hold disarms.
* The sink's mirror output MPO sees up to 3.07 V from gate to drain at VDDH 3.6 V, because the 3 uA
  subtraction holds its drain near 0 V at rest (hv_gate_walk at fast_hot 3.074 V and hv_gate_startup
  3.055 V, signoff sim, schematic with the extracted slice). It is under the 3.3 V of the process
  specification. A PMOS cascode on NBIAS would halve it if more margin is wanted.
* When the rows are released at the end of power-up the rail rises 20 to 65 mV for about 0.5 us, with
  EN low and with a row addressed (signoff sim startup_row at tt, cut-down deck with the hold's nodes
  saved). The hold current through the address buffer's MPOV and the VDD-absent detector's NMOS stops
  at that moment and the loop sees it as a load release. The addressed row peaks at 2.556 to 2.567 V
  over the corners against 2.75 V.

* The sink held the rail back after every upward trim code step, because its mean follows the rail
  over about 2.6 us and a step up looks to it like a load release. After the step from 00000 to 11111
  its gate sat fully on for about 1 us while the OTA drove the pass gate down against it, and the rail
  passed its level once the sink let go (rail steps deck at tt with the sink's nodes saved, development
  copy, schematic). The rail was still moving by 2.6 to 8.9 mV in the 100 ns before the next code
  change of the rail_steps bench at every corner, and in the transient trim the comparator cleared
  bit 3 on a rail held 17 mV high. The mean now follows the rail through a PMOS while a comparator sees
  FB more than about 16 mV under VREF, that is while the rail is below its target, so only a rise
  above the target turns the sink on (signoff sim rail_steps and hold_steps, tt, schematic).

* A resistor of 40 kOhm in series with the follow switch was tried, so that the mean could follow
  the rail only within about 0.1 us and a release that came while it followed would still outrun it
  (design review, M1). The rail had then not settled 1.6 us after the full-scale code step up, and
  rail_steps failed at tt and slow_hot (signoff sim rail_steps, schematic), because the mean lagged
  the rising rail again. It was taken out. The hold_steps bench instead draws 1 mA pulses of 0.5 and
  0.3 us, whose releases come while the rail recovers, and rail_peak holds over them.

Power-up decks
--------------

* The two supply orders of each power-up deck ran one after the other (VDDH, then VDD, and the
  reverse), so every time point of one order's events also solved the other instance. VDDH now ramps
  from 1 to 11 us in both orders: VDDH first keeps VDD from 11 to 21 us, so the VDD-absent detector
  still holds the rows alone after the row hold releases, and VDD first leads VDDH by 1 us. Starting the
  VDD-first order from an operating point with VDD up instead failed that point at slow_cold with EN low,
  on the address bit's stacked nodes (signoff sim startup, slow_cold).
* Other cuts were tried on the startup deck at tt and the failing corners: the default trtol halves the
  time points but stopped with 'timestep too small' at VREF at fast_cold and slow_hot, as did trtol 3
  with VREF isolated from the hold by 65 kOhm; a 100 ns print step or reltol 1e-3 stopped the run at
  12 us; a 200 ns maximum step saved 3% of the time points; softer edges in the hold saved 0 to 6%. The
  device models take 85% of the run (ngspice rusage: 130 of 154 s in loading, 10,593 equations, 28% of
  the time points rejected), so the cost follows the time points.

Bench cost
----------

The power-up decks, the walk and the power bench were cut in CPU time without a change to what their
rows judge. Each power-up deck now holds one macro and runs its two supply orders one after the other,
by alterparam on the start of the VDD ramp. The walk steps every 100 ns.

* The power bench stopped at tt with 'timestep too small; trouble with node vref' at 1.55 us (1.8 us
  in the last clean-clone sign-off), on the address edge of the 19th access (signoff sim power, tt,
  Sparse, 10 ns print step). A copy of the deck with every node saved showed VREF within 0.2 mV of
  1.2 V up to the last accepted point, which ends on the edge's breakpoint after a step of 2.4 ns; the
  sink's gate and the pass device's gate moved fastest there, as the rail recovered from the previous
  access. ngspice names the first node of its list that fails the convergence test, and VREF is the
  first node after those that ideal sources fix, so once the step has collapsed to 1e-20 s every
  free node fails and VREF is named whatever the cause. The same copy with output from 1.45 us, where
  ngspice's default maximum step falls to 3 ns, ran through. The print step bounds the time step, and
  a long step that ends on an address edge leaves no point after it that converges. The bench now
  prints every 5 ns, as the walk does, and runs on KLU: 0.585 mW in 202 s of CPU time (Sparse 236 s,
  same figure and time points). No change was made to the circuit.
* With the two orders apart, the default trtol stopped the VDD-1-us-after-VDDH order at tt at
  9.85 us with the same message, as VDDH passed the row hold's detector. trtol 3 (1,148 time points
  against 1,594 at tt) stopped the VDDH-first order at fast_cold at 10.3 us and the VDD-first order
  with EN high at slow_cold. trtol 2 (1,296 time points) completed every order at the five corners,
  14.5 CPU minutes for both decks, but stopped the VDD-1-us-after-VDDH order at the crossing
  slow_cold_apart at 7.8 us (signoff sim benches/crossings.toml startup_row), where trtol 1 completes.
  The frame keeps trtol 1, with which both decks complete at the five corners and at the four
  crossings. At tt the two decks took 215 s against 338 s for the paired decks (signoff sim, same
  machine), and 17.7 CPU minutes at the five corners against 29.2 in the last clean-clone sign-off.
* The startup deck ends the VDDH-first order at 22.5 us and the VDD-first order at 16 us, and the
  startup_row deck ends both at 16 us. At slow_hot and slow_cold the rail's last movement of 2 mV
  and the last wordline movement fall at 14.8 us at the latest in the 16 us orders and at 18.9 us in
  the VDDH-first order, where VDD reaches 90% at 20 us. The quiet tail costs about 20 time points a
  microsecond, so these cuts save a few percent. Most time points fall where VDDH brings the rail
  up (9 to 11 us) and where the hold releases (12 to 14 us).
* In the VDDH-first order the trim shifters' off clamp node (net2 of ridvane_trimls) rises to 6.3 to
  7.9 V as VDD comes up and the shifter is first written, about 16 us into the record (7.08 V at
  16.3 us at tt, every trim bit, signoff sim startup). It rises while net3 is pulled to ground, which
  reaches net2 through the channel of the bleed device XMSK (0.3 by 150 um, gate on NBIAS), and
  nothing else holds net2 once its switch and its clamp are both off. It then decays through XMSK in
  about 3 us. A copy of the tt deck without XMSK gives 3.07 V in that order (ridvane_railok's MPI1).
  hv_gate_startup reads net2 against the gate of XMNA and fails at every corner, with the old paired
  deck on the same cells as well (6.32 to 7.85 V). The bleed device joined the two clamp nodes, so
  with VDD absent both floated together, and the charge of its long channel reached the off node as
  the other was pulled down. Each clamp node now has its own bleed device of the same size to VSS,
  whose source and gate stay still while VDD comes up. The worst gate voltage of the power-up is then
  3.07 V at tt and 3.20 V at fast_hot (signoff sim startup, both orders), and trim_write still writes
  every shifter within 41 ns at slow_cold and fast_cold.
* The supply current deck, printed every 10 ns, stopped at slow_cold with 'timestep too small' at
  2.15 us, on the access edges, as the power bench had (make characterise on cf6a2ba). It now prints
  every 5 ns and completes at the five corners (make characterise on b7d0f64).
* The walk steps every 100 ns instead of 200 ns. The rows reach their level within a few ns of each
  step, and the rail's droop on one charge is back within 20 mV in at most 42 ns (recovery row,
  slow_hot, last recorded sign-off), so each step is still judged on its rows and on the rail. The
  access cycle, a walk over rows 4 to 11 with the same checks, passes at 30 to 50 ns over the corners
  (Characterisation), so 100 ns keeps a margin of two. The rail's largest excursion in the walk is 45.3 mV at fast_hot
  against 60 mV (signoff sim walk, five corners). The walk's cost is in its 17 address edges, about
  130 time points in the first 5 ns of each, so a run at tt fell only from 126 s to 116 s (signoff sim
  walk, tt, the 200 ns and the 100 ns deck on the same machine), and the five corners take 9.8 CPU
  minutes.
* A 10 ns print step in the walk saved nothing (fast_cold 127 s against 125 s at 5 ns). With reltol
  1e-3 in the deck the walk took 67 s at tt against 116 s, with no error and hv_gate_walk 8.5 mV
  lower. Every deck runs at the reltol of 1e-4 that signoff/ridvane.toml sets, so neither was made.
* The wordline deck spends 145 of its 180 time points an edge within 5 ns of the edge, and 20 in the
  rest of the 300 ns spacing (signoff sim wordline, tt, 67.7 s). Closer edges would save about 5%
  and were not made.

Characterisation
----------------

* The first supply current bench ran fifteen cycles of rows 5 and 6 alternating, as the power bench
  does, and then a trim, and took 5.7 CPU minutes at tt (signoff sim benches/characterise.toml
  supply_current, extracted slice). Each access cost about 11 s. It now runs seven cycles and
  averages the fourth to the seventh, and took 2.3 minutes at tt. Over the fifteen cycles of the
  first run the VDDH current fell from 157 to 154 uA a cycle while the rail rose from 2.475 V, its
  lowest, to 2.516 V, 14 mV above its level before the accesses, and it was still rising by about
  0.1 mV a cycle at the end.
* The trim's current was first taken with VTEST 100 mV under and then over the rail. With CMPOUT
  high, the comparator's VDD current crept from 0.02 to 0.8 uA over 400 ns, and the window failed
  its check that the state had settled. A trim decides with the rail within a few mV of the trip
  point, so the current is now taken in the comparator bench with VTEST 5 mV either side of it,
  where CMPOUT settles within about 150 ns.
* With the trim ahead of the selected row in the same deck, the VDD current was still falling from
  0.27 to 0.04 uA a microsecond after CMPEN fell, because the comparator's mirrors carry no DC
  current with CMPEN low and only leakage defines their nodes (design review, G4). The supply bench
  no longer enables the comparator.
* The wordline bench's edge finder (ridvane.post, pins_crossing) takes each address pin's next
  crossing, however late, and stops when a pin never moves again. The wordline bench moves every pin
  after each edge, but the edge bench's last edge moves A0 alone. The characterisation takes the
  first crossing of any pin inside the edge's window instead.
* In ngspice a let vector belongs to the plot of the analysis before it, so half of VDD was lost
  after the comparator bench's second sweep and its trip measure failed. It is computed again after
  each sweep.
* The first cycle search compared the step lengths as text, so it found "50n" longer than "100n",
  refused the list and ran no walk. The search now works on numbers.

Operating points
----------------

The decks found their operating points only with a 1 TOhm shunt on every node, Sparse, tighter
tolerances or gmin stepping. A shunt of 100 GOhm against none moved these nodes by 30 mV to 2.3 V
at slow_cold (static bench's operating point, hand runs of the deck that signoff wrote, schematic with
the extracted slice), so only leakage defined them:

* the off clamp node of each trim shifter (net2 or net3, between the off switch and the clamp
  diode), 2.24 V without a shunt against 1.95 V with 1 GOhm;
* the stacked PMOS nodes of the address bit with EN low (net2 and net3, net7 and net8), up to 1.06 V;
* every node of the comparator's mirrors and its tail with CMPEN low.

Each now has a DC path:

* The trim shifter had a 0.3 um by 150 um hv NMOS between its two clamp nodes with its gate on
  NBIAS. It sank 3.0 to 5.0 nA from whichever clamp node was off (slow_cold to fast_hot), against
  0.24 nA of switch leakage at fast_hot, and draws nothing while IBIAS is off. The shifter takes
  NBIAS as a seventh port. That device was later split into one from each clamp node to VSS
  (Bench cost, the VDDH-first power-up).
* The comparator clamps both VSS mirror gates to VSS and the VDD mirror gate to VDD while CMPEN is
  low, and a 0.3 um by 150 um trickle from NBIAS in its tail holds the input pair and the VDDH loads
  at about 4 nA. The VDD current 0.2 us after CMPEN falls was 311 to 583 nA over the five corners and
  is now 0.05 to 37 nA, the rest being leakage (dev deck of the comparator alone, built netlists).
  The clamps put VDDH less a threshold across the gate and drain of the VDDH mirror devices, which
  is the worst static hv gate voltage at fast_hot (3.14 V, static bench).
* The address bit pulls its upper stacked node to VDD and its lower one to VSS while EN is low.
  The pulls are off while EN is high, so the row path sees only their junctions. With EN low at
  fast_hot the address buffer's VDD current rose from 0.90 to 1.04 uA, because one stack device per
  side now has all of VDD across it.

Two kinds of node are still set by leakage alone and were left, because both are ordinary stacks of
static CMOS and neither bench converges differently with them shunted (iterations within 5% with
1 GOhm on each): the inner nodes of each NAND4 when its inputs are low (75 mV at slow_cold, in the
drawn slice), and the stacked nodes of the address bit's idle side with EN high (0.47 V at
slow_cold), where a pull would act on the row path.

With those paths in place the decks were run without their aids (signoff sim at the five corners,
schematic with the extracted slice, and copies of each deck that take the operating point alone):

* The static, walk, wordline, trim and trim_write benches, the model bench and the operating points of
  the pin capacitance and comparator benches need no shunt. In each the direct attempt stops at once on a
  singular matrix at the noise node of a PSP transistor, because every device starts from zero bias,
  and dynamic gmin stepping then converges in about 500 to 1,050 iterations. No run falls back to the
  transient operating point. With the shunt the direct attempt instead runs its 100 iterations into
  NaN, and with EN high at slow_cold a shunt of 100 GOhm or 1 TOhm made the operating point fail
  where none converges.
* trim_write writes every shifter within 101 ns at the five corners and both VDDH levels without the
  shunt and without its tightened tolerances. With the new shifter and the old aids it stopped at
  fast_cold with VDDH 3.6 V ('timestep too small' at VREF during the write), and it completes with
  either the sink or the shunt taken out.
* The model bench had four solver lines and node sets. With one line and no node sets every deck
  converges at the five corners. With the node sets kept, the address buffer run at slow_hot failed
  its gmin steps and fell back to the transient operating point, which the bench now refuses.
* The trim frame keeps gmin steps of 3 (25,305 against 27,879 iterations for a run at each corner
  with ngspice's default of 10) and moves from Sparse to KLU, which factors about three times faster
  on it. The reach is now an operating point at the corner itself, which converges at -40 C too.
* Cold starts cannot be avoided. Each analysis that ngspice begins (op, or the first point of a dc)
  starts the PSP devices from zero: in a deck of the regulator alone a second op after a converged one
  took the same 790 iterations, node sets from the operating point at code 10000 failed at three other
  codes, and a DC sweep through a
  code step converged only in steps of 0.1 V on the trim input. A transient that holds each trial
  code and resumes after an alter stopped on 'timestep too small' at VREF at the first resume. The
  trim bench therefore still takes eight gmin-stepped operating points a run.
* The iteration count of gmin stepping turns on small details: at tt one operating point of the trim
  frame took 403 iterations without the comparator's 4 nA trickle and 866 with it, although the
  trickle carries nothing that matters with CMPEN high. A whole run of the trim bench at tt took 6,347
  iterations with the mended cells against 4,621 with the old ones (Sparse, same deck).
* The 35 runs of the trim bench took 33 CPU minutes (tt and its 30 seeds 29.0 minutes in signoff sim,
  the other four corners 3.9 minutes in hand runs of the decks that signoff wrote), against 37 in the
  last clean-clone run. Every run took its eight operating points by gmin stepping, and none fell
  back to the transient operating point on KLU.

Operating points of the row hold and the pass cell
--------------------------------------------------

The row hold, the rail sink and the new parts of the pass cell were searched in the same way, with a 100
GOhm shunt against none at slow_cold (development decks of ridvane_ldo with its trim buffers, schematic).
We took three states: regulated at VDDH 3.0 V with the hold disarmed, the rail pushed 0.8 V above its level
by 2 mA, and VDDH at 2.3 V with the rail in dropout. Armed, the hold's own PMOS on ARMED was tied off in a
copy of the cell, because an operating point may otherwise settle on the disarmed state, which is always
consistent. Four nodes were set by leakage alone:

* the source of MWK, the cascode above the minimum-current pull-down in ridvane_pass (net15), 1.93 V without
  a shunt and 1.75 V with one while regulating, so every deck met it;
* the timer's charge node between MMT and MPS in ridvane_railok, armed with the rail above the window (1.03 V
  against 3.31 V);
* the diode nodes DR and DF of the window pair, each while its side of the pair is off (DR moved 0.39 V);
* the node between the Miller capacitor and MZ in dropout, where the pass gate sits at VSS and MZ is off (0.26 V
  against 0).

Each got a DC path of the kind that the trim shifter has, a 0.3 um by 150 um hv NMOS on NBIAS:

* MWT from net15 to VSS. Its few nA reach the pass gate through MWK, and the OTA supplies them.
* MDT and MFT on DR and DF. They add about 1% to the current that each diode carries inside the window.
* MCT, twice as wide, on the charge node. MMT copies MDT's trickle when the VREF side of the pair is off, and a
  sink of the same size left the node between two equal currents (2.5 mV without a shunt and 3.25 V with one).
  Inside the window MMT carries about 0.3 uA, so the timer runs about 1% slower. hold_release went from 3.13
  to 3.16 us at tt and from 3.50 to 3.54 us at slow_hot (signoff sim hold, FB 8 mV over VREF, schematic).
* MZT from the Miller node to the pass gate. The regulated pass gate sits well above NBIAS, so MZT is off and
  the tracking zero does not move. It conducts only while the gate is near VSS.

With these the regulated state moved by at most 0.6 mV under the shunt. Armed above the window, DR still
moved 0.11 V and the charge node 45 mV, because MR then runs just under threshold and the whole state shifted
(the rail by 5 mV). The inner node of the hold's NAND moved 60 mV in dropout and is left, like the NAND4 stacks.
Disarmed, the trickles draw from the rail through MU1, MU2, MPS and MPH, and idle_rail_current rose from 0.110
to 0.131 uA at fast_hot (signoff sim idle at the five corners, schematic with the extracted slice).

Regulator decks without the rows
--------------------------------

The trim frame (trim, trim_offset and linearity), the loop deck and the transient trim now simulate ridvane_ldo
and the comparator without the idle rows, as the regulator figures already did. The rows stand in as a 0.11 uA
source and 0.8 pF on the rail, the rows' current at fast_hot in the idle bench and their capacitance. Each
operating point of the trim frame took about a third of the time without them.

The same figures were run on the last commit with the rows (the decks as they were, with their node sets,
shunt and Sparse) and on the new decks with the new cells, so each difference holds both changes (signoff sim
at tt, slow_cold and fast_hot, schematic). The largest change of each figure over the three corners stands
against its smallest margin in the new runs:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Largest change
     - Margin
   * - rail_trim_27
     - at most 20 mV
     - +0.16 mV
     - 18.4 mV
   * - rail_trim_full
     - at most 45 mV
     - +0.25 mV
     - 41.0 mV
   * - trim_reach_up
     - at least 200 mV
     - +0.26 mV
     - 60.1 mV
   * - trim_reach_down
     - at least 200 mV
     - -0.22 mV
     - 24.1 mV
   * - railok_regulated
     - at least 0.9
     - under 1e-5
     - 0.1
   * - phase_margin
     - at least 50 deg
     - -0.08 deg
     - 24.2 deg
   * - gain_margin
     - at least 10 dB
     - -0.003 dB
     - 25.3 dB
   * - loop_vm
     - at least 0.7
     - -0.0003
     - 0.18
   * - trim_offset
     - at most 20 mV
     - +0.17 mV
     - 14.4 mV
   * - trim_transient
     - at most 20 mV
     - -0.17 mV
     - 4.1 mV

Every change is under a tenth of its margin. Most of the trim's shift comes from the new cells, because the
rows alone moved rail_trim_27 at tt by 0.0007 mV.

* The loop deck loses its operating point under KLU without the rows as it did with them. At slow_cold the
  point of code 00000 at no load and at 10 uA fails both kinds of gmin stepping and source stepping, and the
  transient fallback ends with the pass gate at VSS and the rail at VDDH. The deck keeps Sparse, which finds it
  by gmin stepping, and drops its node sets.
* The transient trim without its shunt and Sparse stopped at fast_hot and fast_cold with 'time reversal in
  Icarus Shim VPI'. A 20 ns step that ngspice rejected just after the engine's clock edge at 9.85 us took it
  behind the time that the engine had reached. Sparse and slower bridge edges both failed the same way at 27 C.
  The step is now held to 10 ns.
* The CPU time of the benches that CI runs, before (the last commit with the rows) and after, both measured
  on this machine while other runs shared it (signoff sim with -j 2):

  .. list-table::
     :header-rows: 1

     * - Bench and runs
       - Before (CPU min)
       - After (CPU min)
     * - trim, 35
       - about 31 (53 s a run at three corners)
       - 6.4
     * - loop, 20
       - about 10.9 (392 s at three corners)
       - 1.7
     * - trim_transient, 5
       - 4.9
       - 1.6
     * - trim_offset, 5
       - 4.3
       - 1.1

* Every run above and the slice, trim seed, hold and idle runs at the five corners found its operating points by
  ngspice's dynamic gmin stepping, with no fallback to source stepping or to the transient.

The transient trim lands on 10111 at every corner (11.2 to 15.9 mV), as it did on the last commit with the rows
(11.3 to 16.1 mV), while the settled search of trim_offset keeps 11000. After the step from 10000 to 11000 the
rail rises past its settled level and is still 12 to 18 mV above it when the bit is decided 3.2 us later
(2.519 V at 9.5 us against about 2.502 V at tt), so the comparator clears bit 3. The rail sink causes it. Its
mean follows the rail over about 2.6 us, so an upward code step looks to it like a load release. In the rail
steps deck at tt with the sink's nodes saved (development copy, schematic), the sink's gate sat at 1.90 V, fully
on, from 0.6 to 1.6 us after the step from 00000 to 11111, while its mean rose from 2.27 to only 2.41 V, and it
sat at 0.7 to 0.85 V for 1.2 us after the step from 00000 to 10000, while the rail crept from 2.415 to 2.49 V.
Meanwhile the OTA drives the pass gate down against the sink (2.05 V in that deck), which is the likely source
of the overshoot once the sink lets go.
The rail steps bench fails at every corner for the same reason, on the last commit with the rows as well, since
the rail is still moving by 2.6 to 8.9 mV in the 100 ns before the next code change. No change was made to the
decks for it. The sink's target comparator (Row hold and rail sink) mends both: the transient trim now lands on
11000 at every corner (0.17 to 5.7 mV, signoff sim trim_transient at the five corners, schematic), and rail_steps
completes at every corner.
