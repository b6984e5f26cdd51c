* model node deck: leakage and path transfer against node voltage, code 16
* ==============================================================================
* node.sp   Node leakage and steering path transfer
* ==============================================================================
.include ../reference_sink.sp
.param level=0.5 ipd=0 iref_dc=1u calv=0 bit4=1 v_start={vdd} t_ramp=1n

Vdd   vdd  0 {vdd}
Vnode node 0 {level*vdd}

* every block that touches the node, reset held open
* @converter XPULSE:reset_n=reset_p

* bench sources
Ibias ibias 0 -2u
Rbias vdd   ibias 10g
Ipd   pd    0 {ipd}
Cpd   pd    0 0.2p
Rpd   pd    0 10g
Vcal  cals  0 {calv*vdd}
Rcal  cals  cal 1k
Vt4   t4    0 {bit4*vdd}
Rt4   t4    trim4 1k
Rt3   trim3 0 1k
Rt2   trim2 0 1k
Rt1   trim1 0 1k
Rt0   trim0 0 1k
Rrst  reset_n vdd 1k
Cspk  spike 0 5f
Crst  reset_p 0 10f

* idle levels of the latch and the comparator, so the operating point converges
.ic v(cmp)=0 v(spike)=0 v(reset_p)={vdd} v(xpulse.q)={vdd} v(xpulse.hold)=0 v(xpulse.hold_b)={vdd}

* Discharge currents are positive out of the node, as photocurrent is. The
* reference sink is set to 1 uA in every run and steered to vdd while cal = 0.
.control
set num_threads=1
save i(vnode) i(vrefm)
let index = 0
foreach share 0.25 0.62 0.97
  alterparam level = $share
  alterparam calv = 0
  alterparam ipd = 0
  reset
  tran 10n 0.5u
  let out = -i(vnode)[length(i(vnode))-1]
  echo "level_$&index = $share"
  echo "leak_$&index = $&out"

  alterparam ipd = 1u
  reset
  tran 10n 0.5u
  let out = -i(vnode)[length(i(vnode))-1]
  echo "photo_$&index = $&out"

  alterparam calv = 1
  alterparam ipd = 0
  reset
  tran 10n 0.5u
  let out = -i(vnode)[length(i(vnode))-1]
  let sink = i(vrefm)[length(i(vrefm))-1]
  echo "reference_$&index = $&out"
  echo "sink_$&index = $&sink"
  let index = index + 1
end

* Leakage table near the top of the ramp, where the reset switch's hold and
* the trim switches leak most, at code 16 and with bit 4 off (code 0)
let index = 0
foreach share 0.25 0.62 0.90 0.95 0.99
  alterparam level = $share
  alterparam calv = 0
  alterparam ipd = 0
  alterparam bit4 = 1
  reset
  tran 10n 0.5u
  let out = -i(vnode)[length(i(vnode))-1]
  echo "leak_level_$&index = $share"
  echo "leak16_$&index = $&out"

  alterparam bit4 = 0
  reset
  tran 10n 0.5u
  let out = -i(vnode)[length(i(vnode))-1]
  echo "leak0_$&index = $&out"
  let index = index + 1
end
.endc
.end
