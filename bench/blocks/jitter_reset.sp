* jitter reset noise testbench
* ==============================================================================
* jitter_reset.sp   Node noise with the reset switch closed
* ==============================================================================
.include ../../circuit/integrator.spice
.include ../../circuit/comparator.spice
.include ../../circuit/threshold_divider.spice

Vdd    vdd    0      {vdd}

* ------------------------------------------------------------------------------
* Bias reference and threshold
* ------------------------------------------------------------------------------
Ibias  vbp    0      2u
Rbias  vbp    0      10G
XMB    vbp    vbp    vdd    vdd   sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u   $ vbp reference size
XCBP   vdd    vbp    cap_cmim w=11.5u l=11.5u
XWBP   vbp    0      cparasitic c=5f
XDIV   vth    vdd    0      threshold_divider

* ------------------------------------------------------------------------------
* Node at code 16, reset closed
* ------------------------------------------------------------------------------
* reset_n is held low through 1 kOhm, and the source serves as the .noise
* input only. The noise that the node carries when the switch opens is the
* integral of its spectrum.
Vreset rsrc   0      dc 0 ac 1
Rreset rsrc   reset_n 1k
XINT   node   vdd    0      0      0     0     reset_n vbp    vdd   0     integrator
XCMP   vth    node   cmp    vbp    vdd   0     comparator
XWNODE node   0      cparasitic c=3f

* temperature for kT
Btemp  tempc  0      v = temper
Rtemp  tempc  0      1G

.control
set num_threads=1

op
let node_drop_mv = 1e3*(v(vdd) - v(node))
let vdd_v = v(vdd)
let temp_c = v(tempc)
let switch_vgs = v(reset_n) - v(vdd)
echo "reset_node_drop_mv = $&node_drop_mv"
echo "vdd_v = $&vdd_v"
echo "temp_c = $&temp_c"
set healthy = 1
if abs(node_drop_mv) > 1
  set healthy = 0
end
if switch_vgs > -0.9*vdd_v
  set healthy = 0
end

noise v(node) vreset dec 20 1k 100g
setplot previous
let n = length(frequency)
let f = real(frequency)
let y = onoise_spectrum^2
let area = mean((f[1,n-1] - f[0,n-2])*(y[1,n-1] + y[0,n-2])/2)*(n - 1)
let reset_noise_uv = 1e6*sqrt(area)
if $healthy = 1
  echo "reset_noise_uv = $&reset_noise_uv"
else
  echo "error: the reset switch does not hold the node at vdd"
end
.endc
.end
