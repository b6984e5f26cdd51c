* ==============================================================================
* integrator.spice   Integrating node, 5-bit cap_cmim trim and reset switch
* ==============================================================================
* Unit cell of the 8 x 8 array: cap_cmim 4.01u x 4.01u, about 24.5 fF.
* 26 fixed units, trim bits of 16, 8, 4, 2 and 1 units, 7 dummies. The unit
* size centres the untrimmed rate between the schematic at slow and the
* drawn core at fast. It scales the trim units with the fixed ones, where a
* 27th fixed unit would have lowered the trim's upper reach.
* A disabled bit has its bottom plate shorted to the node by a transmission
* gate, so no plate floats and the bit adds only its switch junctions. Its
* stacked plate switch then has its middle lifted to vdd by XMSP, so the
* upper device sees a negative gate drive and leaks nothing out of the node,
* where a plain stack leaked about 1 nA to vss at 0.97 vdd at fast. An
* enabled bit's plate-short gate pair has its middle lifted by XMTU the same
* way, which stops about 0.2 nA per enabled bit from the node to the plate.

.subckt integrator node trim4 trim3 trim2 trim1 trim0 reset_n vbp vdd vss

* ------------------------------------------------------------------------------
* Reset T-switch
* ------------------------------------------------------------------------------
* While the switch is open the hold keeps mid at the node's level, so XMRB
* has no voltage across it and XMRA's leakage goes to the hold instead of the
* node. The node-side device alone would leak about 2 nA at 0.97 vdd at fast
* with mid anywhere else.
XMRA  mid     reset_n vdd     vdd  sg13_lv_pmos  w=10u   l=0.13u  ng=1  as=3.4p    ad=3.4p    ps=20.68u  pd=20.68u
XMRB  node    reset_n mid     vdd  sg13_lv_pmos  w=20u   l=0.13u  ng=2  as=6.8p    ad=3.8p    ps=41.36u  pd=20.76u    $ l=0.13u: the hold leaves it no voltage, so only its resistance counts

* ------------------------------------------------------------------------------
* Middle node hold
* ------------------------------------------------------------------------------
* A unity-gain loop: an NMOS pair compares mid with the node and drives the
* gate of a PMOS source follower that sinks XMHP's current from mid. Near vdd
* the follower turns off and XMHP pulls mid up to the node. Below the pair's
* input range (near vdd/4) mid settles a little above the node, where XMRB is
* held far off by its gate.
*
* The follower sinks current only while reset_n is high, so it does not work
* against the closed switch during the reset.
XMHB  nbias   vbp     vdd     vdd  sg13_lv_pmos  w=2u    l=1u     ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    $ about 0.6 uA from the vbp reference
XMHD  nbias   nbias   vss     vss  sg13_lv_nmos  w=1u    l=1u     ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XMHT  hold_s  nbias   vss     vss  sg13_lv_nmos  w=1u    l=1u     ng=1  as=0.34p   ad=0.34p   ps=2.68u   pd=2.68u
XMH1  hold_d  node    hold_s  vss  sg13_lv_nmos  w=0.3u  l=4u     ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u    $ strong inversion, so the pair's source sits low
XMH2  hold_g  mid     hold_s  vss  sg13_lv_nmos  w=0.3u  l=4u     ng=1  as=0.102p  ad=0.102p  ps=1.28u   pd=1.28u
XMH3  hold_d  hold_d  vdd     vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
XMH4  hold_g  hold_d  vdd     vdd  sg13_lv_pmos  w=4u    l=1u     ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u
XMHC  vss     hold_g  vss     vss  sg13_lv_nmos  w=2u    l=2u     ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u    $ dominant pole
XMHP  mid     vbp     vdd     vdd  sg13_lv_pmos  w=2u    l=1u     ng=1  as=0.68p   ad=0.68p   ps=4.68u   pd=4.68u
XMHF  hold_e  hold_g  mid     vdd  sg13_lv_pmos  w=4u    l=0.5u   ng=1  as=1.36p   ad=1.36p   ps=8.68u   pd=8.68u    $ wide, for a small gate drive
XMHE  hold_e  reset_n vss     vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  as=0.17p   ad=0.17p   ps=1.68u   pd=1.68u    $ hold enable

