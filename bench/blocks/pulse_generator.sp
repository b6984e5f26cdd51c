pulse_generator block testbench
* ==============================================================================
* pulse_generator.sp   Pulse generator timing, levels and current
* ==============================================================================
.include ../../circuit/pulse_generator.spice
.include sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supply and bias
* ------------------------------------------------------------------------------
Vdd    vdd      0        {vdd}
Vblock vdd      vdd_pg   0

Ibias  vdd      vbn      2u
Rbias  vdd      vbn      10G
XMREF  vbn      vbn      0        0    sg13_lv_nmos  w=4u  l=1u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XW3    vbn      0        cparasitic  c=20f

* ------------------------------------------------------------------------------
* Comparator stand-in
* ------------------------------------------------------------------------------
* Three 3 ns pulses at 1 MHz, one pulse with 40 ns source edges, then one
* with 1 us source edges, which the inverter turns into cmp edges of 40 ns or
* more, as slow as the comparator gives at 30 nA.
Vin    source   0  pwl(0 {vdd}
+                      100n  {vdd}  100.1n  0  103n  0  103.1n  {vdd}
+                      1100n {vdd}  1100.1n 0  1103n 0  1103.1n {vdd}
+                      2100n {vdd}  2100.1n 0  2103n 0  2103.1n {vdd}
+                      3000n {vdd}  3040n   0  3140n 0  3180n   {vdd}
+                      3500n {vdd}  4500n   0  4700n 0  5700n   {vdd})
Rin    source   cmp_in   1k
Xdrive cmp      cmp_in   vdd      0    sg13g2_inv_1

* ------------------------------------------------------------------------------
* Block under test
* ------------------------------------------------------------------------------
Xdut   cmp      reset_n  spike    vbn  vdd_pg  0    pulse_generator

* ------------------------------------------------------------------------------
* Loads
* ------------------------------------------------------------------------------
* The real integrator at code 16 is the load, so reset_n drives the real
* switch gate. The switch pulls the node to vdd during each reset, and the
* 100 kOhm returns it to 0.3 V in between, so the gate sees the real Miller kick.
XINT   node     vdd      0        0    0    0    reset_n  vbp  vdd  0    integrator
XMB    vbp      vbp      vdd      vdd  sg13_lv_pmos  w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u    $ hold bias, as the vbp reference
Ibp    vbp      0        2u
Rnode  node     level    100k
Vnode  level    0        0.3
XW1    reset_n  0        cparasitic  c=5f

XFF    q        qn       spike    qn   vdd  vdd  0    sg13g2_dfrbp_1
XW2    spike    0        cparasitic  c=5f

.control
set num_threads=1
save v(vdd) v(cmp) v(reset_n) v(spike) i(vblock)
tran 0.5n 6000n

let vsup  = v(vdd)[0]
let vhalf = vsup/2
let v10   = vsup*0.1
let v90   = vsup*0.9

* ------------------------------------------------------------------------------
* Fast edges
* ------------------------------------------------------------------------------
* each meas starts from a value that a failed one cannot leave
let cmp_rise = -1
let cmp_fall = -1
let reset_fall = -1
let reset_rise = -1
let spike_rise = -1
let spike_fall = -1
meas tran cmp_rise    when v(cmp)=$&vhalf     rise=1  td=50n
meas tran cmp_fall    when v(cmp)=$&vhalf     fall=1  td=50n
meas tran reset_fall  when v(reset_n)=$&vhalf fall=1  td=50n
meas tran reset_rise  when v(reset_n)=$&vhalf rise=1  td=50n
meas tran spike_rise  when v(spike)=$&vhalf   rise=1  td=50n
meas tran spike_fall  when v(spike)=$&vhalf   fall=1  td=50n

