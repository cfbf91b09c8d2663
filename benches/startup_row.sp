Ridvane power-up with a row addressed: supplies ramp in 10 us, VDD 1 us after VDDH (ovr) and VDDH 1 us after VDD (lfr), EN high
.include lib/startup_frame.sp

* Where the VDD-absent detector flips and the addressed row rises at once, trtol alone is not enough.
.options vntol=1e-7 abstol=1e-13

* ROW 5 ADDRESSED THROUGH POWER-UP
* VDD passes the VDD-absent detector's 0.8 V as the rail first reaches 2.5 V, so the hold passes from one
* detector to the other during the overshoot.
vvdd_ov vdd_ov 0 pwl(0 0 2u 0 12u {vdd})
x_ovr vdd_ov vddh_hf vdd_ov vwl_ovr wl0_ovr wl1_ovr wl2_ovr wl3_ovr wl4_ovr wl5_ovr wl6_ovr wl7_ovr wl8_ovr
+ wl9_ovr wl10_ovr wl11_ovr wl12_ovr wl13_ovr wl14_ovr wl15_ovr startup_bench
x_lfr vdd_lf vddh_lf vdd_lf vwl_lfr wl0_lfr wl1_lfr wl2_lfr wl3_lfr wl4_lfr wl5_lfr wl6_lfr wl7_lfr wl8_lfr
+ wl9_lfr wl10_lfr wl11_lfr wl12_lfr wl13_lfr wl14_lfr wl15_lfr startup_bench

.save v(vdd_ov) v(vddh_hf) v(vdd_lf) v(vddh_lf) v(vwl_ovr) v(vwl_lfr)
+ v(wl0_ovr) v(wl1_ovr) v(wl2_ovr) v(wl3_ovr) v(wl4_ovr) v(wl5_ovr) v(wl6_ovr) v(wl7_ovr) v(wl8_ovr) v(wl9_ovr) v(wl10_ovr) v(wl11_ovr) v(wl12_ovr) v(wl13_ovr) v(wl14_ovr) v(wl15_ovr)
+ v(wl0_lfr) v(wl1_lfr) v(wl2_lfr) v(wl3_lfr) v(wl4_lfr) v(wl5_lfr) v(wl6_lfr) v(wl7_lfr) v(wl8_lfr) v(wl9_lfr) v(wl10_lfr) v(wl11_lfr) v(wl12_lfr) v(wl13_lfr) v(wl14_lfr) v(wl15_lfr)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n 17u
wrdata startup.dat v(vdd_ov) v(vddh_hf) v(vdd_lf) v(vddh_lf) v(vwl_ovr) v(vwl_lfr) v(wl0_ovr) v(wl1_ovr) v(wl2_ovr) v(wl3_ovr) v(wl4_ovr) v(wl5_ovr) v(wl6_ovr) v(wl7_ovr) v(wl8_ovr) v(wl9_ovr) v(wl10_ovr) v(wl11_ovr) v(wl12_ovr) v(wl13_ovr) v(wl14_ovr) v(wl15_ovr) v(wl0_lfr) v(wl1_lfr) v(wl2_lfr) v(wl3_lfr) v(wl4_lfr) v(wl5_lfr) v(wl6_lfr) v(wl7_lfr) v(wl8_lfr) v(wl9_lfr) v(wl10_lfr) v(wl11_lfr) v(wl12_lfr) v(wl13_lfr) v(wl14_lfr) v(wl15_lfr)
.endc
.end
