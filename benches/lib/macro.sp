* Ridvane in its bench: logic drivers, reference, bias, test pad and the wordline array
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../../netlist/ridvane.spice
.include ridvane_array.sp

* REFERENCE AND BIAS
vref vref_source 0 1.2
rref vref_source vref 10k
cref vref 0 1p
ibias vddh ibias 5u
rbias vddh ibias 100meg

* TEST PAD
vtest vtest_source 0 2.5
rtest vtest_source vtest 50
xpad vtest bondpad
cpad vtest 0 0.3p

* LOGIC DRIVERS
* The drivers have a supply of their own, so the macro's VDD current is its own.
edrive vdd_drive 0 vdd 0 1
xbuf_a0 a0 a0_in vdd_drive 0 sg13g2_buf_4
xbuf_a1 a1 a1_in vdd_drive 0 sg13g2_buf_4
xbuf_a2 a2 a2_in vdd_drive 0 sg13g2_buf_4
xbuf_a3 a3 a3_in vdd_drive 0 sg13g2_buf_4
xbuf_en en en_in vdd_drive 0 sg13g2_buf_4
xbuf_t0 trim0 trim0_in vdd_drive 0 sg13g2_buf_4
xbuf_t1 trim1 trim1_in vdd_drive 0 sg13g2_buf_4
xbuf_t2 trim2 trim2_in vdd_drive 0 sg13g2_buf_4
xbuf_t3 trim3 trim3_in vdd_drive 0 sg13g2_buf_4
xbuf_t4 trim4 trim4_in vdd_drive 0 sg13g2_buf_4
xbuf_cmpen cmpen cmpen_in vdd_drive 0 sg13g2_buf_4
xload_cmpout cmpout_load cmpout vdd_drive 0 sg13g2_inv_1

* MACRO AND ARRAY
xdut vdd vddh 0 a0 a1 a2 a3 en trim0 trim1 trim2 trim3 trim4 vref ibias cmpen vtest cmpout vwl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 ridvane
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 ridvane_array
