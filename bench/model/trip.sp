* model trip deck: comparator trip delay on the node at 30 nA, 1 uA and 3 uA, code 16
* ==============================================================================
* trip.sp   Comparator trip delay on three node ramps
* ==============================================================================
.param inode=1u start=0.05

Vdd   vdd  0 {vdd}

* Reset held open, so the node ramps through the threshold once. The pulse
* generator stays on cmp as its load.
* @converter XPULSE:reset_n=reset_p

Inode node  0 {inode}
Rnode node  0 10g
Ibias ibias 0 -2u
Rbias vdd   ibias 10g
Cpd   pd    0 0.2p
Rpd   pd    0 10g
Rref  iref  0 10g
Rcal  cal   0 1k
Rrst  reset_n vdd 1k
Rt4   trim4 vdd 1k
Rt3   trim3 0 1k
Rt2   trim2 0 1k
Rt1   trim1 0 1k
Rt0   trim0 0 1k
Cspk  spike 0 5f
Crst  reset_p 0 10f

.ic v(node)={0.25*vdd+start} v(cmp)=0 v(spike)=0 v(reset_p)={vdd} v(xpulse.q)={vdd} v(xpulse.hold)=0 v(xpulse.hold_b)={vdd}

* The node starts far enough above the threshold that the comparator has
* settled at its ramp slope when the node crosses. At 30 nA the comparator
* can fire before the node reaches vth, by its offset, so the delay may be
* negative.
.control
set num_threads=1
save v(node) v(vth) v(cmp) v(vdd)
compose currents values 30n 1u 3u
compose starts values 0.010 0.06 0.12
compose stops values 0.8u 0.4u 0.3u
let index = 0
repeat 3
  let now = currents[index]
  let above = starts[index]
  let stop = stops[index]
  alterparam inode = $&now
  alterparam start = $&above
  reset
  tran 1n $&stop
  let half = 0.5*v(vdd)[0]
  let vth_level = v(vth)[0]
  let t_cross = -1
  let t_cmp = -1
  meas tran t_cross when v(node)=$&vth_level fall=1
  meas tran t_cmp   when v(cmp)=$&half rise=1
  let node_trip = -1
  if t_cmp > 0
    meas tran node_trip find v(node) at=$&t_cmp
  end
  if t_cross > 0 and t_cmp > 0 and node_trip > 0
    let delay = t_cmp - t_cross
    let offset = node_trip - vth_level
    echo "trip_current_$&index = $&now"
    echo "trip_delay_$&index = $&delay"
    echo "trip_offset_$&index = $&offset"
  else
    echo "trip: a measure failed at $&now A"
  end
  let index = index + 1
end
.endc
.end
