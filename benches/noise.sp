noise: OTA1 input-referred noise under its phase-2 (integrating) load, 0.5 Hz to 500 Hz (schematic estimate)
* (sky130A, schematic). DR-5: in the sampled integrator the OTA's low-frequency noise refers to the input 1:1,
* like offset, so the figure is OTA1's own input-referred noise with the integrating network in place (CS1
* 2 pF to a 1 kOhm reference, CI1 8.8 pF to the opposite output, 0.2 pF parasitic, 50 fF wiring), referred
* to a source in series with the non-inverting input (the loop gain cancels between signal and noise).
* Bias: benches/bias_fixture.inc (L-11), whose operating point takes the source's dc term: 100 nA into
* the pin with the 100 MOhm, which stays noisy.
* The DC fixture is a linearisation (as in benches/ota1_ac.sp): 1 TOhm to vcmi and to a differential-feedback
* source, and the SC-CMFB stand-in cmfb - outcm = vbp - vcm through 10 MOhm (vbp = the ib node). Those
* resistors are noiseless (noisy=0): they stand for no resistor of the IP, and their 4kTR would swamp the
* band. Every device of OTA1 and of the bias block is noisy. OTA1 is its extracted layout, whose devices are
* renumbered, so the deck checks the total (1 to 1000 uV) rather than each device; on the schematic the input
* pair, the loads, the gain devices and the pull-ups were each seen to make noise.
* Divider taps: a copy of refdiv between bench references (1 kOhm each) is run through .noise as well, to
* show whether the kit's res_xhigh_po string makes thermal noise in .noise (tap_sim_uvrms: the vtp - vtn
* noise it reports, 0.5 Hz to 500 Hz, unsampled), beside a twin string of 18 plain noisy 117.8 kOhm resistors,
* the kit unit's resistance at tt (tap_lin_uvrms: the 4kTR of a 209 kOhm vtp - vtn source, 1.32 uV at 27 C).
* The kit's body is an expression resistor, which ngspice turns into a behavioural source: it makes no
* thermal noise, only its two heads (0.1 kOhm each) do, so tap_sim_uvrms reads about a twentieth of
* tap_lin_uvrms. The estimate therefore carries the string's thermal noise by hand: the trim DAC samples the
* taps, folding their noise into the band, and scripts/noise_total.py adds that sampled noise (kT/C of the
* decoupled trim taps at full code, which is the string's 4kTR integrated under its decoupling) and says so;
* string_4ktr_uvrms there is the unsampled in-band figure that tap_lin_uvrms checks.
* Sampled white noise (R-3): in the sampled integrator OTA1's broadband noise is sampled at the end of each
* phase 2 and folds into the band. A second .noise of OTA1's differential output over 1 kHz to 20 MHz (the
* closed loop's bandwidth, a few MHz, lies well inside) gives its broadband output noise; an .ac at 1 kHz gives
* the noise gain of this network (output over a source at the non-inverting input: 1 + (CS1 + Cp)/CI1).
* scripts/noise_total.py refers it to the summing node (over the noise gain) and into the band (over
* sqrt(OSR)). OTA2 on integrator 2's phase-2 network (CS2 0.3 pF, CI2 1 pF, 20 fF wiring, the comparator's
* 10 fF and 30 fF of wiring a side, as benches/ota2_ac.sp) is run the same way, in band and broadband; the
* script refers its noise through integrator 1 (first-order shaped).
* Prints ota_uvrms (OTA1, input-referred, 0.5 Hz to 500 Hz), ota_wb_out_uvrms (OTA1's differential output,
* 1 kHz to 20 MHz), ota_noise_gain, ota2_uvrms, ota2_wb_out_uvrms, ota2_noise_gain, tap_sim_uvrms and tap_lin_uvrms;
* scripts/noise_total.py adds the parts in power and prints in_uvrms.
.param vcmi=0.6 vcmo=0.9 tpu=0
vdda vdda 0 {vdd}
vhi hi 0 {vdd}
vcmis vcmis 0 {vcmi}
vcms vcms 0 {vcmo}
vrefs vrefs 0 0.9
.include benches/bias_fixture.inc
xb ibias ib1 ib2 vdda 0 bias
rc21 p21 0 1k
rc22 p22 hi 1k
rc23 p23 hi 1k
rc24 p24 0 1k
rvcm2 vcm2 vcms 10k
xd2 ip2 in2 op2 on2 vcm2 ib1 p21 p22 p23 p24 vdda 0 ota1
vnin ip2 sp2 dc 0 ac 1
vin2 in2 sn2 dc 0
xci2p sp2 on2 sky130_fd_pr__cap_mim_m3_1 w=66.18 l=66.18
xci2n sn2 op2 sky130_fd_pr__cap_mim_m3_1 w=66.18 l=66.18
xcs12p sp2 vr2 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
xcs12n sn2 vr2 sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
rvr2 vr2 vrefs 1k
xcp2p sp2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcp2n sn2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xct2p sp2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xct2n sn2 0 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xcw2p op2 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcw2n on2 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
bf2p fp2 0 v = {vcmi} + 0.5*(v(on2)-v(op2))
bf2n fn2 0 v = {vcmi} + 0.5*(v(op2)-v(on2))
rf2p fp2 sp2 1e12 noisy=0
rf2n fn2 sn2 1e12 noisy=0
rg2p sp2 vcmis 1e12 noisy=0
rg2n sn2 vcmis 1e12 noisy=0
bfx2 fx2 0 v = v(ib1) + 0.5*(v(op2)+v(on2)) - v(vcm2)
rfx2 fx2 xd2.cmfb 10meg noisy=0
* ---- OTA2 on integrator 2's phase-2 network (CS2 0.3 pF from a 1 kOhm reference, CI2 1 pF) ----
rc31 p31 0 1k
rc32 p32 hi 1k
rc33 p33 hi 1k
rc34 p34 0 1k
rvcm3 vcm3 vcms 10k
xd3 ip3 in3 op3 on3 vcm3 ib2 p31 p32 p33 p34 vdda 0 ota2
vnin3 ip3 sp3 dc 0 ac 1
vin3 in3 sn3 dc 0
xci3p sp3 on3 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xci3n sn3 op3 sky130_fd_pr__cap_mim_m3_1 w=22.36 l=22.36
xcs3p sp3 vr3 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
xcs3n sn3 vr3 sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25
rvr3 vr3 vrefs 1k
cp3p sp3 0 20f
cp3n sn3 0 20f
cl3p op3 0 40f
cl3n on3 0 40f
bf3p fp3 0 v = {vcmi} + 0.5*(v(on3)-v(op3))
bf3n fn3 0 v = {vcmi} + 0.5*(v(op3)-v(on3))
rf3p fp3 sp3 1e12 noisy=0
rf3n fn3 sn3 1e12 noisy=0
rg3p sp3 vcmis 1e12 noisy=0
rg3n sn3 vcmis 1e12 noisy=0
bfx3 fx3 0 v = v(ib2) + 0.5*(v(op3)+v(on3)) - v(vcm3)
rfx3 fx3 xd3.cmfb 10meg noisy=0
* ---- divider copy, to show whether its resistors make noise in .noise ----
vrp vrp_s 0 {vrefp} ac 0
rrp vrp_s vrefp 1k
vrn vrn_s 0 {vrefn}
rrn vrn_s vrefn 1k
xref vrefp vrefn tcm tcmi tvtp tvtn 0 refdiv
* the string's nodes and the kit's internal body nodes t1/t2 at their ideal taps (references at DC here)
.nodeset v(tvtp)=0.95 v(tcm)=0.9 v(tvtn)=0.85 v(tcmi)=0.6
.nodeset v(xref.ru1)=1.3 v(xref.ru2)=1.25 v(xref.ru3)=1.2 v(xref.ru4)=1.15 v(xref.ru5)=1.1 v(xref.ru6)=1.05 v(xref.ru7)=1 v(xref.rl1)=0.8 v(xref.rl2)=0.75 v(xref.rl3)=0.7 v(xref.rl4)=0.65 v(xref.rl6)=0.55 v(xref.rl7)=0.5
.nodeset v(xref.xru1.t1)=1.35 v(xref.xru1.t2)=1.3 v(xref.xru2.t1)=1.3 v(xref.xru2.t2)=1.25 v(xref.xru3.t1)=1.25 v(xref.xru3.t2)=1.2 v(xref.xru4.t1)=1.2 v(xref.xru4.t2)=1.15 v(xref.xru5.t1)=1.15 v(xref.xru5.t2)=1.1 v(xref.xru6.t1)=1.1 v(xref.xru6.t2)=1.05 v(xref.xru7.t1)=1.05 v(xref.xru7.t2)=1 v(xref.xru8.t1)=1 v(xref.xru8.t2)=0.95 v(xref.xrm1.t1)=0.95 v(xref.xrm1.t2)=0.9 v(xref.xrm2.t1)=0.9 v(xref.xrm2.t2)=0.85
.nodeset v(xref.xrl1.t1)=0.85 v(xref.xrl1.t2)=0.8 v(xref.xrl2.t1)=0.8 v(xref.xrl2.t2)=0.75 v(xref.xrl3.t1)=0.75 v(xref.xrl3.t2)=0.7 v(xref.xrl4.t1)=0.7 v(xref.xrl4.t2)=0.65 v(xref.xrl5.t1)=0.65 v(xref.xrl5.t2)=0.6 v(xref.xrl6.t1)=0.6 v(xref.xrl6.t2)=0.55 v(xref.xrl7.t1)=0.55 v(xref.xrl7.t2)=0.5 v(xref.xrl8.t1)=0.5 v(xref.xrl8.t2)=0.45
* twin string of plain resistors (noisy, the kit unit's 117.8 kOhm at tt), the 4kTR reference
rlp vrp_s lvrefp 1k
rln vrn_s lvrefn 1k
rlin1 lvrefp lu1 117.8k
rlin2 lu1 lu2 117.8k
rlin3 lu2 lu3 117.8k
rlin4 lu3 lu4 117.8k
rlin5 lu4 lu5 117.8k
rlin6 lu5 lu6 117.8k
rlin7 lu6 lu7 117.8k
rlin8 lu7 lvtp 117.8k
rlin9 lvtp lcm 117.8k
rlin10 lcm lvtn 117.8k
rlin11 lvtn ll1 117.8k
rlin12 ll1 ll2 117.8k
rlin13 ll2 ll3 117.8k
rlin14 ll3 ll4 117.8k
rlin15 ll4 ll5 117.8k
rlin16 ll5 ll6 117.8k
rlin17 ll6 ll7 117.8k
rlin18 ll7 lvrefn 117.8k
.nodeset v(op2)=0.9 v(on2)=0.9 v(sp2)=0.6 v(sn2)=0.6 v(ip2)=0.6 v(in2)=0.6
.nodeset v(xd2.x1)=0.45 v(xd2.x2)=0.45 v(xd2.c)=0.45 v(xd2.c1)=0.15 v(xd2.c2)=0.15
.nodeset v(op3)=0.9 v(on3)=0.9 v(sp3)=0.6 v(sn3)=0.6 v(ip3)=0.6 v(in3)=0.6
.nodeset v(xd3.x1)=0.45 v(xd3.x2)=0.45 v(xd3.c)=0.45 v(xd3.c1)=0.15 v(xd3.c2)=0.15
.control
op
let ocm = 0.5*(v(op2)+v(on2))
let xcm = 0.5*(v(xd2.x1)+v(xd2.x2))
let ocm3 = 0.5*(v(op3)+v(on3))
let xcm3 = 0.5*(v(xd3.x1)+v(xd3.x2))
echo op: outcm $&ocm x $&xcm vtp $&v(tvtp) vtn $&v(tvtn) ota2 outcm $&ocm3 x $&xcm3
let opok = (ocm gt 0.85) and (ocm lt 0.95) and (xcm gt 0.25) and (xcm lt 0.7)
let opok3 = (ocm3 gt 0.85) and (ocm3 lt 0.95) and (xcm3 gt 0.25) and (xcm3 lt 0.7)
* noise gains: output over a 1 V source at the non-inverting input, at 1 kHz (loop gain still large there)
ac lin 1 1k 1k
let ng1 = mag(v(op2,on2))
let ng2 = mag(v(op3,on3))
noise v(op2,on2) vnin dec 20 0.5 500 1
setplot noise2
let ota = inoise_total*1e6
let ok = op1.opok and (ota gt 1) and (ota lt 1000)
* OTA1's broadband output noise, 1 kHz to 20 MHz: sampled at the end of phase 2 (scripts/noise_total.py)
noise v(op2,on2) vnin dec 20 1k 20meg 1
setplot noise4
let wb1 = onoise_total*1e6
let ok = noise2.ok and (wb1 gt 1) and (wb1 lt 100000)
* OTA2, in band (input-referred) and broadband (output)
noise v(op3,on3) vnin3 dec 20 0.5 500 1
setplot noise6
let ota2 = inoise_total*1e6
noise v(op3,on3) vnin3 dec 20 1k 20meg 1
setplot noise8
let wb2 = onoise_total*1e6
let ok2 = op1.opok3 and (noise6.ota2 gt 1) and (noise6.ota2 lt 1000) and (wb2 gt 1) and (wb2 lt 100000)
let ngok = (ac1.ng1 gt 1) and (ac1.ng1 lt 2) and (ac1.ng2 gt 1) and (ac1.ng2 lt 2)
* the divider: output noise of vtp - vtn, 0.5 Hz to 500 Hz (the input source is only the analysis' reference)
noise v(tvtp,tvtn) vrp dec 20 0.5 500 1
setplot noise10
let tap = onoise_total*1e6
noise v(lvtp,lvtn) vrp dec 20 0.5 500 1
setplot noise12
let tlin = onoise_total*1e6
if noise4.ok and noise8.ok2 and noise8.ngok
  echo ota_uvrms = $&noise2.ota
  echo ota_wb_out_uvrms = $&noise4.wb1
  echo ota_noise_gain = $&ac1.ng1
  echo ota2_uvrms = $&noise6.ota2
  echo ota2_wb_out_uvrms = $&noise8.wb2
  echo ota2_noise_gain = $&ac1.ng2
  echo tap_sim_uvrms = $&noise10.tap
  echo tap_lin_uvrms = $&tlin
else
  echo noise check failed: an operating point off, a total out of range or not finite, or a noise gain outside 1..2
end
.endc
.end
