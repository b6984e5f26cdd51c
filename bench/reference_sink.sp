* reference sink: thick-oxide pair, for the benches that measure the converter
* ==============================================================================
* reference_sink.sp   Saturated transistor reference sink
* ==============================================================================
* Thick-oxide pair in weak inversion, 0.9 mm2 each, so that the copy is within
* 0.2% of its setting from 0.14 V up and its mismatch sigma is near 0.04%.
* A thin-oxide diode sits below 6 kT/q at fast and is itself not saturated.
Iset  vdd   refg pwl(0 {iref_dc*v_start/vdd} {t_ramp} {iref_dc})
Rset  vdd   refg 10g
XMRD  refg  refg 0 0 sg13_hv_nmos w=3000u l=300u ng=1 as=1020p ad=1020p ps=6000.68u pd=6000.68u
XMRS  refm  refg 0 0 sg13_hv_nmos w=3000u l=300u ng=1 as=1020p ad=1020p ps=6000.68u pd=6000.68u
Vrefm iref  refm 0
