* steering bench: reference path against photodiode path, code 16, 1 uA
* ==============================================================================
* steering.sp   Reference path against photodiode path
* ==============================================================================
.include fixture.sp
.include reference_sink.sp
.ic v(xdut.node)={vdd} v(spike)=0 v(xdut.reset_n)={vdd} v(xdut.cmp)=0

.control
save v(spike) v(vdd) i(vrefm) v(pd) v(iref)
set failed = 0

* Each path is rated over 2 whole periods after two. The rate is
* deterministic: over periods 3 to 7 it differs from periods 3 to 5 by less
* than 0.003% at tt and slow (design failure 39). The stop time leaves room
* for 5 spikes at 0.70 MHz/uA. A path that gives fewer than 5 spikes in the
* run is rated from its count of spikes, so a path that delivers nothing
* reads as -100% and not as a failed measure.

* photodiode path: cal = 0, 1 uA in pd, reference present and steered away
alterparam calv = 0
alterparam ipd = 1u
reset
tran 5n 7.7u 0 2n
let half = 0.5*v(vdd)[length(v(vdd))-1]
let t_first = -1
let t_last = -1
let from = 2u
let to = 7.7u
let gain = 0
let high = v(spike) gt half
let points = length(high)
let edges = high[1,points-1] gt high[0,points-2]
let rises = mean(edges)*length(edges)
if rises >= 5
  meas tran t_first when v(spike)=$&half rise=3
  meas tran t_last  when v(spike)=$&half rise=5
  if t_first > 0 and t_last > t_first
    let gain = 2/(t_last - t_first)/1e-6
    let from = t_first
    let to = t_last
  else
    set failed = 1
  end
else
  let gain = rises/(to - from)/1e-6
end
let pd_pin_v = -1
meas tran pd_pin_v avg v(pd) from=$&from to=$&to
if pd_pin_v <= -1
  set failed = 1
end
set gain_pd = "$&gain"
set pd_pin = "$&pd_pin_v"

* reference path: cal = 1, reference on the node, photodiode dark
alterparam calv = 1
alterparam ipd = 0
reset
tran 5n 7.7u 0 2n
let half = 0.5*v(vdd)[length(v(vdd))-1]
let t_first = -1
let t_last = -1
let from = 2u
let to = 7.7u
let gain = 0
let high = v(spike) gt half
let points = length(high)
let edges = high[1,points-1] gt high[0,points-2]
let rises = mean(edges)*length(edges)
if rises >= 5
  meas tran t_first when v(spike)=$&half rise=3
  meas tran t_last  when v(spike)=$&half rise=5
  if t_first > 0 and t_last > t_first
    let gain = 2/(t_last - t_first)/1e-6
    let from = t_first
    let to = t_last
  else
    set failed = 1
  end
else
  let gain = rises/(to - from)/1e-6
end
let i_ref = 0
let iref_pin_v = -1
meas tran i_ref avg i(vrefm) from=$&from to=$&to
meas tran iref_pin_v avg v(iref) from=$&from to=$&to
if i_ref <= 0 or iref_pin_v <= -1
  set failed = 1
end
set gain_ref = "$&gain"
let x = 100*(i_ref/1e-6 - 1)
set compliance = "$&x"
set iref_pin = "$&iref_pin_v"

* figures only when every measure above succeeded
if $gain_pd <= 0
  set failed = 1
end
if $failed = 0
  let path_diff_pct = 100*($gain_ref/$gain_pd - 1)
  let iref_compliance_pct = $compliance
  let pd_pin_mv = 1e3*$pd_pin
  let iref_pin_mv = 1e3*$iref_pin
  print path_diff_pct iref_compliance_pct pd_pin_mv iref_pin_mv
else
  echo "steering: a measure failed, no figures"
end
.endc
.end
