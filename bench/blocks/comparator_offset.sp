* comparator offset testbench
* ==============================================================================
* comparator_offset.sp   Trip point against the ideal threshold
* ==============================================================================
.include ../../circuit/comparator.spice

Vdd    vdd    0      {vdd}

* bias reference
Ibias  vbp    0      2u
Rbias  vbp    0      10G
XMB    vbp    vbp    vdd    vdd   sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

Vinp   inp    0      {vdd/4}
Vinn   inn    0      {vdd/4}
XDUT   inp    inn    out    vbp   vdd    0     comparator
XLP    outb   out    vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN    outb   out    0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XWOUT  out    0      cparasitic c=3f

.control
set num_threads=1
op
let vq = v(vdd)/4
set vq = $&vq
let low = vq - 0.03
let high = vq + 0.03
dc vinn $&low $&high 0.05m
let trip_v = -1
meas dc trip_v when v(out)=$vq*2 cross=1
if trip_v > 0
  let offset_mv = 1000*(trip_v - $vq)
  print offset_mv
else
  echo "offset_failed = 1"
end
.endc
.end
