* comparator block testbench
* ==============================================================================
* comparator.sp   Delay, release, kick-back, input and headroom checks
* ==============================================================================
.include ../../circuit/comparator.spice

.param rate  = 0.9m   span = 0.3   hold = 40   top = 60
.param vq    = {vdd/4}
.param tfast = {top + (vdd - vq - span)/5.5m}
.param tslow = {tfast + span/rate + hold}

Vdd    vdd    0      {vdd}

* ------------------------------------------------------------------------------
* Bias reference
* ------------------------------------------------------------------------------
Ibias  vbp    0      2u
Rbias  vbp    0      10G
XMB    vbp    vbp    vdd    vdd   sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* vbp decoupling and wire as in the converter
* Without them vbp is far softer than in the converter, and the output edge
* moves the tail current through it.
XCBP   vdd    vbp    cap_cmim w=11.5u l=11.5u
XWBP   vbp    0      cparasitic c=5f

* ------------------------------------------------------------------------------
* Ramped comparator
* ------------------------------------------------------------------------------
* threshold divider as its Thevenin equivalent
Vth    thev   0      {vq}
Rth    thev   inp    56k
XCth   inp    0      cap_cmim w=16.3u l=16.3u

* Node ramp with times in ns. The node drops at the 6 uA slope to span above
* the threshold, crosses it at rate, runs on for hold and resets in 2 ns.
Vnode  ramp   0      pwl(0 {vdd} {top*1n} {vdd} {tfast*1n} {vq+span} {tslow*1n} {vq-rate*hold} {(tslow+2)*1n} {vdd}) r=0
Rnode  ramp   inn    100

Vsense vdd    vddc   0
XDUT   inp    inn    out    vbp   vddc   0     comparator

* pulse generator input inverter and wire
XLP    outb   out    vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN    outb   out    0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XWOUT  out    0      cparasitic c=3f

* inner-net loads of the drawn core
* Totals of the extracted capacitors on the core's nets xcmp_x, xcmp_m,
* xcmp_tail and cmp (build/extracted/core.spice from `signoff extract
* signoff/core.toml core`), each lumped to ground. Device capacitance is the
* model's own. Update them whenever layout/core.py moves a comparator wire.
XCWX   xdut.x    0      cparasitic c=4.8f
XCWM   xdut.m    0      cparasitic c=5.8f
XCWT   xdut.tail 0      cparasitic c=9.3f
XCWC   out       0      cparasitic c=3.8f

* ------------------------------------------------------------------------------
* Static comparator
* ------------------------------------------------------------------------------
Vinp2  inp2   0      {vq}
Vinn2  inn2   0      dc {vq} ac 1
Vsense2 vdd   vddc2  0
XDUT2  inp2   inn2   out2   vbp   vddc2  0     comparator

XLP2   out2b  out2   vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN2   out2b  out2   0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XWOUT2 out2   0      cparasitic c=3f

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Balance
* ------------------------------------------------------------------------------
op
let vsup = v(vdd)
let vq = vsup/4
set vsup = $&vsup
set vq = $&vq
let supply_balance_ua = 1e6*i(vsense2)
print supply_balance_ua

* headroom at vth
* Both figures are Vds less Vdsat at balance with both inputs at vth (vdd/4),
* and turn negative once the device leaves saturation. tail_margin_mv is
* XMT's and bounds how far the inputs can rise. pair_headroom_mv is the lesser
* of XM1's and XM2's and bounds how far they can fall, because the mirror
* holds x and m near its own gate voltage. Every operating-point value is
* checked to lie within the supply before a figure is printed.
let tail_v = v(xdut2.tail)
let x_v = v(xdut2.x)
let m_v = v(xdut2.m)
let tail_vdsat = @n.xdut2.xmt.nsg13_lv_pmos[vdss]
let pair1_vdsat = @n.xdut2.xm1.nsg13_lv_pmos[vdss]
let pair2_vdsat = @n.xdut2.xm2.nsg13_lv_pmos[vdss]
let nodes_ok = (tail_v gt 0)*(tail_v lt vsup)*(x_v gt 0)*(x_v lt vsup)*(m_v gt 0)*(m_v lt vsup)
let vdsat_ok = (tail_vdsat gt 0)*(tail_vdsat lt vsup)*(pair1_vdsat gt 0)*(pair1_vdsat lt vsup)*(pair2_vdsat gt 0)*(pair2_vdsat lt vsup)
if nodes_ok*vdsat_ok > 0.5
  let tail_vds = vsup - tail_v
  let pair1_margin = tail_v - x_v - pair1_vdsat
  let pair2_margin = tail_v - m_v - pair2_vdsat
  let tail_margin_mv = 1000*(tail_vds - tail_vdsat)
  let pair_headroom_mv = 1000*(pair1_margin + pair2_margin - abs(pair1_margin - pair2_margin))/2
  print tail_vds tail_vdsat tail_margin_mv pair_headroom_mv
else
  echo "error: comparator operating point out of range, no headroom"
end

* trip point
let low = vq - 0.03
let high = vq + 0.03
dc vinn2 $&low $&high 0.1m
let trip_v = -1
meas dc trip_v when v(out2)=$vq*2 cross=1
if trip_v > 0
  let offset_mv = 1000*(trip_v - $vq)
  print offset_mv
else
  echo "error: no trip in the static sweep"
end

