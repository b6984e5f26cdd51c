* rate bench: untrimmed rate and supply current at 1 uA, code 16
* ==============================================================================
* rate.sp   Untrimmed rate, supply current and reset level
* ==============================================================================
.include fixture.sp
.include reference_sink.sp
.ic v(xdut.node)={vdd} v(spike)=0 v(xdut.reset_n)={vdd} v(xdut.cmp)=0

.control
set num_threads=1
save v(spike) v(xdut.node) v(xdut.vth) v(xdut.cmp) v(xdut.reset_n) v(vdd) i(vdd) i(vrefm)
tran 5n 15u
let half = 0.5*v(vdd)[length(v(vdd))-1]
let supply = v(vdd)[length(v(vdd))-1]

* each meas starts from a value that a failed one cannot leave
let t_first = -1
let t_last = -1
let t_open = -1
let i_vdd = 1
let i_iref = -1
let node_start = -1
let node_low = -1

* rate over 8 whole periods
meas tran t_first when v(spike)=$&half rise=3
meas tran t_last  when v(spike)=$&half rise=11

* supply current less the pd and iref currents and the reference sink's
* 1 uA setting, which the bench also draws from vdd
if t_first > 0 and t_last > t_first
  meas tran i_vdd  avg i(vdd)   from=$&t_first to=$&t_last
  meas tran i_iref avg i(vrefm) from=$&t_first to=$&t_last
  meas tran node_low min v(xdut.node) from=$&t_first to=$&t_last
end

* node start level once the reset switch has opened (release kick included)
meas tran t_open when v(xdut.reset_n)=$&half rise=5
if t_open > 0
  let t_start = t_open + 3n
  meas tran node_start find v(xdut.node) at=$&t_start
end

* dead time: node crossing vth to reset_n release, over the 8 measured
* periods, with the comparator's share to the rise of cmp
let diff = v(xdut.node) - v(xdut.vth)
let dead_sum = 0
let trip_sum = 0
let dead_count = 0
let cycle = 3
while cycle < 11
  let t_cross = -1
  let t_cmp = -1
  let t_release = -1
  meas tran t_cross when diff=0 fall=$&cycle
  if t_cross > 0
    meas tran t_cmp when v(xdut.cmp)=$&half rise=1 from=$&t_cross
    meas tran t_release when v(xdut.reset_n)=$&half rise=1 from=$&t_cross
  end
  if t_cross > 0 and t_cmp > t_cross and t_release > t_cmp
    let dead_sum = dead_sum + (t_release - t_cross)
    let trip_sum = trip_sum + (t_cmp - t_cross)
    let dead_count = dead_count + 1
  end
  let cycle = cycle + 1
end
if dead_count = 8
  let dead_time_ns = 1e9*dead_sum/dead_count
  let trip_ns = 1e9*trip_sum/dead_count
  print dead_time_ns trip_ns
else
  echo "dead_time_failed = 1"
end

if t_first > 0 and t_last > t_first and i_vdd < 0 and i_iref >= 0
  let rate_mhz = 8/(t_last - t_first)/1e6
  let supply_ua = 1e6*(-i_vdd - 1e-6 - i_iref - 1e-6)
  print rate_mhz supply_ua
else
  echo "rate_failed = 1"
end
if t_open > 0 and node_start > 0 and node_low > 0
  let start_below_vdd_mv = 1000*(supply - node_start)
  print start_below_vdd_mv node_low
end
wrdata rate_wave.txt v(xdut.node) v(spike) v(xdut.reset_n)
.endc
.end
