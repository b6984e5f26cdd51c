* monitor bench: rx rate with tx dark and lit, vdd through a bond wire
* ==============================================================================
* monitor.sp   Crosstalk between the two channels
* ==============================================================================
.include monitor_fixture.sp

.control
set num_threads=1
save v(spike_tx) v(spike_rx) v(vsup)

* The rates are compared over the same four whole rx periods, from the first
* rx spike on. The rate has no noise and the start-up is the same in both
* runs, so the ratio needs no settling. What does vary from period to period
* is where the tx resets fall: a tx reset that starts within 1 ns before an
* rx release shifts that one rx period by up to 0.25 %, and by under 0.03 %
* when it starts further away (tt). The gap from each rx release in the
* measured periods to the nearest tx reset is printed, so a figure taken
* over a hit can be recognised.
*
* Each run makes a plot of its own, so results that later runs need are
* kept in variables.
let periods = 4
let last = periods + 1
set rate_dark = -1
set rate_lit = -1
set end_dark = -1

* ------------------------------------------------------------------------------
* rx at 1 uA, tx at 30 nA
* ------------------------------------------------------------------------------
alterparam ipd_tx = 30n
alterparam ipd_rx = 1u
reset
let t_stop = (periods + 1.5)/0.70e6
tran 5n $&t_stop
let half = 0.5*v(vsup)[0]
let t_first = -1
let t_last = -1
meas tran t_first when v(spike_rx)=$&half rise=1
meas tran t_last  when v(spike_rx)=$&half rise=$&last
if t_first > 0 and t_last > t_first
  let rate = periods/(t_last - t_first)
  let rx_rate_tx_dark_mhz = rate/1e6
  print rx_rate_tx_dark_mhz
  set rate_dark = "$&rate"
  set end_dark = "$&t_last"
else
  echo "rx_rate_tx_dark_failed = 1"
end

* ------------------------------------------------------------------------------
* rx at 1 uA, tx at 3 uA
* ------------------------------------------------------------------------------
* The stop time comes from the dark run, with room for the rx period to move
* by 0.3 %. A larger move fails the measure and leaves crosstalk unprinted.
if $rate_dark > 0
  alterparam ipd_tx = 3u
  reset
  let t_stop = 1.003*$end_dark + 20e-9
  tran 5n $&t_stop
  let half = 0.5*v(vsup)[0]
  let t_first = -1
  let t_last = -1
  let t_tx_first = -1
  let t_tx_last = -1
  meas tran t_first when v(spike_rx)=$&half rise=1
  meas tran t_last  when v(spike_rx)=$&half rise=$&last
  meas tran t_tx_first when v(spike_tx)=$&half rise=2
  meas tran t_tx_last  when v(spike_tx)=$&half rise=12
  if t_first > 0 and t_last > t_first
    let rate = periods/(t_last - t_first)
    let rx_rate_tx_lit_mhz = rate/1e6
    print rx_rate_tx_lit_mhz
    set rate_lit = "$&rate"
  else
    echo "rx_rate_tx_lit_failed = 1"
  end
  if t_tx_first > 0 and t_tx_last > t_tx_first
    let tx_rate_lit_mhz = 10/(t_tx_last - t_tx_first)/1e6
    print tx_rate_lit_mhz
  end

  * nearest tx reset start to an rx release
  let gap = 1
  let found = 0
  let k = 1
  while k <= periods
    let t_release = -1
    meas tran t_release when v(spike_rx)=$&half fall=$&k
    let j = 1
    while j <= 13
      let t_reset = -1
      meas tran t_reset when v(spike_tx)=$&half rise=$&j
      if t_release > 0 and t_reset > 0
        let found = found + 1
        if abs(t_reset - t_release) < gap
          let gap = abs(t_reset - t_release)
        end
      end
      let j = j + 1
    end
    let k = k + 1
  end
  if found = 13*periods
    let release_gap_ns = 1e9*gap
    print release_gap_ns
  end
end
if $rate_dark > 0 and $rate_lit > 0
  let crosstalk_pct = 100*($rate_lit/$rate_dark - 1)
  print crosstalk_pct
end
.endc
.end
