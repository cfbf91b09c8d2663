* REGULATOR, IDLE ROWS AND TRIM COMPARATOR IN THEIR BENCH
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../netlist/ridvane_ldo.spice
.include ../../netlist/ridvane_rows.spice
.include ridvane_array.sp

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

* COMPARATOR ENABLED, ROWS IDLE
xbuf_cmpen cmpen vdd vdd 0 sg13g2_buf_4
xbuf_a0 a0 0 vdd 0 sg13g2_buf_4
xbuf_a1 a1 0 vdd 0 sg13g2_buf_4
xbuf_a2 a2 0 vdd 0 sg13g2_buf_4
xbuf_a3 a3 0 vdd 0 sg13g2_buf_4
xbuf_en en 0 vdd 0 sg13g2_buf_4

* REGULATOR, ROWS AND COMPARATOR
xldo vdd vddh 0 trim0 trim1 trim2 trim3 trim4 vref ibias vwl vwl nbias railok vwl ridvane_ldo
xrows vdd vwl 0 a0 a1 a2 a3 en railok wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 ridvane_rows
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 ridvane_array
xcmp vdd vddh 0 nbias vwl vtest cmpen cmpout ridvane_cmp
xcmpload cmpout_load cmpout vdd 0 sg13g2_inv_1

* Every operating point goes through gmin stepping, because the direct attempt stops on a singular matrix at the
* noise node of a PSP transistor. Steps of 3 took 25,305 iterations over one run of the trim bench at each of the
* five corners, against 27,879 with ngspice's default of 10.
.options gminfactor=3
