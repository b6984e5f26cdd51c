* ==============================================================================
* core.spice   Integrator and comparator, drawn as one cell
* ==============================================================================
* The node, reset_n, vth, cmp and vbp wires inside this cell come from its
* extraction, so no estimated load sits here.

.subckt core node trim4 trim3 trim2 trim1 trim0 reset_n vth cmp vbp vdd vss
XINT node trim4 trim3 trim2 trim1 trim0 reset_n vbp vdd vss integrator
XCMP vth  node  cmp   vbp   vdd   vss   comparator
.ends core
