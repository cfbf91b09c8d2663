Ridvane trim latch write: every trim shifter flips against its held state and back
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../netlist/ridvane_ldo.spice


* SUPPLIES, REFERENCE AND BIAS
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddh}
vref vref_source 0 1.2
rref vref_source vref 10k
cref vref 0 1p
ibias vddh ibias 5u
rbias vddh ibias 100meg

* CODE 10101, ITS COMPLEMENT AT 0.5 US, BACK AT 2 US
vt0 t0_in 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0 2u 0 2.0001u {vdd})
vt1 t1_in 0 pwl(0 0 0.5u 0 0.5001u {vdd} 2u {vdd} 2.0001u 0)
vt2 t2_in 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0 2u 0 2.0001u {vdd})
vt3 t3_in 0 pwl(0 0 0.5u 0 0.5001u {vdd} 2u {vdd} 2.0001u 0)
vt4 t4_in 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0 2u 0 2.0001u {vdd})
xbuf_t0 trim0 t0_in vdd 0 sg13g2_buf_4
xbuf_t1 trim1 t1_in vdd 0 sg13g2_buf_4
xbuf_t2 trim2 t2_in vdd 0 sg13g2_buf_4
xbuf_t3 trim3 t3_in vdd 0 sg13g2_buf_4
xbuf_t4 trim4 t4_in vdd 0 sg13g2_buf_4

* REGULATOR WITH ITS TAP TREE
xldo vdd vddh 0 trim0 trim1 trim2 trim3 trim4 vref ibias vwl vwl nbias railok vwl ridvane_ldo

* A flip counts once the rising output is within 10% of the swing from its high level and the falling one within
* 10% of its low level (the clamp), both within 1 us of the TRIM pin crossing VDD/2. The levels are the ones held
* at time zero. In let, > is a redirection, so the comparisons there use gt and lt.
.control
set num_threads=1
set limit = 1e-6
set complement = b
tran 0.1n 3.5u 0 2n
if length(time) > 1 and time[length(time)-1] > 3.49e-6
else
  echo "trim_write: the transient did not reach 3.5 us"
  quit 1
end

let logic = v(vdd)[0]
set failures = 0
set slowest = 0
foreach bit 0 1 2 3 4
  let out = v(xldo.t$bit)
  let outb = v(xldo.t$bit$complement)
  let pin = v(trim$bit)

  * HELD LEVELS
  let out_held_high = out[0] gt outb[0]
  let high = out_held_high*out[0] + (1 - out_held_high)*outb[0]
  let low = out_held_high*outb[0] + (1 - out_held_high)*out[0]
  let upper = low + 0.9*(high - low)
  let lower = low + 0.1*(high - low)

  foreach edge 1 2
    if $edge = 1
      let out_rises = 1 - out_held_high
      let start = 0
    else
      let out_rises = out_held_high
      let start = 1.25e-6
    end

    * PIN EDGE
    let after = time ge start
    if out_rises
      let crossed = after * (pin gt logic/2)
    else
      let crossed = after * (pin lt logic/2)
    end
    let pin_time = vecmin(crossed*time + (1 - crossed))

    * BOTH OUTPUTS
    let window = (time ge pin_time) * (time le pin_time + $limit)
    if out_rises
      let out_done = window * (out gt upper)
      let outb_done = window * (outb lt lower)
    else
      let out_done = window * (out lt lower)
      let outb_done = window * (outb gt upper)
    end
    let out_time = vecmin(out_done*time + (1 - out_done))
    let outb_time = vecmin(outb_done*time + (1 - outb_done))
    let out_later = out_time gt outb_time
    let flip = out_later*out_time + (1 - out_later)*outb_time - pin_time

    if pin_time < 1 and flip < $limit
      let flip_ns = 1e9*flip
      echo "bit $bit, edge $edge: flipped in $&flip_ns ns"
      if flip_ns > $slowest
        set slowest = "$&flip_ns"
      end
    else
      echo "bit $bit, edge $edge: no flip within 1 us"
      let count = $failures + 1
      set failures = "$&count"
    end
  end
end
echo "failures = $failures"
echo "slowest_flip_ns = $slowest"
.endc
.end
