* ==============================================================================
* bias_mirror.spice   Bias generator and regulated input steering
* ==============================================================================

* ------------------------------------------------------------------------------
* Steering path: regulated common gate and its two switches
* ------------------------------------------------------------------------------
.subckt bias_mirror_path pin sense inode to_node to_vdd vref vbp vdd vss

* pin amplifier
* The input pair is kept small because its gate current at fast flows into
* the pin and is lost from the transfer.
XMT  tail  vbp     vdd   vdd  sg13_lv_pmos w=4u    l=1u    ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ 1 uA, half the vbp reference
XMA  mir   vref    tail  vdd  sg13_lv_pmos w=0.4u  l=1.6u  ng=1 as=0.136p ad=0.136p ps=1.48u  pd=1.48u   $ small gate, high Vsg for output swing
XMB  gate  sense   tail  vdd  sg13_lv_pmos w=0.4u  l=1.6u  ng=1 as=0.136p ad=0.136p ps=1.48u  pd=1.48u   $ matches XMA
XMD  mir   mir     vss   vss  sg13_lv_nmos w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ long for output resistance
XMO  gate  mir     vss   vss  sg13_lv_nmos w=2u    l=4u    ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ matches XMD

* loop compensation
* The dominant pole is at the gate, because the pin pole moves with the load.
* A reference sink can put several pF on iref (the bench sink 2 pF at 1 uA).
XCC  gate  pin     cap_cmim w=18.3u l=18.3u                                                             $ 0.5 pF, zero near the pd pin pole at 30 nA
XCG  gate  vss     cap_cmim w=36.6u l=36.6u                                                             $ 2 pF, unity gain near 0.3 MHz

* common gate, never switched off
XMC  drain gate    pin   vss  sg13_lv_nmos w=4u    l=1u    ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ wide: gate within the amplifier swing at 6 uA

* steering switches
* Both switches are narrow because the gate current of the on switch at fast
* flows straight into inode.
XSN  inode to_node drain vss  sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.075p ad=0.075p ps=1.12u  pd=1.12u   $ narrow: less gate current into inode
XSV  vdd   to_vdd  drain vss  sg13_lv_nmos w=0.22u l=0.13u ng=1 as=0.075p ad=0.075p ps=1.12u  pd=1.12u   $ matches XSN
.ends bias_mirror_path

* ------------------------------------------------------------------------------
* Bias generator and steering
* ------------------------------------------------------------------------------
.subckt bias_mirror ibias pd iref cal vcas vbp vbn inode vdd vss

* cascode reference
* Copies use the reference finger width, because current per micron of these
* devices grows with finger width.
XMB1 vbn   vbn     vss   vss  sg13_lv_nmos w=4u    l=1u    ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ vbn reference device, 2 uA
XMB2 ibias ibias   vbn   vss  sg13_lv_nmos w=4u    l=0.5u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ cascode diode, short for headroom
XCBN vbn   vss     cap_cmim w=11.5u l=11.5u                                                             $ 0.2 pF against gate kick-back

* vbp branch
XMB3 nout  vbn     vss   vss  sg13_lv_nmos w=4u    l=1u    ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ copy of XMB1 at the same Vds
XMB4 vbp   ibias   nout  vss  sg13_lv_nmos w=4u    l=0.5u  ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ copy of XMB2
XMB5 vbp   vbp     vdd   vdd  sg13_lv_pmos w=8u    l=1u    ng=1 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u  $ vbp reference device, 2 uA
XCBP vdd   vbp     cap_cmim w=11.5u l=11.5u                                                             $ 0.2 pF against gate kick-back

* pin references
* Both references are taps of one divider from vdd, so they follow the bottom
* of the ramp (vdd/4). A copy of vbp would carry the spread of the vbn to vbp
* mirror, about 9% sigma in weak inversion. The pd tap (0.07 vdd) leaves the
* common gate 4 kT/q of saturation margin with inode at 0.27 V and 30 nA at
* slow. The iref tap (0.16 vdd, about 7 kT/q) lets a reference sink returned
* to vss saturate.
XRT1  vdd   nrt1    vss   rppd w=0.5u l=278u b=0                                                         $ 145 kOhm, 0.7 uA through the divider
XRT2  nrt1  nrt2    vss   rppd w=0.5u l=278u b=0                                                         $ 145 kOhm
XRT3  nrt2  nrt3    vss   rppd w=0.5u l=278u b=0                                                         $ 145 kOhm
XRT4  nrt3  nrt4    vss   rppd w=0.5u l=278u b=0                                                         $ 145 kOhm
XRT5  nrt4  nrt5    vss   rppd w=0.5u l=278u b=0                                                         $ 145 kOhm
XRT6  nrt5  nrt6    vss   rppd w=0.5u l=278u b=0                                                         $ 145 kOhm
XRT7  nrt6  nrt7    vss   rppd w=0.5u l=278u b=0                                                         $ 145 kOhm
XRT8  nrt7  nrt8    vss   rppd w=0.5u l=278u b=0                                                         $ 145 kOhm
XRT9  nrt8  nrt9    vss   rppd w=0.5u l=278u b=0                                                         $ 145 kOhm
XRT10 nrt9  vcasr   vss   rppd w=0.5u l=278u b=0                                                         $ 145 kOhm
XRM  vcasr vcas    vss   rppd w=0.5u l=322u b=0                                                         $ 167 kOhm
XRB  vcas  vss     vss   rppd w=0.5u l=229u b=0                                                         $ 119 kOhm
XCR  vcas  vss     cap_cmim w=8u    l=8u                                                                $ 0.1 pF filter
XCRR vcasr vss     cap_cmim w=8u    l=8u                                                                $ 0.1 pF filter

* cal and its inverse
XI1P caln  cal     vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u   $ drives two switch gates
XI1N caln  cal     vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ drives two switch gates
XI2P calp  caln    vdd   vdd  sg13_lv_pmos w=0.6u  l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u  pd=1.88u   $ drives two switch gates
XI2N calp  caln    vss   vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u  pd=1.28u   $ drives two switch gates

* steering paths
* The sense input is a port of its own so that a testbench can break the loop.
XPD   pd   pd   inode caln calp vcas  vbp vdd vss bias_mirror_path
XIREF iref iref inode calp caln vcasr vbp vdd vss bias_mirror_path
.ends bias_mirror
