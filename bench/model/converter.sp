* model converter deck: whole converter, one trim code and one photocurrent
* ==============================================================================
* converter.sp   Converter rate for the model comparison
* ==============================================================================
.include ../fixture.sp
.include ../reference_sink.sp
.ic v(xdut.node)={vdd} v(spike)=0 v(xdut.reset_n)={vdd} v(xdut.cmp)=0

* The model bench sets run_code and run_current for each run.
.control
set num_threads=1
save v(spike) v(vdd)
let run_code = 16
let run_current = 1e-6
alterparam code = $&run_code
alterparam ipd = $&run_current
reset

* 4 whole periods after two, 3 below 200 nA (the rate is deterministic);
* the stop time assumes 0.70 MHz per uA
let periods = 4
if run_current < 2e-7
  let periods = 3
end
let t_stop = (periods + 3.5)*(1/(0.70*run_current*1e12) + 20n)
let t_step = 2.5e-3/(run_current*1e12)
tran $&t_step $&t_stop
let half = 0.5*v(vdd)[0]

* each meas from a value a failed one cannot leave
let last = periods + 3
let t_first = -1
let t_last = -1
meas tran t_first when v(spike)=$&half rise=3
meas tran t_last  when v(spike)=$&half rise=$&last
if t_first > 0 and t_last > t_first
  let rate = periods/(t_last - t_first)
  echo "rate = $&rate"
else
  echo "converter: a measure failed"
end
.endc
.end
