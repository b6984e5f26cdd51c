* integrator capacitance bench
* ==============================================================================
* integrator.sp   Node capacitance at each trim bit
* ==============================================================================
.include ../../circuit/integrator.spice

.param code=16
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

Vdd vdd 0 {vdd}
Vt4 t4 0 {b4*vdd}
Vt3 t3 0 {b3*vdd}
Vt2 t2 0 {b2*vdd}
Vt1 t1 0 {b1*vdd}
Vt0 t0 0 {b0*vdd}
Rt4 t4 trim4 1k
Rt3 t3 trim3 1k
Rt2 t2 trim2 1k
Rt1 t1 trim1 1k
Rt0 t0 trim0 1k
Vr r 0 pwl(0 0 20n 0 20.1n {vdd})
Rr r reset_n 1k
Iin node 0 1u
XI node trim4 trim3 trim2 trim1 trim0 reset_n vbp vdd 0 integrator

* hold bias, as the vbp reference of the bias mirror
XMB vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Ibp vbp 0 2u

.control
set num_threads=1
foreach c 0 1 2 4 8 16 31
  alterparam code=$c
  reset
  tran 0.1n 2u
  let t_hi = -1
  let t_lo = -1
  meas tran t_hi when v(node)=0.9 fall=1
  meas tran t_lo when v(node)=0.4 fall=1
  if t_hi > 0 and t_lo > t_hi
    let cnode = 1e15*1e-6*(t_lo-t_hi)/0.5
    echo "cnode_code{$c}_ff = $&cnode"
  else
    echo "cnode_code{$c}_failed = 1"
  end
end
.endc
.end
