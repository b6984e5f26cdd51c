* model reset deck: node before the first release, whole converter at 30 nA, code 16
* ==============================================================================
* reset.sp   Node level before the reset releases, whole converter at 30 nA
* ==============================================================================
.include ../fixture.sp
.include ../reference_sink.sp

* As in the charge deck, the node starts just above the threshold, so the
* first reset comes soon (about 3 us at 30 nA) and follows a real trip.
.ic v(xdut.node)={0.32*vdd} v(spike)=0 v(xdut.reset_n)={vdd} v(xdut.cmp)=0

.control
set num_threads=1
save v(xdut.node) v(xdut.reset_n) v(vdd)
alterparam code = 16
alterparam ipd = 30n
reset
tran 20n 8u

* The node just before the switch opens (reset_n at 5% of vdd, rising),
* where the release kick has barely begun. Each meas starts from a value
* that a failed one cannot leave.
let low = 0.05*v(vdd)[0]
let t_shut = -1
let node_held = -1
meas tran t_shut when v(xdut.reset_n)=$&low rise=1
if t_shut > 0
  meas tran node_held find v(xdut.node) at=$&t_shut
end
if node_held > 0
  echo "held = $&node_held"
else
  echo "reset: a measure failed"
end
.endc
.end
