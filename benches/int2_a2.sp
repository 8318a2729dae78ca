int2_a2: the drawn integrator 2 alone (int2: sc2_core + OTA2), its coefficient a2 from two integrations (sky130A)
* The one row of signoff/int2.toml, on the block alone as drawn and extracted (capacitance only): no other
* block of the IP is in the deck (benches/core_a1.sp's method for integrator 1). Bench sources stand for its
* neighbours, each through a real impedance: the bias block's sink on ib (one OTA2 unit, 26 nA: the bias block
* gives 26.4 nA at tt with 100 nA into its pin, benches/int1_cm.sp's ib2_na, schematic; 1 GOhm beside it),
* refdiv's taps (vcm 9/18, vcmi 3/18 of VREFP - VREFN above VREFN) through 10 kOhm each, integrator 1's output
* x1 held at +0.1 V differential about vcm (vinp 0.95 V, vinn 0.85 V at the typical references) through 1 kOhm a
* side, and the controls that clkgen and sc2_gates would make, on vddd with 10 ns edges through 1 kOhm: the
* decision held at -1 (c_dn = ph2d, c_dp off). Every cycle (T = 4 us from 1 us): phase 1 ph1 1.06..2.90 us,
* ph1d 1.11..2.95 us (ph1 opens first: bottom-plate sampling); phase 2 ph2 3.06..4.90 us, ph2d 3.11..4.95 us.
* Start-up, the product's reset: supplies, references, x1 and the bias ramp from 0 over tpu = 5 us; rst_n is
* released as the bias becomes valid (trel = tpu), and the sequencer (rtl/seq.sv, clocked by ph2) holds irst high
* until 20 ns after the 17th rising edge of ph2 at or after trel: 71.07 us. The phase 2 in which irst falls is the
* first integration (CS2 sampled x1 in the phase 1 before it, under reset). Each integration adds
*   x2 += a2 (x1 - y VFS) = a2 (0.1 + 0.9) V differentially (VFS = VREFP - VREFN).
* Prints int2_a2 (the mean of the first two steps over x1 - y VFS, read from the sources at the corner; design
* 3/10), int2_step_ratio (second step over first: 1 for a linear integrator), int2_x2_reset_mv (|x2| at the end
* of the reset). A step of the wrong sign or under 0.1 V prints no int2_a2, which fails the row.
.param T=4u tpu=5u trel={tpu} ib2u=26n x1d=0.1
.param vcmv={vrefn+9/18*(vrefp-vrefn)}
vdda vdda 0 pwl(0 0 {tpu} {vdd})
vddd vddd 0 pwl(0 0 {tpu} {vdd})
vrp vrefp_s 0 pwl(0 0 {tpu} {vrefp})
rrp vrefp_s vrefp 1k
vrn vrefn_s 0 pwl(0 0 {tpu} {vrefn})
rrn vrefn_s vrefn 1k
* bias: one OTA2 unit sunk from ib, ramped with the supplies (valid at tpu)
iib ib2 0 dc 0 pwl(0 0 {tpu} {ib2u})
rib ib2 0 1g
* refdiv's taps
vtcm tcm_s 0 pwl(0 0 {tpu} {vcmv})
vtcmi tcmi_s 0 pwl(0 0 {tpu} {vrefn+3/18*(vrefp-vrefn)})
rtcm tcm_s vcm 10k
rtcmi tcmi_s vcmi 10k
* integrator 1's output, held
vx1p x1p_s 0 pwl(0 0 {tpu} {vcmv+x1d/2})
vx1n x1n_s 0 pwl(0 0 {tpu} {vcmv-x1d/2})
rx1p x1p_s vinp 1k
rx1n x1n_s vinn 1k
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
* reset's last phase 1 (after ph1d falls), then the ends of the first and second integrating phases 2; and the
* step's input x1 - y VFS at the corner
vtx0 tx0 0 {tirst - 70n}
vtx1 tx1 0 {tirst + 1.83u}
vtx2 tx2 0 {tirst + 1.83u + T}
vtin tin 0 {x1d + vrefp - vrefn}
.param tend={tirst + 1.93u + T}
rph1 ph1_s ph1 1k
rph1b ph1b_s ph1b 1k
rph2 ph2_s ph2 1k
rph2b ph2b_s ph2b 1k
rp1d p1d_s ph1d 1k
rp1db p1db_s ph1db 1k
rcdn p2d_s c_dn 1k
rcdnb p2db_s c_dnb 1k
rcdp lo_s c_dp 1k
rcdpb hi_s c_dpb 1k
rirst irst_s irst 1k
rirstb irstb_s irstb 1k
XINT vinp vinn vrefp vrefn vcm vcmi ph1d ph1db c_dp c_dpb c_dn c_dnb irst irstb
+ ph1 ph1b ph2 ph2b ib2 x2p x2n vdda vddd 0 int2
* the comparator's input on x2 (gate and overlap of its 2/0.5 input pair, about 10 fF a side, as
* benches/int1_fixture.inc loads OTA2)
ccmp1 x2p 0 10f
ccmp2 x2n 0 10f
.option reltol=1e-4
.save v(x2p) v(x2n) v(tx0) v(tx1) v(tx2) v(tin)
.tran 20n {tend}
.control
run
let x2d = v(x2p) - v(x2n)
let t0 = v(tx0)[0]
let t1 = v(tx1)[0]
let t2 = v(tx2)[0]
let vin = v(tin)[0]
meas tran xr find x2d at=$&t0
meas tran xa find x2d at=$&t1
meas tran xb find x2d at=$&t2
let s1 = xa - xr
let s2 = xb - xa
let a2 = 0.5*(s1 + s2)/vin
let ratio = s2/s1
let xrst = 1000*abs(xr)
let ok = (s1 gt 0.1) and (s2 gt 0.1)
if ok
  echo int2_a2 = $&a2
  echo int2_step_ratio = $&ratio
  echo int2_x2_reset_mv = $&xrst
else
  echo int2_a2 check failed: first step $&s1 V, second $&s2 V (each must exceed 0.1 V)
end
.endc
.end
