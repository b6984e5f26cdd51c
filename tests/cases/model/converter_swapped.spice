* ==============================================================================
* converter_swapped.spice   Converter top with trim bits 0 and 1 crossed
* ==============================================================================
.subckt converter pd iref ibias cal trim4 trim3 trim2 trim1 trim0 spike vdd vss
XBIAS  ibias pd iref cal vcas vbp vbn node vdd vss           bias_mirror
XCORE  node trim4 trim3 trim2 trim0 trim1 reset_n vth cmp vbp vdd vss core
XDIV   vth vdd vss                                          threshold_divider
XPULSE cmp reset_n spike vbn vdd vss                        pulse_generator
XWNODE node    vss cparasitic c=7f       $ a longer node wire
.ends converter
