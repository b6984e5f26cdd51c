* ==============================================================================
* converter_open.spice   Converter top cut off before its .ends
* ==============================================================================
.subckt converter pd iref ibias cal trim4 trim3 trim2 trim1 trim0 spike vdd vss
XCORE  node trim4 trim3 trim2 trim1 trim0 reset_n vth cmp vbp vdd vss core
