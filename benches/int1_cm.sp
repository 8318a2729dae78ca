* int1_cm: OTA1's output common mode in the time domain, inside integrator 1 with its own SC CMFB (L-3)
* (sky130A, schematic). benches/int1_fixture.inc: sc1 + ota1 with bias, refdiv and clkgen, loaded by sc2 +
* ota2; no ideal stand-in: vcm and vcmi come from the divider, the clocks from clkgen, the CMFBs are the
* OTAs' own. Input shorted (sel = 01); the decision alternates every cycle, so x1 takes the largest
* regular steps of the loop, a1 x 0.9 V = 0.2 V differential, each phase 2.
* Start-up, the product's reset (review finding R-2): the supplies, references and bias current ramp from
* 0 over tpu = 5 us, so the bias is valid at tpu, and rst_n is released at trel = tpu (the least case). The
* sequencer (clocked by ph2) holds irst high from power-up while rst_n is low and for 16 ph2 edges after the
* release (edge 1: the first ph2 rise after trel, at 7 us): irst falls at the start of phase 2 of cycle 17,
* tr1 = 71 us. Then 20 counting cycles, irst again for 2 cycles (as before each window), then 12 counting
* cycles (ends at 207 us).
* Bias range: the deck runs the pin current ib_pin of benches/bias_fixture.inc at 100 nA (the sequence
* above), then at 70 and 130 nA, the ends of the IP's range, each through the same reset and 12 counting
* cycles only (119 us; the counting stretch shows the loops settled, and CI time counts).
* Figures (output common mode cm = (x1p + x1n)/2 against the vcm tap, sampled 20 ns before every clock edge):
*   cm_reset_mv   worst |cm - vcm| at the end of the two resets (power-up, then irst)
*   cm_count_mv   worst |cm - vcm| at the end of every phase of both counting stretches
*   cm2_count_mv  the same for OTA2 (x2p, x2n)
*   x1_step_mv    mean |x1 step| over the counting phases 2 (about 200 mV when the integrator works)
*   vcm_mv, vcmi_mv  the taps at the end of the first reset (DC values, mV)
*   ibias_pin_v, ibias_pin_na  the bias pin's voltage and the current into it at the end of the first reset
*   ib1_na, ib2_na  the bias block's output currents into OTA1's and OTA2's ib pins (their pmos diodes) there
*   the first four, ibias_pin_na and ib1_na again with _ib70 and _ib130 for the 70 and 130 nA runs
*   (cm_reset at the end of the one reset, cm_count over the 12 counting cycles)
*   cm_count_mv_early, cm2_count_mv_early, x1_step_mv_early, x1_first_step_mv_early (|x1| step of the first
*   integration, a1 x 0.9 V = 204.5 mV by design), irst_end_us_early: a fourth run, at 70 nA, with
*   rst_n released 10 cycles before the bias is valid (trel = -35 us), so that irst falls at 31 us, 26 us
*   after the bias became valid: the start-up does not lean on the 16-cycle reset (12 counting cycles)
.param T=4u
.param trel=5u nrst1=16 ncnt1=20 nrst2=2 ncnt2=12 ncnts=12
* ph2 rises at 3 us + k T (after clk falls): edge 1 is the first at or after trel, irst falls at edge 17
.param tr1={3u + T*ceil((trel - 3u)/T) + nrst1*T} tr2s={tr1+ncnt1*T} tr2={tr2s+nrst2*T} tend={tr2+ncnt2*T}
.param tends={tr1+ncnts*T}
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
* the times above and the fixture's source, as constant sources (a .control block can't read .param values,
* but reads a source's dc value)
vqtr1 qtr1 0 {tr1}
vqtr2s qtr2s 0 {tr2s}
vqtr2 qtr2 0 {tr2}
vqtend qtend 0 {tend}
vqtends qtends 0 {tends}
vqibs qibs 0 {ib_src*1e9}
.save v(x1p) v(x1n) v(x2p) v(x2n) v(vcm) v(vcmi) v(ibias) v(vdda)
+ v(qibs) @m.xbias.xo1a.msky130_fd_pr__nfet_01v8[id] @m.xbias.xo1b.msky130_fd_pr__nfet_01v8[id]
+ @m.xbias.xo2a.msky130_fd_pr__nfet_01v8[id]
* klu: ngspice's KLU sparse solver, for speed only (about a quarter faster on these transients; doc/ci-time.md)
.option klu
.control
* runs: 1 nominal (100 nA), 2 and 3 the ends of the range (70, 130 nA), 4 the early reset at 70 nA
foreach k 1 2 3 4
  if $k = 1
    set ibc = 100
  end
  if $k = 2
    set ibc = 70
  end
  if $k = 3
    set ibc = 130
  end
  if $k = 4
    set ibc = 70
    * rst_n released 10 cycles before the bias is valid: irst falls at 31 us, 26 us after it
    let trv = -35e-6
    alterparam trel = $&trv
  end
  let ibv = $ibc*1e-9
  alterparam ib_pin = $&ibv
  reset
  let tr1v = @vqtr1[dc]
  let tr2sv = @vqtr2s[dc]
  let tr2v = @vqtr2[dc]
  if $k = 1
    let tendv = @vqtend[dc]
  else
    let tendv = @vqtends[dc]
  end
  tran 20n $&tendv
  let cm1 = (v(x1p) + v(x1n))/2 - v(vcm)
  let cm2 = (v(x2p) + v(x2n))/2 - v(vcm)
  let x1d = v(x1p) - v(x1n)
  let pinna = v(qibs) + 10*(v(vdda) - v(ibias))
  * end of the resets (the second only in the 100 nA run)
  meas tran r1 find cm1 at=$&tr1v
  let wr = abs(r1)
  if $k = 1
    meas tran r2 find cm1 at=$&tr2v
    if abs(r2) > wr
      let wr = abs(r2)
    end
  end
  meas tran vcm0 find v(vcm) at=$&tr1v
  meas tran vcmi0 find v(vcmi) at=$&tr1v
  meas tran vpin0 find v(ibias) at=$&tr1v
  meas tran ipin0 find pinna at=$&tr1v
  let ib1a = (@m.xbias.xo1a.msky130_fd_pr__nfet_01v8[id] + @m.xbias.xo1b.msky130_fd_pr__nfet_01v8[id])*1e9
  let ib2a = @m.xbias.xo2a.msky130_fd_pr__nfet_01v8[id]*1e9
  meas tran ib1n find ib1a at=$&tr1v
  meas tran ib2n find ib2a at=$&tr1v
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
  * x1 steps over phase 2: from the end of phase 1 to the end of phase 2 (the first counting stretch)
  let tsl = tr2sv - 4u
  if tsl > tendv - 4u
    let tsl = tendv - 4u
  end
  let t = tr1v - 20n
  while t < tsl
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
  if $k = 1
    echo "cm_reset_mv = $&cmr"
    echo "cm_count_mv = $&cmc"
    echo "cm2_count_mv = $&cmc2"
    echo "x1_step_mv = $&xst"
    echo "vcm_mv = $&vc"
    echo "vcmi_mv = $&vci"
    echo "ibias_pin_v = $&vpin0"
    echo "ibias_pin_na = $&ipin0"
    echo "ib1_na = $&ib1n"
    echo "ib2_na = $&ib2n"
    wrdata int1_cm.txt cm1 cm2 x1d
  end
  if $k = 2 | $k = 3
    echo "cm_reset_mv_ib$ibc = $&cmr"
    echo "cm_count_mv_ib$ibc = $&cmc"
    echo "cm2_count_mv_ib$ibc = $&cmc2"
    echo "x1_step_mv_ib$ibc = $&xst"
    echo "ibias_pin_na_ib$ibc = $&ipin0"
    echo "ib1_na_ib$ibc = $&ib1n"
  end
  if $k = 4
    let tr1us = tr1v*1e6
    let tf0 = tr1v - 20n
    let tf1 = tr1v + 2u - 20n
    meas tran xf0 find x1d at=$&tf0
    meas tran xf1 find x1d at=$&tf1
    let xfs = abs(xf1 - xf0)*1000
    echo "x1_first_step_mv_early = $&xfs"
    echo "cm_count_mv_early = $&cmc"
    echo "cm2_count_mv_early = $&cmc2"
    echo "x1_step_mv_early = $&xst"
    echo "irst_end_us_early = $&tr1us"
  end
  destroy all
end
.endc
.end
