ota2_ac: OTA2 open loop on its phase-1 and phase-2 integrator networks (kit MIM), loop gains by injection
* (sky130A, schematic). Two copies of OTA2, each inside a bench half (ota2_half below) with its own bias block
* fed by benches/bias_fixture.inc (L-11: 100 nA into the pin, Norton with 100 MOhm from vdda); OTA2 takes the bias block's ib2.
*   copy 1 (phase 1, sampling): ph1 closed; CS2 is off the summing node, CI2 1 pF holds (summing node to the
*        opposite output), the summing node has only its parasitic (sc2's 20 fF of wiring); each output drives
*        the comparator (10 fF) and wiring (30 fF). beta ~ 1.
*   copy 2 (phase 2, integrating): ph2 closed; CS2 0.3 pF from a 1 kOhm reference, 20 fF parasitic, CI2 1 pF,
*        comparator 10 fF and wiring 30 fF a side. beta = 1/(1 + 0.3 + 0.02) = 0.76.
* OTA2's own load capacitors (CL, inside circuits/ota2.spice) are part of the OTA.
* The DC fixture of this bench is a LINEARISATION, not the circuit's own DC:
*   - a large-feedback fixture: each summing node sits between vcmi (1 TOhm) and a bench source at
*     vcmi + (v(opposite out) - v(same-side out))/2 (1 TOhm), so the differential DC loop is closed (beta 1/4)
*     and the summing nodes' common mode is vcmi; above 1 Hz it is negligible beside CI2;
*   - a stand-in for the SC-CMFB refresh: in steady state the refresh of Cs (vcm..vbp in phase 2, out..cmfb
*     in phase 1) leaves cmfb - outcm = vbp - vcm (vbp = the OTA's ib node). A bench source at
*     vbp + outcm - vcm drives cmfb through 10 MOhm, the switched-capacitor resistance that it stands for; at
*     the loop crossovers (MHz) 10 MOhm is negligible beside cmfb's capacitance. The switches are held in one
*     phase, so Cs sits on cmfb in phase 1 (beside Cc) and on vcm..vbp in phase 2.
* The time-domain proof that the SC CMFB really settles there is benches/int1_cm.sp (clocked, from power-up,
* OTA2 inside integrator 2: cm2_count_mv).
* bias_fixture.inc's operating point takes its source's dc term, which with its 100 MOhm gives the pin 100 nA
* (ngspice 45 takes a source's dc value for an operating point, not its PWL's t = 0 value).
* Loops and figures: as benches/ota1_ac.sp (differential loop by Middlebrook/Tian double injection at the
* inputs; SC CMFB loop by the return ratio of the pull-ups M6/M6B; the first stage's CT CMFB by the return
* ratio of the follower's MFB; node-x pole from the first stage's own transfer on each copy).
* Prints gain_db (lesser of both copies, 1 Hz), ugb_mhz (phase-2 copy), pm_deg (lesser of both loops, DR-4),
* cm_pm_deg (least of the four common-mode loops), xpole_ratio_min (node-x pole over the loop crossover, the
* lesser of both copies), ota2_idd_ua (phase-2 copy), and their parts.
.param vcmi=0.6 vcmo=0.9 tpu=0
vdda vdda 0 {vdd}
vhi hi 0 {vdd}
vcmis vcmis 0 {vcmi}
vcms vcms 0 {vcmo}
vrefs vrefs 0 0.9
* ---- bench half: bias fixture, bias block, OTA2 (its own supply pin vdo, for its current) ----
.subckt ota2_half inp inn outp outn vcm p1 p1b p2 p2b vdo vdda
.include benches/bias_fixture.inc
xb ibias ib1 ib2 vdda 0 bias
* the bias block's OTA1 output, unused here, into 1 kOhm to vdda (saturated like in the chip)
rb1x ib1 vdda 1k
xd inp inn outp outn vcm ib2 p1 p1b p2 p2b vdo 0 ota2
* SC-CMFB stand-in (see the header): cmfb - outcm = vbp - vcm through 10 MOhm
bfx fx 0 v = v(ib2) + 0.5*(v(outp)+v(outn)) - v(vcm)
rfx fx xd.cmfb 10meg
* gm probes by replica, so that the bench reads the same on the schematic and on the extracted OTA2 (whose
* devices are renumbered), as benches/ota1_ac.sp: one device of MFB's size and one finger of a pull-up as
* layout/ota2.py draws it (w = 1 um; 2 x 18 of them), each at the terminal voltages of its original, copied by
* B sources; they load nothing of the OTA
brfbg rfb_g 0 v = v(xd.fd)
brfbd rfb_d 0 v = v(xd.c)
xrfb rfb_d rfb_g 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
br6g r6_g 0 v = v(xd.cmfb)
br6d r6_d 0 v = v(outp)
xr6 r6_d r6_g vdo vdo sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota2_half
* ---- copy 1: phase-1 network ----
rc11 p11 hi 1k
rc12 p12 0 1k
rc13 p13 0 1k
rc14 p14 hi 1k
rvcm1 vcm1 vcms 10k
vdd1 vd1 0 {vdd}
xh1 ip1 in1 op1 on1 vcm1 p11 p12 p13 p14 vd1 vdda ota2_half
vip1 ip1 sp1 dc 0 ac 0
vin1 in1 sn1 dc 0 ac 0
iip1 0 ip1 dc 0 ac 0
iin1 0 in1 dc 0 ac 0
xci1p sp1 on1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xci1n sn1 op1 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* summing-node wiring (sc2's estimate) and, at each output, the comparator's input and the wiring
cp1p sp1 0 20f
cp1n sn1 0 20f
ccm1p op1 0 10f
ccm1n on1 0 10f
cw1p op1 0 30f
cw1n on1 0 30f
bf1p fp1 0 v = {vcmi} + 0.5*(v(on1)-v(op1))
bf1n fn1 0 v = {vcmi} + 0.5*(v(op1)-v(on1))
rf1p fp1 sp1 1e12
rf1n fn1 sn1 1e12
rg1p sp1 vcmis 1e12
rg1n sn1 vcmis 1e12
ia1 0 xh1.xd.cmfb dc 0 ac 0
ib1p 0 op1 dc 0 ac 0
ib1n 0 on1 dc 0 ac 0
ic1 0 xh1.xd.c dc 0 ac 0
* ---- copy 2: phase-2 network ----
rc21 p21 0 1k
rc22 p22 hi 1k
rc23 p23 hi 1k
rc24 p24 0 1k
rvcm2 vcm2 vcms 10k
vdd2 vd2 0 {vdd}
xh2 ip2 in2 op2 on2 vcm2 p21 p22 p23 p24 vd2 vdda ota2_half
vip2 ip2 sp2 dc 0 ac 0
vin2 in2 sn2 dc 0 ac 0
iip2 0 ip2 dc 0 ac 0
iin2 0 in2 dc 0 ac 0
xci2p sp2 on2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xci2n sn2 op2 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xcs22p sp2 vr2 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
xcs22n sn2 vr2 sky130_fd_pr__cap_mim_m3_1 w=12.1 l=12.1
rvr2 vr2 vrefs 1k
cp2p sp2 0 20f
cp2n sn2 0 20f
ccm2p op2 0 10f
ccm2n on2 0 10f
cw2p op2 0 30f
cw2n on2 0 30f
bf2p fp2 0 v = {vcmi} + 0.5*(v(on2)-v(op2))
bf2n fn2 0 v = {vcmi} + 0.5*(v(op2)-v(on2))
rf2p fp2 sp2 1e12
rf2n fn2 sn2 1e12
rg2p sp2 vcmis 1e12
rg2n sn2 vcmis 1e12
ia2 0 xh2.xd.cmfb dc 0 ac 0
ib2p 0 op2 dc 0 ac 0
ib2n 0 on2 dc 0 ac 0
ic2 0 xh2.xd.c dc 0 ac 0
* operating-point hints (the DC loops through the fixtures are high-gain)
.nodeset v(op1)=0.9 v(on1)=0.9 v(sp1)=0.6 v(sn1)=0.6 v(ip1)=0.6 v(in1)=0.6
.nodeset v(op2)=0.9 v(on2)=0.9 v(sp2)=0.6 v(sn2)=0.6 v(ip2)=0.6 v(in2)=0.6
.nodeset v(xh1.xd.x1)=0.45 v(xh1.xd.x2)=0.45 v(xh1.xd.c)=0.45 v(xh1.xd.c1)=0.15 v(xh1.xd.c2)=0.15
.nodeset v(xh2.xd.x1)=0.45 v(xh2.xd.x2)=0.45 v(xh2.xd.c)=0.45 v(xh2.xd.c1)=0.15 v(xh2.xd.c2)=0.15
.control
op
* ---- operating point: both copies must sit where the integrator puts them, or no figure is printed ----
let ocm1 = 0.5*(v(op1)+v(on1))
let ocm2 = 0.5*(v(op2)+v(on2))
let xcm1 = 0.5*(v(xh1.xd.x1)+v(xh1.xd.x2))
let xcm2 = 0.5*(v(xh2.xd.x1)+v(xh2.xd.x2))
let iddu = -i(vdd2)*1e6
* MFB's gm, and the pull-ups' (M6 + M6B: 2 x 18 drawn fingers of w = 1 um), from the replicas (outputs at
* equal voltages at this operating point)
let gfb1 = @m.xh1.xrfb.msky130_fd_pr__nfet_01v8[gm]
let gfb2 = @m.xh2.xrfb.msky130_fd_pr__nfet_01v8[gm]
let g61 = 36*@m.xh1.xr6.msky130_fd_pr__pfet_01v8[gm]
let g62 = 36*@m.xh2.xr6.msky130_fd_pr__pfet_01v8[gm]
echo op: outcm $&ocm1 $&ocm2 x $&xcm2 c $&v(xh2.xd.c) vbn $&v(xh2.xd.vbn) cmfb $&v(xh2.xd.cmfb) vbp $&v(xh2.ib2) vgf $&v(xh2.xd.vgf) fd $&v(xh2.xd.fd) c1 $&v(xh2.xd.c1) vn4 $&v(xh2.xd.vn4) ns $&v(xh2.xd.ns) ibias $&v(xh2.ibias)
echo op: id MFB replica $&@m.xh2.xrfb.msky130_fd_pr__nfet_01v8[id] pull-up finger replica $&@m.xh2.xr6.msky130_fd_pr__pfet_01v8[id]
let opok = (ocm1 gt 0.85) and (ocm1 lt 0.95) and (ocm2 gt 0.85) and (ocm2 lt 0.95) and (xcm1 gt 0.25) and (xcm1 lt 0.7) and (xcm2 gt 0.25) and (xcm2 lt 0.7)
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
let a1 = (v(op1)-v(on1))/(v(ip1)-v(in1))
let a2 = (v(op2)-v(on2))/(v(ip2)-v(in2))
let h1 = (v(xh1.xd.x2)-v(xh1.xd.x1))/(v(ip1)-v(in1))
let h2 = (v(xh2.xd.x2)-v(xh2.xd.x1))/(v(ip2)-v(in2))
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
* run 3: follower loop (first stage's CT CMFB), current into c, response at the MFB gate (fd)
alter @ic1[acmag] = 1
alter @ic2[acmag] = 1
ac dec 40 1 1e9
let zf1 = v(xh1.xd.fd)
let zf2 = v(xh2.xd.fd)
alter @ic1[acmag] = 0
alter @ic2[acmag] = 0
* run 4: SC CMFB loop, current into both outputs (1 each: port current 2), response at the pull-ups' gates
alter @ib1p[acmag] = 1
alter @ib1n[acmag] = 1
alter @ib2p[acmag] = 1
alter @ib2n[acmag] = 1
ac dec 40 1 1e9
let zs1 = v(xh1.xd.cmfb)/2
let zs2 = v(xh2.xd.cmfb)/2
* ---- loop gains on the common frequency grid ----
* differential loop (Middlebrook/Tian): T = (Tv*Ti - 1)/(Tv + Ti + 2)
let t1 = (ac1.tv1*ac2.ti1 - 1)/(ac1.tv1 + ac2.ti1 + 2)
let t2 = (ac1.tv2*ac2.ti2 - 1)/(ac1.tv2 + ac2.ti2 + 2)
* SC CMFB loop: return ratio of the pull-ups, T = g Z/(1 - g Z), g = gm(M6) + gm(M6B), Z = v(cmfb) per
* current into the outputs (the 10 MOhm refresh stand-in is inside the loop, as the SC refresh is)
let ts1 = op1.g61*zs1/(1-op1.g61*zs1)
let ts2 = op1.g62*zs2/(1-op1.g62*zs2)
* follower loop: return ratio of MFB
let tc1 = op1.gfb1*ac3.zf1/(1-op1.gfb1*ac3.zf1)
let tc2 = op1.gfb2*ac3.zf2/(1-op1.gfb2*ac3.zf2)
let mt1 = mag(t1)
let mt2 = mag(t2)
let ma2 = mag(ac1.a2)
let mts1 = mag(ts1)
let mts2 = mag(ts2)
let mtc1 = mag(tc1)
let mtc2 = mag(tc2)
* phase margin = 180 - |phase of T| at the crossover (phase in -180..180; each loop must be negative
* feedback at 1 Hz, real part > 1: T = g Z/(1 - g Z) is ill-conditioned there, where g Z is near 1, so
* its phase is not unwrapped from 1 Hz)
let pt1 = 180 - abs(180/pi*ph(t1))
let pt2 = 180 - abs(180/pi*ph(t2))
let pts1 = 180 - abs(180/pi*ph(ts1))
let pts2 = 180 - abs(180/pi*ph(ts2))
let ptc1 = 180 - abs(180/pi*ph(tc1))
let ptc2 = 180 - abs(180/pi*ph(tc2))
* negative feedback: the differential loops' real part > 1 at 1 Hz; the return-ratio loops' gain > 10 at 1 Hz
* and, where |T| = 3 (well conditioned), a phase lag between 0 and 180 deg (imaginary part < 0)
let its1 = imag(ts1)
let its2 = imag(ts2)
let itc1 = imag(tc1)
let itc2 = imag(tc2)
meas ac f3s1 when mts1=3 fall=1
meas ac f3s2 when mts2=3 fall=1
meas ac f3c1 when mtc1=3 fall=1
meas ac f3c2 when mtc2=3 fall=1
meas ac i3s1 find its1 at=f3s1
meas ac i3s2 find its2 at=f3s2
meas ac i3c1 find itc1 at=f3c1
meas ac i3c2 find itc2 at=f3c2
let dcok = (real(t1[0]) gt 1) and (real(t2[0]) gt 1) and (mts1[0] gt 10) and (mts2[0] gt 10) and (mtc1[0] gt 10) and (mtc2[0] gt 10)
let dcok = dcok and (i3s1 lt 0) and (i3s2 lt 0) and (i3c1 lt 0) and (i3c2 lt 0)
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
let g1 = db(mag(ac1.a1[0]))
let g2 = db(ma2[0])
let gmin = g1
if g2 lt gmin
  let gmin = g2
end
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
let fx2m = fx2/1e6
let r1 = fx1/fc1
let r2 = fx2/fc2
let rmin = r1
if r2 lt rmin
  let rmin = r2
end
if op1.opok and dcok
  echo gain_db = $&gmin
  echo ugb_mhz = $&ugb
  echo pm_deg = $&pmmin
  echo cm_pm_deg = $&cmmin
  echo xpole_ratio_min = $&rmin
  echo ota2_idd_ua = $&op1.iddu
  echo gain1_db = $&g1
  echo gain2_db = $&g2
  echo pm1_deg = $&pm1
  echo pm2_deg = $&pm2
  echo fc1_mhz = $&fc1m
  echo fc2_mhz = $&fc2m
  echo fx1_mhz = $&fx1m
  echo fx2_mhz = $&fx2m
  echo xpole_ratio1 = $&r1
  echo xpole_ratio2 = $&r2
  echo first_stage_gain = $&a1lf
  echo cm_sc_pm1_deg = $&pms1
  echo cm_sc_pm2_deg = $&pms2
  echo cm_ct_pm1_deg = $&pmc1
  echo cm_ct_pm2_deg = $&pmc2
else
  echo check failed: operating point off (outputs or x) or a loop is not negative feedback at DC
end
.endc
.end
