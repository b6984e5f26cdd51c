* threshold_divider bench
* ==============================================================================
* threshold_divider.sp   Divider ratio, current and supply step
* ==============================================================================
.include ../../circuit/threshold_divider.spice

Vdd vdd 0 pwl(0 {vdd} 10n {vdd} 10.1n {1.1*vdd})
XD  vth vdd 0 threshold_divider
XW  vth 0 cparasitic c=10f

.control
tran 10p 40n
let ratio = v(vth)[0]/v(vdd)[0]
let divider_ua = -1e6*i(vdd)[0]
let vth_step = -1
meas tran vth_step find v(vth) at=12n
print ratio divider_ua
if vth_step > 0
  let step_ratio = vth_step/v(vdd)[length(v(vdd))-1]
  print step_ratio
end
.endc
.end
