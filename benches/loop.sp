Ridvane regulator loop gain, loop broken between the rail and the string
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../netlist/ridvane_ldo.spice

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

* IDLE ROWS
* The idle rows stand in as their rail load, the idle bench's 0.11 uA at fast_hot and 0.8 pF, as in the trim frame.
iidle vwl 0 0.11u
cidle vwl 0 0.8p

* REGULATOR AND LOAD
xldo vdd vddh 0 trim0 trim1 trim2 trim3 trim4 vref ibias vwl str nbias railok vwl ridvane_ldo
Iload vwl 0 dc {iload}

* LOOP BREAK
* The inductor closes the loop at DC only, and the test signal reaches the string through the capacitor.
lbreak vwl str 1e3
cinject str inject 1e3
vinject inject 0 dc 0 ac 1

* With KLU the operating point of code 00000 at slow_cold fails both kinds of gmin stepping and source stepping at no
* load and 10 uA, and the transient fallback ends with the pass gate at VSS. Sparse finds it by gmin stepping.
.options sparse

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
