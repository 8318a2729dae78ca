ota1_ac: OTA1 open loop on its phase-1 and phase-2 integrator networks (kit MIM), loop gains by injection
* Two copies of OTA1, each with its own bias block fed by a 100 nA Norton source (100 MOhm):
*   xd1: phase 1 (sampling): ph1 closed; summing node 0.2 pF parasitic + 0.2 pF trim units, CI1 holds
*        (8.8 pF from the summing node to the opposite output), output drives CS2 0.3 pF + 50 fF wiring.
*   xd2: phase 2 (integrating): ph2 closed; CS1 2 pF to a 1 kOhm reference, 0.2 pF parasitic, CI1 8.8 pF,
*        50 fF wiring at each output. beta = 8.8/(8.8+2+0.2) = 0.8.
* DC: bench fixture only. Each summing node sits between vcmi (1 TOhm) and a bench source at
* vcmi + (v(opposite out) - v(same-side out))/2 (1 TOhm): the differential DC loop is closed (beta 1/4),
* the summing nodes' common mode is vcmi whatever the outputs do (no false common-mode latch through
* the fixture), and above 0.1 Hz the fixture is negligible beside CI1. The SC-CMFB node: in steady state the refresh of
* Cs (vcm..vbp in ph2, out..cmfb in ph1) leaves cmfb - outcm = vbp - vcm; the fixture enforces that with a
* bench source through 10 MOhm, the switched-capacitor resistance 1/(fs*2*Cs) that it stands for. At the
* loop crossovers (MHz) 10 MOhm is negligible beside the cmfb node's capacitance.
* Differential loop: Middlebrook/Tian double injection (series voltage, shunt current) at the OTA inputs.
* Common-mode loops (SC CMFB: cmfb -> pull-ups -> outputs; CT CMFB: c -> loads -> x), both broken at a
* transistor's gate without cutting a wire: shunt current injections at the control node (A) and at the
* driven node (B, both sides together), T = Zab*(Zab-Zba)/(Zaa*Zbb-Zab^2), exact where the passive part
* between A and B is reciprocal.
.param vcmi=0.6 vcmo=0.9 fs=250k
vdda vdda 0 {vdd}
vhi hi 0 {vdd}
vcmis vcmis 0 {vcmi}
vcms vcms 0 {vcmo}
vrefs vrefs 0 0.9
* ---- bias blocks ----
ib1s 0 nb1 100n
rb1s nb1 0 100meg
xb1 nb1 ib1 ib1x vdda 0 bias
rb1x ib1x vdda 1k
ib2s 0 nb2 100n
rb2s nb2 0 100meg
xb2 nb2 ib2 ib2x vdda 0 bias
rb2x ib2x vdda 1k
* ---- copy 1: phase-1 network ----
rc11 p11 hi 1k
rc12 p12 0 1k
rc13 p13 0 1k
rc14 p14 hi 1k
rvcm1 vcm1 vcms 10k
vdd1 vd1 0 {vdd}
xd1 ip1 in1 op1 on1 vcm1 ib1 p11 p12 p13 p14 vd1 0 ota1
vip1 ip1 sp1 dc 0 ac 0
vin1 in1 sn1 dc 0 ac 0
iip1 0 ip1 dc 0 ac 0
iin1 0 in1 dc 0 ac 0
xci1p sp1 on1 sky130_fd_pr__cap_mim_m3_1 w=66.18 l=66.18
xci1n sn1 op1 sky130_fd_pr__cap_mim_m3_1 w=66.18 l=66.18
xcp1p sp1 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcp1n sn1 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xct1p sp1 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xct1n sn1 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcs21p op1 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcs21n on1 0 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcw1p op1 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw1n on1 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
bf1p fp1 0 v = {vcmi} + 0.5*(v(on1)-v(op1))
bf1n fn1 0 v = {vcmi} + 0.5*(v(op1)-v(on1))
rf1p fp1 sp1 1e12
rf1n fn1 sn1 1e12
rg1p sp1 vcmis 1e12
rg1n sn1 vcmis 1e12
bfx1 fx1 0 v = v(xd1.vgf) + 0.5*(v(op1)+v(on1)) - v(vcm1)
rfx1 fx1 xd1.cmfb 10meg
ia1 0 xd1.cmfb dc 0 ac 0
ib1p 0 op1 dc 0 ac 0
ib1n 0 on1 dc 0 ac 0
ic1 0 xd1.c dc 0 ac 0
* ---- copy 2: phase-2 network ----
rc21 p21 0 1k
rc22 p22 hi 1k
rc23 p23 hi 1k
rc24 p24 0 1k
rvcm2 vcm2 vcms 10k
vdd2 vd2 0 {vdd}
xd2 ip2 in2 op2 on2 vcm2 ib2 p21 p22 p23 p24 vd2 0 ota1
vip2 ip2 sp2 dc 0 ac 0
vin2 in2 sn2 dc 0 ac 0
iip2 0 ip2 dc 0 ac 0
iin2 0 in2 dc 0 ac 0
xci2p sp2 on2 sky130_fd_pr__cap_mim_m3_1 w=66.18 l=66.18
xci2n sn2 op2 sky130_fd_pr__cap_mim_m3_1 w=66.18 l=66.18
xcs12p sp2 vr2 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcs12n sn2 vr2 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
rvr2 vr2 vrefs 1k
xcp2p sp2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcp2n sn2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcw2p op2 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw2n on2 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
bf2p fp2 0 v = {vcmi} + 0.5*(v(on2)-v(op2))
bf2n fn2 0 v = {vcmi} + 0.5*(v(op2)-v(on2))
rf2p fp2 sp2 1e12
rf2n fn2 sn2 1e12
rg2p sp2 vcmis 1e12
rg2n sn2 vcmis 1e12
bfx2 fx2 0 v = v(xd2.vgf) + 0.5*(v(op2)+v(on2)) - v(vcm2)
rfx2 fx2 xd2.cmfb 10meg
ia2 0 xd2.cmfb dc 0 ac 0
ib2p 0 op2 dc 0 ac 0
ib2n 0 on2 dc 0 ac 0
ic2 0 xd2.c dc 0 ac 0
* operating-point hints (the DC loops through the fixtures are high-gain)
.nodeset v(op1)=0.9 v(on1)=0.9 v(sp1)=0.6 v(sn1)=0.6 v(ip1)=0.6 v(in1)=0.6 v(xd1.x1)=0.44 v(xd1.x2)=0.44 v(xd1.c)=0.44
.nodeset v(xd1.cmfb)=1.0 v(xd1.c1)=0.15 v(xd1.c2)=0.15 v(xd1.vn4)=0.59 v(xd1.ns)=1.15 v(xd1.fd)=0.6
.nodeset v(xd1.vgf)=1.0 v(xd1.vbn)=0.45 v(xd1.c1r)=0.13
.nodeset v(op2)=0.9 v(on2)=0.9 v(sp2)=0.6 v(sn2)=0.6 v(ip2)=0.6 v(in2)=0.6 v(xd2.x1)=0.44 v(xd2.x2)=0.44 v(xd2.c)=0.44
.nodeset v(xd2.cmfb)=1.0 v(xd2.c1)=0.15 v(xd2.c2)=0.15 v(xd2.vn4)=0.59 v(xd2.ns)=1.15 v(xd2.fd)=0.6
.nodeset v(xd2.vgf)=1.0 v(xd2.vbn)=0.45 v(xd2.c1r)=0.13
* ---- copy 3: phase-2 network with the clocks running (250 kHz, non-overlap 0.1 us, 10 ns edges, 1 kOhm),
* no fixture on cmfb: the SC CMFB settles by itself; compared with copy 2's DC condition ----
vph1 q31 0 pulse(0 {vdd} 0.1u 10n 10n 1.88u 4u)
vph1b q32 0 pulse({vdd} 0 0.1u 10n 10n 1.88u 4u)
vph2 q33 0 pulse(0 {vdd} 2.1u 10n 10n 1.88u 4u)
vph2b q34 0 pulse({vdd} 0 2.1u 10n 10n 1.88u 4u)
rc31 q31 p31 1k
rc32 q32 p32 1k
rc33 q33 p33 1k
rc34 q34 p34 1k
rvcm3 vcm3 vcms 10k
vdd3 vd3 0 {vdd}
ib3s 0 nb3 100n
rb3s nb3 0 100meg
xb3 nb3 ib3 ib3x vdda 0 bias
rb3x ib3x vdda 1k
xd3 sp3 sn3 op3 on3 vcm3 ib3 p31 p32 p33 p34 vd3 0 ota1
xci3p sp3 on3 sky130_fd_pr__cap_mim_m3_1 w=66.18 l=66.18
xci3n sn3 op3 sky130_fd_pr__cap_mim_m3_1 w=66.18 l=66.18
xcs13p sp3 vr3 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcs13n sn3 vr3 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
rvr3 vr3 vrefs 1k
xcp3p sp3 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcp3n sn3 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcw3p op3 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw3n on3 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
bf3p fp3 0 v = {vcmi} + 0.5*(v(on3)-v(op3))
bf3n fn3 0 v = {vcmi} + 0.5*(v(op3)-v(on3))
rf3p fp3 sp3 1e12
rf3n fn3 sn3 1e12
rg3p sp3 vcmis 1e12
rg3n sn3 vcmis 1e12
* start aid only: 1 TOhm from cmfb to 1.0 V gives the floating node an operating point (0.1 pA, negligible)
vst3 st3 0 1.0
rst3 st3 xd3.cmfb 1e12
.nodeset v(op3)=0.9 v(on3)=0.9 v(sp3)=0.6 v(sn3)=0.6 v(xd3.x1)=0.44 v(xd3.x2)=0.44 v(xd3.c)=0.44
.nodeset v(xd3.cmfb)=1.0 v(xd3.c1)=0.15 v(xd3.c2)=0.15 v(xd3.vn4)=0.59 v(xd3.ns)=1.15 v(xd3.fd)=0.6
.nodeset v(xd3.vgf)=1.0 v(xd3.vbn)=0.45 v(xd3.c1r)=0.13
.control
op
* ---- operating point: both copies must sit where the integrator puts them, or no figure is printed ----
let ocm1 = 0.5*(v(op1)+v(on1))
let ocm2 = 0.5*(v(op2)+v(on2))
let xcm2 = 0.5*(v(xd2.x1)+v(xd2.x2))
let idd = -i(vdd2)
let iddu = idd*1e6
let cmfb_dc = v(xd2.cmfb)
let gfb1 = @m.xd1.xmfb.msky130_fd_pr__nfet_01v8[gm]
let gfb2 = @m.xd2.xmfb.msky130_fd_pr__nfet_01v8[gm]
echo op: outcm $&ocm1 $&ocm2 x $&xcm2 c $&v(xd2.c) cmfb $&cmfb_dc vgf $&v(xd2.vgf) vbn $&v(xd2.vbn) vbp $&v(ib2) vn4 $&v(xd2.vn4) c1 $&v(xd2.c1) ns $&v(xd2.ns)
echo op: i(M6) $&@m.xd2.xm6.msky130_fd_pr__pfet_01v8[id] i(M0) $&@m.xd2.xm0.msky130_fd_pr__pfet_01v8[id]
let opok = (ocm1 gt 0.8) and (ocm1 lt 1.0) and (ocm2 gt 0.8) and (ocm2 lt 1.0) and (xcm2 gt 0.25) and (xcm2 lt 0.7)
* run 1: differential series voltage injection at the OTA inputs
alter @vip1[acmag] = 1
alter @vin1[acmag] = 1
alter @vin1[acphase] = 180
alter @vip2[acmag] = 1
alter @vin2[acmag] = 1
alter @vin2[acphase] = 180
ac dec 40 1 1e9
let tv1 = -(v(sp1)-v(sn1))/(v(ip1)-v(in1))
let tv2 = -(v(sp2)-v(sn2))/(v(ip2)-v(in2))
let a2 = (v(op2)-v(on2))/(v(ip2)-v(in2))
let h1 = (v(xd1.x2)-v(xd1.x1))/(v(ip1)-v(in1))
let h2 = (v(xd2.x2)-v(xd2.x1))/(v(ip2)-v(in2))
alter @vip1[acmag] = 0
alter @vin1[acmag] = 0
alter @vip2[acmag] = 0
alter @vin2[acmag] = 0
* run 2: differential shunt current injection at the OTA inputs
alter @iip1[acmag] = 1
alter @iin1[acmag] = 1
alter @iin1[acphase] = 180
alter @iip2[acmag] = 1
alter @iin2[acmag] = 1
alter @iin2[acphase] = 180
ac dec 40 1 1e9
let ti1 = (i(vip1)-i(vin1))/(2-(i(vip1)-i(vin1)))
let ti2 = (i(vip2)-i(vin2))/(2-(i(vip2)-i(vin2)))
alter @iip1[acmag] = 0
alter @iin1[acmag] = 0
alter @iip2[acmag] = 0
alter @iin2[acmag] = 0
* run 3: SC CMFB loop, current into A = cmfb
alter @ia1[acmag] = 1
alter @ia2[acmag] = 1
ac dec 40 1 1e9
let saa1 = v(xd1.cmfb)
let sba1 = 0.5*(v(op1)+v(on1))
let saa2 = v(xd2.cmfb)
let sba2 = 0.5*(v(op2)+v(on2))
alter @ia1[acmag] = 0
alter @ia2[acmag] = 0
* run 4: follower loop (first-stage CT CMFB), current into c, response at the MFB gate (fd)
alter @ic1[acmag] = 1
alter @ic2[acmag] = 1
ac dec 40 1 1e9
let zf1 = v(xd1.fd)
let zf2 = v(xd2.fd)
alter @ic1[acmag] = 0
alter @ic2[acmag] = 0
* run 5: SC CMFB loop, current into B = both outputs (1 each: port current 2)
alter @ib1p[acmag] = 1
alter @ib1n[acmag] = 1
alter @ib2p[acmag] = 1
alter @ib2n[acmag] = 1
ac dec 40 1 1e9
let sab1 = v(xd1.cmfb)/2
let sbb1 = 0.25*(v(op1)+v(on1))
let sab2 = v(xd2.cmfb)/2
let sbb2 = 0.25*(v(op2)+v(on2))
* ---- loop gains on the common frequency grid ----
* differential loop (Middlebrook/Tian): T = (Tv*Ti - 1)/(Tv + Ti + 2)
let t1 = (ac1.tv1*ac2.ti1 - 1)/(ac1.tv1 + ac2.ti1 + 2)
let t2 = (ac1.tv2*ac2.ti2 - 1)/(ac1.tv2 + ac2.ti2 + 2)
* SC CMFB loop: T = Zab*(Zab-Zba)/(Zaa*Zbb-Zab^2) (Zij = v_i per current into j)
let ts1 = sab1*(sab1-ac3.sba1)/(ac3.saa1*sbb1-sab1*sab1)
let ts2 = sab2*(sab2-ac3.sba2)/(ac3.saa2*sbb2-sab2*sab2)
* follower loop: return ratio of MFB, T = g*Z/(1 - g*Z), Z = v(fd) per current into c (schematic: uses gm)
let tc1 = op1.gfb1*ac4.zf1/(1-op1.gfb1*ac4.zf1)
let tc2 = op1.gfb2*ac4.zf2/(1-op1.gfb2*ac4.zf2)
let mt1 = mag(t1)
let mt2 = mag(t2)
let ma2 = mag(ac1.a2)
let mts1 = mag(ts1)
let mts2 = mag(ts2)
let mtc1 = mag(tc1)
let mtc2 = mag(tc2)
* phase margin = 180 + phase lag from DC (each loop must be negative feedback at DC: real part > 0)
let pt1 = 180 + 180/pi*(cph(t1)-cph(t1)[0])
let pt2 = 180 + 180/pi*(cph(t2)-cph(t2)[0])
let pts1 = 180 + 180/pi*(cph(ts1)-cph(ts1)[0])
let pts2 = 180 + 180/pi*(cph(ts2)-cph(ts2)[0])
let ptc1 = 180 + 180/pi*(cph(tc1)-cph(tc1)[0])
let ptc2 = 180 + 180/pi*(cph(tc2)-cph(tc2)[0])
let dcok = (real(t1[0]) gt 1) and (real(t2[0]) gt 1) and (real(ts1[0]) gt 1) and (real(ts2[0]) gt 1) and (real(tc1[0]) gt 1) and (real(tc2[0]) gt 1)
let mh1 = mag(ac1.h1)/mag(ac1.h1[0])
let mh2 = mag(ac1.h2)/mag(ac1.h2[0])
meas ac fc1 when mt1=1 fall=1
meas ac fc2 when mt2=1 fall=1
meas ac fu2 when ma2=1 fall=1
meas ac fcs1 when mts1=1 fall=1
meas ac fcs2 when mts2=1 fall=1
meas ac fcc1 when mtc1=1 fall=1
meas ac fcc2 when mtc2=1 fall=1
meas ac pm1 find pt1 at=fc1
meas ac pm2 find pt2 at=fc2
meas ac pms1 find pts1 at=fcs1
meas ac pms2 find pts2 at=fcs2
meas ac pmc1 find ptc1 at=fcc1
meas ac pmc2 find ptc2 at=fcc2
meas ac fx1 when mh1=0.7071 fall=1
meas ac fx2 when mh2=0.7071 fall=1
let g0 = db(ma2[0])
let a1lf = mag(ac1.h2[0])
let pmmin = pm1
if pm2 lt pmmin
  let pmmin = pm2
