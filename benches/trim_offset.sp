Ridvane trim with the reference 5% low and 5% high: successive approximation on settled points
.include lib/trim_frame.sp

* With the exact reference every search lands on 10000 or a neighbour. About 125 mV of rail error before trim
* moves it about eight codes away, so the search has to use the range of the trim.
.control
set num_threads=1
let logic_level = @vvdd[dc]
set logic = "$&logic_level"
set worst = 0

foreach reference 1.14 1.26
  alter vref dc=$reference
  foreach bit 0 1 2 3 4
    alter vt$bit dc=0
  end

  * SEARCH
  set code = 0
  set weight = 16
  foreach bit 4 3 2 1 0
    alter vt$bit dc=$logic
    destroy all
    op
    if v(vwl) > 2.0 and v(vwl) < 3.0
    else
      echo "trim_offset: no settled rail while deciding bit $bit with VREF $reference V"
      quit 1
    end
    if v(cmpout) > 0.5*v(vdd)
      alter vt$bit dc=0
    else
      let sum = $code + $weight
      set code = "$&sum"
      let error_mv = 1000*abs(v(vwl) - 2.5)
      set error = "$&error_mv"
    end
    let half = $weight/2
    set weight = "$&half"
  end

  * ERROR AT THE STORED CODE
  if $code = 0
    destroy all
    op
    if v(vwl) > 2.0 and v(vwl) < 3.0
    else
      echo "trim_offset: no settled rail at the stored code with VREF $reference V"
      quit 1
    end
    let error_mv = 1000*abs(v(vwl) - 2.5)
    set error = "$&error_mv"
  end
  echo "VREF $reference V: code $code, error $error mV"
  if $reference < 1.2
    echo "code_vref_low = $code"
  else
    echo "code_vref_high = $code"
  end
  if $error > $worst
    set worst = $error
  end
end
echo "err27_mv = $worst"
.endc
.end