if cmp_rise > 0 and cmp_fall > cmp_rise and reset_fall > cmp_rise and reset_rise > reset_fall and spike_rise > 0 and spike_fall > spike_rise
  let rise_delay_ns    = (reset_fall - cmp_rise)*1e9
  let starved_delay_ns = (reset_rise - cmp_fall)*1e9
  let spike_delay_ns   = (spike_rise - cmp_rise)*1e9
  let spike_width_ns   = (spike_fall - spike_rise)*1e9
  echo "rise_delay_ns = $&rise_delay_ns"
  echo "starved_delay_ns = $&starved_delay_ns"
  echo "spike_delay_ns = $&spike_delay_ns"
  echo "spike_width_ns = $&spike_width_ns"

  let low_max = -1
  let high_min = -1
  let idle_min = -1
  let low_from  = reset_fall + 0.5n
  let low_to    = reset_rise - 0.5n
  let high_from = reset_rise + 0.5n
  meas tran low_max   max v(reset_n) from=$&low_from  to=$&low_to
  meas tran high_min  min v(reset_n) from=$&high_from to=1095n
  meas tran idle_min  min v(reset_n) from=10n         to=95n
  if low_max > -1 and high_min > -1 and idle_min > -1
    let lowest             = (high_min lt idle_min)*high_min + (high_min ge idle_min)*idle_min
    let reset_low_mv       = low_max*1e3
    let reset_high_drop_mv = (vsup - lowest)*1e3
    echo "reset_low_mv = $&reset_low_mv"
    echo "reset_high_drop_mv = $&reset_high_drop_mv"
  else
    echo "pulse_generator: a reset level measure failed"
  end
else
  echo "pulse_generator: an edge measure failed"
end

* ------------------------------------------------------------------------------
* Supply current
* ------------------------------------------------------------------------------
* a current of 1 A cannot come from the block, so it marks a failed measure
let idle_current = 1
let pulse_current = 1
meas tran idle_current  avg i(vblock) from=600n  to=1095n
meas tran pulse_current avg i(vblock) from=1050n to=2050n
if abs(idle_current) < 1m and abs(pulse_current) < 1m
  let idle_current_ua = idle_current*1e6
  let supply_1mhz_ua  = pulse_current*1e6
  echo "idle_current_ua = $&idle_current_ua"
  echo "supply_1mhz_ua = $&supply_1mhz_ua"
else
  echo "pulse_generator: a supply current measure failed"
end

* ------------------------------------------------------------------------------
* Edge counts
* ------------------------------------------------------------------------------
* Each window must hold exactly one reset_n fall and one spike rise through
* vdd/2 per cmp pulse. Partial glitches show in the plateau levels below.
let points    = length(time)
let later     = time[1,points-1]
let reset_hi  = v(reset_n) gt vhalf
let spike_hi  = v(spike) gt vhalf
let reset_dn  = (reset_hi[0,points-2] - reset_hi[1,points-1]) gt 0.5
let spike_up  = (spike_hi[1,points-1] - spike_hi[0,points-2]) gt 0.5

let window = (later gt 50n) and (later lt 2900n)
let fast_reset_falls = mean(reset_dn*window)*(points-1)
let fast_spike_rises = mean(spike_up*window)*(points-1)
let window = (later gt 2900n) and (later lt 3450n)
let slow40_reset_falls = mean(reset_dn*window)*(points-1)
let slow40_spike_rises = mean(spike_up*window)*(points-1)
let window = (later gt 3450n) and (later lt 6000n)
let slowcmp_reset_falls = mean(reset_dn*window)*(points-1)
let slowcmp_spike_rises = mean(spike_up*window)*(points-1)
echo "fast_reset_falls = $&fast_reset_falls"
echo "fast_spike_rises = $&fast_spike_rises"
echo "slow40_reset_falls = $&slow40_reset_falls"
echo "slow40_spike_rises = $&slow40_spike_rises"
echo "slowcmp_reset_falls = $&slowcmp_reset_falls"
echo "slowcmp_spike_rises = $&slowcmp_spike_rises"

