* steering bench: reference path against photodiode path, and calibration with the photodiode lit
* ==============================================================================
* steering.sp   Reference path against photodiode path
* ==============================================================================
.include fixture.sp
.ic v(xdut.node)={vdd}

.control
save v(spike) v(vdd) i(vrefm) v(pd) v(iref)

* photodiode path: cal = 0, 1 uA in pd, reference present and steered away
alterparam calv = 0
alterparam ipd = 1u
reset
tran 5n 14.5u
let half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran t_first when v(spike)=$&half rise=3
meas tran t_last  when v(spike)=$&half rise=11
let gain = 8/(t_last - t_first)/1e-6
set gain_pd = "$&gain"

* reference path: cal = 1, reference on the node, photodiode dark
alterparam calv = 1
alterparam ipd = 0
reset
tran 5n 14.5u
let half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran t_first when v(spike)=$&half rise=3
meas tran t_last  when v(spike)=$&half rise=11
meas tran i_ref avg i(vrefm) from=$&t_first to=$&t_last
meas tran iref_pin_v avg v(iref) from=$&t_first to=$&t_last
let gain = 8/(t_last - t_first)/i_ref
set gain_ref = "$&gain"
let iref_pin_ua = 1e6*i_ref
print iref_pin_ua iref_pin_v

* reference path with the photodiode at 3 uA
alterparam ipd = 3u
reset
tran 5n 14.5u
let half = 0.5*v(vdd)[length(v(vdd))-1]
meas tran t_first when v(spike)=$&half rise=3
meas tran t_last  when v(spike)=$&half rise=11
meas tran i_lit avg i(vrefm) from=$&t_first to=$&t_last
meas tran pd_pin_3u_v avg v(pd) from=$&t_first to=$&t_last
let gain_lit = 8/(t_last - t_first)/i_lit

let path_diff_pct = 100*($gain_ref/$gain_pd - 1)
let lit_shift_pct = 100*(gain_lit/$gain_ref - 1)
print path_diff_pct lit_shift_pct pd_pin_3u_v
.endc
.end
