* steering bench: reference path against photodiode path, and calibration with the photodiode lit
* ==============================================================================
* steering.sp   Reference path against photodiode path
* ==============================================================================
.include fixture.sp
.include reference_sink.sp
.ic v(xdut.node)={vdd} v(spike)=0 v(xdut.reset_n)={vdd} v(xdut.cmp)=0

.control
save v(spike) v(vdd) i(vrefm) v(pd) v(iref)
set failed = 0

* photodiode path: cal = 0, 1 uA in pd, reference present and steered away
alterparam calv = 0
alterparam ipd = 1u
reset
tran 5n 14.5u 0 2n
let half = 0.5*v(vdd)[length(v(vdd))-1]
let t_first = 0
let t_last = 0
meas tran t_first when v(spike)=$&half rise=3
meas tran t_last  when v(spike)=$&half rise=11
if t_last <= t_first
  set failed = 1
end
let pd_pin_v = 0
meas tran pd_pin_v avg v(pd) from=$&t_first to=$&t_last
let gain = 8/(t_last - t_first)/1e-6
set gain_pd = "$&gain"
set pd_pin = "$&pd_pin_v"

* reference path: cal = 1, reference on the node, photodiode dark
alterparam calv = 1
alterparam ipd = 0
reset
tran 5n 14.5u 0 2n
let half = 0.5*v(vdd)[length(v(vdd))-1]
let t_first = 0
let t_last = 0
meas tran t_first when v(spike)=$&half rise=3
meas tran t_last  when v(spike)=$&half rise=11
if t_last <= t_first
  set failed = 1
end
let i_ref = 0
let iref_pin_v = 0
meas tran i_ref avg i(vrefm) from=$&t_first to=$&t_last
meas tran iref_pin_v avg v(iref) from=$&t_first to=$&t_last
if i_ref <= 0
  set failed = 1
end
let gain = 8/(t_last - t_first)/1e-6
set gain_ref = "$&gain"
let x = 100*(i_ref/1e-6 - 1)
set compliance = "$&x"
set iref_pin = "$&iref_pin_v"

* reference path with the photodiode at 3 uA
alterparam ipd = 3u
reset
tran 5n 14.5u 0 2n
let half = 0.5*v(vdd)[length(v(vdd))-1]
let t_first = 0
let t_last = 0
meas tran t_first when v(spike)=$&half rise=3
meas tran t_last  when v(spike)=$&half rise=11
if t_last <= t_first
  set failed = 1
end
let pd_pin_3u_v = 0
meas tran pd_pin_3u_v avg v(pd) from=$&t_first to=$&t_last
let gain_lit = 8/(t_last - t_first)/1e-6

* figures only when every measure above succeeded
if $failed = 0
  let path_diff_pct = 100*($gain_ref/$gain_pd - 1)
  let lit_shift_pct = 100*(gain_lit/$gain_ref - 1)
  let iref_compliance_pct = $compliance
  let pd_pin_mv = 1e3*$pd_pin
  let iref_pin_mv = 1e3*$iref_pin
  let pd_pin_3u_mv = 1e3*pd_pin_3u_v
  print path_diff_pct lit_shift_pct iref_compliance_pct pd_pin_mv iref_pin_mv pd_pin_3u_mv
else
  echo "steering: a measure failed, no figures"
end
.endc
.end
