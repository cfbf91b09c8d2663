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

* TRIM CODE, SET BY ALTER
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

* Each code costs one operating point, the one of its AC analysis, which keepopinfo keeps as a plot of its own
* for the DC figures.
.control
set num_threads=1
set keepopinfo
set wr_singlescale
set wr_vecnames
let logic_level = @vvdd[dc]
set logic = "$&logic_level"

foreach code 16 0 31
  let upper = $logic*($code ge 16)
  let lower = $logic*($code eq 31)
  alter vt4 dc=$&upper
  foreach bit 0 1 2 3
    alter vt$bit dc=$&lower
  end
  destroy all
  ac dec 10 1k 1g
  let lg = -v(vwl)/v(str)
  wrdata loop_{$code}.dat lg
  setplot previous
  let pass_gate_v = v(xldo.gate)
  let vwl_dc_v = v(vwl)
  echo "code $code: pass gate $&pass_gate_v V, rail $&vwl_dc_v V"
end
.endc
.end
