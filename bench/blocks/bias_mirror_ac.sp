* bias_mirror ac testbench
* ==============================================================================
* bias_mirror_ac.sp   Integrating node capacitance and pin loop response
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
Ipd     pdx     0       dc 1u ac 0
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
Vnode   inode   0       dc 0.27 ac 1

Xdut ibias pd iref cal vcas vbp vbn inode vddb 0 bias_mirror

* second block with a photodiode load on both pins
Iibias2 vdd     ibias2  2u
Ribias2 vdd     ibias2  10G
Ipd2    pd2     0       1u
Rpd2    pd2     0       10G
Cpd2    pd2     0       0.2p
Iiref2  iref2   0       1u
Riref2  iref2   0       10G
Ciref2  iref2   0       0.2p
Rcal2   calsrc  cal2    1k
Vnode2  inode2  0       dc 0.27 ac 1
Xsym ibias2 pd2 iref2 cal2 vcas2 vbp2 vbn2 inode2 vdd 0 bias_mirror

.control
set num_threads=1
op
let x = v(vdd)
set vsup = $&x
let x = v(vdd)/4
set vbottom = $&x

* capacitance at inode in both modes, 100 kHz
* The low level is the bottom of the ramp at this corner (vdd/4).
foreach level 0 1
  if $level = 0
    set name = low
    alter vnode dc = $vbottom
    alter vnode2 dc = $vbottom
  else
    set name = high
    alter vnode dc = $vsup
    alter vnode2 dc = $vsup
  end
  alter vcal dc = 0
  ac lin 1 100k 100k
  let c0 = 1e15*imag(-i(vnode))/(2*pi*100e3)
  let s0 = 1e15*imag(-i(vnode2))/(2*pi*100e3)
  set cap0 = $&c0
  set sym0 = $&s0
  alter vcal dc = $vsup
  ac lin 1 100k 100k
  let c1 = 1e15*imag(-i(vnode))/(2*pi*100e3)
  let s1 = 1e15*imag(-i(vnode2))/(2*pi*100e3)
  let diff = c1 - $cap0
  let sym_diff = s1 - $sym0
  echo "cap_cal0_{$name}_ff = $cap0"
  echo "cap_cal1_{$name}_ff = $&c1"
  echo "cap_diff_{$name}_ff = $&diff"
  echo "cap_sym_cal0_{$name}_ff = $sym0"
  echo "cap_sym_diff_{$name}_ff = $&sym_diff"
end

* pd current to inode current, inode at 0.6 V
alter vcal dc = 0
alter vnode dc = 0.6
alter @vnode[acmag] = 0
alter @vnode2[acmag] = 0
alter @ipd[acmag] = 1
foreach level 30n 6u
  alter ipd dc = $level
  ac dec 20 1k 1G
  let h = abs(i(vnode))
  let peak = 20*log10(vecmax(h)/h[0])
  let below = h lt 0.7071*h[0]
  let bw = 1e-6*vecmin(below*real(frequency) + (1 - below)*1e12)
  echo "peaking_{$level}_db = $&peak"
  echo "bandwidth_{$level}_mhz = $&bw"
end
.endc
.end
