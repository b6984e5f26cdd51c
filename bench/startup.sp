* startup bench: first full spike after the supply ramps, all nodes from 0, 1 uA
* ==============================================================================
* startup.sp   First full spike after the supply ramps
* ==============================================================================
.include fixture.sp
.include reference_sink_small.sp
.param v_start=0

.control
save v(vdd) v(xdut.node) v(spike)
alterparam t_ramp = 100n
reset
tran 2n 10.1u uic
wrdata startup_step.txt v(vdd) v(xdut.node) v(spike)
alterparam t_ramp = 20u
reset
tran 5n 30u uic
wrdata startup_ramp20.txt v(vdd) v(xdut.node) v(spike)
alterparam t_ramp = 200u
reset
tran 5n 210u uic
wrdata startup_ramp200.txt v(vdd) v(xdut.node) v(spike)
.endc
.end
