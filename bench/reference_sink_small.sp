* reference sink: thin-oxide pair, for the start-up bench
* ==============================================================================
* reference_sink_small.sp   Small transistor reference sink
* ==============================================================================
* The start-up bench keeps cal low, so the reference is only a load steered to
* vdd. The thick pair's 4.5 nF of gate takes milliseconds to charge from 1 uA
* after the supply ramps, and the runs then stopped with "Timestep too small".
Iset  vdd   refg pwl(0 {iref_dc*v_start/vdd} {t_ramp} {iref_dc})
Rset  vdd   refg 10g
XMRD  refg  refg 0 0 sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
XMRS  refm  refg 0 0 sg13_lv_nmos w=10u l=2u ng=1 as=3.4p ad=3.4p ps=20.7u pd=20.7u
Vrefm iref  refm 0
