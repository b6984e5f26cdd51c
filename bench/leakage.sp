* leakage bench: node leakage at zero input, node held at three levels, code 16
* ==============================================================================
* leakage.sp   Node leakage at zero input
* ==============================================================================
.include ../circuit/converter.spice
.param level=0.5

Vdd   vdd  0 {vdd}
Vnode node 0 {level*vdd}

* every block that touches the node, idle: no input current, reset open
XBIAS  ibias pd iref cal vcas vbp vbn node vdd 0 bias_mirror
XCORE  node trim4 trim3 trim2 trim1 trim0 reset_n vth cmp vbp vdd 0 core
XDIV   vth vdd 0 threshold_divider
XPULSE cmp reset_p spike vbn vdd 0 pulse_generator

Ibias ibias 0 -2u
Rbias vdd ibias 10g
Cpd   pd   0 0.2p
Rpd   pd   0 10g
Rref  iref 0 10g
Rcal  cal  0 1k
Rt4   trim4 vdd 1k
Rt3   trim3 0 1k
Rt2   trim2 0 1k
Rt1   trim1 0 1k
Rt0   trim0 0 1k
Rrst  reset_n vdd 1k
Cspk  spike 0 5f
Crst  reset_p 0 10f

* idle levels of the latch and the comparator, so the operating point converges
.ic v(cmp)=0 v(spike)=0 v(reset_p)={vdd} v(xpulse.q)={vdd} v(xpulse.hold)=0 v(xpulse.hold_b)={vdd}

* node_leak_na is positive where the node is discharged, as by photocurrent
.control
set num_threads=1
save i(vnode)
foreach share 0.25 0.5 0.97
  alterparam level = $share
  reset
  tran 10n 2u
  let node_leak_na = -1e9*i(vnode)[length(i(vnode))-1]
  print node_leak_na
end
.endc
.end
