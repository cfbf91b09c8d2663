Ridvane pin capacitance: each input pin stepped by an ideal source, with a known capacitor beside them
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../netlist/ridvane.spice
.include lib/ridvane_array.sp

* The inputs are driven straight from ideal sources rather than through the frame's buffers, so the charge that each
* pin draws is the current of its own source.
.param tstart=1u tgap=50n tedge=200p

* SUPPLIES, REFERENCE AND BIAS
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vref vref_source 0 1.2
rref vref_source vref 10k
cref vref 0 1p
ibias vddh ibias 5u
rbias vddh ibias 100meg

* EVENTS
* One pin moves every 50 ns: EN up, each address bit up and down, EN down, each trim bit toggled, VTEST up and
* down with CMPEN low, CMPEN up, VTEST up and down 500 ns later with the comparator settled, CMPEN down.
.param ten={tstart} ta={tstart+tgap} tendown={tstart+9*tgap} ttrim={tstart+10*tgap} tvtest={tstart+20*tgap}
.param tcmpen={tstart+22*tgap} tvtest2={tcmpen+500n} tcmpdown={tvtest2+2*tgap} tknown={tcmpdown+tgap}
.param vhigh=2.55

* PINS
vpin_en en 0 pwl(0 0 {ten} 0 {ten+tedge} {vdd} {tendown} {vdd} {tendown+tedge} 0)
vpin_a0 a0 0 pwl(0 0 {ta} 0 {ta+tedge} {vdd} {ta+tgap} {vdd} {ta+tgap+tedge} 0)
vpin_a1 a1 0 pwl(0 0 {ta+2*tgap} 0 {ta+2*tgap+tedge} {vdd} {ta+3*tgap} {vdd} {ta+3*tgap+tedge} 0)
vpin_a2 a2 0 pwl(0 0 {ta+4*tgap} 0 {ta+4*tgap+tedge} {vdd} {ta+5*tgap} {vdd} {ta+5*tgap+tedge} 0)
vpin_a3 a3 0 pwl(0 0 {ta+6*tgap} 0 {ta+6*tgap+tedge} {vdd} {ta+7*tgap} {vdd} {ta+7*tgap+tedge} 0)
vpin_trim0 trim0 0 pwl(0 0 {ttrim} 0 {ttrim+tedge} {vdd} {ttrim+tgap} {vdd} {ttrim+tgap+tedge} 0)
vpin_trim1 trim1 0 pwl(0 0 {ttrim+2*tgap} 0 {ttrim+2*tgap+tedge} {vdd} {ttrim+3*tgap} {vdd} {ttrim+3*tgap+tedge} 0)
vpin_trim2 trim2 0 pwl(0 0 {ttrim+4*tgap} 0 {ttrim+4*tgap+tedge} {vdd} {ttrim+5*tgap} {vdd} {ttrim+5*tgap+tedge} 0)
vpin_trim3 trim3 0 pwl(0 0 {ttrim+6*tgap} 0 {ttrim+6*tgap+tedge} {vdd} {ttrim+7*tgap} {vdd} {ttrim+7*tgap+tedge} 0)
vpin_trim4 trim4 0 pwl(0 {vdd} {ttrim+8*tgap} {vdd} {ttrim+8*tgap+tedge} 0 {ttrim+9*tgap} 0 {ttrim+9*tgap+tedge} {vdd})
vpin_vtest vtest 0 pwl(0 2.5 {tvtest} 2.5 {tvtest+tedge} {vhigh} {tvtest+tgap} {vhigh} {tvtest+tgap+tedge} 2.5
+ {tvtest2} 2.5 {tvtest2+tedge} {vhigh} {tvtest2+tgap} {vhigh} {tvtest2+tgap+tedge} 2.5)
vpin_cmpen cmpen 0 pwl(0 0 {tcmpen} 0 {tcmpen+tedge} {vdd} {tcmpdown} {vdd} {tcmpdown+tedge} 0)

* KNOWN CAPACITOR
* An ideal 100 fF capacitor stepped in the same way, so the measurement can check its own answer.
vpin_known known 0 pwl(0 0 {tknown} 0 {tknown+tedge} {vdd} {tknown+tgap} {vdd} {tknown+tgap+tedge} 0)
cknown known 0 100f

* MACRO, ARRAY AND CMPOUT LOAD
xdut vdd vddh 0 a0 a1 a2 a3 en trim0 trim1 trim2 trim3 trim4 vref ibias cmpen vtest cmpout vwl
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 ridvane
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 ridvane_array
xload_cmpout cmpout_load cmpout vdd 0 sg13g2_inv_1

.save v(vwl) v(a0) v(a1) v(a2) v(a3) v(en) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(cmpen) v(vtest) v(known)
+ i(vpin_a0) i(vpin_a1) i(vpin_a2) i(vpin_a3) i(vpin_en) i(vpin_trim0) i(vpin_trim1) i(vpin_trim2) i(vpin_trim3)
+ i(vpin_trim4) i(vpin_cmpen) i(vpin_vtest) i(vpin_known)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5n 2.9u
wrdata pin_capacitance.dat v(vwl) v(a0) v(a1) v(a2) v(a3) v(en) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4) v(cmpen) v(vtest) v(known) i(vpin_a0) i(vpin_a1) i(vpin_a2) i(vpin_a3) i(vpin_en) i(vpin_trim0) i(vpin_trim1) i(vpin_trim2) i(vpin_trim3) i(vpin_trim4) i(vpin_cmpen) i(vpin_vtest) i(vpin_known)
.endc
.end