* fixed units
XCF00 node vss cap_cmim w=4.01u l=4.01u
XCF01 node vss cap_cmim w=4.01u l=4.01u
XCF02 node vss cap_cmim w=4.01u l=4.01u
XCF03 node vss cap_cmim w=4.01u l=4.01u
XCF04 node vss cap_cmim w=4.01u l=4.01u
XCF05 node vss cap_cmim w=4.01u l=4.01u
XCF06 node vss cap_cmim w=4.01u l=4.01u
XCF07 node vss cap_cmim w=4.01u l=4.01u
XCF08 node vss cap_cmim w=4.01u l=4.01u
XCF09 node vss cap_cmim w=4.01u l=4.01u
XCF10 node vss cap_cmim w=4.01u l=4.01u
XCF11 node vss cap_cmim w=4.01u l=4.01u
XCF12 node vss cap_cmim w=4.01u l=4.01u
XCF13 node vss cap_cmim w=4.01u l=4.01u
XCF14 node vss cap_cmim w=4.01u l=4.01u
XCF15 node vss cap_cmim w=4.01u l=4.01u
XCF16 node vss cap_cmim w=4.01u l=4.01u
XCF17 node vss cap_cmim w=4.01u l=4.01u
XCF18 node vss cap_cmim w=4.01u l=4.01u
XCF19 node vss cap_cmim w=4.01u l=4.01u
XCF20 node vss cap_cmim w=4.01u l=4.01u
XCF21 node vss cap_cmim w=4.01u l=4.01u
XCF22 node vss cap_cmim w=4.01u l=4.01u
XCF23 node vss cap_cmim w=4.01u l=4.01u
XCF24 node vss cap_cmim w=4.01u l=4.01u
XCF25 node vss cap_cmim w=4.01u l=4.01u

