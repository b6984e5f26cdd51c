* comparator mismatch testbench
* ==============================================================================
* comparator_mismatch.sp   Offset mean and sigma over 20 instances
* ==============================================================================
.include ../../circuit/comparator.spice

Vdd    vdd    0      {vdd}

* ------------------------------------------------------------------------------
* Bias reference
* ------------------------------------------------------------------------------
Ibias  vbp    0      2u
Rbias  vbp    0      10G
XMB    vbp    vbp    vdd    vdd   sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ------------------------------------------------------------------------------
* Comparators
* ------------------------------------------------------------------------------
* Each instance draws its own mismatch when the run has a seed. All share the
* inputs and the bias, and each drives its own pulse generator inverter.
Vinp   inp    0      {vdd/4}
Vinn   inn    0      {vdd/4}

XDUT01 inp    inn    out01  vbp   vdd    0     comparator
XLP01  outb01 out01  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN01  outb01 out01  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW01   out01  0      cparasitic c=3f

XDUT02 inp    inn    out02  vbp   vdd    0     comparator
XLP02  outb02 out02  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN02  outb02 out02  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW02   out02  0      cparasitic c=3f

XDUT03 inp    inn    out03  vbp   vdd    0     comparator
XLP03  outb03 out03  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN03  outb03 out03  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW03   out03  0      cparasitic c=3f

XDUT04 inp    inn    out04  vbp   vdd    0     comparator
XLP04  outb04 out04  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN04  outb04 out04  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW04   out04  0      cparasitic c=3f

XDUT05 inp    inn    out05  vbp   vdd    0     comparator
XLP05  outb05 out05  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN05  outb05 out05  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW05   out05  0      cparasitic c=3f

XDUT06 inp    inn    out06  vbp   vdd    0     comparator
XLP06  outb06 out06  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN06  outb06 out06  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW06   out06  0      cparasitic c=3f

XDUT07 inp    inn    out07  vbp   vdd    0     comparator
XLP07  outb07 out07  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN07  outb07 out07  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW07   out07  0      cparasitic c=3f

XDUT08 inp    inn    out08  vbp   vdd    0     comparator
XLP08  outb08 out08  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN08  outb08 out08  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW08   out08  0      cparasitic c=3f

XDUT09 inp    inn    out09  vbp   vdd    0     comparator
XLP09  outb09 out09  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN09  outb09 out09  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW09   out09  0      cparasitic c=3f

XDUT10 inp    inn    out10  vbp   vdd    0     comparator
XLP10  outb10 out10  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN10  outb10 out10  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW10   out10  0      cparasitic c=3f

XDUT11 inp    inn    out11  vbp   vdd    0     comparator
XLP11  outb11 out11  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN11  outb11 out11  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW11   out11  0      cparasitic c=3f

XDUT12 inp    inn    out12  vbp   vdd    0     comparator
XLP12  outb12 out12  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN12  outb12 out12  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW12   out12  0      cparasitic c=3f

XDUT13 inp    inn    out13  vbp   vdd    0     comparator
XLP13  outb13 out13  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN13  outb13 out13  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW13   out13  0      cparasitic c=3f

XDUT14 inp    inn    out14  vbp   vdd    0     comparator
XLP14  outb14 out14  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN14  outb14 out14  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW14   out14  0      cparasitic c=3f

XDUT15 inp    inn    out15  vbp   vdd    0     comparator
XLP15  outb15 out15  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN15  outb15 out15  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW15   out15  0      cparasitic c=3f

XDUT16 inp    inn    out16  vbp   vdd    0     comparator
XLP16  outb16 out16  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN16  outb16 out16  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW16   out16  0      cparasitic c=3f

XDUT17 inp    inn    out17  vbp   vdd    0     comparator
XLP17  outb17 out17  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN17  outb17 out17  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW17   out17  0      cparasitic c=3f

XDUT18 inp    inn    out18  vbp   vdd    0     comparator
XLP18  outb18 out18  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN18  outb18 out18  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW18   out18  0      cparasitic c=3f

XDUT19 inp    inn    out19  vbp   vdd    0     comparator
XLP19  outb19 out19  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN19  outb19 out19  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW19   out19  0      cparasitic c=3f

XDUT20 inp    inn    out20  vbp   vdd    0     comparator
XLP20  outb20 out20  vdd    vdd   sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XLN20  outb20 out20  0      0     sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XW20   out20  0      cparasitic c=3f

.control
set num_threads=1
op
let vq = v(vdd)/4
set vq = $&vq
let low = vq - 0.03
let high = vq + 0.03
dc vinn $&low $&high 0.05m

* trip of each instance
let total = 0
let squares = 0
let found = 0
foreach k 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15 16 17 18 19 20
  let trip_v = -1
  meas dc trip_v when v(out$k)=$vq*2 cross=1
  if trip_v > 0
    let offset = 1000*(trip_v - $vq)
    let total = total + offset
    let squares = squares + offset^2
    let found = found + 1
  end
end

* mean and sample sigma, printed only when every instance tripped
if found = 20
  let offset_mean_mv = total/20
  let offset_sigma_mv = sqrt((squares - 20*offset_mean_mv^2)/19)
  print offset_mean_mv offset_sigma_mv
else
  echo "error: only $&found of 20 instances tripped"
end
.endc
.end
