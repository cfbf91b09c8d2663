* Ridvane in its power-up bench: logic drivers, reference, bias, test pad, wordline array and supplies
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../netlist/ridvane.spice
.include ridvane_array.sp

* MACRO WITH ITS BENCH, UNTRIMMED CODE
* With sel low, EN is low and the address is 0. With sel on VDD, EN is high and row 5 is addressed.
.subckt startup_bench vdd vddh sel vwl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
vref vref_source 0 1.2
rref vref_source vref 10k
cref vref 0 1p
ibias vddh ibias 5u
rbias vddh ibias 100meg
vtest vtest_source 0 2.5
rtest vtest_source vtest 50
xpad vtest bondpad
cpad vtest 0 0.3p
xbuf_a0 a0 sel vdd 0 sg13g2_buf_4
xbuf_a1 a1 0 vdd 0 sg13g2_buf_4
xbuf_a2 a2 sel vdd 0 sg13g2_buf_4
xbuf_a3 a3 0 vdd 0 sg13g2_buf_4
xbuf_en en sel vdd 0 sg13g2_buf_4
xbuf_t0 trim0 0 vdd 0 sg13g2_buf_4
xbuf_t1 trim1 0 vdd 0 sg13g2_buf_4
xbuf_t2 trim2 0 vdd 0 sg13g2_buf_4
xbuf_t3 trim3 0 vdd 0 sg13g2_buf_4
xbuf_t4 trim4 vdd vdd 0 sg13g2_buf_4
xbuf_cmpen cmpen 0 vdd 0 sg13g2_buf_4
xload_cmpout cmpout_load cmpout vdd 0 sg13g2_inv_1
xdut vdd vddh 0 a0 a1 a2 a3 en trim0 trim1 trim2 trim3 trim4 vref ibias cmpen vtest cmpout vwl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 ridvane
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 ridvane_array
.ends startup_bench

* A detector's flip stops the run on a timestep too small with the default trtol at tt, with trtol 3 at fast_cold and
* with trtol 2 at the crossing slow_cold_apart.
.options trtol=1

* SUPPLIES
* VDDH ramps from 1 to 11 us in every order, and vdd_start sets where the 10 us ramp of VDD begins, so that a deck
* runs one order after the other by alterparam.
vvdd vdd 0 pulse(0 {vdd} {vdd_start} 10u 10u 1 2)
vvddh vddh 0 pwl(0 0 1u 0 11u {vddh})
