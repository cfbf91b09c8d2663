Ridvane row hold alone: armed as VDDH rises through its detector, released once FB has sat inside the window, and armed again after a VDDH dip
.param fb_mv=0

* SUPPLIES, REFERENCE AND BIAS
* VDDH rises through the detector at the 0.33 V/us of a 10 us ramp. The rail is a source here, and FB stands for the
* regulated tap, offset by fb_mv.
* After the release VDDH dips to 2.4 V and comes back at the same rate, with the rail sagging under it.
vvddh vddh 0 pwl(0 2.6 0.2u 2.6 {0.2u + (vddh - 2.6)*3u} {vddh} 5u {vddh} 5.5u 2.4 6u 2.4 {6u + (vddh - 2.4)*3u} {vddh})
vwl vwl 0 pwl(0 2.5 5u 2.5 5.5u 2.3 6u 2.3 6.6u 2.5)
ibias vddh ibias 5u
rbias vddh ibias 100meg
xbias vddh 0 ibias nbias ridvane_bias
vref vref_source 0 1.2
rref vref_source vref 10k
cref vref 0 1p
vfb fb_source 0 {1.2 + fb_mv/1000}
rfb fb_source fb 15k

* DETECTOR AND HOLD
xvddh vddh vwl 0 nbias vref vddhok ridvane_vddhdet
xhold vwl 0 nbias vref fb vddhok ok armed ridvane_railok
cok ok 0 20f

.control
set num_threads=1
tran 10n 12u
meas tran edge_s when v(vddhok)=1.25 rise=1
meas tran armed_v min v(armed) from=1.5u to=2u
if armed_v > 2.25
else
  echo "hold: not armed by the VDDH edge"
  quit 1
end
meas tran released_s when v(ok)=1.25 rise=1 from=1.5u

* ARMED AGAIN AFTER THE DIP
meas tran again_s when v(vddhok)=1.25 rise=1 from=6u
meas tran rearmed_v max v(ok) from={again_s + 0.3u} to={again_s + 0.8u}
if rearmed_v < 0.25
else
  echo "hold: not armed again by VDDH rising after a dip"
  quit 1
end
meas tran released_again_s when v(ok)=1.25 rise=1 from={again_s}

let release_us = max(released_s - edge_s, released_again_s - again_s)*1e6
echo "release_us = $&release_us"
.endc
.end
