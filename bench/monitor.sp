* monitor bench: crosstalk between channels and supply current of two channels
* ==============================================================================
* monitor.sp   Channel crosstalk and monitor supply current
* ==============================================================================
.include ../circuit/converter.spice
.include ../circuit/monitor.spice
.include sg13g2_stdcell.spice

.param ipd_tx=1u ipd_rx=1u iref_dc=1u

* ------------------------------------------------------------------------------
* Supply and bond wire
* ------------------------------------------------------------------------------
Vsup   vsup   0      {vdd}
Lbond  vsup   bond   1n
Rbond  bond   chip   0.5
Vchip  chip   vdd    0
Vload  vddl   0      {vdd}

* ------------------------------------------------------------------------------
* Photodiodes
* ------------------------------------------------------------------------------
Ipdtx  pd_tx  0      {ipd_tx}
Cpdtx  pd_tx  0      0.2p
Rpdtx  pd_tx  0      10g
Ipdrx  pd_rx  0      {ipd_rx}
Cpdrx  pd_rx  0      0.2p
Rpdrx  pd_rx  0      10g

* ------------------------------------------------------------------------------
* References and bias
* ------------------------------------------------------------------------------
* Both sinks copy one thick-oxide diode, as the single-channel reference sink
* does, so the two references come from one setting.
Iset   vsup   refg   {iref_dc}
Rset   vsup   refg   10g
XMRD   refg   refg   0 0 sg13_hv_nmos w=3000u l=300u ng=1 as=1020p ad=1020p ps=6000.68u pd=6000.68u
XMRTX  refmtx refg   0 0 sg13_hv_nmos w=3000u l=300u ng=1 as=1020p ad=1020p ps=6000.68u pd=6000.68u
XMRRX  refmrx refg   0 0 sg13_hv_nmos w=3000u l=300u ng=1 as=1020p ad=1020p ps=6000.68u pd=6000.68u
Vreftx iref_tx refmtx 0
Vrefrx iref_rx refmrx 0

Ibiatx vsup   ibias_tx 2u
Rbiatx vsup   ibias_tx 10g
Ibiarx vsup   ibias_rx 2u
Rbiarx vsup   ibias_rx 10g

* ------------------------------------------------------------------------------
* Digital inputs, code 16 on both channels, cal low
* ------------------------------------------------------------------------------
Vhigh  high   0      {vdd}
Rcal   cal    0      1k
Rtx4   high   trim_tx4 1k
Rtx3   trim_tx3 0    1k
Rtx2   trim_tx2 0    1k
Rtx1   trim_tx1 0    1k
Rtx0   trim_tx0 0    1k
Rrx4   high   trim_rx4 1k
Rrx3   trim_rx3 0    1k
Rrx2   trim_rx2 0    1k
Rrx1   trim_rx1 0    1k
Rrx0   trim_rx0 0    1k

* ------------------------------------------------------------------------------
* Monitor and spike loads
* ------------------------------------------------------------------------------
XDUT   pd_tx pd_rx iref_tx iref_rx ibias_tx ibias_rx cal
+      trim_tx4 trim_tx3 trim_tx2 trim_tx1 trim_tx0
+      trim_rx4 trim_rx3 trim_rx2 trim_rx1 trim_rx0
+      spike_tx spike_rx vdd 0 monitor
XLDTX  qtx qntx spike_tx qntx vddl vddl 0 sg13g2_dfrbp_1
XLDRX  qrx qnrx spike_rx qnrx vddl vddl 0 sg13g2_dfrbp_1

.ic v(xdut.xtx.node)={vdd} v(spike_tx)=0 v(xdut.xtx.reset_n)={vdd} v(xdut.xtx.cmp)=0
.ic v(xdut.xrx.node)={vdd} v(spike_rx)=0 v(xdut.xrx.reset_n)={vdd} v(xdut.xrx.cmp)=0

.control
set num_threads=1
save v(spike_tx) v(spike_rx) v(vsup) i(vsup) i(vreftx) i(vrefrx)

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
set third_dark = -1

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
let t_third = -1
meas tran t_first when v(spike_rx)=$&half rise=1
meas tran t_third when v(spike_rx)=$&half rise=3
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
if t_third > 0
  set third_dark = "$&t_third"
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

* ------------------------------------------------------------------------------
* Supply current, both channels at 1 uA
* ------------------------------------------------------------------------------
* Both channels run in step here, so two whole rx periods are whole tx
* periods too. The bench supply also feeds the reference setting and both
* bias currents. The setting belongs to the bench reference and is taken out
* with the pd and iref currents. The bias currents stay in.
let t_stop = 3.5/0.70e6
if $third_dark > 0
  let t_stop = 1.003*$third_dark + 20e-9
end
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