end
let cmmin = pms1
if pms2 lt cmmin
  let cmmin = pms2
end
if pmc1 lt cmmin
  let cmmin = pmc1
end
if pmc2 lt cmmin
  let cmmin = pmc2
end
let ugb = fu2/1e6
let fc1m = fc1/1e6
let fc2m = fc2/1e6
let fx1m = fx1/1e6
let r1 = fx1/fc1
let r2 = fx2/fc2
* ---- settled transient of copy 3 (25 cycles), against copy 2's DC condition ----
save v(op3) v(on3) v(xd3.cmfb) v(xd3.vgf) v(xd3.x1) v(xd3.x2)
tran 20n 100u 0 20n
let ocm3 = 0.5*(v(op3)+v(on3))
let scres = (v(xd3.cmfb)-v(xd3.vgf)) - (ocm3 - 0.9)
meas tran ocm3_avg avg ocm3 from=96u to=100u
meas tran cmfb3_avg avg v(xd3.cmfb) from=96u to=100u
meas tran ocm3_prev avg ocm3 from=92u to=96u
meas tran scres_avg avg scres from=96u to=100u
let dcmfb = (cmfb3_avg - op1.cmfb_dc)*1000
let ddrift = (ocm3_avg - ocm3_prev)*1000
let dres = scres_avg*1000
let ocmdiff = (ocm3_avg - op1.ocm2)*1000
echo tran: outcm $&ocm3_avg cmfb $&cmfb3_avg drift_last_cycle_mv $&ddrift
if opok and dcok
  echo gain_db = $&g0
  echo ugb_mhz = $&ugb
  echo pm_deg = $&pmmin
  echo cm_pm_deg = $&cmmin
  echo pm1_deg = $&pm1
  echo pm2_deg = $&pm2
  echo fc1_mhz = $&fc1m
  echo fc2_mhz = $&fc2m
  echo fx_mhz = $&fx1m
  echo fx_over_fc1 = $&r1
  echo fx_over_fc2 = $&r2
  echo first_stage_gain = $&a1lf
  echo cm_sc_pm1_deg = $&pms1
  echo cm_sc_pm2_deg = $&pms2
  echo cm_ct_pm1_deg = $&pmc1
  echo cm_ct_pm2_deg = $&pmc2
  echo ota1_idd_ua = $&iddu
  echo tran_cmfb_minus_dc_mv = $&dcmfb
  echo tran_outcm_minus_dc_mv = $&ocmdiff
else
  echo check failed: operating point off (outputs or x) or a loop is not negative feedback at DC
end
.endc
.end