* ------------------------------------------------------------------------------
* 40 ns source edges
* ------------------------------------------------------------------------------
let s40_cmp_rise = -1
let s40_cmp_fall = -1
let s40_rst_fall = -1
let s40_rst_rise = -1
let s40_spk_rise = -1
let s40_spk_fall = -1
meas tran s40_cmp_rise  when v(cmp)=$&vhalf     rise=1  td=2900n
meas tran s40_cmp_fall  when v(cmp)=$&vhalf     fall=1  td=2900n
meas tran s40_rst_fall  when v(reset_n)=$&vhalf fall=1  td=2900n
meas tran s40_rst_rise  when v(reset_n)=$&vhalf rise=1  td=2900n
meas tran s40_spk_rise  when v(spike)=$&vhalf   rise=1  td=2900n
meas tran s40_spk_fall  when v(spike)=$&vhalf   fall=1  td=2900n
if s40_cmp_rise > 0 and s40_cmp_fall > s40_cmp_rise and s40_rst_fall > 0 and s40_rst_rise > s40_rst_fall and s40_spk_rise > 0 and s40_spk_fall > s40_spk_rise
  let slow40_rise_delay_ns    = (s40_rst_fall - s40_cmp_rise)*1e9
  let slow40_starved_delay_ns = (s40_rst_rise - s40_cmp_fall)*1e9
  echo "slow40_rise_delay_ns = $&slow40_rise_delay_ns"
  echo "slow40_starved_delay_ns = $&slow40_starved_delay_ns"

  let s40_rst_low = -1
  let s40_rst_before = -1
  let s40_rst_after = -1
  let s40_spk_high = -1
  let s40_spk_before = -1
  let s40_spk_after = -1
  let before = s40_rst_fall - 0.5n
  let inside = s40_rst_fall + 0.5n
  let ending = s40_rst_rise - 0.5n
  let after  = s40_rst_rise + 0.5n
  meas tran s40_rst_low    max v(reset_n) from=$&inside to=$&ending
  meas tran s40_rst_before min v(reset_n) from=2900n    to=$&before
  meas tran s40_rst_after  min v(reset_n) from=$&after  to=3450n
  let before = s40_spk_rise - 0.5n
  let inside = s40_spk_rise + 0.5n
  let ending = s40_spk_fall - 0.5n
  let after  = s40_spk_fall + 0.5n
  meas tran s40_spk_high   min v(spike)   from=$&inside to=$&ending
  meas tran s40_spk_before max v(spike)   from=2900n    to=$&before
  meas tran s40_spk_after  max v(spike)   from=$&after  to=3450n
  if s40_rst_low > -1 and s40_rst_before > -1 and s40_rst_after > -1 and s40_spk_high > -1 and s40_spk_before > -1 and s40_spk_after > -1
    let lowest   = (s40_rst_before lt s40_rst_after)*s40_rst_before + (s40_rst_before ge s40_rst_after)*s40_rst_after
    let highest  = (s40_spk_before gt s40_spk_after)*s40_spk_before + (s40_spk_before le s40_spk_after)*s40_spk_after
    let slow40_reset_low_mv       = s40_rst_low*1e3
    let slow40_reset_high_drop_mv = (vsup - lowest)*1e3
    let slow40_spike_high_drop_mv = (vsup - s40_spk_high)*1e3
    let slow40_spike_low_mv       = highest*1e3
    echo "slow40_reset_low_mv = $&slow40_reset_low_mv"
    echo "slow40_reset_high_drop_mv = $&slow40_reset_high_drop_mv"
    echo "slow40_spike_high_drop_mv = $&slow40_spike_high_drop_mv"
    echo "slow40_spike_low_mv = $&slow40_spike_low_mv"
  else
    echo "pulse_generator: a 40 ns edge level measure failed"
  end
else
  echo "pulse_generator: a 40 ns edge measure failed"
end

