* jitter path noise testbench
* ==============================================================================
* jitter_path.sp   Current noise into the integrating node
* ==============================================================================
.include ../../circuit/bias_mirror.spice
.include ../../circuit/integrator.spice
.include ../../circuit/comparator.spice
.include ../../circuit/threshold_divider.spice

Vdd     vdd     0       {vdd}

* ------------------------------------------------------------------------------
* Bench sources
* ------------------------------------------------------------------------------
Iibias  vdd     ibias   2u
Ribias  vdd     ibias   10G

* The photodiode source is noiseless in .noise. Its shot noise belongs to the
* signal and is added from 2qI in the jitter script.
Ipd     pd      0       dc 1u ac 0
Rpd     pd      0       10G
Cpd     pd      0       0.2p

Iiref   iref    0       1u
Riref   iref    0       10G
Ciref   iref    0       0.2p

Vcal    calsrc  0       0
Rcal    calsrc  cal     1k

* ------------------------------------------------------------------------------
* Node held at mid-ramp, in two parts
* ------------------------------------------------------------------------------
* The path and the rest of the node (integrator at code 16, comparator input,
* wire) sit on separate sources at the same level, so that each noise is
* read alone. Each source current is sensed as a voltage (1 V per A), which
* .noise takes as its output.
Vpath   node    0       dc {0.625*vdd} ac 1
Hpath   ipath   0       Vpath 1
Vcore   core    0       dc {0.625*vdd} ac 1
Hcore   icore   0       Vcore 1

Xdut    ibias   pd      iref    cal     vcas    vbp     vbn     node    vdd     0       bias_mirror
XINT    core    vdd     0       0       0       0       vdd     vbp     vdd     0       integrator
XCMP    vth     core    cmp     vbp     vdd     0       comparator
XDIV    vth     vdd     0       threshold_divider
XWNODE  core    0       cparasitic  c=3f

.control
set num_threads=1
set flow = 10
set fhigh = 10g

op
let x = v(vdd)
set vsup = $&x
let x = 0.625*v(vdd)
set vmid = $&x

* ------------------------------------------------------------------------------
* Node capacitance, reset open
* ------------------------------------------------------------------------------
* Small-signal capacitance of both parts at 100 kHz on nine levels from vdd/4
* to vdd. Their mean is the charge per volt over the ramp.
set cap_sum = 0
foreach step 0 1 2 3 4 5 6 7 8
  let x = $vsup*(0.25 + 0.75*$step/8)
  alter vpath dc = $&x
  alter vcore dc = $&x
  ac lin 1 100k 100k
  let cap = 1e15*imag(-i(vpath) - i(vcore))/(2*pi*100e3)
  if $step = 0
    set cap_trip = $&cap
  end
  if $step = 8
    set cap_top = $&cap
  end
  let sum = $cap_sum + cap
  set cap_sum = $&sum
end
let cap_swing = $cap_sum/9
set cap_swing = $&cap_swing
echo "node_cap_trip_ff = $cap_trip"
echo "node_cap_swing_ff = $cap_swing"
echo "node_cap_top_ff = $cap_top"
alter vpath dc = $vmid
alter vcore dc = $vmid

* ------------------------------------------------------------------------------
* Current noise per input current
* ------------------------------------------------------------------------------
* One ramp of length T collects a charge whose variance is the integral of
* S(f)*(sin(pi*f*T)/(pi*f))^2, or S*T/2 for white noise. The kernel is taken
* exactly up to 10/T, on a linear grid above 0.1/T, and by its mean
* 1/(2*pi^2*f^2) above 10/T, where a log grid would alias it. The figures are
* the white densities with the same variance.
foreach cur 30n 1u 3u
  alter ipd dc = $cur
  op
  let pin_mv = 1e3*v(pd)
  let cg_ua = 1e6*@n.xdut.xpd.xmc.nsg13_lv_nmos[ids]
  let node_ua = -1e6*i(vpath)
  let leak_na = 1e3*(node_ua - cg_ua)
  let gate_mv = 1e3*v(xdut.xpd.gate)
  let margin_mv = 1e3*@n.xdut.xpd.xmc.nsg13_lv_nmos[vsat]
  let vbp_drop_mv = 1e3*(v(vdd) - v(vbp))
  echo "bias_{$cur}_pin_mv = $&pin_mv"
  echo "bias_{$cur}_cg_ua = $&cg_ua"
  echo "bias_{$cur}_switch_leak_na = $&leak_na"
  echo "bias_{$cur}_cg_gate_mv = $&gate_mv"
  echo "bias_{$cur}_cg_margin_mv = $&margin_mv"
  echo "bias_{$cur}_vbp_drop_mv = $&vbp_drop_mv"
  set healthy = 1
  if abs(cg_ua/(1e6*$cur) - 1) > 0.01
    set healthy = 0
  end
  if margin_mv < 0
    set healthy = 0
  end
  if gate_mv > 1e3*($vsup - 0.1)
    set healthy = 0
  end

  let window = 1e-15*$cap_swing*0.75*$vsup/$cur
  set window = $&window
  let f1 = 0.1/window
  let f2 = 10/window
  set f1 = $&f1
  set f2 = $&f2
  set path_area = 0
  set core_area = 0
  foreach piece 1 2 3
    if $piece = 1
      set grid = "dec 20 $flow $f1"
    end
    if $piece = 2
      set grid = "lin 401 $f1 $f2"
    end
    if $piece = 3
      set grid = "dec 20 $f2 $fhigh"
    end
    foreach part 1 2
      if $part = 1
        noise v(ipath) vpath $grid
      else
        noise v(icore) vcore $grid
      end
      setplot previous
      let n = length(frequency)
      let f = real(frequency)
      if $piece = 3
        let kernel = 1/(2*pi^2*f^2)
      else
        let kernel = (sin(pi*f*$window)/(pi*f))^2
      end
      let z = kernel*onoise_spectrum^2
      let area = mean((f[1,n-1] - f[0,n-2])*(z[1,n-1] + z[0,n-2])/2)*(n - 1)
      if $part = 1
        let x = $path_area + area
        set path_area = $&x
      else
        let x = $core_area + area
        set core_area = $&x
      end
      setplot const
    end
  end
  let window_ns = 1e9*$window
  let path_fa = 1e15*sqrt(2*$path_area/$window)
  let core_fa = 1e15*sqrt(2*$core_area/$window)
  if $healthy = 1
    echo "path_{$cur}_window_ns = $&window_ns"
    echo "path_{$cur}_fa_rthz = $&path_fa"
    echo "core_{$cur}_fa_rthz = $&core_fa"
  else
    echo "error: the path is off its operating point at $cur, no noise figure"
  end
end
.endc
.end
