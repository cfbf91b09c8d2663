Ridvane trim transient: the trim engine's RTL trims the regulator with VREF 5% low, and the store keeps its code
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../netlist/ridvane_ldo.spice

* SUPPLIES, REFERENCE AND BIAS
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vref vref_source 0 1.14
rref vref_source vref 10k
cref vref 0 1p
ibias vddh ibias 5u
rbias vddh ibias 100meg

* TESTER LEVEL ON THE PAD
vtest vtest_source 0 2.5
rtest vtest_source vtest 50
ctest vtest 0 0.3p
xpad vtest bondpad

* RESET AND START
vrstn rstn_in 0 pwl(0 0 100n 0 100.1n {vdd})
vstart start_in 0 pwl(0 0 200n 0 200.1n {vdd} 1u {vdd} 1.0001u 0)
xbuf_rstn rstn rstn_in vdd 0 sg13g2_buf_4
xbuf_start start start_in vdd 0 sg13g2_buf_4

* ENGINE CLOCK
* CLK reaches only the engine's RTL, so it comes from a digital oscillator (rising edges at 50 ns and every 100 ns
* after). A clock through a stdcell buffer gave the same code and rail at about ten times the cost, because every
* edge put short steps on the whole regulator.
vclock_control clock_control 0 0
aclock clock_control clk_d clock
.model clock d_osc(cntl_array=[-1 1] freq_array=[10meg 10meg] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p)

* TRIM ENGINE AND STORE
* Icarus runs the engine's RTL with the store around it. The wrapper sends TRIM4 inverted, because d_cosim holds
* its outputs at zero through the operating point, and the inverter below restores it.
ain [rstn start cmpout] [rstn_d start_d cmpout_d] logic_in
aengine [clk_d rstn_d start_d cmpout_d]
+ [trim4_b_d trim3_d trim2_d trim1_d trim0_d cmpen_d done_d code4_d code3_d code2_d code1_d code0_d] engine
atrim4 trim4_b_d trim4_d restore
aout [trim4_d trim3_d trim2_d trim1_d trim0_d cmpen_d] [t4_in t3_in t2_in t1_in t0_in cmpen_in] logic_out
aobserve [done_d code4_d code3_d code2_d code1_d code0_d] [done code4 code3 code2 code1 code0] logic_out
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model engine d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/ridvane_trim_store.vvp"] delay=100p
.model restore d_inverter(rise_delay=1p fall_delay=1p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

* TRIM CODE AND COMPARATOR ENABLE
xbuf_t0 trim0 t0_in vdd 0 sg13g2_buf_4
xbuf_t1 trim1 t1_in vdd 0 sg13g2_buf_4
xbuf_t2 trim2 t2_in vdd 0 sg13g2_buf_4
xbuf_t3 trim3 t3_in vdd 0 sg13g2_buf_4
xbuf_t4 trim4 t4_in vdd 0 sg13g2_buf_4
xbuf_cmpen cmpen cmpen_in vdd 0 sg13g2_buf_4

* IDLE ROWS
* The idle rows stand in as their rail load, the idle bench's 0.11 uA at fast_hot and 0.8 pF, as in the trim frame.
iidle vwl 0 0.11u
cidle vwl 0 0.8p

* REGULATOR AND COMPARATOR
xldo vdd vddh 0 trim0 trim1 trim2 trim3 trim4 vref ibias vwl vwl nbias railok vwl ridvane_ldo
xcmp vdd vddh 0 nbias vwl vtest cmpen cmpout ridvane_cmp
xcmpload cmpout_load cmpout vdd 0 sg13g2_inv_1

* The engine starts at the first clock with START high (250 ns) and ends 192 clocks later. The store loads the code
* as DONE rises, and the rail is averaged from 3.5 to 4.0 us after that. libvvp runs once in a process, so the deck
* has a single analysis, and its operating point is the transient's own. XSPICE cuts trtol to 1 for the whole
* circuit, and xtrtol keeps the default of the other benches. The step is held to 10 ns, because Icarus cannot go
* back in time: at fast_hot and fast_cold a 20 ns step that ngspice rejected after the engine's clock edge at 9.85 us
* stopped the run ('time reversal').
.control
set num_threads=1
set xtrtol=7
save v(vwl) v(vdd) v(start) v(done) v(cmpout) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)
save v(code0) v(code1) v(code2) v(code3) v(code4)
tran 50n 23.6u 0 10n
if length(time) > 1 and time[length(time)-1] > 23.59e-6
else
  echo "trim_transient: the transient did not reach 23.6 us"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata trim_transient.dat v(vwl) v(vdd) v(cmpout) v(done) v(trim0) v(trim1) v(trim2) v(trim3) v(trim4)

let logic = v(vdd)[0]
let last = length(time) - 1

* START AND DONE
let start_high = v(start) gt logic/2
let done_high = v(done) gt logic/2
if vecmax(start_high) > 0.5 and vecmax(done_high) > 0.5
else
  echo "trim_transient: DONE never rose"
  quit 1
end
let start_at = vecmin(start_high*time + (1 - start_high))
let done_at = vecmin(done_high*time + (1 - done_high))
let trim_us = 1e6*(done_at - start_at)
echo "trim_us = $&trim_us"

* RAIL AFTER THE STORE
let window_start = done_at + 3.5e-6
let window_end = done_at + 4.0e-6
if time[last] > window_end - 1e-12 and done_high[last] > 0.5
else
  echo "trim_transient: DONE rose too late for the rail window, or fell"
  quit 1
end
let rail = 0
meas tran rail avg v(vwl) from=$&window_start to=$&window_end
if rail > 2.0 and rail < 3.0
else
  echo "trim_transient: no rail in regulation after the store"
  quit 1
end

* CODES AT THE END OF THE RECORD
let code = 0
let stored = 0
foreach bit 4 3 2 1 0
  let code = 2*code + (v(code$bit)[last] gt logic/2)
  let stored = 2*stored + (v(trim$bit)[last] gt logic/2)
end
echo "code = $&code"
echo "stored = $&stored"
if code = stored
else
  echo "trim_transient: TRIM does not carry CODE after the store"
  quit 1
end
let err_mv = 1000*abs(rail - 2.5)
echo "err_mv = $&err_mv"
.endc
.end
