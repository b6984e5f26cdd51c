* stability bench: phase margin of the pd and iref pin loops
* ==============================================================================
* stability.sp   Pin loop gain by double injection
* ==============================================================================
.include ../circuit/bias_mirror.spice
.param ipin=1u state=1 cpd=0.2p

* ------------------------------------------------------------------------------
* Supply, bias and the block that sets vbp, vcas and vcasr
* ------------------------------------------------------------------------------
Vdd   vdd   0 {vdd}
Ibias vdd   ibias 2u
Rbias vdd   ibias 10g
Ipdb  pdb   0 1u
Cpdb  pdb   0 0.2p
Irfb  irefb 0 1u
Vcal  cal   0 0
Vnodb nodeb 0 {0.6*vdd}
XBIAS ibias pdb irefb cal vcas vbp vbn nodeb vdd 0 bias_mirror

* ------------------------------------------------------------------------------
* Paths under test
* ------------------------------------------------------------------------------
* The drain goes to the node (state 1) or to vdd (state 0). The node is held
* near the middle of its ramp.
Vnode node  0 {0.6*vdd}
Vton  ton   0 {state*vdd}
Vtov  tov   0 {(1-state)*vdd}

* photodiode
Ipd   pd    0 {ipin}
Cpd   pd    0 {cpd}
Rpd   pd    0 10g
Vinjp pds   pd dc 0 ac 0
Iinjp 0     pds dc 0 ac 0
XPDT  pd pds node ton tov vcas vbp vdd 0 bias_mirror_path

* reference sink, as in the converter benches
Iset  vdd   refg {ipin}
Rset  vdd   refg 10g
XMRD  refg  refg 0 0 sg13_hv_nmos w=3000u l=300u ng=1 as=1020p ad=1020p ps=6000.68u pd=6000.68u
XMRS  iref  refg 0 0 sg13_hv_nmos w=3000u l=300u ng=1 as=1020p ad=1020p ps=6000.68u pd=6000.68u
Vinjr irefs iref dc 0 ac 0
Iinjr 0     irefs dc 0 ac 0
XREFT iref irefs node ton tov xbias.vcasr vbp vdd 0 bias_mirror_path

.control
set num_threads=1
set failed = 0
set margins = ( )
set crossings = ( )

foreach current 30n 1u 6u
  alterparam ipin = $current
  foreach index 0 1
    if $index = 0
      set pin = pd
      set vinj = vinjp
      set iinj = iinjp
      set sense = pds
    else
      set pin = iref
      set vinj = vinjr
      set iinj = iinjr
      set sense = irefs
    end
    set worst = 1000
    set worst_fu = 0
    foreach state 1 0
      alterparam state = $state
      reset

      * voltage injection
      alter @{$vinj}[acmag] = 1
      alter @{$iinj}[acmag] = 0
      ac dec 40 10 10g
      set voltage_plot = $curplot
      let vp = v($pin)
      let vs = v($sense)

      * current injection
      alter @{$vinj}[acmag] = 0
      alter @{$iinj}[acmag] = 1
      ac dec 40 10 10g
      let ip = i($vinj)

      * Middlebrook's combination of both injections
      let tv = -{$voltage_plot}.vp/{$voltage_plot}.vs
      let ti = ip/(1 - ip)
      let loop = (tv*ti - 1)/(tv + ti + 2)
      let mag = abs(loop)
      let phase = 180/pi*cph(loop)
      let fu = -1
      meas ac fu when mag=1 fall=1
      let pu = 999
      if fu > 0
        meas ac pu find phase at=$&fu
      end
      if pu > 360
        set failed = 1
      else
        let pm = 180 + pu
        if pm < $worst
          set worst = "$&pm"
          let fu_mhz = fu/1e6
          set worst_fu = "$&fu_mhz"
        end
        let dc = mag[0]
        echo "loop {$pin} {$current} state {$state}: dc gain $&dc, unity $&fu Hz, margin $&pm deg"
      end
      alter @{$iinj}[acmag] = 0
    end
    set margins = ( $margins $worst )
    set crossings = ( $crossings $worst_fu )
  end
end

* figures only when every unity crossing was found
if $failed = 0
  foreach value $margins
    echo "phase_margin_deg = $value"
  end
  foreach value $crossings
    echo "unity_gain_mhz = $value"
  end
else
  echo "stability: a unity crossing was not found, no figures"
end
.endc
.end
