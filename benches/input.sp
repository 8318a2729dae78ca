* input: integrator 1's transistor step through the external input (sel = 00), referred to the half reference
* (sky130A, schematic). Same fixture and segment timing as benches/trim.sp: segments of 4 cycles, 2 reset cycles
* then 2 integrations with the decision alternating, so x1 moves by 2 a1 (u + offset). After two lead-in
* segments (scripts/input_post.py LEAD; the offset bench reads after two as well): plus half (sel = 10), minus half (sel = 11), then the preamp (sel = 00) at +0.45, -0.45, +0.2,
* -0.2, +0.05 and -0.05 V differential around vcm, through 10 kOhm a side. scripts/input_post.py prints
* gain (external step over the half reference's, worst pair; 1 for a right path, -1 for swapped pins, 0.5 for
* half B left on vcm) and gain_err_pct.
.param T=4u tseg={4*T}
.include benches/int1_fixture.inc
vdp dp 0 pulse(0 {vdd} 1.03u 5n 5n {T-5n} {2*T})
vdn dn 0 pulse({vdd} 0 1.03u 5n 5n {T-5n} {2*T})
virst irst 0 pulse(0 {vdd} 2.9u 5n 5n 7.1u {tseg})
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
* sel: shorted during the lead-in, 10 in segment 2, 11 in segment 3, 00 from segment 4 (segments from 0)
vs1 sel1 0 pwl(0 0 {2*tseg+3.5u} 0 {2*tseg+3.505u} {vdd} {4*tseg+3.5u} {vdd} {4*tseg+3.505u} 0)
vs0 sel0 0 pwl(0 {vdd} {2*tseg+3.5u} {vdd} {2*tseg+3.505u} 0 {3*tseg+3.5u} 0 {3*tseg+3.505u} {vdd}
+ {4*tseg+3.5u} {vdd} {4*tseg+3.505u} 0)
* preamp: differential u around 0.9 V, changing inside each reset (1 us edges, a slow preamp)
.param t4={4*tseg+3u} t5={5*tseg+3u} t6={6*tseg+3u} t7={7*tseg+3u} t8={8*tseg+3u} t9={9*tseg+3u}
vain_p ain_p 0 pwl(0 0.9 {t4} 0.9 {t4+1u} 1.125 {t5} 1.125 {t5+1u} 0.675 {t6} 0.675 {t6+1u} 1.0
+ {t7} 1.0 {t7+1u} 0.8 {t8} 0.8 {t8+1u} 0.925 {t9} 0.925 {t9+1u} 0.875)
vain_n ain_n 0 pwl(0 0.9 {t4} 0.9 {t4+1u} 0.675 {t5} 0.675 {t5+1u} 1.125 {t6} 1.125 {t6+1u} 0.8
+ {t7} 0.8 {t7+1u} 1.0 {t8} 1.0 {t8+1u} 0.875 {t9} 0.875 {t9+1u} 0.925)
* reltol 1e-4: a step is 0.57 mV of x1 on 0.2 V swings; at the default 1e-3 the solver's charge error put
* +-0.7 mV (input-referred) of scatter on the steps (trim bench at tt: 0.37..2.9 mV at 1e-3, 1.24..1.26 at 1e-4)
* klu: ngspice's KLU sparse solver, for speed only (about a quarter faster on these transients; doc/ci-time.md)
.option reltol=1e-4 klu
.save v(x1p) v(x1n)
* .tran 50n: the step is set by the clock edges (about 8 ns on average), as in the offset and step benches
.tran 50n {10*tseg+T}
.control
run
let x1d = v(x1p) - v(x1n)
wrdata input_x1.txt x1d
.endc
.end
