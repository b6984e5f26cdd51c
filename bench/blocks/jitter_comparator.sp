* jitter comparator noise testbench
* ==============================================================================
* jitter_comparator.sp   Input-referred comparator noise at the trip point
* ==============================================================================
.include ../../circuit/comparator.spice
.include ../../circuit/threshold_divider.spice

.param centre = {vdd/4}   rate = 0.909m   above = 0.03   below = 0.01   level = 0
.param ramp   = {(above + below)/rate}
.param cycle  = {ramp + 32}

Vdd    vdd    0      {vdd}

* ------------------------------------------------------------------------------
* Bias reference
* ------------------------------------------------------------------------------
Ibias  vbp    0      2u
Rbias  vbp    0      10G
XMB    vbp    vbp    vdd    vdd   sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ vbp reference size
XCBP   vdd    vbp    cap_cmim w=11.5u l=11.5u
XWBP   vbp    0      cparasitic c=5f

* ------------------------------------------------------------------------------
* Comparator on the threshold divider
* ------------------------------------------------------------------------------
* The node is a noiseless source, because its own noise is the path's. It
* holds the trip point for .noise. In the transient it falls through the trip
* at rate (times in ns), is lifted in 2 ns and settles for 30 ns, with a
* Gaussian sample every 0.5 ns in series. The samples are white to well past
* 100 MHz, with a one-sided density of 2*level^2*0.5 ns.
Vnode  ramp   0      dc {centre + above} ac 1 pulse({centre + above} {centre - below} 30n {ramp*1n} 2n 0.01n {cycle*1n})
Vnoise inn    ramp   dc 0 trrandom(2 0.5n 0 {level} 0)
XDIV   vth    vdd    0      threshold_divider
XWTH   vth    0      cparasitic c=3f
XDUT   vth    inn    out    vbp   vdd    0     comparator
XLP    outb   out    vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ as XMP8 of the pulse generator
XLN    outb   out    0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u   $ as XMN6 of the pulse generator
XWOUT  out    0      cparasitic c=3f

* ------------------------------------------------------------------------------
* Same comparator on a noiseless threshold
* ------------------------------------------------------------------------------
Vthq   thq    0      {vdd/4}
XDUT2  thq    inn    out2   vbp   vdd    0     comparator
XLP2   outb2  out2   vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ matches XLP
XLN2   outb2  out2   0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u   $ matches XLN
XWOUT2 out2   0      cparasitic c=3f

.control
set num_threads=1
set flow = 10
set fhigh = 10g

op
let x = v(vdd)
set vsup = $&x
let x = v(vth)
set vth = $&x
alter vthq dc = $vth

* ------------------------------------------------------------------------------
* Trip point
* ------------------------------------------------------------------------------
* Bisection on the node level for out at mid-supply. The output is high with
* the node below the trip.
let low = $vth - 0.03
let high = $vth + 0.03
set low = $&low
set high = $&high
foreach count 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40
  let middle = ($low + $high)/2
  set middle = $&middle
  alter vnode dc = $middle
  op
  if v(out) > $vsup/2
    set low = $middle
  else
    set high = $middle
  end
end
let trip = ($low + $high)/2
set trip = $&trip
alter vnode dc = $trip
op
let trip_offset_mv = 1e3*($trip - v(vth))
let out_v = v(out)
let out2_v = v(out2)
let tail_margin_mv = 1e3*(v(vdd) - v(xdut.tail) - @n.xdut.xmt.nsg13_lv_pmos[vdss])
echo "cmp_trip_offset_mv = $&trip_offset_mv"
echo "cmp_out_v = $&out_v"
echo "cmp_out2_v = $&out2_v"
echo "cmp_tail_margin_mv = $&tail_margin_mv"
set healthy = 1
if abs(out_v - $vsup/2) > 0.1*$vsup
  set healthy = 0
end
if abs(out2_v - $vsup/2) > 0.1*$vsup
  set healthy = 0
end
if $healthy = 0
  echo "error: the output is not at mid-supply at the trip point"
end

* ------------------------------------------------------------------------------
* Noise spectra at the trip point
* ------------------------------------------------------------------------------
noise v(out) vnode dec 20 $flow $fhigh
setplot previous
set divider_plot = $curplot
let gain = onoise_spectrum[0]/inoise_spectrum[0]
let gain_db = 20*log10(gain)
let below = (onoise_spectrum/inoise_spectrum) lt 0.7071*gain
let bw = 1e-6*vecmin(below*real(frequency) + (1 - below)*1e12)
let n = length(frequency)
let f = real(frequency)
let y = onoise_spectrum^2
let whole = 1e6*sqrt(mean((f[1,n-1] - f[0,n-2])*(y[1,n-1] + y[0,n-2])/2)*(n - 1))/gain
echo "cmp_gain_db = $&gain_db"
echo "cmp_bw_mhz = $&bw"
echo "cmp_whole_band_uv = $&whole"
let y = inoise_spectrum^2

