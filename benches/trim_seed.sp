Ridvane trim seed: rail at code 10000 and comparator trip, regulator and comparator alone
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../netlist/ridvane_ldo.spice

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

* UNTRIMMED CODE 10000, COMPARATOR ENABLED
xbuf_t0 trim0 0 vdd 0 sg13g2_buf_4
xbuf_t1 trim1 0 vdd 0 sg13g2_buf_4
xbuf_t2 trim2 0 vdd 0 sg13g2_buf_4
xbuf_t3 trim3 0 vdd 0 sg13g2_buf_4
xbuf_t4 trim4 vdd vdd 0 sg13g2_buf_4
xbuf_cmpen cmpen vdd vdd 0 sg13g2_buf_4

* REGULATOR AND COMPARATOR
xldo vdd vddh 0 trim0 trim1 trim2 trim3 trim4 vref ibias vwl vwl nbias railok vwl ridvane_ldo
xcmp vdd vddh 0 nbias vwl vtest cmpen cmpout ridvane_cmp
xcmpload cmpout_load cmpout vdd 0 sg13g2_inv_1

* At tt the comparator's output swings rail to rail within 0.25 mV of VTEST, so the trip is swept in 0.5 mV steps and
* interpolated. The window holds the trip with the rail at 10000 up to 25 mV off either way, and one
* sweep costs a single operating point.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vtest 2.46 2.525 0.5m
wrdata trim_seed.dat v(vtest) v(cmpout) v(vwl)
.endc
.end
