* rate bench: untrimmed rate and supply current at 1 uA, code 16
* ==============================================================================
* rate.sp   Untrimmed rate, supply current and reset level
* ==============================================================================
.include fixture.sp
.ic v(xdut.node)={vdd}

.control
save v(spike) v(xdut.node) v(xdut.reset_n) v(vdd) i(vdd) i(vrefm)
tran 5n 15u
let half = 0.5*v(vdd)[length(v(vdd))-1]
let supply = v(vdd)[length(v(vdd))-1]

* rate over 8 whole periods
meas tran t_first when v(spike)=$&half rise=3
meas tran t_last  when v(spike)=$&half rise=11
let rate_mhz = 8/(t_last - t_first)/1e6

* supply current less the pd and iref currents
meas tran i_vdd  avg i(vdd)   from=$&t_first to=$&t_last
meas tran i_iref avg i(vrefm) from=$&t_first to=$&t_last
let supply_ua = 1e6*(-i_vdd - 1e-6 - i_iref)

* node start level once the reset switch has opened (release kick included)
meas tran t_open when v(xdut.reset_n)=$&half rise=5
let t_start = t_open + 3n
meas tran node_start find v(xdut.node) at=$&t_start
let start_below_vdd_mv = 1000*(supply - node_start)
meas tran node_low min v(xdut.node) from=$&t_first to=$&t_last

print rate_mhz supply_ua start_below_vdd_mv node_low
wrdata rate_wave.txt v(xdut.node) v(spike) v(xdut.reset_n)
.endc
.end
