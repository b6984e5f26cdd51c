* bias_mirror transient testbench
* ==============================================================================
* bias_mirror_tran.sp   Settling after cal toggles and pin step response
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
Istep   pdx     0       dc 0 pulse(0 0 1u 100p 100p 20u 40u)
Rpd     pdx     0       10G
Cpd     pdx     0       0.2p

* reference sink
Iiref   vdd     irefd   1u
Riref   vdd     irefd   10G
XMS1    irefd   irefd   0   0   sg13_hv_nmos w=3000u l=300u ng=1 as=1020p ad=1020p ps=6000.68u pd=6000.68u   $ the converter benches' sink
XMS2    irefx   irefd   0   0   sg13_hv_nmos w=3000u l=300u ng=1 as=1020p ad=1020p ps=6000.68u pd=6000.68u   $ matches XMS1
Virm    iref    irefx   0

* cal and the integrating node
Vcal    calsrc  0       pwl(0 0 2u 0 {2u+100p} {vdd} 6u {vdd} {6u+100p} 0)
Rcal    calsrc  cal     1k
Vnode   inode   0       0.27

Xdut ibias pd iref cal vcas vbp vbn inode vddb 0 bias_mirror

.control
set num_threads=1
save vnode#branch v(pd)

* cal toggles at 2 us and 6 us, settling to 0.1 %
foreach low 3u 30n
  alter ipd dc = $low
  alter iiref dc = 1u
  tran 1n 10u 0 5n
  linearize
  let inode = -i(vnode)
  let ione = mean(inode[5500,5999])
  let ilow = mean(inode[9500,9999])
  let band = abs(inode - ione) gt 1e-3*ione
  let tone = vecmax(band*(time gt 2e-6)*(time lt 6e-6)*time)
  let band = abs(inode - ilow) gt 1e-3*ilow
  let tlow = vecmax(band*(time gt 6e-6)*time)
  let to_iref = 1e6*(tone - 2e-6)
  let to_pd = 1e6*(tlow - 6e-6)
  let pin_jump = 1e3*(v(pd)[5990] - vecmin(v(pd)[6000,9999]))
  echo "settle_{$low}_to_iref_us = $&to_iref"
  echo "settle_iref_to_{$low}_us = $&to_pd"
  echo "pin_jump_iref_to_{$low}_mv = $&pin_jump"
end

* step of 10 % in the pd current at 1 us, cal low
alter @vcal[pwl] = [ 0 0 10u 0 ]
foreach level 30n 6u
  alter ipd dc = $level
  let step = 0.1*$level
  alter @istep[pulse] = [ 0 $&step 1u 100p 100p 20u 40u ]
  tran 1n 5u 0 2n
  linearize
  let inode = -i(vnode)
  let before = mean(inode[800,999])
  let after = mean(inode[4500,4999])
  let overshoot = 100*(vecmax(inode[1000,4999]) - after)/(after - before)
  let dip = 1e3*(mean(v(pd)[4500,4999]) - vecmin(v(pd)[1000,4999]))
  echo "overshoot_{$level}_pct = $&overshoot"
  echo "pin_dip_{$level}_mv = $&dip"
end
.endc
.end
