* int1_cm: OTA1's output common mode in the time domain, inside integrator 1 with its own SC CMFB (L-3)
* (sky130A, schematic). benches/int1_fixture.inc: sc1 + ota1 with bias, refdiv and clkgen, loaded by sc2 +
* ota2; no ideal stand-in: vcm and vcmi come from the divider, the clocks from clkgen, the CMFBs are the
* OTAs' own. From power-up (supplies ramp 0 to vdd in 5 us) irst is high for 16 cycles (as the sequencer
* holds it after rst_n), then 20 counting cycles, irst again for 2 cycles (as before each window), then 12
* counting cycles. Input shorted (sel = 01); the decision alternates every cycle, so x1 takes the largest
* regular steps of the loop, a1 x 0.9 V = 0.2 V differential, each phase 2.
* Figures (output common mode cm = (x1p + x1n)/2 against the vcm tap, sampled 20 ns before every clock edge):
*   cm_reset_mv   worst |cm - vcm| at the end of the two resets (power-up, then irst)
*   cm_count_mv   worst |cm - vcm| at the end of every phase of both counting stretches
*   cm2_count_mv  the same for OTA2 (x2p, x2n)
*   x1_step_mv    mean |x1 step| over the counting phases 2 (about 200 mV when the integrator works)
*   vcm_mv, vcmi_mv  the taps at the end of the first reset (DC values, mV)
.param T=4u
.param nrst1=16 ncnt1=20 nrst2=2 ncnt2=12
.param tr1={1u+nrst1*T+2u} tr2s={tr1+ncnt1*T} tr2={tr2s+nrst2*T} tend={tr2+ncnt2*T}
vain_p ain_p 0 0.9
vain_n ain_n 0 0.9
.include benches/int1_fixture.inc
* decision: alternates every cycle, changing 30 ns after the clock rises (where the latch would have changed)
vdp dp 0 pulse(0 {vdd} 1.03u 5n 5n {T-5n} {2*T})
vdn dn 0 pulse({vdd} 0 1.03u 5n 5n {T-5n} {2*T})
* irst: from power-up to the start of phase 2 of cycle 16, low, high again for 2 cycles (changing at the
* start of phase 2, as the sequencer's outputs do)
virst irst 0 pwl(0 0 {tpu} {vdd} {tr1} {vdd} {tr1+5n} 0 {tr2s} 0 {tr2s+5n} {vdd} {tr2} {vdd} {tr2+5n} 0)
vs1 sel1 0 0
vs0 sel0 0 pwl(0 0 {tpu} {vdd})
vt4 trim4 0 0
vt3 trim3 0 0
vt2 trim2 0 0
vt1 trim1 0 0
vt0 trim0 0 0
.save v(x1p) v(x1n) v(x2p) v(x2n) v(vcm) v(vcmi)
* klu: ngspice's KLU sparse solver, for speed only (about a quarter faster on these transients; doc/ci-time.md)
.option klu
.tran 20n {tend}
.control
run
let cm1 = (v(x1p) + v(x1n))/2 - v(vcm)
let cm2 = (v(x2p) + v(x2n))/2 - v(vcm)
let x1d = v(x1p) - v(x1n)
* the times of .param tr1, tr2s, tr2, tend (a .control block can't read .param values)
let tr1v = 67u
let tr2sv = 147u
let tr2v = 155u
let tendv = 203u
* end of the two resets
meas tran r1 find cm1 at=$&tr1v
meas tran r2 find cm1 at=$&tr2v
let wr = abs(r1)
if abs(r2) > wr
  let wr = abs(r2)
end
meas tran vcm0 find v(vcm) at=$&tr1v
meas tran vcmi0 find v(vcmi) at=$&tr1v
* counting phases: sample 20 ns before each clock edge (edges at 1 us + k 2 us)
let wc = 0
let wc2 = 0
let ssum = 0
let ns = 0
let t = tr1v + 2u - 20n
let tlast = tendv - 1u
while t < tlast
  if t < tr2sv | t > tr2v
    meas tran a find cm1 at=$&t
    meas tran b find cm2 at=$&t
    if abs(a) > wc
      let wc = abs(a)
    end
    if abs(b) > wc2
      let wc2 = abs(b)
    end
  end
  let t = t + 2u
end
* x1 steps over phase 2: from the end of phase 1 to the end of phase 2
let t = tr1v - 20n
while t < tr2sv - 4u
  meas tran xa find x1d at=$&t
  let t2 = t + 2u
  meas tran xb find x1d at=$&t2
  let ssum = ssum + abs(xb - xa)
  let ns = ns + 1
  let t = t + 4u
end
let cmr = wr*1000
let cmc = wc*1000
let cmc2 = wc2*1000
let xst = ssum/ns*1000
let vc = vcm0*1000
let vci = vcmi0*1000
echo "cm_reset_mv = $&cmr"
echo "cm_count_mv = $&cmc"
echo "cm2_count_mv = $&cmc2"
echo "x1_step_mv = $&xst"
echo "vcm_mv = $&vc"
echo "vcmi_mv = $&vci"
wrdata int1_cm.txt cm1 cm2 x1d
.endc
.end
