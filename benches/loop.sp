Ridvane regulator loop gain, loop broken between the rail and the string
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../netlist/ridvane_rows.spice
.include ../netlist/ridvane_ldo.spice
.include lib/ridvane_array.sp

.param iload=0

* SUPPLIES, REFERENCE AND BIAS
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vref vref_source 0 1.2
rref vref_source vref 10k
cref vref 0 1p
ibias vddh ibias 5u
rbias vddh ibias 100meg

* UNTRIMMED CODE 10000
xbuf_t0 trim0 0 vdd 0 sg13g2_buf_4
xbuf_t1 trim1 0 vdd 0 sg13g2_buf_4
xbuf_t2 trim2 0 vdd 0 sg13g2_buf_4
xbuf_t3 trim3 0 vdd 0 sg13g2_buf_4
xbuf_t4 trim4 vdd vdd 0 sg13g2_buf_4

* IDLE ROWS, EN LOW
xbuf_a0 a0 0 vdd 0 sg13g2_buf_4
xbuf_a1 a1 0 vdd 0 sg13g2_buf_4
xbuf_a2 a2 0 vdd 0 sg13g2_buf_4
xbuf_a3 a3 0 vdd 0 sg13g2_buf_4
xbuf_en en 0 vdd 0 sg13g2_buf_4
xrows vdd vwl 0 a0 a1 a2 a3 en railok wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 ridvane_rows
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 ridvane_array

* REGULATOR AND LOAD
xldo vdd vddh 0 trim0 trim1 trim2 trim3 trim4 vref ibias vwl str nbias railok vwl ridvane_ldo
Iload vwl 0 dc {iload}

* LOOP BREAK
* The inductor closes the loop at DC only, and the test signal reaches the string through the capacitor.
lbreak vwl str 1e3
cinject str inject 1e3
vinject inject 0 dc 0 ac 1

* The operating point fails at slow_cold with the rows present unless Newton starts near the regulated state.
* With KLU, the solver of the other benches, it still fails at slow_cold and fast_cold, so this bench keeps Sparse.
.options sparse
.nodeset v(vwl)=2.5 v(str)=2.5 v(xldo.fb)=1.2 v(nbias)=0.85

.control
set num_threads=1
op
let pass_gate_v = v(xldo.gate)
let vwl_dc_v = v(vwl)
echo "pass_gate_v = $&pass_gate_v"
echo "vwl_dc_v = $&vwl_dc_v"

ac dec 20 10 1g
let lg = -v(vwl)/v(str)
set wr_singlescale
set wr_vecnames
wrdata loop.dat lg
.endc
.end
