Ridvane start-up: supplies ramp in 10 us, VDDH first (hf), then VDD 1 us ahead of VDDH (lf), EN low
.include lib/startup_frame.sp

* EN LOW, ADDRESS 0
* In the VDDH-first order VDD ramps from 11 to 21 us, so the VDD-absent detector holds the rows alone once the
* row hold has released.
.param vdd_start=11u
xstart vdd vddh 0 vwl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 startup_bench

.save v(vdd) v(vddh) v(vwl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

* VDDH FIRST
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n 22.5u
wrdata startup_hf.dat v(vdd) v(vddh) v(vwl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.endc
.include ../build/bench/hv_startup.inc

* VDD FIRST
* VDD passes the VDD-absent detector's 0.8 V while VDDH is still under 2.5 V, so the overshoot meets the row
* hold alone.
.control
alterparam vdd_start=0
reset
tran 50n 16u
wrdata startup_lf.dat v(vdd) v(vddh) v(vwl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.endc
.include ../build/bench/hv_startup.inc
.end
