* ==============================================================================
* converter.spice   Photocurrent-to-frequency converter top level
* ==============================================================================

.subckt converter pd iref ibias cal trim4 trim3 trim2 trim1 trim0 spike vdd vss

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------
XBIAS  ibias pd iref cal vcas vbp vbn node vdd vss           bias_mirror
XINT   node trim4 trim3 trim2 trim1 trim0 reset_n vdd vss   integrator
XDIV   vth vdd vss                                          threshold_divider
XCMP   vth node cmp vbp vdd vss                             comparator
XPULSE cmp reset_n spike vbn vdd vss                        pulse_generator

* ------------------------------------------------------------------------------
* Estimated wire loads
* ------------------------------------------------------------------------------
XWVTH  vth     vss cparasitic c=5f       $ divider to comparator
XWCMP  cmp     vss cparasitic c=3f
XWRST  reset_n vss cparasitic c=8f       $ runs across the cap array to the switch
XWBP   vbp     vss cparasitic c=5f
XWBN   vbn     vss cparasitic c=5f

.ends converter
