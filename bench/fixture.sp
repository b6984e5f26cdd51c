* ==============================================================================
* fixture.sp   Converter under test with its bench sources and load
* ==============================================================================
.include ../circuit/converter.spice
.include sg13g2_stdcell.spice

.param ipd=1u iref_dc=1u code=16 calv=0 v_start={vdd} t_ramp=1n
.param b4={floor(code/16)} b3={floor(code/8)-2*floor(code/16)} b2={floor(code/4)-2*floor(code/8)}
.param b1={floor(code/2)-2*floor(code/4)} b0={code-2*floor(code/2)}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------
Vdd   vdd   0 pwl(0 {v_start} {t_ramp} {vdd})
Vload vddl  0 {vdd}

* ------------------------------------------------------------------------------
* Photodiode, reference and bias
* ------------------------------------------------------------------------------
* The bench currents rise with the supply in the start-up bench, as currents
* derived from vdd would, and are constant elsewhere.
Ipd   pd    0 pwl(0 {ipd*v_start/vdd} {t_ramp} {ipd})
Cpd   pd    0 0.2p
Rpd   pd    0 10g

* reference: a transistor sink returned to vss, metered, from the deck

Ibias vdd   ibias pwl(0 {2u*v_start/vdd} {t_ramp} 2u)
Rbias vdd   ibias 10g

* ------------------------------------------------------------------------------
* Digital inputs
* ------------------------------------------------------------------------------
Vcal  cals  0 {calv*vdd}
Rcal  cals  cal 1k
Vt4   t4    0 {b4*vdd}
Vt3   t3    0 {b3*vdd}
Vt2   t2    0 {b2*vdd}
Vt1   t1    0 {b1*vdd}
Vt0   t0    0 {b0*vdd}
Rt4   t4    trim4 1k
Rt3   t3    trim3 1k
Rt2   t2    trim2 1k
Rt1   t1    trim1 1k
Rt0   t0    trim0 1k

* ------------------------------------------------------------------------------
* Converter and spike load
* ------------------------------------------------------------------------------
XDUT  pd iref ibias cal trim4 trim3 trim2 trim1 trim0 spike vdd 0 converter
XLOAD q qn spike qn vddl vddl 0 sg13g2_dfrbp_1
