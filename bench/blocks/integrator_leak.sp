* integrator leakage bench
* ==============================================================================
* integrator_leak.sp   Node leakage per code, node held, reset open
* ==============================================================================
.include ../../circuit/integrator.spice
.param code=16 level=0.5
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}
Vdd vdd 0 {vdd}
Vt4 trim4 0 {b4*vdd}
Vt3 trim3 0 {b3*vdd}
Vt2 trim2 0 {b2*vdd}
Vt1 trim1 0 {b1*vdd}
Vt0 trim0 0 {b0*vdd}
Vr reset_n 0 {vdd}
Vnode node 0 {level*vdd}
XI node trim4 trim3 trim2 trim1 trim0 reset_n vbp vdd 0 integrator

* hold bias, as the vbp reference of the bias mirror
XMB vbp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Ibp vbp 0 2u
.control
foreach c 0 16 31
alterparam code=$c
foreach share 0.25 0.5 0.97
  alterparam level = $share
  reset
  op
  let node_discharge_na = -1e9*i(vnode)
  print node_discharge_na
end
end
.endc
.end
