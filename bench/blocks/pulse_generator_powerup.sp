pulse_generator power-up testbench
* ==============================================================================
* pulse_generator_powerup.sp   Reset held through a supply ramp
* ==============================================================================
.include ../../circuit/pulse_generator.spice
.include sg13g2_stdcell.spice

* ------------------------------------------------------------------------------
* Supply ramp and bias
* ------------------------------------------------------------------------------
Vdd    vdd      0        pwl(0 0 100n {vdd})
Vblock vdd      vdd_pg   0

Ibias  vdd      vbn      2u
Rbias  vdd      vbn      10G
XMREF  vbn      vbn      0        0    sg13_lv_nmos  w=4u  l=1u  ng=1  as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XW3    vbn      0        cparasitic  c=20f

* ------------------------------------------------------------------------------
* Comparator stand-in
* ------------------------------------------------------------------------------
* The inverter input stays low, so cmp follows vdd up as the comparator does
* with the node at 0. It is released at 400 ns.
Vin    source   0        pwl(0 0 400n 0 400.1n {vdd})
Rin    source   cmp_in   1k
Xdrive cmp      cmp_in   vdd      0    sg13g2_inv_1

* ------------------------------------------------------------------------------
* Block under test and loads
* ------------------------------------------------------------------------------
Xdut   cmp      reset_n  spike    vbn  vdd_pg  0    pulse_generator

XMSW   node     reset_n  vdd      vdd  sg13_lv_pmos  w=8u  l=0.13u  ng=1  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u
Cnode  node     0        1p
Rnode  node     level    100k
Vnode  level    0        0.3
XW1    reset_n  0        cparasitic  c=5f

XFF    q        qn       spike    qn   vdd  vdd  0    sg13g2_dfrbp_1
XW2    spike    0        cparasitic  c=5f

.control
set num_threads=1
save v(vdd) v(cmp) v(reset_n) v(spike)
tran 0.2n 500n

let vsup  = v(vdd)[length(time)-1]
let vhalf = vsup/2

* ------------------------------------------------------------------------------
* Reset during the ramp
* ------------------------------------------------------------------------------
* each meas starts from a value that a failed one cannot leave
let early_reset_max = -1
let ramp_reset_max = -1
let ramp_spike_min = -1
let end_reset = -1
let end_spike = -1
let cmp_fall = -1
let reset_rise = -1
meas tran early_reset_max max v(reset_n) from=0    to=100n

* From the end of the ramp until the release, reset_n must stay low and spike
* high. The levels at 395 ns are the ones the integrator sees at the end.
meas tran ramp_reset_max  max v(reset_n) from=100n to=395n
meas tran ramp_spike_min  min v(spike)   from=100n to=395n
meas tran end_reset       find v(reset_n) at=395n
meas tran end_spike       find v(spike)   at=395n
if early_reset_max > -1 and ramp_reset_max > -1 and ramp_spike_min > -1 and end_reset > -1 and end_spike > -1
  let powerup_ramp_max_mv   = early_reset_max*1e3
  let powerup_reset_max_mv  = ramp_reset_max*1e3
  let powerup_spike_drop_mv = (vsup - ramp_spike_min)*1e3
  let powerup_reset_n_mv    = end_reset*1e3
  let powerup_spike_mv      = end_spike*1e3
  echo "powerup_ramp_max_mv = $&powerup_ramp_max_mv"
  echo "powerup_reset_max_mv = $&powerup_reset_max_mv"
  echo "powerup_spike_drop_mv = $&powerup_spike_drop_mv"
  echo "powerup_reset_n_mv = $&powerup_reset_n_mv"
  echo "powerup_spike_mv = $&powerup_spike_mv"
else
  echo "pulse_generator_powerup: a level measure failed"
end

* ------------------------------------------------------------------------------
* Release
* ------------------------------------------------------------------------------
meas tran cmp_fall    when v(cmp)=$&vhalf     fall=1  td=300n
meas tran reset_rise  when v(reset_n)=$&vhalf rise=1  td=300n
if cmp_fall > 0 and reset_rise > cmp_fall
  let powerup_release_ns = (reset_rise - cmp_fall)*1e9
  echo "powerup_release_ns = $&powerup_release_ns"
else
  echo "pulse_generator_powerup: a release measure failed"
end
.endc
.end
