* trim: trim DAC sweep on integrator 1, one transient over all 32 raw codes (sky130A, schematic)
* Integrator 1 (sc1 + ota1, with bias, refdiv and clkgen) loaded by its next stage (sc2 + ota2). Input
* shorted (sel = 01); the DAC decision alternates every cycle from the bench, so over the 2 integrations of a
* segment the reference charge cancels and x1 drifts only by a1 (offset + trim). Segments of 4 cycles: the
* integrators are reset (irst) for two cycles, x1 is read at the end of phase 1 after the release and again
* after 2 integrations. Two segments with code 0 take plus half (sel = 10) and minus half (sel = 11):
* their difference is a1 x 0.9 V, which refers every drift to the input exactly as the production test does.
* Then raw codes 0..31 count up: +0..+15, -0..-15.
* scripts/trim_post.py reads trim_x1.txt and prints span_mv, step_min_mv, step_max_mv.
.param T=4u tseg={4*T}
* shorted input: the preamp pins rest at vcm (unused with sel = 01)
vain_p ain_p 0 0.9
vain_n ain_n 0 0.9
.include benches/int1_fixture.inc
* decision: alternates every cycle, changing just after the clock rises (where the latch would change)
vdp dp 0 pulse(0 {vdd} 1.03u 5n 5n {T-5n} {2*T})
vdn dn 0 pulse({vdd} 0 1.03u 5n 5n {T-5n} {2*T})
* reset: high from just before the phase 2 of each segment's first cycle to the middle of the phase 1 of its third
virst irst 0 pulse(0 {vdd} 2.9u 5n 5n 7.1u {tseg})
* three lead-in segments (shorted, code 0, 48 us) let the clock, bias and CMFB settle from the start; then
* segment 3 plus half (sel = 10), segment 4 minus half (sel = 11), segments 5..36 shorted (sel = 01) with raw
* trim codes 0..31 (+0..+15, -0..-15): a counter of square waves changing inside each reset
vt0 trim0 0 pulse(0 {vdd} {6*tseg+3.5u} 5n 5n {tseg-5n} {2*tseg})
vt1 trim1 0 pulse(0 {vdd} {7*tseg+3.5u} 5n 5n {2*tseg-5n} {4*tseg})
vt2 trim2 0 pulse(0 {vdd} {9*tseg+3.5u} 5n 5n {4*tseg-5n} {8*tseg})
vt3 trim3 0 pulse(0 {vdd} {13*tseg+3.5u} 5n 5n {8*tseg-5n} {16*tseg})
vt4 trim4 0 pulse(0 {vdd} {21*tseg+3.5u} 5n 5n {16*tseg-5n} {64*tseg})
vs1 sel1 0 pwl(0 0 {3*tseg+3.5u} 0 {3*tseg+3.505u} {vdd} {5*tseg+3.5u} {vdd} {5*tseg+3.505u} 0)
vs0 sel0 0 pwl(0 {vdd} {3*tseg+3.5u} {vdd} {3*tseg+3.505u} 0 {4*tseg+3.5u} 0 {4*tseg+3.505u} {vdd})
* reltol 1e-4: a step is 0.57 mV of x1 on 0.2 V swings; at the default 1e-3 the solver's charge error put
* +-0.7 mV (input-referred) of scatter on the steps (trim bench at tt: 0.37..2.9 mV at 1e-3, 1.24..1.26 at 1e-4)
* klu: ngspice's KLU sparse solver, for speed only (about a quarter faster on these transients; doc/ci-time.md)
.option reltol=1e-4 klu
.save v(x1p) v(x1n)
* .tran 50n: the step is set by the clock edges (about 8 ns on average), as in the offset and step benches
.tran 50n {37*tseg+T}
.control
run
let x1d = v(x1p) - v(x1n)
wrdata trim_x1.txt x1d
.endc
.end
