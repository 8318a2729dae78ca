ota1_step: integrator 1's charge transfer for a large step against a small one (DR-3) (sky130A, schematic)
* DR-3: the largest step of integrator 1 is a1 (0.57 + 0.9) V = 0.33 V differential (1.5 pC a side); OTA1
* must pull it up in phase 2 (>= 1.4 uA of pull-up a side) and still settle, so that the charge of a large
* step matches that of a small one to 0.3 %. benches/int1_fixture.inc (sc1 + ota1 with bias, refdiv and
* clkgen, loaded by sc2 + ota2 and the comparator's input; no ideal stand-in), external input (sel = 00)
* through the preamp's 10 kOhm, decision held at 1 (dp high: the DAC subtracts VFS).
* From power-up irst is high for 16 cycles, then four single steps, each from reset (irst released at the
* start of a phase 2 for one integration, then high for 2 cycles, during which the input and the decision
* move to the next step's): large down (u = -0.57 V, y = +1: a1 (u - y VFS) = -0.33 V), large up (u = +0.57,
* y = -1: +0.33 V), small down (u = +0.85, y = +1: -11 mV), small up (u = +0.95, y = +1: +11 mV).
* Each step s is x1 at the end of phase 2 less x1 at the end of the phase 1 before it (20 ns before the
* clock edges). The charge a step leaves untransferred is read at OTA1's own input: at the end of phase 2
* the summing nodes hold vin = v(sum1p) - v(sum1n) (against its value in reset, just before), and the
* charge still missing from CI1 is about vin (CS1 + CI1 + Cp) = vin CI1 / beta, beta = 8.8/11 = 0.8; as a
* fraction of the step's charge CI1 s: q = vin / (beta s). A linear OTA that has settled leaves the same
* fraction, 1/(A beta), for every step; slewing or a gain that falls over the swing leave more for the
* large one. Reading the fraction at the summing node keeps it free of what the sampled input and the
* references are to a mV (which would be 1 % of a small step's 0.05 V).
* Prints step_error_pct = 100 x the larger of |q(large up) - q(small up)| and |q(large down) - q(small
* down)|, step_large_mv, step_small_mv (the up steps), step_q_large_pct and step_q_small_pct (up steps).
.param T=4u
vainp ain_p 0 pwl(0 0.615 71.1u 0.615 71.2u 1.185 83.1u 1.185 83.2u 1.325 95.1u 1.325 95.2u 1.375)
vainn ain_n 0 pwl(0 1.185 71.1u 1.185 71.2u 0.615 83.1u 0.615 83.2u 0.475 95.1u 0.475 95.2u 0.425)
.include benches/int1_fixture.inc
* decision: held through each step's phase 2, changed during the resets
vdp dp 0 pwl(0 0 {tpu} {vdd} 71.1u {vdd} 71.105u 0 83.1u 0 83.105u {vdd})
vdn dn 0 pwl(0 0 71.1u 0 71.105u {vdd} 83.1u {vdd} 83.105u 0)
virst irst 0 pwl(0 0 {tpu} {vdd} 67u {vdd} 67.005u 0 71u 0 71.005u {vdd} 79u {vdd} 79.005u 0 83u 0 83.005u {vdd}
+ 91u {vdd} 91.005u 0 95u 0 95.005u {vdd} 103u {vdd} 103.005u 0)
vs1 sel1 0 0
vs0 sel0 0 0
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
* reltol 1e-4: the default 1e-3 leaves a charge error of a few tenths of a mV a step (doc/design-notes.md),
* as much as the whole 0.3 % of the 11 mV steps
* klu: ngspice's KLU sparse solver, for speed only (about a quarter faster on these transients; doc/ci-time.md)
.options reltol=1e-4 klu
.save v(x1p) v(x1n) v(sum1p) v(sum1n) v(ainp) v(ainn)
* .tran 50n: the step is set by the clock edges; 50 ns against 20 ns between them moved step_error_pct from
* 0.02588 to 0.02596 at tt and took 11 % less time, in a hand run of the deck outside the project
* (doc/design-notes.md, "CI over its 90-minute aim again")
.tran 50n 106u
.control
run
let x1d = v(x1p) - v(x1n)
let vin = v(sum1p) - v(sum1n)
let ud = v(ainp) - v(ainn)
* step k starts at 67 + 12 k us (large down, large up, small down, small up)
meas tran x00 find x1d at=66.98u
meas tran x01 find x1d at=68.98u
meas tran v00 find vin at=66.98u
meas tran v01 find vin at=68.98u
meas tran u0 find ud at=66.98u
meas tran x10 find x1d at=78.98u
meas tran x11 find x1d at=80.98u
meas tran v10 find vin at=78.98u
meas tran v11 find vin at=80.98u
meas tran u1 find ud at=78.98u
meas tran x20 find x1d at=90.98u
meas tran x21 find x1d at=92.98u
meas tran v20 find vin at=90.98u
meas tran v21 find vin at=92.98u
meas tran u2 find ud at=90.98u
meas tran x30 find x1d at=102.98u
meas tran x31 find x1d at=104.98u
meas tran v30 find vin at=102.98u
meas tran v31 find vin at=104.98u
meas tran u3 find ud at=102.98u
let s0 = x01 - x00
let s1 = x11 - x10
let s2 = x21 - x20
let s3 = x31 - x30
let q0 = (v01 - v00)/(0.8*s0)
let q1 = (v11 - v10)/(0.8*s1)
let q2 = (v21 - v20)/(0.8*s2)
let q3 = (v31 - v30)/(0.8*s3)
let eup = 100*abs(q1 - q3)
let edn = 100*abs(q0 - q2)
let err = eup
if edn gt err
  let err = edn
end
let slm = s1*1000
let ssm = s3*1000
let qlp = 100*q1
let qsp = 100*q3
let ok = (abs(u0 + 0.57) lt 0.01) and (abs(u1 - 0.57) lt 0.01) and (abs(u2 - 0.85) lt 0.01) and (abs(u3 - 0.95) lt 0.01)
let ok = ok and (s0 lt -0.3) and (s1 gt 0.3) and (s2 lt -0.009) and (s2 gt -0.014) and (s3 gt 0.009) and (s3 lt 0.014)
if ok
  echo step_error_pct = $&err
  echo step_large_mv = $&slm
  echo step_small_mv = $&ssm
  echo step_q_large_pct = $&qlp
  echo step_q_small_pct = $&qsp
else
  echo step check failed: input not where it should be or no integration
end
.endc
.end
