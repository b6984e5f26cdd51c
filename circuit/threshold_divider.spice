* ==============================================================================
* threshold_divider.spice   Comparator threshold at a quarter of vdd
* ==============================================================================
* Four equal rppd legs of 75 kOhm (288 squares), three above vth and one
* below. The cap_cmim divider has the same ratio, so vth follows a supply step
* at once and holds against comparator kick-back.

.subckt threshold_divider vth vdd vss

* resistive divider, 4 uA
XRU1 vdd t1  vss rppd w=0.5u l=144u b=0    $ 75 kOhm leg, equal legs set the ratio
XRU2 t1  t2  vss rppd w=0.5u l=144u b=0
XRU3 t2  vth vss rppd w=0.5u l=144u b=0
XRL1 vth vss vss rppd w=0.5u l=144u b=0

* capacitive divider, 1 : 3
XCU1 vdd vth cap_cmim w=10u l=10u          $ 150 fF, tens of times the comparator input
XCL1 vth vss cap_cmim w=10u l=10u
XCL2 vth vss cap_cmim w=10u l=10u
XCL3 vth vss cap_cmim w=10u l=10u

.ends threshold_divider
