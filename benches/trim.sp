Ridvane trim: successive approximation on settled points, then the trimmed rail over temperature and VDDH
.include lib/trim_frame.sp

* A missing vector makes every comparison false, so each check below fails in its else branch. A rail outside
* 2.0 to 3.0 V means the regulator is out of regulation. Either ends the run with exit 1.
* Each code change costs a full operating point, because a DC sweep cannot follow the trim shifters and the loop
* through a code step. Temperature and VDDH steps can be followed, so those are swept from one operating point.
.control
set num_threads=1
let logic_level = @vvdd[dc]
set logic = "$&logic_level"

* REACH AT THE CORNER
foreach level 1 0
  let input = $level*$logic
  foreach bit 0 1 2 3 4
    alter vt$bit dc=$&input
  end
  destroy all
  op
  let rail = v(vwl)
  if rail > 2.0 and rail < 3.0
  else
    echo "trim: no settled rail with every trim bit at $level"
    quit 1
  end
  if $level = 1
    let reach_mv = 1000*(rail - 2.5)
    echo "reach_up_mv = $&reach_mv"
  else
    let reach_mv = 1000*(2.5 - rail)
    echo "reach_down_mv = $&reach_mv"
  end
end

* SEARCH AT 27 C AND VDDH 3.3 V
option temp=27
alter vvddh dc=3.3
set code = 0
set weight = 16
foreach bit 4 3 2 1 0
  alter vt$bit dc=$logic
  destroy all
  op
  if v(vwl) > 2.0 and v(vwl) < 3.0
  else
    echo "trim: no settled rail while deciding bit $bit"
    quit 1
  end
  if v(cmpout) > 0.5*v(vdd)
    alter vt$bit dc=0
  else
    let sum = $code + $weight
    set code = "$&sum"
    let error_mv = 1000*abs(v(vwl) - 2.5)
    set err27 = "$&error_mv"
  end
  let half = $weight/2
  set weight = "$&half"
end
echo "trim_code = $code"

* ERROR AT THE STORED CODE
* The last trial that kept its bit ran at the stored code. Only a search that keeps no bit needs one more point.
if $code = 0
  destroy all
  op
  if v(vwl) > 2.0 and v(vwl) < 3.0
  else
    echo "trim: no settled rail at the stored code"
    quit 1
  end
  let error_mv = 1000*abs(v(vwl) - 2.5)
  set err27 = "$&error_mv"
end
echo "err27_mv = $err27"

* STORED CODE OVER TEMPERATURE AND VDDH
* VDDH is the inner sweep and temperature the outer one, from 125 C down to -40 C at 11 points. 27 C is not one of
* them, so the error at 27 C and 3.3 V is taken in as well.
destroy all
dc vvddh 3.0 3.6 0.3 temp 125 -40 -16.5
if length(v(vwl)) = 33 and vecmin(v(vwl)) > 2.0 and vecmax(v(vwl)) < 3.0
else
  echo "trim: no settled rail from 125 to -40 C at VDDH 3.0 to 3.6 V"
  quit 1
end
let error_mv = 1000*vecmax(abs(v(vwl) - 2.5))
if error_mv > $err27
  set worst = "$&error_mv"
else
  set worst = $err27
end
echo "errfull_mv = $worst"

* RAILOK must stay high wherever the trimmed rail regulates. At DC the row hold sits disarmed, so this shows that nothing
* re-arms it over temperature and VDDH, not the margin of its window.
let railok_ratio = vecmin(v(railok)/v(vwl))
echo "railok_ratio = $&railok_ratio"
.endc
.end
