* refdiv_taps: the reference divider alone from power-up: its taps as fractions of the references at its pins
* (sky130A, schematic). circuits/refdiv.spice is 18 equal res_xhigh_po units with 2 pF of MIM on each tap;
* the trim DAC takes vtp - vtn (2 units), the loop vcm (9 units above vrefn) and vcmi (3 units).
* Bench sources as benches/int1_fixture.inc: references through 1 kOhm each, ramped from 0 V over tpu
* (5 us); the operating point is guarded by the same nodesets as every deck that holds the string. The taps
* are read 60 us after the ramp ends, against the references at the divider's pins (the 1 kOhm and the
* string's 0.4 uA drop 0.4 mV before them). The string and its four tap capacitors settle to 0.1 mV in 19 to
* 34 us (settle_us at ff_hot and ss_cold); a scratch run of this deck at tt read to 100 us gave the same ratios
* to 1e-5 (the cm tap's 0.50006 is static: the units' voltage dependence, not settling).
* Prints (ratios to vrefp - vrefn at the pins; the ideal is the unit count over 18):
*   trim_tap_ratio  (vtp - vtn) / (vrefp - vrefn), signed in the trim DAC's direction (ideal 2/18 = 0.1111):
*                   the trim DAC's step is proportional to it
*   cm_tap_ratio    (vcm - vrefn) / (vrefp - vrefn) (ideal 9/18 = 0.5)
*   cmi_tap_ratio   (vcmi - vrefn) / (vrefp - vrefn) (ideal 3/18 = 0.1667)
*   string_ua       the string's current from vrefp (uA)
*   settle_us       the time from the end of the references' ramp until every tap is within 0.1 mV of its
*                   final value (the least wait from valid references to a tap fit to trim against)
.param tpu=5u tread={tpu+60u}
vrp vrefp_s 0 pwl(0 0 {tpu} {vrefp})
rrp vrefp_s vrefp 1k
vrn vrefn_s 0 pwl(0 0 {tpu} {vrefn})
rrn vrefn_s vrefn 1k
XREF vrefp vrefn vcm vcmi vtp vtn 0 refdiv
* the divider's nodes at their ideal taps at the operating point (references at 0 V at t = 0), the kit's
* internal body nodes t1/t2 of each unit included, as in benches/int1_fixture.inc
.nodeset v(vcm)=0 v(vcmi)=0 v(vtp)=0 v(vtn)=0
.nodeset v(xref.ru1)=0 v(xref.ru2)=0 v(xref.ru3)=0 v(xref.ru4)=0 v(xref.ru5)=0 v(xref.ru6)=0 v(xref.ru7)=0 v(xref.rl1)=0 v(xref.rl2)=0 v(xref.rl3)=0 v(xref.rl4)=0 v(xref.rl6)=0 v(xref.rl7)=0
.nodeset v(xref.xru1.t1)=0 v(xref.xru1.t2)=0 v(xref.xru2.t1)=0 v(xref.xru2.t2)=0 v(xref.xru3.t1)=0 v(xref.xru3.t2)=0 v(xref.xru4.t1)=0 v(xref.xru4.t2)=0 v(xref.xru5.t1)=0 v(xref.xru5.t2)=0 v(xref.xru6.t1)=0 v(xref.xru6.t2)=0 v(xref.xru7.t1)=0 v(xref.xru7.t2)=0 v(xref.xru8.t1)=0 v(xref.xru8.t2)=0 v(xref.xrm1.t1)=0 v(xref.xrm1.t2)=0 v(xref.xrm2.t1)=0 v(xref.xrm2.t2)=0
.nodeset v(xref.xrl1.t1)=0 v(xref.xrl1.t2)=0 v(xref.xrl2.t1)=0 v(xref.xrl2.t2)=0 v(xref.xrl3.t1)=0 v(xref.xrl3.t2)=0 v(xref.xrl4.t1)=0 v(xref.xrl4.t2)=0 v(xref.xrl5.t1)=0 v(xref.xrl5.t2)=0 v(xref.xrl6.t1)=0 v(xref.xrl6.t2)=0 v(xref.xrl7.t1)=0 v(xref.xrl7.t2)=0 v(xref.xrl8.t1)=0 v(xref.xrl8.t2)=0
.option reltol=1e-4
.save v(vrefp) v(vrefn) v(vtp) v(vtn) v(vcm) v(vcmi) i(vrp)
.tran 20n {tread+1u}
.control
run
* the read time and the ramp's end, as .param tread and tpu above
let tread = 65u
let tpu = 5u
meas tran vp find v(vrefp) at=$&tread
meas tran vn find v(vrefn) at=$&tread
meas tran tp find v(vtp) at=$&tread
meas tran tn find v(vtn) at=$&tread
meas tran cm find v(vcm) at=$&tread
meas tran ci find v(vcmi) at=$&tread
meas tran ir find i(vrp) at=$&tread
let span = vp - vn
let rt = (tp - tn) / span
let rc = (cm - vn) / span
let ri = (ci - vn) / span
let ua = -ir * 1e6
* settling: the last time any tap is more than 0.1 mV from its final value, from the end of the ramp
let tset = tpu
let n = length(time)
let k = 0
while k < n
  if time[k] > tpu
    if abs(v(vtp)[k] - tp) > 1e-4
      let tset = time[k]
    end
    if abs(v(vtn)[k] - tn) > 1e-4
      let tset = time[k]
    end
    if abs(v(vcm)[k] - cm) > 1e-4
      let tset = time[k]
    end
    if abs(v(vcmi)[k] - ci) > 1e-4
      let tset = time[k]
    end
  end
  let k = k + 1
end
let st = (tset - tpu) * 1e6
echo "trim_tap_ratio = $&rt"
echo "cm_tap_ratio = $&rc"
echo "cmi_tap_ratio = $&ri"
echo "string_ua = $&ua"
echo "settle_us = $&st"
.endc
.end
