* bias_mirror dc testbench
* ==============================================================================
* bias_mirror.sp   Bias levels, pin voltages and current transfer
* ==============================================================================
.include ../../circuit/bias_mirror.spice

* supply and block current sense
Vdd     vdd     0       {vdd}
Vsense  vdd     vddb    0

* bias current
Iibias  vdd     ibias   2u
Ribias  vdd     ibias   10G

* photodiode
Vpdm    pd      pdx     0
Ipd     pdx     0       1u
Rpd     pdx     0       10G
Cpd     pdx     0       0.2p

* reference sink
Iiref   vdd     irefd   1u
Riref   vdd     irefd   10G
XMS1    irefd   irefd   0   0   sg13_hv_nmos w=3000u l=300u ng=1 as=1020p ad=1020p ps=6000.68u pd=6000.68u   $ the converter benches' sink
XMS2    irefx   irefd   0   0   sg13_hv_nmos w=3000u l=300u ng=1 as=1020p ad=1020p ps=6000.68u pd=6000.68u   $ matches XMS1
Virm    iref    irefx   0

* cal and the integrating node
Vcal    calsrc  0       0
Rcal    calsrc  cal     1k
Vnode   inode   0       0.27

* bias copies at the convention sizes
XMCN    ncopy   vbn     0   0   sg13_lv_nmos w=4u  l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ vbn reference size
Encopy  ncopy   0       vbn 0   1
XMCP    pcopy   vbp     vdd vdd sg13_lv_pmos w=8u  l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ vbp reference size
Epcopy  pcopy   0       vbp 0   1

* 4 kT/q
Bkt     kt4     0       v = 4*8.617333e-5*(temper + 273.15)
Rkt     kt4     0       1G

Xdut ibias pd iref cal vcas vbp vbn inode vddb 0 bias_mirror

.control
set num_threads=1

* bias levels at 1 uA in both pins
alter vnode dc = 0.6
op
let x = v(vdd)
set vsup = $&x
let supply_ua = 1e6*(i(vsense) - i(virm))
let vbn_v = v(vbn)
let vbp_drop_v = v(vdd) - v(vbp)
let vcas_mv = 1e3*v(vcas)
let ibias_v = v(ibias)
let vbn_copy_ua = -1e6*i(encopy)
let vbp_copy_ua = 1e6*i(epcopy)
let iref_sink_pct = 100*i(virm)/1u
print supply_ua vbn_v vbp_drop_v vcas_mv ibias_v vbn_copy_ua vbp_copy_ua iref_sink_pct

* pin voltages, inode at vdd/4
alter vnode dc = 0.27
foreach cur 30n 1u 6u
  alter ipd dc = $cur
  alter iiref dc = $cur
  op
  let vp = 1e3*v(pd)
  let vr = 1e3*v(iref)
  echo "pd_{$cur}_mv = $&vp"
  echo "iref_{$cur}_mv = $&vr"
end

* saturation margin of the common gate, 30 nA, inode at 0.27 V
alter ipd dc = 30n
alter iiref dc = 1u
op
let sat_margin_mv = 1e3*@n.xdut.xpd.xmc.nsg13_lv_nmos[vsat]
let cg_vds_mv = 1e3*@n.xdut.xpd.xmc.nsg13_lv_nmos[vds]
let kt4_mv = 1e3*v(kt4)
print sat_margin_mv cg_vds_mv kt4_mv

* current transfer, worst of inode at 0.27 V, 0.6 V and vdd
foreach sel 0 1
  if $sel = 0
    set path = pd
    alter vcal dc = 0
  else
    set path = iref
    alter vcal dc = $vsup
  end
  foreach cur 30n 100n 300n 1u 3u 6u
    if $sel = 0
      alter ipd dc = $cur
      alter iiref dc = 1u
    else
      alter iiref dc = $cur
      alter ipd dc = 1u
    end
    set worst = 0
    foreach vn 0.27 0.6 $vsup
      alter vnode dc = $vn
      op
      if $sel = 0
        let ipin = i(vpdm)
      else
        let ipin = i(virm)
      end
      let err = 100*(-i(vnode) - ipin)/ipin
      let old = $worst
      if abs(err) > abs(old)
        set worst = $&err
      end
    end
    echo "err_{$path}_{$cur}_pct = $worst"
  end
end

* output conductance at 1 uA, inode from 0.27 V to vdd
foreach sel 0 1
  if $sel = 0
    set path = pd
    alter vcal dc = 0
  else
    set path = iref
    alter vcal dc = $vsup
  end
  alter ipd dc = 1u
  alter iiref dc = 1u
  alter vnode dc = 0.27
  op
  let x = -i(vnode)
  set ilow = $&x
  let x = v($path)
  set vlow = $&x
  let x = @n.xdut.x{$path}.xmc.nsg13_lv_nmos[gm]/@n.xdut.x{$path}.xmc.nsg13_lv_nmos[gds]
  set gmro = $&x
  alter vnode dc = $vsup
  op
  let change = 100*(-i(vnode) - $ilow)/$ilow
  let gain = ($vsup - 0.27)/(v($path) - $vlow)
  let share = 100*0.2/1.1/abs(gain)
  echo "gout_{$path}_pct = $&change"
  echo "path_gain_{$path} = $&gain"
  echo "cg_gmro_{$path} = $gmro"
  echo "pin_cap_share_{$path}_pct = $&share"
end
.endc
.end
