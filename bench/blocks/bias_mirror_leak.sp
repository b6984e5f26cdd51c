* bias_mirror leakage testbench
* ==============================================================================
* bias_mirror_leak.sp   Off-path isolation and leakage at inode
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

Xdut ibias pd iref cal vcas vbp vbn inode vddb 0 bias_mirror

.control
set num_threads=1
op
let x = v(vdd)
set vsup = $&x

* off path: the deselected pin from 0 to its test current
foreach sel 0 1
  if $sel = 0
    set path = iref
    alter vcal dc = 0
    alter ipd dc = 1u
  else
    set path = pd
    alter vcal dc = $vsup
    alter iiref dc = 1u
  end
  set worst = 0
  foreach vn 0.27 0.6 $vsup
    alter vnode dc = $vn
    if $sel = 0
      alter iiref dc = 1u
    else
      alter ipd dc = 3u
    end
    op
    let x = -i(vnode)
    set ion = $&x
    if $sel = 0
      alter iiref dc = 0
    else
      alter ipd dc = 0
    end
    op
    let diff = 1e9*(-i(vnode) - $ion)
    let old = $worst
    if abs(diff) > abs(old)
      set worst = $&diff
    end
  end
  echo "offpath_{$path}_na = $worst"
end

* leakage with both pins at zero current, less what the selected pin draws
alter ipd dc = 0
alter iiref dc = 0
foreach sel 0 1
  if $sel = 0
    alter vcal dc = 0
  else
    alter vcal dc = $vsup
  end
  foreach level 0 1
    if $sel = 0
      set pin = vpdm
    else
      set pin = virm
    end
    if $level = 0
      set name = low
      alter vnode dc = 0.27
    else
      set name = high
      alter vnode dc = $vsup
    end
    op
    let leak = 1e9*(-i(vnode) - i($pin))
    let pin_na = 1e9*i($pin)
    echo "leak_cal{$sel}_{$name}_na = $&leak"
    echo "pin_cal{$sel}_{$name}_na = $&pin_na"
  end
end
.endc
.end