* input capacitance and gate leakage over the node swing
* The swing average takes 19 levels evenly from the threshold to vdd. The
* largest value also looks 20 and 50 mV under the threshold, where the node
* goes at the high currents before the reset lifts it.
set cin_ff = 0
set cin_max_ff = 0
set cin_max_at_v = 0
set cin_sum = 0
set leak_max_na = 0
foreach step -2 -1 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18
  if $step = -2
    let vin = $vq - 0.05
  end
  if $step = -1
    let vin = $vq - 0.02
  end
  if $step >= 0
    let vin = $vq + $step*($vsup - $vq)/18
  end
  set level = $&vin
  alter vinn2 dc = $level
  op
  let leak = 1e9*abs(i(vinn2))
  if leak > $leak_max_na
    set leak_max_na = $&leak
  end
  ac lin 1 1meg 1meg
  let cin = 1e15*abs(imag(i(vinn2)))/(2*pi*1e6)
  if $step = 0
    set cin_ff = $&cin
  end
  if $step >= 0
    let sum = $cin_sum + cin
    set cin_sum = $&sum
  end
  if cin > $cin_max_ff
    set cin_max_ff = $&cin
    set cin_max_at_v = $level
  end
end
alter vinn2 dc = $vq
let cin_swing = $cin_sum/19
echo "cin_ff = $cin_ff"
echo "cin_swing_ff = $&cin_swing"
echo "cin_max_ff = $cin_max_ff"
echo "cin_max_at_v = $cin_max_at_v"
echo "gate_leak_na = $leak_max_na"

* ------------------------------------------------------------------------------
* Ramps at 30 nA, 1 uA, 3 uA and 6 uA
* ------------------------------------------------------------------------------
* Every ramp runs three cycles and is measured on the last one. A measure
* that fails leaves its sentinel, and the figures that depend on it are not
* printed.
save v(inn) v(inp) v(out) i(vsense)
set names = ( "30n" "1u"  "3u"  "6u" )
set rates = ( 27u   0.9m  2.7m  5.5m )
set spans = ( 0.08  0.3   0.3   0.3  )
set holds = ( 300   40    40    40   )
set steps = ( 2n    0.5n  0.5n  0.5n )
set index = 1
foreach name $names
  set rate = $rates[$index]
  set span = $spans[$index]
  set hold = $holds[$index]
  alterparam rate = $rate
  alterparam span = $span
  alterparam hold = $hold
  reset
  let period = (60 + ($vsup - $vq - $span)/5.5m + $span/$rate + $hold + 2)*1n
  let tlast = 2*period
  let treset = tlast + period - 2n
  let tstop = 3*period + 60n
  set tlast = $&tlast
  set treset = $&treset
  set tstop = $&tstop
  tran 10p $tstop 0 $steps[$index]

  * trip, from the first crossings of the last cycle
  let tcross = -1
  let tout = -1
  meas tran tcross when v(inn)=v(inp) fall=1 td=$tlast
  meas tran tout when v(out)=$vq*2 rise=1 td=$tlast
  if tcross > 0 & tout > 0
    let delay = 1e9*(tout - tcross)
    echo "delay_{$name}_ns = $&delay"
    let shift = -1
    meas tran shift find v(inp) at=$&tcross
    if shift > 0
      let shift_mv = 1000*(shift - $vq)
      echo "inp_shift_{$name}_mv = $&shift_mv"
    end
  else
    echo "error: no trip at the $name ramp"
  end

  * release on reset
  let tback = -1
  let tfall = -1
  let from = $treset - 1n
  meas tran tback when v(inn)=v(inp) rise=1 td=$&from
  meas tran tfall when v(out)=$vq*2 fall=1 td=$&from
  if tback > 0 & tfall > 0
    let release = 1e9*(tfall - tback)
    echo "release_{$name}_ns = $&release"
  else
    echo "error: no release at the $name ramp"
  end

  * rising edges of out, one at the trip and none after the release
  let above = v(out) ge $vq*2
  let last = length(above) - 1
  let before = last - 1
  let edge = (above[1,$&last] - above[0,$&before]) gt 0.5
  let trip_window = (time ge $tlast)*(time le $treset)
  let reset_window = time gt $treset
  let edges = mean(edge*trip_window[1,$&last])*last
  echo "trip_edges_{$name} = $&edges"
  let edges = mean(edge*reset_window[1,$&last])*last
  echo "release_edges_{$name} = $&edges"

  * kick-back on inp at the trip and at the reset
  if tout > 0
    let from = tout - 20n
    let to = tout + 100n
    let to = (to + $treset - abs(to - $treset))/2
    let high = -1
    let low = -1
    meas tran high max v(inp) from=$&from to=$&to
    meas tran low min v(inp) from=$&from to=$&to
    if high > 0 & low > 0
      let up = high - $vq
      let down = $vq - low
      let kick = 500*(up + down + abs(up - down))
      echo "kick_trip_{$name}_mv = $&kick"
    end
  end
  let high = -1
  let low = -1
  meas tran high max v(inp) from=$treset to=$tstop
  meas tran low min v(inp) from=$treset to=$tstop
  if high > 0 & low > 0
    let up = high - $vq
    let down = $vq - low
    let kick = 500*(up + down + abs(up - down))
    echo "kick_reset_{$name}_mv = $&kick"
  end

  * output edge and idle supply at 30 nA
  if $index = 1
    let t10 = -1
    let t90 = -1
    meas tran t10 when v(out)=0.1*$vsup rise=1 td=$tlast
    meas tran t90 when v(out)=0.9*$vsup rise=1 td=$tlast
    if t10 > 0 & t90 > 0
      let rise = 1e9*(t90 - t10)
      echo "rise_30n_ns = $&rise"
    end
    let idle_from = $tlast + 20n
    let idle_to = $tlast + 55n
    let supply = -1
    meas tran supply avg i(vsense) from=$&idle_from to=$&idle_to
    if supply > 0
      let supply_idle_ua = 1e6*supply
      echo "supply_idle_ua = $&supply_idle_ua"
    end
  end

  let next = $index + 1
  set index = $&next
end
.endc
.end