noise v(out2) vnode dec 20 $flow $fhigh
setplot previous
set quiet_plot = $curplot
let n = length(frequency)
let f = real(frequency)
let y = inoise_spectrum^2
setplot const

* ------------------------------------------------------------------------------
* Band at 3 uA, 1 uA and 30 nA
* ------------------------------------------------------------------------------
* The node falls at I/C with C = 1.1 pF. The band is the wider of two:
* 1/(2 lag), with the lag from the static trip to out at mid-supply on a
* quiet ramp, and the band that 60 noisy ramps show. With 40 nV/rtHz of
* white noise at the input, the spread of the first output rise, referred to
* the input through the ramp rate, gives sigma_v^2 = (40 nV)^2 * band. The
* input density of .noise is then taken from 10 Hz up to the band. The first
* noisy ramp is not counted, and each window opens 15 ns before its ramp
* starts to fall.
*
* The noisy runs go from the shortest to the longest, and each checks the
* noise it was given, because a trrandom source can stay silent in a run
* shorter than the one before it.
alterparam centre = $trip
save v(out) v(inn) v(ramp)
set names  = ( "3u"    "1u"     "30n"   )
set rates  = ( 2.73e-3 0.909e-3 27.3e-6 )
set aboves = ( 0.03    0.03     0.008   )
set belows = ( 0.03    0.03     0.004   )
let x = 40e-9/sqrt(2*0.5e-9)
set level = $&x
let x = $vsup/2
set half = $&x
set index = 1
foreach name $names
  alterparam rate = $rates[$index]
  alterparam above = $aboves[$index]
  alterparam below = $belows[$index]
  let cycle = 1e-9*(($aboves[$index] + $belows[$index])/$rates[$index] + 32)
  set cycle = $&cycle

  * quiet ramp
  alterparam level = 0
  reset
  tran 0.1n $cycle 0 0.25n
  let crossing = -1
  let edge = -1
  meas tran crossing when v(inn)=$trip fall=1
  meas tran edge when v(out)=$half rise=1
  set lag = 0
  if crossing > 0 & edge > crossing
    let x = edge - crossing
    set lag = $&x
  end

  * noisy ramps
  alterparam level = $level
  reset
  let stop = 62*$cycle
  tran 0.1n $&stop 0 0.25n
  let added = v(inn) - v(ramp)
  let added_rms = sqrt(mean(added^2))/$level
  set added_rms = $&added_rms
  set count = 0
  set total = 0
  set squares = 0
  foreach ramp 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61
    let start = ($ramp - 1)*$cycle + 15e-9
    let first = -1
    meas tran first when v(out)=$half rise=1 td=$&start
    if first > start & first < start + $cycle
      let offset = first - start
      let x = $total + offset
      set total = $&x
      let x = $squares + offset^2
      set squares = $&x
      let x = $count + 1
      set count = $&x
    end
  end

  set found = 0
  if $count = 60 & $added_rms > 0.9 & $added_rms < 1.2 & $lag > 0
    set found = 1
  end
  if $found = 1 & $healthy = 1
    let mean = $total/60
    let x = sqrt(($squares - 60*mean^2)/59)
    set sigma = $&x
    let ramp_band = ($sigma*$rates[$index]*1e9)^2/(40e-9)^2
    let lag_band = 0.5/$lag
    let band = lag_band
    if ramp_band > lag_band
      let band = ramp_band
    end
    set band = $&band
    let lag_ns = 1e9*$lag
    let lag_mhz = 1e-6*lag_band
    let ramp_mhz = 1e-6*ramp_band
    echo "cmp_{$name}_lag_ns = $&lag_ns"
    echo "cmp_{$name}_lag_band_mhz = $&lag_mhz"
    echo "cmp_{$name}_ramp_band_mhz = $&ramp_mhz"
    set which = 1
    foreach plot $divider_plot $quiet_plot
      setplot $plot
      let inside = f le $band
      let z = y*inside
      let area = mean((f[1,n-1] - f[0,n-2])*(z[1,n-1] + z[0,n-2])/2)*(n - 1)
      if $which = 1
        set with_divider = $&area
      else
        set without_divider = $&area
      end
      set which = 2
    end
    setplot const
    let band_mhz = 1e-6*$band
    let noise_uv = 1e6*sqrt($with_divider)
    let own_uv = 1e6*sqrt($without_divider)
    echo "cmp_{$name}_band_mhz = $&band_mhz"
    echo "cmp_{$name}_uv = $&noise_uv"
    echo "cmp_{$name}_own_uv = $&own_uv"
  else
    echo "error: $count of 60 trips at the $name ramps, lag $lag s, added noise $added_rms of its setting"
  end
  let next = $index + 1
  set index = $&next
end
.endc
.end
