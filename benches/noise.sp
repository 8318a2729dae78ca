noise: OTA1 input-referred noise under its phase-2 (integrating) load, 0.5 Hz to 500 Hz (schematic estimate)
* (sky130A, schematic). DR-5: in the sampled integrator the OTA's low-frequency noise refers to the input 1:1,
* like offset, so the figure is OTA1's own input-referred noise with the integrating network in place (CS1
* 2 pF to a 1 kOhm reference, CI1 8.8 pF to the opposite output, 0.2 pF parasitic, 50 fF wiring), referred
* to a source in series with the non-inverting input (the loop gain cancels between signal and noise).
* Bias: benches/bias_fixture.inc (L-11), whose PWL source is 0 A at an operating point, so the control block
* sets its DC value to the fixture's 100 nA (alter); its 100 MOhm stays, noisy.
* The DC fixture is a linearisation (as in benches/ota1_ac.sp): 1 TOhm to vcmi and to a differential-feedback
* source, and the SC-CMFB stand-in cmfb - outcm = vbp - vcm through 10 MOhm (vbp = the ib node). Those
* resistors are noiseless (noisy=0): they stand for no resistor of the IP, and their 4kTR would swamp the
* band. Every device of OTA1 and of the bias block is noisy. OTA1 is its extracted layout, whose devices are
* renumbered, so the deck checks the total (1 to 1000 uV) rather than each device; on the schematic the input
* pair, the loads, the gain devices and the pull-ups were each seen to make noise.
* Divider taps: a copy of refdiv between bench references (1 kOhm each) is run through .noise as well, to
* check that the kit's res_high_po string makes noise in .noise (tap_sim_uvrms: the vtp - vtn noise it
* reports, 0.5 Hz to 500 Hz, unsampled). The trim DAC samples the taps, folding their noise into the band:
* scripts/noise_total.py adds that by hand (kT/C of the decoupled trim taps, sampled at full code) and says so.
* Prints ota_uvrms (OTA1, input-referred, 0.5 Hz to 500 Hz) and tap_sim_uvrms; scripts/noise_total.py adds
* the sampled kT/C and the tap noise in power and prints in_uvrms.
.param vcmi=0.6 vcmo=0.9 tpu=0
vdda vdda 0 {vdd}
vhi hi 0 {vdd}
vcmis vcmis 0 {vcmi}
vcms vcms 0 {vcmo}
vrefs vrefs 0 0.9
.include benches/bias_fixture.inc
xb ibias ib1 ib2 vdda 0 bias
rb2x ib2 vdda 1k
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
* ---- divider copy, for the check that its resistors make noise in .noise ----
vrp vrp_s 0 {vrefp} ac 0
rrp vrp_s vrefp 1k
vrn vrn_s 0 {vrefn}
rrn vrn_s vrefn 1k
xref vrefp vrefn tcm tcmi tvtp tvtn 0 refdiv
.nodeset v(op2)=0.9 v(on2)=0.9 v(sp2)=0.6 v(sn2)=0.6 v(ip2)=0.6 v(in2)=0.6
.nodeset v(xd2.x1)=0.45 v(xd2.x2)=0.45 v(xd2.c)=0.45 v(xd2.c1)=0.15 v(xd2.c2)=0.15
.control
alter @ibias[dc] = 100n
op
let ocm = 0.5*(v(op2)+v(on2))
let xcm = 0.5*(v(xd2.x1)+v(xd2.x2))
echo op: outcm $&ocm x $&xcm vtp $&v(tvtp) vtn $&v(tvtn)
let opok = (ocm gt 0.85) and (ocm lt 0.95) and (xcm gt 0.25) and (xcm lt 0.7)
noise v(op2,on2) vnin dec 20 0.5 500 1
setplot noise2
let ota = inoise_total*1e6
let ok = op1.opok and (ota gt 1) and (ota lt 1000)
* the divider: output noise of vtp - vtn, 0.5 Hz to 500 Hz (the input source is only the analysis' reference)
noise v(tvtp,tvtn) vrp dec 20 0.5 500 1
setplot noise4
let tap = onoise_total*1e6
if noise2.ok
  echo ota_uvrms = $&noise2.ota
  echo tap_sim_uvrms = $&tap
else
  echo noise check failed: operating point off, or the total out of 1 to 1000 uV or not finite
end
.endc
.end
