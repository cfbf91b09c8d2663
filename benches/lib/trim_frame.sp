* REGULATOR AND TRIM COMPARATOR IN THEIR BENCH
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../netlist/ridvane_ldo.spice

* SUPPLIES, REFERENCE AND BIAS
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vref vref_source 0 1.2
rref vref_source vref 10k
cref vref 0 1p
ibias vddh ibias 5u
rbias vddh ibias 100meg

* TESTER LEVEL ON THE PAD
vtest vtest_source 0 2.5
rtest vtest_source vtest 50
ctest vtest 0 0.3p
xpad vtest bondpad

* TRIM CODE
* The decks set the code with alter, which needs no reset.
vt0 t0_in 0 0
vt1 t1_in 0 0
vt2 t2_in 0 0
vt3 t3_in 0 0
vt4 t4_in 0 0
xbuf_t0 trim0 t0_in vdd 0 sg13g2_buf_4
xbuf_t1 trim1 t1_in vdd 0 sg13g2_buf_4
xbuf_t2 trim2 t2_in vdd 0 sg13g2_buf_4
xbuf_t3 trim3 t3_in vdd 0 sg13g2_buf_4
xbuf_t4 trim4 t4_in vdd 0 sg13g2_buf_4

* COMPARATOR ENABLED
xbuf_cmpen cmpen vdd vdd 0 sg13g2_buf_4

* REGULATOR AND COMPARATOR
xldo vdd vddh 0 trim0 trim1 trim2 trim3 trim4 vref ibias vwl vwl nbias railok vwl ridvane_ldo
xcmp vdd vddh 0 nbias vwl vtest cmpen cmpout ridvane_cmp
xcmpload cmpout_load cmpout vdd 0 sg13g2_inv_1

* IDLE ROWS
* The sixteen idle rows stand in as their rail load, the idle bench's 0.11 uA at fast_hot and 0.8 pF. Solved in
* the deck, they multiplied the cost of every operating point and moved no figure of this bench by a tenth of
* its margin.
iidle vwl 0 0.11u
cidle vwl 0 0.8p

* Every operating point goes through gmin stepping, because the direct attempt stops on a singular matrix at an
* internal node of a resistor or a PSP transistor. Steps of 3 took fewer iterations than ngspice's default of 10.
.options gminfactor=3
