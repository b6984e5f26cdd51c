* ==============================================================================
* pulse_generator.spice   Refractory pulse generator with minimum reset width
* ==============================================================================
.subckt pulse_generator cmp reset_n spike vbn vdd vss

* ------------------------------------------------------------------------------
* Starving current
* ------------------------------------------------------------------------------
* Both mirrors are built from series stacks of unit devices. A single narrow
* w=1u NMOS tracked the vbn diode poorly, through its narrow width and its
* larger Vds, and the starved delay then spread from 3.3 to 5.1 ns over the
* corners.
*
* XMP6 holds pbias. Without it, the charge that XMP5 gives up when its drain
* leaves vdd can move pbias by tens of mV and speed up the start of the delay.
XMN1  pbias   vbn     mirror1 vss  sg13_lv_nmos  w=4u    l=1u     ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u    $ reference unit, four in series give 0.5 uA
XMN2  mirror1 vbn     mirror2 vss  sg13_lv_nmos  w=4u    l=1u     ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u    $ reference unit
XMN3  mirror2 vbn     mirror3 vss  sg13_lv_nmos  w=4u    l=1u     ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u    $ reference unit
XMN4  mirror3 vbn     vss     vss  sg13_lv_nmos  w=4u    l=1u     ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u    $ reference unit
XMP1  diode1  pbias   vdd     vdd  sg13_lv_pmos  w=2u    l=1u     ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    $ unit of XMP5, four in series give a quarter
XMP2  diode2  pbias   diode1  vdd  sg13_lv_pmos  w=2u    l=1u     ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    $ unit of XMP5
XMP3  diode3  pbias   diode2  vdd  sg13_lv_pmos  w=2u    l=1u     ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    $ unit of XMP5
XMP4  pbias   pbias   diode3  vdd  sg13_lv_pmos  w=2u    l=1u     ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    $ unit of XMP5, diode end
XMP5  starve  pbias   vdd     vdd  sg13_lv_pmos  w=2u    l=1u     ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    $ 2 uA, flows only while the delay runs
XMP6  vdd     pbias   vdd     vdd  sg13_lv_pmos  w=4u    l=4u     ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u    $ about 250 fF of decoupling

* ------------------------------------------------------------------------------
* Minimum reset width
* ------------------------------------------------------------------------------
* The delay runs from the start of the reset, not from the fall of cmp. At
* 30 nA cmp rises slowly and the reset starts with cmp near 0.54 V, so a delay
* started by cmp itself was never armed and the reset ended 70 mV short of
* vdd. Here the reset latches through q until the delay node has charged.
XMP7  delayed hold_b  starve  vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u    $ small, limits charge sharing from starve
XMN5  delayed hold_b  vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u    $ clears the delay node in 0.1 ns
XC1   delayed vss     cap_cmim  w=2.2u  l=2.2u                                                                       $ 7.3 fF: shorter reset, still settled at code 31 at slow
XW1   delayed vss     cparasitic  c=2f                                                                               $ wire estimate

XMP17 expired delayed vdd     vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u    $ threshold near mid-supply
XMN15 expired delayed vss     vss  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u

XMP18 q       spike   vdd     vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u    $ minimum sizes, internal latch
XMP19 q       expired vdd     vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u
XMN16 q       spike   latch   vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u
XMN17 latch   expired vss     vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u

* ------------------------------------------------------------------------------
* Reset logic
* ------------------------------------------------------------------------------
XMP8  cmpb    cmp     vdd     vdd  sg13_lv_pmos  w=0.6u  l=0.13u  ng=1  as=0.204p  ad=0.204p  ps=1.88u   pd=1.88u    $ threshold near mid-supply
XMN6  cmpb    cmp     vss     vss  sg13_lv_nmos  w=0.4u  l=0.13u  ng=1  as=0.136p  ad=0.136p  ps=1.48u   pd=1.48u    $ light load on cmp

XMP9  hold    cmpb    vdd     vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u    $ starts the reset in 0.1 ns
XMP10 hold    q       vdd     vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u    $ holds the reset while the latch is set
XMN7  hold    q       series  vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u    $ latch input next to the output
XMN8  series  cmpb    vss     vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u    $ series pair, sized as XMN7
XW2   hold    vss     cparasitic  c=1f                                                                               $ wire estimate

* ------------------------------------------------------------------------------
* Schmitt trigger
* ------------------------------------------------------------------------------
XMP11 upper   hold    vdd     vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u    $ pull-up stack
XMP12 hold_b  hold    upper   vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u    $ pull-up stack
XMP13 upper   hold_b  vss     vdd  sg13_lv_pmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u    $ feedback, sets the hysteresis
XMN9  lower   hold    vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u    $ pull-down stack
XMN10 hold_b  hold    lower   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u    $ pull-down stack
XMN11 lower   hold_b  vdd     vss  sg13_lv_nmos  w=0.3u  l=0.13u  ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u    $ feedback, sets the hysteresis
XW3   hold_b  vss     cparasitic  c=1f                                                                               $ wire estimate

* ------------------------------------------------------------------------------
* Output buffers
* ------------------------------------------------------------------------------
XMP14 spike   hold_b  vdd     vdd  sg13_lv_pmos  w=1.2u  l=0.13u  ng=1  as=0.408p  ad=0.408p  ps=3.08u   pd=3.08u    $ flip-flop clock and 5 fF of wire
XMN12 spike   hold_b  vss     vss  sg13_lv_nmos  w=0.8u  l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u    $ flip-flop clock and 5 fF of wire

XMP15 drive   hold_b  vdd     vdd  sg13_lv_pmos  w=0.8u  l=0.13u  ng=1  as=0.272p  ad=0.272p  ps=2.28u   pd=2.28u    $ predriver, fan-out of four
XMN13 drive   hold_b  vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u    $ predriver, fan-out of four

XMP16 reset_n drive   vdd     vdd  sg13_lv_pmos  w=3u    l=0.13u  ng=1  as=1.02p   ad=1.02p   ps=6.68u   pd=6.68u    $ switch gate and wire, about 30 fF
XMN14 reset_n drive   vss     vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    $ switch gate and wire, about 30 fF

.ends pulse_generator
