* ==============================================================================
* comparator.spice   Two-stage threshold comparator, PMOS input
* ==============================================================================
.subckt comparator inp inn out vbp vdd vss

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* tail
XMT   tail vbp  vdd  vdd  sg13_lv_pmos w=48u   l=1u    ng=6 as=11.52p  ad=8.64p   ps=66.88u pd=50.16u  $ 12 uA, six fingers of the 8u/1u vbp reference

* input pair
* The pair's n-well is tied to its common source, so there is no body effect
* with the gates at a quarter of the supply.
XM1   x    inp  tail tail sg13_lv_pmos w=6u    l=0.4u  ng=2 as=2.04p   ad=1.14p   ps=13.36u pd=6.76u   $ 2.4 um2 for offset, small for input capacitance
XM2   m    inn  tail tail sg13_lv_pmos w=6u    l=0.4u  ng=2 as=2.04p   ad=1.14p   ps=13.36u pd=6.76u   $ matches XM1

* mirror load
* Long devices keep the mirror's share of the offset small and put its gate
* voltage within 0.2 V of the tail, which limits the swing of x.
XM3   m    m    vss  vss  sg13_lv_nmos w=1.6u  l=4u    ng=1 as=0.544p  ad=0.544p  ps=3.88u  pd=3.88u   $ strong inversion, 6.4 um2 for offset
XM4   x    m    vss  vss  sg13_lv_nmos w=1.6u  l=4u    ng=1 as=0.544p  ad=0.544p  ps=3.88u  pd=3.88u   $ matches XM3

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* XM5 is sized slightly weak, so the trip sits about 1 mV above the threshold
* at typical and moves less than 0.4 mV from -20 to 85 C.
*
* XM6 is kept to a small gate area on purpose. A 24u/1u copy of the vbp
* reference coupled each output edge into vbp, which moved the tail current,
* and at balance the two stages then oscillated at about 30 MHz. Its length
* is 0.4u because shorter fingers made the trip drift by 2.6 mV at 85 C.
XM5   out  x    vss  vss  sg13_lv_nmos w=0.27u l=0.5u  ng=1 as=0.0918p ad=0.0918p ps=1.22u  pd=1.22u   $ small gate keeps x fast
XM6   out  vbp  vdd  vdd  sg13_lv_pmos w=12u   l=0.4u  ng=4 as=3.18p   ad=2.28p   ps=20.12u pd=13.52u  $ about 5 uA from 4.8 um2 of gate, shared drains

.ends comparator
