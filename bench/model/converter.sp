* model converter deck: whole converter at 1 uA in the photodiode, two trim codes
* ==============================================================================
* converter.sp   Converter rate at 1 uA for the model comparison
* ==============================================================================
.include ../fixture.sp
.include ../reference_sink.sp
.ic v(xdut.node)={vdd} v(spike)=0 v(xdut.reset_n)={vdd} v(xdut.cmp)=0

.control
set num_threads=1
save v(spike) v(vdd)
set codes = ( 16 )
foreach code $codes
  alterparam code = $code
  reset
  tran 5n 15u
  let half = 0.5*v(vdd)[0]

  * rate over 8 whole periods, each meas from a value a failed one cannot leave
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(spike)=$&half rise=3
  meas tran t_last  when v(spike)=$&half rise=11
  if t_first > 0 and t_last > t_first
    let rate = 8/(t_last - t_first)
    echo "rate_$code = $&rate"
  else
    echo "converter: a measure failed at code $code"
  end
end
.endc
.end