* ------------------------------------------------------------------------------
* Slow cmp edges
* ------------------------------------------------------------------------------
let sc_cmp_10 = -1
let sc_cmp_90 = -1
let sc_cmp_fall = -1
let sc_rst_fall = -1
let sc_rst_rise = -1
let sc_spk_rise = -1
let sc_spk_fall = -1
let sc_cmp_trip = -1
meas tran sc_cmp_10     when v(cmp)=$&v10       rise=1  td=3450n
meas tran sc_cmp_90     when v(cmp)=$&v90       rise=1  td=3450n
meas tran sc_cmp_fall   when v(cmp)=$&vhalf     fall=1  td=3450n
meas tran sc_rst_fall   when v(reset_n)=$&vhalf fall=1  td=3450n
meas tran sc_rst_rise   when v(reset_n)=$&vhalf rise=1  td=3450n
meas tran sc_spk_rise   when v(spike)=$&vhalf   rise=1  td=3450n
meas tran sc_spk_fall   when v(spike)=$&vhalf   fall=1  td=3450n
if sc_cmp_10 > 0 and sc_cmp_90 > sc_cmp_10 and sc_cmp_fall > 0 and sc_rst_fall > 0 and sc_rst_rise > sc_rst_fall and sc_spk_rise > 0 and sc_spk_fall > sc_spk_rise
  meas tran sc_cmp_trip   find v(cmp) at=$&sc_rst_fall
  let slowcmp_cmp_rise_ns      = (sc_cmp_90 - sc_cmp_10)*1e9
  let slowcmp_trip_mv          = sc_cmp_trip*1e3
  let slowcmp_starved_delay_ns = (sc_rst_rise - sc_cmp_fall)*1e9
  if sc_cmp_trip > -1
    echo "slowcmp_cmp_rise_ns = $&slowcmp_cmp_rise_ns"
    echo "slowcmp_trip_mv = $&slowcmp_trip_mv"
    echo "slowcmp_starved_delay_ns = $&slowcmp_starved_delay_ns"
  else
    echo "pulse_generator: the slow cmp trip measure failed"
  end
else
  echo "pulse_generator: a slow cmp edge measure failed"
end

let sc_rst_low = -1
let sc_rst_before = -1
let sc_rst_after = -1
let sc_spk_high = -1
let sc_spk_before = -1
let sc_spk_after = -1
let before = sc_rst_fall - 0.5n
let inside = sc_rst_fall + 0.5n
let ending = sc_rst_rise - 0.5n
let after  = sc_rst_rise + 0.5n
meas tran sc_rst_low     max v(reset_n) from=$&inside to=$&ending
meas tran sc_rst_before  min v(reset_n) from=3450n    to=$&before
meas tran sc_rst_after   min v(reset_n) from=$&after  to=6000n
let before = sc_spk_rise - 0.5n
let inside = sc_spk_rise + 0.5n
let ending = sc_spk_fall - 0.5n
let after  = sc_spk_fall + 0.5n
meas tran sc_spk_high    min v(spike)   from=$&inside to=$&ending
meas tran sc_spk_before  max v(spike)   from=3450n    to=$&before
meas tran sc_spk_after   max v(spike)   from=$&after  to=6000n
if sc_rst_low > -1 and sc_rst_before > -1 and sc_rst_after > -1 and sc_spk_high > -1 and sc_spk_before > -1 and sc_spk_after > -1
  let lowest   = (sc_rst_before lt sc_rst_after)*sc_rst_before + (sc_rst_before ge sc_rst_after)*sc_rst_after
  let highest  = (sc_spk_before gt sc_spk_after)*sc_spk_before + (sc_spk_before le sc_spk_after)*sc_spk_after
  let slowcmp_reset_low_mv       = sc_rst_low*1e3
  let slowcmp_reset_high_drop_mv = (vsup - lowest)*1e3
  let slowcmp_spike_high_drop_mv = (vsup - sc_spk_high)*1e3
  let slowcmp_spike_low_mv       = highest*1e3
  echo "slowcmp_reset_low_mv = $&slowcmp_reset_low_mv"
  echo "slowcmp_reset_high_drop_mv = $&slowcmp_reset_high_drop_mv"
  echo "slowcmp_spike_high_drop_mv = $&slowcmp_spike_high_drop_mv"
  echo "slowcmp_spike_low_mv = $&slowcmp_spike_low_mv"
else
  echo "pulse_generator: a slow cmp level measure failed"
end
.endc
.end
