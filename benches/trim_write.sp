Ridvane trim latch write: every trim shifter flips against its held state and back
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../netlist/ridvane_ldo.spice

.param twrite=0.5u tback=2u tend=3.5u

* SUPPLIES, REFERENCE AND BIAS
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vref vref_source 0 1.2
rref vref_source vref 10k
cref vref 0 1p
ibias vddh ibias 5u
rbias vddh ibias 100meg

* TRIM CODE 10101, COMPLEMENT AT TWRITE, BACK AT TBACK
vt0 t0_in 0 pwl(0 {vdd} {twrite} {vdd} {twrite+100p} 0 {tback} 0 {tback+100p} {vdd})
vt1 t1_in 0 pwl(0 0 {twrite} 0 {twrite+100p} {vdd} {tback} {vdd} {tback+100p} 0)
vt2 t2_in 0 pwl(0 {vdd} {twrite} {vdd} {twrite+100p} 0 {tback} 0 {tback+100p} {vdd})
vt3 t3_in 0 pwl(0 0 {twrite} 0 {twrite+100p} {vdd} {tback} {vdd} {tback+100p} 0)
vt4 t4_in 0 pwl(0 {vdd} {twrite} {vdd} {twrite+100p} 0 {tback} 0 {tback+100p} {vdd})
xbuf_t0 trim0 t0_in vdd 0 sg13g2_buf_4
xbuf_t1 trim1 t1_in vdd 0 sg13g2_buf_4
xbuf_t2 trim2 t2_in vdd 0 sg13g2_buf_4
xbuf_t3 trim3 t3_in vdd 0 sg13g2_buf_4
xbuf_t4 trim4 t4_in vdd 0 sg13g2_buf_4

* REGULATOR WITH ITS TAP TREE
xldo vdd vddh 0 trim0 trim1 trim2 trim3 trim4 vref ibias vwl vwl nbias ridvane_ldo

* A flip counts when the rising output is within 10% of the swing from VDDH and the falling one within 10% of the
* clamp level, both within 1 us of the TRIM pin crossing VDD/2. The levels are those held at time zero.
.control
set num_threads=1
set limit_s = 1e-6
set complement = b
tran 0.1n 3.5u 0 2n
if length(time) > 1
else
  echo "trim_write: no transient"
  quit 1
end
if time[length(time)-1] < 3.49e-6
  echo "trim_write: transient stopped early"
  quit 1
end

let logic = v(vdd)[0]
set failures = 0
set slowest = 0
foreach bit 0 1 2 3 4
  let out = v(xldo.t$bit)
  let outb = v(xldo.t$bit$complement)
  let pin = v(trim$bit)
  let out_held_high = out[0] gt outb[0]
  let high = out_held_high*out[0] + (1 - out_held_high)*outb[0]
  let low = out_held_high*outb[0] + (1 - out_held_high)*out[0]
  let upper = low + 0.9*(high - low)
  let lower = low + 0.1*(high - low)

  foreach edge 1 2
    * direction of this edge: OUT rises when it was low before it
    if $edge = 1
      let out_rises = 1 - out_held_high
      let start = 0.4e-6
    else
      let out_rises = out_held_high
      let start = 1.9e-6
    end

    * pin edge
    let window = time ge start
    if out_rises
      let crossed = window * (pin gt logic/2)
    else
      let crossed = window * (pin lt logic/2)
    end
    let pin_time = vecmin(crossed*time + (1 - crossed)*1)

    * both outputs
    let window = (time ge pin_time) * (time le pin_time + $limit_s)
    if out_rises
      let out_done = window * (out gt upper)
      let outb_done = window * (outb lt lower)
    else
      let out_done = window * (out lt lower)
      let outb_done = window * (outb gt upper)
    end
    let out_time = vecmin(out_done*time + (1 - out_done)*1)
    let outb_time = vecmin(outb_done*time + (1 - outb_done)*1)
    let out_later = out_time gt outb_time
    let flip_s = out_later*out_time + (1 - out_later)*outb_time - pin_time
    if pin_time < 1 and flip_s < $limit_s
      let flip_ns = 1e9*flip_s
      echo "bit $bit edge $edge: $&flip_ns ns"
      if flip_ns > $slowest
        set slowest = "$&flip_ns"
      end
    else
      echo "bit $bit edge $edge: no flip"
      let count = $failures + 1
      set failures = "$&count"
    end
  end
end
echo "failures = $failures"
echo "slowest_flip_ns = $slowest"
.endc
.end
