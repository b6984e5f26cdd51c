* comparator offset testbench
* ==============================================================================
* comparator_offset.sp   Trip point against the ideal threshold
* ==============================================================================
.include ../../circuit/comparator.spice
.include sg13g2_stdcell.spice

Vdd    vdd    0      {vdd}

* bias reference
Ibias  vbp    0      2u
Rbias  vbp    0      10G
XMB    vbp    vbp    vdd    vdd   sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

Vinp   inp    0      {vdd/4}
Vinn   inn    0      {vdd/4}
XDUT   inp    inn    out    vbp   vdd    0     comparator
XLOAD  outb   out    vdd    0     sg13g2_inv_1
XWOUT  out    0      cparasitic c=5f

.control
set num_threads=1
op
let vq = v(vdd)/4
set vq = $&vq
let low = vq - 0.03
let high = vq + 0.03
dc vinn $&low $&high 0.05m
let trip_v = 0
meas dc trip_v when v(out)=$vq*2 cross=1
let offset_mv = 1000*(trip_v - $vq)
print offset_mv
.endc
.end