* trim bit 4, 16 units
XCT4_00 node bot4 cap_cmim w=4.01u l=4.01u
XCT4_01 node bot4 cap_cmim w=4.01u l=4.01u
XCT4_02 node bot4 cap_cmim w=4.01u l=4.01u
XCT4_03 node bot4 cap_cmim w=4.01u l=4.01u
XCT4_04 node bot4 cap_cmim w=4.01u l=4.01u
XCT4_05 node bot4 cap_cmim w=4.01u l=4.01u
XCT4_06 node bot4 cap_cmim w=4.01u l=4.01u
XCT4_07 node bot4 cap_cmim w=4.01u l=4.01u
XCT4_08 node bot4 cap_cmim w=4.01u l=4.01u
XCT4_09 node bot4 cap_cmim w=4.01u l=4.01u
XCT4_10 node bot4 cap_cmim w=4.01u l=4.01u
XCT4_11 node bot4 cap_cmim w=4.01u l=4.01u
XCT4_12 node bot4 cap_cmim w=4.01u l=4.01u
XCT4_13 node bot4 cap_cmim w=4.01u l=4.01u
XCT4_14 node bot4 cap_cmim w=4.01u l=4.01u
XCT4_15 node bot4 cap_cmim w=4.01u l=4.01u
XMS4A bot4 trim4 sw4  vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u    $ stacked pair; l=0.13u leaks least in this kit
XMS4B sw4  trim4 vss  vss sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u    $ under 0.6 ns with the bit's units at ss
XMSP4 sw4  trim4 vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ lifts the pair's middle to vdd while the bit is off
XMTN4A bot4 trimb4 tg4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ stacked: off with the node near vdd
XMTN4B tg4  trimb4 node vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ plate short only, carries junction charge
XMTU4 tg4  trimb4 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ lifts the gate pair's middle while the bit is on; long, off while it is off
XMTP4 bot4 trim4 node vdd sg13_lv_pmos w=0.15u l=0.35u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ l=0.35u, off with the node near vdd
XMIN4 trimb4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP4 trimb4 trim4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* trim bit 3, 8 units
XCT3_00 node bot3 cap_cmim w=4.01u l=4.01u
XCT3_01 node bot3 cap_cmim w=4.01u l=4.01u
XCT3_02 node bot3 cap_cmim w=4.01u l=4.01u
XCT3_03 node bot3 cap_cmim w=4.01u l=4.01u
XCT3_04 node bot3 cap_cmim w=4.01u l=4.01u
XCT3_05 node bot3 cap_cmim w=4.01u l=4.01u
XCT3_06 node bot3 cap_cmim w=4.01u l=4.01u
XCT3_07 node bot3 cap_cmim w=4.01u l=4.01u
XMS3A bot3 trim3 sw3  vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u    $ stacked pair; l=0.13u leaks least in this kit
XMS3B sw3  trim3 vss  vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u    $ under 0.6 ns with the bit's units at ss
XMSP3 sw3  trim3 vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTN3A bot3 trimb3 tg3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ stacked: off with the node near vdd
XMTN3B tg3  trimb3 node vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ plate short only, carries junction charge
XMTU3 tg3  trimb3 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTP3 bot3 trim3 node vdd sg13_lv_pmos w=0.15u l=0.35u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIN3 trimb3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP3 trimb3 trim3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* trim bit 2, 4 units
XCT2_00 node bot2 cap_cmim w=4.01u l=4.01u
XCT2_01 node bot2 cap_cmim w=4.01u l=4.01u
XCT2_02 node bot2 cap_cmim w=4.01u l=4.01u
XCT2_03 node bot2 cap_cmim w=4.01u l=4.01u
XMS2A bot2 trim2 sw2  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ stacked pair; l=0.13u leaks least in this kit
XMS2B sw2  trim2 vss  vss sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u    $ under 0.6 ns with the bit's units at ss
XMSP2 sw2  trim2 vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTN2A bot2 trimb2 tg2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ stacked: off with the node near vdd
XMTN2B tg2  trimb2 node vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ plate short only, carries junction charge
XMTU2 tg2  trimb2 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTP2 bot2 trim2 node vdd sg13_lv_pmos w=0.15u l=0.35u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIN2 trimb2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP2 trimb2 trim2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* trim bit 1, 2 units
XCT1_00 node bot1 cap_cmim w=4.01u l=4.01u
XCT1_01 node bot1 cap_cmim w=4.01u l=4.01u
XMS1A bot1 trim1 sw1  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ stacked pair; l=0.13u leaks least in this kit
XMS1B sw1  trim1 vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ under 0.6 ns with the bit's units at ss
XMSP1 sw1  trim1 vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTN1A bot1 trimb1 tg1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ stacked: off with the node near vdd
XMTN1B tg1  trimb1 node vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ plate short only, carries junction charge
XMTU1 tg1  trimb1 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTP1 bot1 trim1 node vdd sg13_lv_pmos w=0.15u l=0.35u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIN1 trimb1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP1 trimb1 trim1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* trim bit 0, 1 unit
XCT0_00 node bot0 cap_cmim w=4.01u l=4.01u
XMS0A bot0 trim0 sw0  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ stacked pair; l=0.13u leaks least in this kit
XMS0B sw0  trim0 vss  vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u    $ under 0.6 ns with the bit's units at ss
XMSP0 sw0  trim0 vdd  vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMTN0A bot0 trimb0 tg0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ stacked: off with the node near vdd
XMTN0B tg0  trimb0 node vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u    $ plate short only, carries junction charge
XMTU0 tg0  trimb0 vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMTP0 bot0 trim0 node vdd sg13_lv_pmos w=0.15u l=0.35u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
XMIN0 trimb0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMIP0 trimb0 trim0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* dummies, plates tied to vss
XCD0 vss vss cap_cmim w=4.01u l=4.01u
XCD1 vss vss cap_cmim w=4.01u l=4.01u
XCD2 vss vss cap_cmim w=4.01u l=4.01u
XCD3 vss vss cap_cmim w=4.01u l=4.01u
XCD4 vss vss cap_cmim w=4.01u l=4.01u
XCD5 vss vss cap_cmim w=4.01u l=4.01u
XCD6 vss vss cap_cmim w=4.01u l=4.01u


.ends integrator
