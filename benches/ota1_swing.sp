ota1_swing: OTA1's incremental gain across its output swing, DC sweep (DR-2) (sky130A, schematic)
* DR-2: x1 reaches +-0.37 to 0.45 V a side at -4 dBFS; OTA1 must keep >= 40 dB and lose <= 10 % of its gain
* across +-0.5 V a side (+-1.0 V differential) about vcm, at ss_cold above all (the bench runs at every corner).
* One OTA1 with its bias block from benches/bias_fixture.inc (its operating point takes the source's dc
* term: 100 nA into the pin with the 100 MOhm). DC only: the
* integrator's capacitors are open, so the network is the DC fixture of benches/ota1_ac.sp (a linearisation:
* a large-feedback fixture and the SC-CMFB stand-in cmfb - outcm = vbp - vcm through 10 MOhm; the
* time-domain proof of the common mode is benches/int1_cm.sp), with a set point vset added: each input sits
* between vcmi (1 TOhm) and vcmi + (v(opposite out) - v(same-side out) + vset)/2 (1 TOhm), so the
* differential output follows vset (to within 2/A) while the OTA's own input vin = v(inp) - v(inn) is
* what the gain leaves. Sweep vset from -1.1 to +1.1 V; incremental gain A = d(vout)/d(vin).
* Prints swing_gain_min_db (least A over |vout| <= 1.0 V differential), swing_droop_pct (100 (1 - that
* least A / A at vout = 0)), swing_gain0_db, and swing_cm_shift_mv (largest move of the output common mode
* over the range).
.param vcmi=0.6 vcmo=0.9 tpu=0
vdda vdda 0 {vdd}
vhi hi 0 {vdd}
vcmis vcmis 0 {vcmi}
vcms vcms 0 {vcmo}
vset vset 0 0
.include benches/bias_fixture.inc
xb ibias ib1 ib2 vdda 0 bias
rb2x ib2 vdda 1k
* phase 2 held (phase makes no difference at DC)
rc1 p1 0 1k
rc2 p2 hi 1k
rc3 p3 hi 1k
rc4 p4 0 1k
rvcm vcm vcms 10k
xd ip in op on vcm ib1 p1 p2 p3 p4 vdda 0 ota1
bfp fp 0 v = {vcmi} + 0.5*(v(on)-v(op)+v(vset))
bfn fn 0 v = {vcmi} + 0.5*(v(op)-v(on)-v(vset))
rfp fp ip 1e12
rfn fn in 1e12
rgp ip vcmis 1e12
rgn in vcmis 1e12
bfx fx 0 v = v(ib1) + 0.5*(v(op)+v(on)) - v(vcm)
rfx fx xd.cmfb 10meg
* tight tolerances: vin is a few mV and its derivative is taken (default tolerances left glitches)
.options reltol=1e-6 vntol=1e-10 abstol=1e-16 gmin=1e-15
.nodeset v(op)=0.9 v(on)=0.9 v(ip)=0.6 v(in)=0.6 v(xd.x1)=0.45 v(xd.x2)=0.45 v(xd.c)=0.45
.control
dc vset -1.1 1.1 0.025
let vout = v(op)-v(on)
let vin = v(ip)-v(in)
let ocm = 0.5*(v(op)+v(on))
let a = deriv(vout)/deriv(vin)
* A at vout = 0, and the least A over |vout| <= 1.0 V
meas dc a0 find a when vout=0 cross=1
meas dc ocm0 find ocm when vout=0 cross=1
meas dc vlo when vout=-1.0 cross=1
meas dc vhi when vout=1.0 cross=1
meas dc amin min a from=vlo to=vhi
meas dc ocmmax max ocm from=vlo to=vhi
meas dc ocmmin min ocm from=vlo to=vhi
let gmin = db(amin)
let g0 = db(a0)
let droop = 100*(1 - amin/a0)
let dcm = 1000*max(abs(ocmmax-ocm0), abs(ocmmin-ocm0))
let ok = (a0 gt 10) and (amin gt 0) and (ocm0 gt 0.85) and (ocm0 lt 0.95)
if ok
  echo swing_gain_min_db = $&gmin
  echo swing_droop_pct = $&droop
  echo swing_gain0_db = $&g0
  echo swing_cm_shift_mv = $&dcm
else
  echo swing check failed: no gain at the centre, or the common mode is off
end
.endc
.end
