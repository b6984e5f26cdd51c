* core capacitance bench: node capacitance of the drawn core at every trim code
* ==============================================================================
* core.sp   Node capacitance and trim span of the core alone
* ==============================================================================
.include ../circuit/core.spice
.include ../circuit/integrator.spice
.include ../circuit/comparator.spice

.param code=16
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

Vdd vdd 0 {vdd}
XDUT node trim4 trim3 trim2 trim1 trim0 reset_n vth cmp vbp vdd 0 core

* trim code, reset held open
Vt4   t4 0 {b4*vdd}
Vt3   t3 0 {b3*vdd}
Vt2   t2 0 {b2*vdd}
Vt1   t1 0 {b1*vdd}
Vt0   t0 0 {b0*vdd}
Rt4   t4 trim4 1k
Rt3   t3 trim3 1k
Rt2   t2 trim2 1k
Rt1   t1 trim1 1k
Rt0   t0 trim0 1k
Rrst  reset_n vdd 1k

* comparator bias and threshold as in the converter
XMB   vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Ibp   vbp 0 2u
Vth   vth 0 {vdd/4}
Ccmp  cmp 0 5f

* 1 uA ramp from vdd; the span 0.9 vdd to 0.3 vdd stays above the trip
Iin   node 0 1u
.ic v(node)={vdd}

.control
set num_threads=1
save v(node) v(vdd)
let cnode = vector(32)
let valid = 0
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  alterparam code=$c
  reset
  tran 2n 1.6u
  let supply = v(vdd)[0]
  let v_hi = 0.9*supply
  let v_lo = 0.3*supply
  let t_hi = -1
  let t_lo = -1
  meas tran t_hi when v(node)=$&v_hi fall=1
  meas tran t_lo when v(node)=$&v_lo fall=1
  if t_hi > 0 & t_lo > t_hi
    let cnode[$c] = 1e15*1e-6*(t_lo - t_hi)/(v_hi - v_lo)
    let cval = cnode[$c]
    echo "cnode_ff_$c = $&cval"
    let valid = valid + 1
  end
end
if valid = 32
  let cnode16_ff = cnode[16]
  let trim_low_ratio = cnode[0]/cnode[16]
  let trim_high_ratio = cnode[31]/cnode[16]
  * Each of the 31 steps against the mean step, in LSB; the row reads the
  * largest error of any step
  let mean_step_ff = (cnode[31] - cnode[0])/31
  let trim_step_dnl = 0
  let k = 0
  repeat 31
    let step_error = abs((cnode[k+1] - cnode[k])/mean_step_ff - 1)
    if step_error > trim_step_dnl
      let trim_step_dnl = step_error
    end
    let k = k + 1
  end
  print cnode16_ff trim_low_ratio trim_high_ratio mean_step_ff trim_step_dnl
else
  echo "core bench: a ramp measure failed, no figure printed"
end
.endc
.end
