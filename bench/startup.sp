* startup bench: first full spike after the supply ramps, all nodes from 0, 1 uA
* ==============================================================================
* startup.sp   First full spike after the supply ramps
* ==============================================================================
.include fixture.sp
.include reference_sink_small.sp
.param v_start=0

* Each run stops 6 us after vdd reaches 90%, past the 5 us limit, so a late
* first spike still reads as a figure. The figure is read to about 0.01 us,
* so these runs use ngspice's default reltol of 1e-3 in place of the 1e-4
* that the rate benches need: at slow the 200 us ramp's first spike moved by
* 0.003 us and its run took 314 s in place of 559 s (design failure 39).
* The option is set after each reset, which reloads the deck's own.
.control
set num_threads=1
save v(vdd) v(xdut.node) v(spike)
alterparam t_ramp = 100n
reset
option reltol=1e-3
tran 2n 6.1u uic
wrdata startup_step.txt v(vdd) v(xdut.node) v(spike)
alterparam t_ramp = 20u
reset
option reltol=1e-3
tran 5n 24u uic
wrdata startup_ramp20.txt v(vdd) v(xdut.node) v(spike)
alterparam t_ramp = 200u
reset
option reltol=1e-3
tran 5n 186u uic
wrdata startup_ramp200.txt v(vdd) v(xdut.node) v(spike)
.endc
.end
