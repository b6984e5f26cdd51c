* monitor supply bench: analog supply current of both channels at 1 uA
* ==============================================================================
* monitor_supply.sp   Supply current of the two-channel monitor
* ==============================================================================
.include monitor_fixture.sp

.control
set num_threads=1
save v(spike_rx) v(vsup) i(vsup) i(vreftx) i(vrefrx)

* ------------------------------------------------------------------------------
* Supply current, both channels at 1 uA
* ------------------------------------------------------------------------------
* Both channels run in step here, so two whole rx periods are whole tx
* periods too. The bench supply also feeds the reference setting and both
* bias currents. The setting belongs to the bench reference and is taken out
* with the pd and iref currents. The bias currents stay in.
let t_stop = 3.5/0.70e6
alterparam ipd_tx = 1u
alterparam ipd_rx = 1u
reset
tran 5n $&t_stop
let half = 0.5*v(vsup)[0]
let t_first = -1
let t_last = -1
let i_supply = 1
let i_iref_tx = -1
let i_iref_rx = -1
meas tran t_first when v(spike_rx)=$&half rise=1
meas tran t_last  when v(spike_rx)=$&half rise=3
if t_first > 0 and t_last > t_first
  meas tran i_supply  avg i(vsup)   from=$&t_first to=$&t_last
  meas tran i_iref_tx avg i(vreftx) from=$&t_first to=$&t_last
  meas tran i_iref_rx avg i(vrefrx) from=$&t_first to=$&t_last
end
if t_first > 0 and t_last > t_first and i_supply < 0 and i_iref_tx > 0 and i_iref_rx > 0
  let rx_rate_both_mhz = 2/(t_last - t_first)/1e6
  let iref_match_pct = 100*(i_iref_rx/i_iref_tx - 1)
  let monitor_supply_ua = 1e6*(-i_supply - 1e-6 - 2e-6 - i_iref_tx - i_iref_rx)
  print rx_rate_both_mhz iref_match_pct monitor_supply_ua
else
  echo "monitor_supply_failed = 1"
end
.endc
.end
