Ridvane start-up: supplies ramp in 10 us, VDDH first (hf) and VDDH 1 us after VDD (lf), EN low
.include lib/startup_frame.sp

* EN LOW, ADDRESS 0
x_hf vdd_hf vddh_hf 0 vwl_hf wl0_hf wl1_hf wl2_hf wl3_hf wl4_hf wl5_hf wl6_hf wl7_hf wl8_hf wl9_hf wl10_hf
+ wl11_hf wl12_hf wl13_hf wl14_hf wl15_hf startup_bench
x_lf vdd_lf vddh_lf 0 vwl_lf wl0_lf wl1_lf wl2_lf wl3_lf wl4_lf wl5_lf wl6_lf wl7_lf wl8_lf wl9_lf wl10_lf
+ wl11_lf wl12_lf wl13_lf wl14_lf wl15_lf startup_bench

.save v(vdd_hf) v(vddh_hf) v(vdd_lf) v(vddh_lf) v(vwl_hf) v(vwl_lf)
+ v(wl0_hf) v(wl1_hf) v(wl2_hf) v(wl3_hf) v(wl4_hf) v(wl5_hf) v(wl6_hf) v(wl7_hf) v(wl8_hf) v(wl9_hf) v(wl10_hf) v(wl11_hf) v(wl12_hf) v(wl13_hf) v(wl14_hf) v(wl15_hf)
+ v(wl0_lf) v(wl1_lf) v(wl2_lf) v(wl3_lf) v(wl4_lf) v(wl5_lf) v(wl6_lf) v(wl7_lf) v(wl8_lf) v(wl9_lf) v(wl10_lf) v(wl11_lf) v(wl12_lf) v(wl13_lf) v(wl14_lf) v(wl15_lf)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n 23.5u
wrdata startup.dat v(vdd_hf) v(vddh_hf) v(vdd_lf) v(vddh_lf) v(vwl_hf) v(vwl_lf) v(wl0_hf) v(wl1_hf) v(wl2_hf) v(wl3_hf) v(wl4_hf) v(wl5_hf) v(wl6_hf) v(wl7_hf) v(wl8_hf) v(wl9_hf) v(wl10_hf) v(wl11_hf) v(wl12_hf) v(wl13_hf) v(wl14_hf) v(wl15_hf) v(wl0_lf) v(wl1_lf) v(wl2_lf) v(wl3_lf) v(wl4_lf) v(wl5_lf) v(wl6_lf) v(wl7_lf) v(wl8_lf) v(wl9_lf) v(wl10_lf) v(wl11_lf) v(wl12_lf) v(wl13_lf) v(wl14_lf) v(wl15_lf)
.endc

.include ../build/bench/hv_startup.inc
.end
