* ==============================================================================
* monitor_fixture.sp   Two-channel monitor with its bench sources and loads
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
