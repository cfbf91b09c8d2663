Ridvane trim: successive approximation on settled points, then the trimmed rail over temperature and VDDH
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../netlist/ridvane_ldo.spice
.include ../netlist/ridvane_rows.spice
.include lib/ridvane_array.sp

.param t0=0 t1=0 t2=0 t3=0 t4=0

* SUPPLIES, REFERENCE AND BIAS
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vref vref_source 0 1.2
rref vref_source vref 10k
cref vref 0 1p
ibias vddh ibias 5u
rbias vddh ibias 100meg

* TESTER LEVEL ON THE PAD
vtest vtest_source 0 2.5
rtest vtest_source vtest 50
ctest vtest 0 0.3p
xpad vtest bondpad

* TRIM CODE
vt0 t0_in 0 {t0*vdd}
vt1 t1_in 0 {t1*vdd}
vt2 t2_in 0 {t2*vdd}
vt3 t3_in 0 {t3*vdd}
vt4 t4_in 0 {t4*vdd}
xbuf_t0 trim0 t0_in vdd 0 sg13g2_buf_4
xbuf_t1 trim1 t1_in vdd 0 sg13g2_buf_4
xbuf_t2 trim2 t2_in vdd 0 sg13g2_buf_4
xbuf_t3 trim3 t3_in vdd 0 sg13g2_buf_4
xbuf_t4 trim4 t4_in vdd 0 sg13g2_buf_4

* COMPARATOR ENABLED, ROWS IDLE
xbuf_cmpen cmpen vdd vdd 0 sg13g2_buf_4
xbuf_a0 a0 0 vdd 0 sg13g2_buf_4
xbuf_a1 a1 0 vdd 0 sg13g2_buf_4
xbuf_a2 a2 0 vdd 0 sg13g2_buf_4
xbuf_a3 a3 0 vdd 0 sg13g2_buf_4
xbuf_en en 0 vdd 0 sg13g2_buf_4

* REGULATOR, ROWS AND COMPARATOR
xldo vdd vddh 0 trim0 trim1 trim2 trim3 trim4 vref ibias vwl vwl nbias ridvane_ldo
xrows vdd vwl 0 a0 a1 a2 a3 en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 ridvane_rows
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 0 ridvane_array
xcmp vdd vddh 0 nbias vwl vtest cmpen cmpout ridvane_cmp
xcmpload cmpout_load cmpout vdd 0 sg13g2_inv_1

* A missing vector makes every comparison false, so each check below fails in its else branch. A rail outside
* 2.0 to 3.0 V means the regulator is out of regulation. Either ends the run with exit 1.
* Temperatures away from 27 C are reached by sweeping from 27 C in 11 points, because an operating point of the
* idle rows at -40 C and slow process does not converge from scratch.
.control
set num_threads=1
set corner_celsius = $temp

* REACH AT THE CORNER
foreach level 1 0
  alterparam t0=$level
  alterparam t1=$level
  alterparam t2=$level
  alterparam t3=$level
  alterparam t4=$level
  reset
  destroy all
  if $corner_celsius = 27
    op
    let rail = v(vwl)
  else
    let sweep_step = ($corner_celsius - 27)/10
    dc temp 27 $corner_celsius $&sweep_step
    if length(v(vwl)) = 11
      let rail = v(vwl)[10]
    end
  end
  if rail > 2.0 and rail < 3.0
  else
    echo "trim: no settled rail with every trim bit at $level"
    quit 1
  end
  if $level = 1
    let reach_mv = 1000*(rail - 2.5)
    set reach_up = "$&reach_mv"
  else
    let reach_mv = 1000*(2.5 - rail)
    set reach_down = "$&reach_mv"
  end
end
echo "reach_up_mv = $reach_up"
echo "reach_down_mv = $reach_down"

* SEARCH AT 27 C AND VDDH 3.3 V
* reset reloads the circuit, which drops the temperature and the altered VDDH, so both are set again after every reset.
set code = 0
set weight = 16
foreach bit t4 t3 t2 t1 t0
  alterparam $bit = 1
  reset
  option temp=27
  alter vvddh dc=3.3
  destroy all
  op
  if v(vwl) > 2.0 and v(vwl) < 3.0
  else
    echo "trim: no settled rail while deciding $bit"
    quit 1
  end
  if v(cmpout) > 0.5*v(vdd)
    alterparam $bit = 0
  else
    let sum = $code + $weight
    set code = "$&sum"
  end
  let half = $weight/2
  set weight = "$&half"
end
echo "trim_code = $code"

* ERROR AT THE STORED CODE
reset
option temp=27
alter vvddh dc=3.3
destroy all
op
if v(vwl) > 2.0 and v(vwl) < 3.0
else
  echo "trim: no settled rail at the stored code"
  quit 1
end
let err27_mv = 1000*abs(v(vwl) - 2.5)
echo "err27_mv = $&err27_mv"

set worst = 0
foreach supply 3.3 3.0 3.6
  alter vvddh dc=$supply
  foreach limit -40 125
    if $limit < 0
      set step = -6.7
    else
      set step = 9.8
    end
    destroy all
    dc temp 27 $limit $step
    if length(v(vwl)) = 11 and vecmin(v(vwl)) > 2.0 and vecmax(v(vwl)) < 3.0
    else
      echo "trim: no settled rail from 27 to $limit C at VDDH $supply V"
      quit 1
    end
    let error_mv = 1000*vecmax(abs(v(vwl) - 2.5))
    if error_mv > $worst
      set worst = "$&error_mv"
    end
  end
end
echo "errfull_mv = $worst"
.endc
.end
