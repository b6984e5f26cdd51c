* ==============================================================================
* threshold_divider.spice   Comparator threshold at a quarter of vdd
* ==============================================================================
* Sixteen equal rppd units of 75 kOhm (288 squares), four in series per leg,
* three legs above vth and one below. The cap_cmim divider has the same ratio,
* so vth follows a supply step at once and holds against comparator kick-back.

.subckt threshold_divider vth vdd vss

* ------------------------------------------------------------------------------
* Resistive divider, 1 uA
* ------------------------------------------------------------------------------
* upper legs, 900 kOhm
XRU1  vdd t1  vss rppd w=0.5u l=144u b=0    $ 75 kOhm unit, equal units set the ratio
XRU2  t1  t2  vss rppd w=0.5u l=144u b=0
XRU3  t2  t3  vss rppd w=0.5u l=144u b=0
XRU4  t3  t4  vss rppd w=0.5u l=144u b=0
XRU5  t4  t5  vss rppd w=0.5u l=144u b=0
XRU6  t5  t6  vss rppd w=0.5u l=144u b=0
XRU7  t6  t7  vss rppd w=0.5u l=144u b=0
XRU8  t7  t8  vss rppd w=0.5u l=144u b=0
XRU9  t8  t9  vss rppd w=0.5u l=144u b=0
XRU10 t9  t10 vss rppd w=0.5u l=144u b=0
XRU11 t10 t11 vss rppd w=0.5u l=144u b=0
XRU12 t11 vth vss rppd w=0.5u l=144u b=0

* lower leg, 300 kOhm
XRL1  vth b1  vss rppd w=0.5u l=144u b=0
XRL2  b1  b2  vss rppd w=0.5u l=144u b=0
XRL3  b2  b3  vss rppd w=0.5u l=144u b=0
XRL4  b3  vss vss rppd w=0.5u l=144u b=0

* ------------------------------------------------------------------------------
* Capacitive divider, 1 : 3
* ------------------------------------------------------------------------------
* The ramp couples through the comparator's input pair into vth, which sees
* 225 kOhm. With 150 fF units (135 ns) vth sat 5.2, 9.8 and 11.4 mV low at the
* trip at 1, 3 and 6 uA (tt), a shift that bends the range like dead time.
* With 300 fF units (270 ns) it stays within 4.3 to 6.5 mV over that range.
XCU1  vdd vth cap_cmim w=14.1u l=14.1u      $ 300 fF, kick-back and supply steps
XCL1  vth vss cap_cmim w=14.1u l=14.1u
XCL2  vth vss cap_cmim w=14.1u l=14.1u
XCL3  vth vss cap_cmim w=14.1u l=14.1u

.ends threshold_divider
