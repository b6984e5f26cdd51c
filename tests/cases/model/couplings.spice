* Test input: capacitors of an extracted core, written for the model bench tests
.subckt core node trim4 trim3 trim2 trim1 trim0 reset_n vth cmp vbp vdd vss
Cw1 xint_bot0 xint_bot1 5f
Cw2 xint_bot1 xint_bot0 1e-15
Cw3 xint_bot3 xint_bot2 9.5e-15
Cw4 node xint_bot4 27e-15
Cw5 xint_bot4 xint_bot4 3e-15
Cw6 xint_bot2 xint_trimb2 4.65e-18
Cw7 xint_bot4 xint_bot0 250a
.ends core
