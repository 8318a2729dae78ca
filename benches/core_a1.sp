core_a1: the drawn integrator 1 alone (int1: sc1_core + OTA1), its coefficient a1 from two integrations (sky130A)
* The one row of signoff/core.toml, on the block alone as drawn and extracted (capacitance only): no other
* block of the IP is in the deck. Bench sources stand for its neighbours, each through a real impedance: the
* bias block's sink on ib (one unit, with 1 GOhm beside it), refdiv's taps from the references' own ratios
* (vcm 9/18, vcmi 3/18, vtp 10/18, vtn 8/18 of VREFP - VREFN above VREFN) through 10 kOhm each, and the
* controls that sc1_gates would make, on vddd with 10 ns edges through 1 kOhm: sel = 10 (plus half) with the
* decision held at -1 (dn), trim code 0. Every cycle (T = 4 us from 1 us): phase 1 ph1 1.06..2.90 us,
* ph1d 1.11..2.95 us (ph1 opens first: bottom-plate sampling); phase 2 ph2 3.06..4.90 us, ph2d 3.11..4.95 us.
* Controls: half A samples VREFP/VREFN (c_ap = ph1d) and in phase 2 goes to VREFN/VREFP (c_am = ph2d); half B
* parks on vcm in phase 1 (c_nx = ph1d) and goes to VREFN/VREFP in phase 2 (c_dn = ph2d); trim phases tp1 = ph1d,
* tp2 = ph2d with every magnitude bit off.
* Bias (review finding R-2): the sink is the bias block's OTA1 unit, half of the pin current: 50 nA at the
* architecture's 100 nA (ib_case = 100). The IP's bias range is 70 to 130 nA into the pin; the deck runs both
* ends, each a little beyond what the bias block gives there: ib_case = 70 sinks 35 nA (the block gives 35.6
* to 38.5 nA at 70 nA over ss_cold, tt and ff_hot) and ib_case = 130 sinks 71 nA (65.6 to 70.1 nA at 130 nA).
* The block's output runs above half of the pin current (50.6 / 52.5 / 54.3 nA at 100 nA) because its output
* drains sit at OTA1's pmos diode, higher than its own diode's drain. Those figures: benches/int1_cm.sp
* (ib1_na, ib1_na_ib70, ib1_na_ib130; bias block schematic).
* Start-up, the product's reset: supplies, references and the bias ramp from 0 over tpu = 5 us, so the bias is
* valid at tpu; rst_n is released at trel (the least case: trel = tpu, as the bias becomes valid). The
* sequencer (rtl/seq.sv, clocked by ph2) holds irst high from power-up while rst_n is low and for 16 rising
* edges of ph2 after rst_n's release, so irst falls 20 ns after the 17th ph2 edge at or after trel (edge 1 is
* the first after trel): 71.07 us for trel = 5 us. The phase 2 in which irst falls is the first integration:
* CS1 sampled in the phase 1 before it, under reset. Each integration adds
* x1 += a1 (u - y VFS) = a1 (0.45 + 0.9) V differentially.
* Prints, for ib_case 100 (no suffix), 70 (_ib70) and 130 (_ib130): core_a1 (mean of the first two steps over
* 1.35 V; design 10/44 = 0.2273), core_step_ratio (second step over first: 1 for a linear integrator),
* core_x1_reset_mv (|x1| at the end of the reset). A first step of the wrong sign or under 0.1 V prints no
* core_a1, which fails the row.
* A fourth run shows that the start-up does not lean on the 16-cycle reset: at 70 nA with rst_n released
* 15 cycles before the bias is valid (trel = -55 us), so that irst falls at 11.07 us, 6 us after the bias
* became valid, it prints core_a1_early_ib70 and core_irst_end_us_early (the end of that reset, 11.0 us).
.param T=4u tpu=5u trel={tpu} ib_case=100
.param ib1u={ib_case == 130 ? 71n : ib_case*0.5n}
vdda vdda 0 pwl(0 0 {tpu} {vdd})
vddd vddd 0 pwl(0 0 {tpu} {vdd})
vrp vrefp_s 0 pwl(0 0 {tpu} {vrefp})
rrp vrefp_s vrefp 1k
vrn vrefn_s 0 pwl(0 0 {tpu} {vrefn})
rrn vrefn_s vrefn 1k
* bias: one unit sunk from ib, ramped with the supplies (valid at tpu)
iib ib1 0 dc 0 pwl(0 0 {tpu} {ib1u})
rib ib1 0 1g
* refdiv's taps
vtcm tcm_s 0 pwl(0 0 {tpu} {vrefn+9/18*(vrefp-vrefn)})
vtcmi tcmi_s 0 pwl(0 0 {tpu} {vrefn+3/18*(vrefp-vrefn)})
vttp ttp_s 0 pwl(0 0 {tpu} {vrefn+10/18*(vrefp-vrefn)})
vttn ttn_s 0 pwl(0 0 {tpu} {vrefn+8/18*(vrefp-vrefn)})
rtcm tcm_s vcm 10k
rtcmi tcmi_s vcmi 10k
rttp ttp_s vtp 10k
rttn ttn_s vtn 10k
* preamp at 0.9 V through 10 kOhm a side (not selected)
vain ain_s 0 pwl(0 0 {tpu} 0.9)
rainp ain_s ainp 10k
rainn ain_s ainn 10k
* ---- phases and controls (on: vdd; complements from their own sources) ----
.param d1=1.05u d1d=1.10u d2=3.05u d2d=3.10u pw=1.84u
vph1 ph1_s 0 pulse(0 {vdd} {d1} 10n 10n {pw} {T})
vph1b ph1b_s 0 pulse({vdd} 0 {d1} 10n 10n {pw} {T})
vph2 ph2_s 0 pulse(0 {vdd} {d2} 10n 10n {pw} {T})
vph2b ph2b_s 0 pulse({vdd} 0 {d2} 10n 10n {pw} {T})
vp1d p1d_s 0 pulse(0 {vdd} {d1d} 10n 10n {pw} {T})
vp1db p1db_s 0 pulse({vdd} 0 {d1d} 10n 10n {pw} {T})
vp2d p2d_s 0 pulse(0 {vdd} {d2d} 10n 10n {pw} {T})
vp2db p2db_s 0 pulse({vdd} 0 {d2d} 10n 10n {pw} {T})
vlo lo_s 0 0
vhi hi_s 0 pwl(0 0 {tpu} {vdd})
* the product's reset: edge 1 is the first ph2 rise at or after trel, irst falls 20 ns after edge 17
.param tedge1={d2 + T*ceil((trel - d2)/T)} tirst={tedge1 + 16*T + 20n}
virst irst_s 0 pwl(0 0 {tpu} {vdd} {tirst} {vdd} {tirst+10n} 0)
virstb irstb_s 0 pwl(0 0 {tirst} 0 {tirst+10n} {vdd})
* measurement times, as constant sources (a .control block can't read .param values): the end of the
* reset's last phase 1 (after ph1d falls), then the ends of the first and second integrating phases 2
vtx0 tx0 0 {tirst - 70n}
vtx1 tx1 0 {tirst + 1.83u}
vtx2 tx2 0 {tirst + 1.83u + T}
.param tend={tirst + 1.93u + T}
rph1 ph1_s ph1 1k
rph1b ph1b_s ph1b 1k
rph2 ph2_s ph2 1k
rph2b ph2b_s ph2b 1k
rcnx p1d_s c_nx 1k
rcnxb p1db_s c_nxb 1k
rcap p1d_s c_ap 1k
rcapb p1db_s c_apb 1k
rtp1 p1d_s tp1 1k
rtp1b p1db_s tp1b 1k
rcam p2d_s c_am 1k
rcamb p2db_s c_amb 1k
rcdn p2d_s c_dn 1k
rcdnb p2db_s c_dnb 1k
rtp2 p2d_s tp2 1k
rtp2b p2db_s tp2b 1k
rcext lo_s c_ext 1k
rcextb hi_s c_extb 1k
rcsh lo_s c_sh 1k
rcshb hi_s c_shb 1k
rcdp lo_s c_dp 1k
rcdpb hi_s c_dpb 1k
rt3 lo_s trim3 1k
rt3b hi_s trim3b 1k
rt2 lo_s trim2 1k
rt2b hi_s trim2b 1k
rt1 lo_s trim1 1k
rt1b hi_s trim1b 1k
rt0 lo_s trim0 1k
rt0b hi_s trim0b 1k
rirst irst_s irst 1k
rirstb irstb_s irstb 1k
XINT ainp ainn vrefp vrefn vcm vcmi vtp vtn
+ c_ext c_extb c_sh c_shb c_nx c_nxb c_ap c_apb c_am c_amb c_dp c_dpb c_dn c_dnb irst irstb
+ tp1 tp1b tp2 tp2b trim3 trim3b trim2 trim2b trim1 trim1b trim0 trim0b
+ ph1 ph1b ph2 ph2b ib1 x1p x1n vdda vddd 0 int1
* integrator 2's sampling load on x1 in phase 1 (CS2 0.3 pF a side through its switch) is left out: the
* coefficient is read at the end of phase 2, when CS2 is not on x1
.option reltol=1e-4
.save v(x1p) v(x1n) v(tx0) v(tx1) v(tx2)
.tran 20n {tend}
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
    * rst_n released 15 cycles before the bias is valid: irst falls at 11.07 us, 6 us after it
    let trv = -55e-6
    alterparam trel = $&trv
  end
  alterparam ib_case = $ibc
  reset
  run
  let x1d = v(x1p) - v(x1n)
  let t0 = v(tx0)[0]
  let t1 = v(tx1)[0]
  let t2 = v(tx2)[0]
  meas tran xr find x1d at=$&t0
  meas tran xa find x1d at=$&t1
  meas tran xb find x1d at=$&t2
  let s1 = xa - xr
  let s2 = xb - xa
  let a1 = 0.5*(s1 + s2)/1.35
  let ratio = s2/s1
  let xrst = 1000*abs(xr)
  let ok = (s1 gt 0.1) and (s2 gt 0.1)
  if ok
    if $k = 1
      echo core_a1 = $&a1
      echo core_step_ratio = $&ratio
      echo core_x1_reset_mv = $&xrst
    end
    if $k = 2 | $k = 3
      echo core_a1_ib$ibc = $&a1
      echo core_step_ratio_ib$ibc = $&ratio
      echo core_x1_reset_mv_ib$ibc = $&xrst
    end
    if $k = 4
      let tv = t0*1e6
      echo core_a1_early_ib70 = $&a1
      echo core_irst_end_us_early = $&tv
    end
  else
    echo core_a1 check failed in run $k: first step $&s1 V, second $&s2 V (each must exceed 0.1 V)
  end
  destroy all
end
.endc
.end
