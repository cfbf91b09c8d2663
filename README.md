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

VDD and VDDH may come up in either order, each ramping in 10 us or more. With a 1 us VDDH ramp the
rail follows VDDH to about 3.1 V before the loop takes hold. The address bits must reach the pins
within 0.2 ns of each other. The predecoded lines are built to rise at least 0.25 ns after they
fall, and the wordline bench applies 0.2 ns of skew on A3.

The subcircuit `ridvane` in netlist/ridvane.spice has the ports in this order: VDD VDDH VSS A0 A1 A2
A3 EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VREF IBIAS CMPEN VTEST CMPOUT VWL WL0 ... WL15.

## Results

All figures below come from `signoff run signoff/ridvane.toml` as .ci/run calls it, on the
schematic netlists with the estimated wire loads (no layout is drawn yet), at the five corners of
the locked limits (tt; slow_hot and slow_cold: ss, VDD 1.08 V, VDDH 3.0 V, 125 and -40 C; fast_hot
and fast_cold: ff, VDD 1.32 V, VDDH 3.6 V). Rows with mismatch run 30 fixed seeds at tt. The last
line of that run is SIGNOFF OPEN, because the rows of parts not built yet stand in signoff/pending.

| Row | Limit | Worst, schematic | Where | Status |
|---|---|---|---|---|
| function_tt: walk errors | 0 | 0 | tt | met |
| function: walk errors | 0 | 0 | every corner | met |
| startup: settle time | at most 20 us | 1.56 us | slow_hot | met |
| rise: address edge to far end at 90% | at most 6 ns | 3.27 ns | slow_hot | met |
| rise_stretch | at most 4 ns | 3.27 ns | slow_hot | met (stretch) |
| glitch: far end beside the rising row | at most 150 mV | 98.0 mV | fast_hot | met |
| droop on one wordline charge | at most 60 mV | 46.7 mV | fast_hot | met |
| recovery to within 20 mV | at most 150 ns | 41.3 ns | slow_hot | met |
| phase_margin, loads 0 to 1 mA | at least 50 deg | 91.3 deg | fast_hot, no load | met |
| rail_trim_27 | at most 20 mV | 1.43 mV | slow_hot | met |
| rail_trim_27_mismatch, 30 seeds | at most 20 mV | 9.88 mV | tt, seed 2 | met |
| rail_trim_full | at most 45 mV | 3.70 mV | fast_hot | met |
| rail_trim_full_mismatch, 30 seeds | at most 45 mV | 10.6 mV | tt, seed 24 | met |
| trim_reach_up | at least 200 mV | 252 mV | slow_hot | met |
| trim_reach_down | at least 200 mV | 217 mV | slow_hot | met |
| idle_rail_current | at most 2 uA | 0.111 uA | fast_hot | met |
| power, rows 5 and 6 at 20 MHz | at most 0.7 mW | 0.528 mW | tt | met |
| model_rise | at most 10% | | | pending, model not built |
| trim_engine rows (bench, reset, route, slack) | | | | pending, engine not built |
| hv_gate_walk (own row) | at most 3.3 V | 3.05 V | slow_cold | met |
| hv_gate_startup (own row) | at most 3.3 V | 2.99 V | slow_cold | met |
| hv_gate_static (own row) | at most 3.3 V | 2.92 V | fast_hot | met |
| address_skew (own row): third rows with A3 late by 0.2 ns | 0 | 0 | every corner | met |

The power bench also records the rail sag and the selected row's level for accesses every 25 ns
(62 mV and 99.98% at tt). These have no limit, and the sag is not the droop row, which is defined
on one wordline charge.

The plots come from the data files of the same run at tt (python3 -m ridvane.plot, which needs
matplotlib).

![Address walk at tt](doc/walk_tt.png)

![Edge 7 to 8 at tt](doc/wordline_tt.png)

## Use

Tools that the project needs and does not install: ngspice, xschem, the IHP SG13G2 PDK under
`$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run` judges every row of
the specification and prints a verdict as its last line. Only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that every failure is listed in signoff/pending.

Run the walk of the whole macro at the typical corner and print its figures:

    make walk

Run the tests of the project's own measurements (the command that CI runs):

    make test

`make bench BENCH=wordline CORNER=slow_hot` runs any bench at any corner. `bash .ci/run` builds
everything, runs the tests and the whole sign-off, and prints signoff/pending.

## Layout of the repository

| Folder | Content |
|---|---|
| cells | xschem schematics and symbols of the leaf cells; symbols are generated by `make symbols` |
| netlist | hand-written SPICE above the leaf cells |
| benches | ngspice decks; benches/lib holds the macro's bench frame and the wordline array load |
| ridvane | Python measurements that ngspice's meas cannot make, the array generator and the hv gate probe |
| signoff | the sign-off configuration, the locked limits and the pending list |
| tests | pytest tests of the measurements; own inputs in tests/cases |
| doc | design review and design notes |
