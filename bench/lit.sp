* lit bench: calibration rate with 3 uA in the photodiode against a dark photodiode
* ==============================================================================
* lit.sp   Calibration with the photodiode lit
* ==============================================================================
.include fixture.sp
.include reference_sink.sp
.ic v(xdut.node)={vdd} v(spike)=0 v(xdut.reset_n)={vdd} v(xdut.cmp)=0

.control
save v(spike) v(vdd) v(pd)
set failed = 0
alterparam calv = 1

* Each run is rated over 2 whole periods after two, as in the steering
* bench. The stop time leaves room for 5 spikes at 0.70 MHz/uA.
foreach current 0 3u
  alterparam ipd = $current
  reset
  tran 5n 7.7u 0 2n
  let half = 0.5*v(vdd)[length(v(vdd))-1]
  let t_first = -1
  let t_last = -1
  let pd_level = -1
  meas tran t_first when v(spike)=$&half rise=3
  meas tran t_last  when v(spike)=$&half rise=5
  if t_first > 0 and t_last > t_first
    meas tran pd_level avg v(pd) from=$&t_first to=$&t_last
    if pd_level <= -1
      set failed = 1
    end
    let gain = 2/(t_last - t_first)/1e-6
  else
    let gain = 0
    set failed = 1
  end
  if $current = 0
    set gain_dark = "$&gain"
  else
    let gain_lit = gain
    let pd_pin_3u_v = pd_level
  end
end

if $failed = 0 and $gain_dark > 0
  let lit_shift_pct = 100*(gain_lit/$gain_dark - 1)
  let pd_pin_3u_mv = 1e3*pd_pin_3u_v
  print lit_shift_pct pd_pin_3u_mv
else
  echo "lit: a measure failed, no figures"
end
.endc
.end
