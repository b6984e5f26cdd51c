* model charge deck: charge per period, comparator trip and reset at each trim bit, 1 uA
* ==============================================================================
* charge.sp   Charge per period and dead time per trim code
* ==============================================================================
.param code=16 inode=1u
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

Vdd   vdd  0 {vdd}

* ------------------------------------------------------------------------------
* Core loop with the steering pair as load
* ------------------------------------------------------------------------------
* The node is discharged by a bench current in place of a steering path, so
* the charge per period is read against a known current.
* @converter

* ------------------------------------------------------------------------------
* Bench sources
* ------------------------------------------------------------------------------
Inode node  0 {inode}
Rnode node  0 10g
Ibias ibias 0 -2u
Rbias vdd   ibias 10g
Cpd   pd    0 0.2p
Rpd   pd    0 10g
Rref  iref  0 10g
Rcal  cal   0 1k
Vt4   t4    0 {b4*vdd}
Vt3   t3    0 {b3*vdd}
Vt2   t2    0 {b2*vdd}
Vt1   t1    0 {b1*vdd}
Vt0   t0    0 {b0*vdd}
Rt4   t4    trim4 1k
Rt3   t3    trim3 1k
Rt2   t2    trim2 1k
Rt1   t1    trim1 1k
Rt0   t0    trim0 1k

* The spike's flip-flop load is a capacitor here. It moves no reset time by
* more than 5 ps and would take a third of the run time.
Cspk  spike 0 3f

* The node starts just above the threshold, so the first reset comes soon
* and the second ramp is a whole period that starts from a real reset. The
* comparator may fire before the node reaches vth, by its offset, so the
* trip time may be negative.
.ic v(node)={0.32*vdd} v(spike)=0 v(reset_n)={vdd} v(cmp)=0

.control
set num_threads=1
save v(node) v(vth) v(cmp) v(reset_n) v(spike) v(vdd)
set codes = ( 0 1 2 4 8 16 )
foreach code $codes
  alterparam code = $code
  reset
  * The [spice] options' chgtol of 1e-16 holds the step at the reset edges of
  * the 30 and 100 nA ramps. This deck's 1 uA ramps need less: 1e-15 ran
  * every sample of the model rows in about 60% of the time, where the
  * default 1e-14 stopped one sample in 60 with "Timestep too small" (design
  * failure 39). Set after the reset, which reloads the deck's own options.
  option chgtol=1e-15
  * at least 12% beyond the second reset at fast, the longest ramps
  let stop = 0.3u + 1.2u*(0.75 + 0.6*$code/31)
  tran 5n $&stop
  let half = 0.5*v(vdd)[0]
  let vth_level = v(vth)[0]

  * each meas starts from a value that a failed one cannot leave
  let t_open1 = -1
  let t_cross2 = -1
  let t_cmp2 = -1
  let t_open2 = -1
  let spike_rise = -1
  let spike_fall = -1
  let node_start = -1
  meas tran t_open1    when v(reset_n)=$&half rise=1

  * The second period's events are the first ones after the first release.
  * The falling reset_n can kick a node that is still near vth back across
  * it, so counting crossings from the start is not safe (design failure 45).
  if t_open1 > 0
    let t_after = t_open1 + 1n
    meas tran t_cross2   when v(node)=$&vth_level fall=1 td=$&t_after
    meas tran t_cmp2     when v(cmp)=$&half rise=1 td=$&t_after
    meas tran t_open2    when v(reset_n)=$&half rise=1 td=$&t_after
    meas tran spike_rise when v(spike)=$&half rise=1 td=$&t_after
    meas tran spike_fall when v(spike)=$&half fall=1 td=$&t_after
    let t_start = t_open1 + 3n
    meas tran node_start find v(node) at=$&t_start
  end

  * The node just before the first reset's switch opens (reset_n at 5% of
  * vdd, rising), where the release kick has barely begun, for the reset bench
  let low = 0.05*v(vdd)[0]
  let t_shut = -1
  let node_held = -1
  meas tran t_shut when v(reset_n)=$&low rise=1
  if t_shut > 0
    meas tran node_held find v(node) at=$&t_shut
  end
  if node_held > 0
    echo "held_$code = $&node_held"
  end

  if t_open1 > 0 and t_cross2 > t_open1 and t_cmp2 > t_open1 and t_open2 > t_cmp2 and t_open2 > t_cross2 and spike_fall > spike_rise and spike_rise > 0 and node_start > 0
    let ramp = t_cross2 - t_open1
    let trip = t_cmp2 - t_cross2
    let reset_time = t_open2 - t_cmp2
    let width = spike_fall - spike_rise
    echo "ramp_$code = $&ramp"
    echo "trip_$code = $&trip"
    echo "reset_$code = $&reset_time"
    echo "start_$code = $&node_start"
    echo "threshold_$code = $&vth_level"
    echo "width_$code = $&width"
  else
    echo "charge: a measure failed at code $code"
  end
end
.endc
.end
