* linearity bench: rate against photocurrent, 30 nA to 6 uA, code 16
* ==============================================================================
* linearity.sp   Rate against photocurrent, 30 nA to 6 uA
* ==============================================================================
.include fixture.sp
.include reference_sink.sp
.ic v(xdut.node)={vdd} v(spike)=0 v(xdut.reset_n)={vdd} v(xdut.cmp)=0

.control
set num_threads=1
save v(spike) v(xdut.node) v(xdut.reset_n) v(vdd)
echo "lin_points = 8"
foreach current 30e-9 100e-9 300e-9 1e-6 2e-6 3e-6 4.5e-6 6e-6
  alterparam ipd = $current
  reset
  * 4 whole periods after two, 3 below 200 nA: the rate is deterministic,
  * and 8 periods gave the same range error to 0.001% at slow
  let periods = 4
  if $current < 2e-7
    let periods = 3
  end

  * The stop time assumes 0.70 MHz per uA, below the 0.75 MHz per uA that
  * the untrimmed row allows, so the last spike still falls inside the run.
  let t_stop = (periods + 3.5)*(1/(0.70*$current*1e12) + 20n)
  let t_step = 2.5e-3/($current*1e12)
  tran $&t_step $&t_stop

  * every meas starts from a value that a failed one cannot leave
  let half = 0.5*v(vdd)[length(v(vdd))-1]
  let last = periods + 3
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(spike)=$&half rise=3
  meas tran t_last  when v(spike)=$&half rise=$&last
  if t_first > 0 and t_last > t_first
    let lin_i_ua = $current*1e6
    let lin_f_mhz = periods/(t_last - t_first)/1e6
    print lin_i_ua lin_f_mhz
  else
    echo "lin_failed_ua = $current"
  end

  if $current < 5e-8
    let t_open = -1
    meas tran t_open when v(xdut.reset_n)=$&half rise=3
    if t_open > 0
      let t_start = t_open + 3n
      let node_start = -1
      meas tran node_start find v(xdut.node) at=$&t_start
      if node_start > 0
        let start_below_vdd_30n_mv = 1000*(v(vdd)[length(v(vdd))-1] - node_start)
        print start_below_vdd_30n_mv
      end
    end
  end
end
.endc
.end
