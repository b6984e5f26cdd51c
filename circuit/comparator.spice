* ==============================================================================
* comparator.spice   Two-stage threshold comparator, PMOS input
* ==============================================================================
.subckt comparator inp inn out vbp vdd vss

* ------------------------------------------------------------------------------
* First stage
* ------------------------------------------------------------------------------
* tail
XMT   tail vbp  vdd  vdd  sg13_lv_pmos w=24u  l=1u   ng=2 as=8.16p  ad=4.56p  ps=49.36u pd=24.76u  $ 6 uA, six bias units

* input pair
* The pair's n-well is tied to its common source, so there is no body effect
* with the gates at a quarter of the supply.
XM1   x    inp  tail tail sg13_lv_pmos w=6u   l=0.4u ng=2 as=2.04p  ad=1.14p  ps=13.36u pd=6.76u   $ 2.4 um2 for offset, small for input capacitance
XM2   m    inn  tail tail sg13_lv_pmos w=6u   l=0.4u ng=2 as=2.04p  ad=1.14p  ps=13.36u pd=6.76u   $ matches XM1

* mirror load
* Long, narrow devices keep the mirror's share of the offset small and put its
* gate voltage within 0.2 V of the tail, which limits the swing of x.
XM3   m    m    vss  vss  sg13_lv_nmos w=0.8u l=4u   ng=1 as=0.272p ad=0.272p ps=2.28u  pd=2.28u   $ strong inversion, 3.2 um2 for offset
XM4   x    m    vss  vss  sg13_lv_nmos w=0.8u l=4u   ng=1 as=0.272p ad=0.272p ps=2.28u  pd=2.28u   $ matches XM3

* ------------------------------------------------------------------------------
* Second stage
* ------------------------------------------------------------------------------
* XM5 is sized slightly weak. The trip sits about 1.5 mV above the threshold at
* typical, but moves less than 0.5 mV from -20 to 85 C.
XM5   out  x    vss  vss  sg13_lv_nmos w=0.26u l=0.5u ng=1 as=0.0884p ad=0.0884p ps=1.2u pd=1.2u  $ small gate keeps x fast
XM6   out  vbp  vdd  vdd  sg13_lv_pmos w=24u  l=1u   ng=2 as=8.16p  ad=4.56p  ps=49.36u pd=24.76u  $ 6 uA load, shared drain halves its area

.ends comparator
