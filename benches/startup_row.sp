Ridvane power-up with a row addressed: supplies ramp in 10 us, VDD 1 us after VDDH (ovr), then VDD 1 us ahead of VDDH (lfr), EN high
.include lib/startup_frame.sp

* Where the VDD-absent detector flips and the addressed row rises at once, trtol alone is not enough.
.options vntol=1e-7 abstol=1e-13

* ROW 5 ADDRESSED THROUGH POWER-UP
* VDD passes the VDD-absent detector's 0.8 V as the rail first reaches 2.5 V, so the hold passes from one
* detector to the other during the overshoot.
.param vdd_start=2u
xstart vdd vddh vdd vwl wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 startup_bench

.save v(vdd) v(vddh) v(vwl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)

* VDD 1 US AFTER VDDH
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50n 16u
wrdata startup_ovr.dat v(vdd) v(vddh) v(vwl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.endc

* VDD FIRST
.control
alterparam vdd_start=0
reset
tran 50n 16u
wrdata startup_lfr.dat v(vdd) v(vddh) v(vwl) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.endc
.end
