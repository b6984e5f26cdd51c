* ==============================================================================
* converter.spice   Photocurrent-to-frequency converter top level
* ==============================================================================

.subckt converter pd iref ibias cal trim4 trim3 trim2 trim1 trim0 spike vdd vss

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
XBIAS  ibias pd iref cal vcas vbp vbn node vdd vss           bias_mirror
XCORE  node trim4 trim3 trim2 trim1 trim0 reset_n vth cmp vbp vdd vss core
XDIV   vth vdd vss                                          threshold_divider
XPULSE cmp reset_n spike vbn vdd vss                        pulse_generator

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
* The core's own wires come from its extraction. These are the wires
* between the blocks, outside the core.
XWNODE node    vss cparasitic c=3f       $ steering switches to the core
XWVTH  vth     vss cparasitic c=3f       $ divider to the core
XWCMP  cmp     vss cparasitic c=3f       $ core to the pulse generator
XWRST  reset_n vss cparasitic c=3f       $ pulse generator to the core
XWBP   vbp     vss cparasitic c=5f       $ bias to the core
XWBN   vbn     vss cparasitic c=5f       $ bias to the pulse generator

.ends converter
