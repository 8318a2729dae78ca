* comp_fixture.inc: the comparator as the top bench holds it, with its measurements (sky130A, schematic).
* Included by benches/comp_tb.sp (.tran 100n, as benches/top.sp) and benches/comp_fine_tb.sp (a 20 ps
* maximum step everywhere, the reference, run outside CI); each deck sets only its .tran and .options lines.
* Clock as in the top bench: 250 kHz square, 10 ns edges, through 1 kOhm into clkgen, whose phc fires
* the comparator at the end of phase 2 (its phases carry 50 fF each of estimated wiring here; the phases'
* real loads are clkgen_tb's business). clkgen runs on its own supply vdddc, so i(vdd) is the comparator's.
* Inputs: OTA2 as a Thevenin source of 100 kOhm with 1 pF at each input (about 1.6 MHz, like OTA2 with its
* load), so the kickback is seen as the driver would see it; common mode 0.9 V (vcm).
* Decisions k = 0..8, one a cycle at the phc rise after clk rises (1 us + 4k us); k = 0 only sets the latch.
* vd = [-1 mV, +1 mV, -1 mV, +1 V, -1 V, +1 mV, -1 V, +1 V, -1 mV], applied during the phase 2 before its
* decision: the sign alternates from k = 1 (dp and dn toggle every cycle, so each decide time is measured),
* and 1 mV follows 1 V of the other sign (memory and hysteresis).
* Loads dp, dn: 10 fF each (kit MIM; DAC gating in sc1 and sc2 and the sequencer's input).
* Step control: benches/comp_guard.inc (a forced time point every 100 ps for 8 ns after each phc rise).
* Figures: errors (wrong or not full-swing decisions k = 1..8, read mid phase 2 when the DACs use them, so
* the latch must hold through the precharge), decide_ns (worst, phc rise to the later of dp and dn at
* vdd/2; a +-1 V input decides while phc is still rising, a little before its vdd/2 crossing, so its time
* is negative; an output that does not move within -30..+100 ns fails its measure and voids the run),
* latch_both_high_v (highest min(opb, onb), the latch's set and reset inputs, after the first decision;
* under vdd/2: never both active), both_high_v / both_low_v (highest min(dp, dn) / lowest max(dp, dn)),
* bbm_min_ns (least time from the falling output's vdd/2 crossing to the rising one's, every flip; > 0 is
* break-before-make), kick_dm_mv / kick_cm_mv (peak differential / common-mode disturbance of the inputs
* by the comparator, phc rise to the next input change), ivddd_na (comparator supply, eight whole cycles).

vdd vddd 0 {vdd}
vddc vdddc 0 {vdd}
vclk clks 0 pulse(0 {vdd} 1u 10n 10n {2u-10n} 4u)
rclk clks clk 1k
xclk clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc vdddc 0 clkgen
cw1 ph1 0 50f
cw2 ph1b 0 50f
cw3 ph1d 0 50f
cw4 ph1db 0 50f
cw5 ph2 0 50f
cw6 ph2b 0 50f
cw7 ph2d 0 50f
cw8 ph2db 0 50f
cw9 phc 0 20f
* nodesets on the generator's own nodes only: each delay element's inner node follows from its input (it is
* precharged while the input is low, discharged through its resistor while it is high), and its name differs
* between the schematic (xd1.x) and the flat extraction (xd1_x), where a nodeset on a missing node stopped a run
.nodeset v(xclk.ckb)={vdd} v(xclk.n1)={vdd} v(ph1b)={vdd} v(xclk.h1)={vdd} v(ph1db)={vdd} v(xclk.a2)={vdd} v(xclk.g2)={vdd} v(xclk.p2)={vdd} v(ph2)={vdd} v(ph2d)={vdd} v(xclk.hb2)={vdd} v(xclk.pcn)={vdd} v(xclk.ck)=0 v(xclk.a1)=0 v(xclk.g1)=0 v(xclk.p1)=0 v(ph1)=0 v(xclk.hb1)=0 v(ph1d)=0 v(xclk.n2)=0 v(ph2b)=0 v(xclk.h2)=0 v(ph2db)=0 v(xclk.pcb)=0 v(phc)=0

vsp sp 0 pwl(0u 0.8995 3.5u 0.8995 3.51u 0.9005 7.5u 0.9005 7.51u 0.8995 11.5u 0.8995 11.51u 1.4000 15.5u 1.4000
+ 15.51u 0.4000 19.5u 0.4000 19.51u 0.9005 23.5u 0.9005 23.51u 0.4000 27.5u 0.4000 27.51u 1.4000 31.5u 1.4000
+ 31.51u 0.8995)
vsn sn 0 pwl(0u 0.9005 3.5u 0.9005 3.51u 0.8995 7.5u 0.8995 7.51u 0.9005 11.5u 0.9005 11.51u 0.4000 15.5u 0.4000
+ 15.51u 1.4000 19.5u 1.4000 19.51u 0.8995 23.5u 0.8995 23.51u 1.4000 27.5u 1.4000 27.51u 0.4000 31.5u 0.4000
+ 31.51u 0.9005)
rsp sp inp 100k
rsn sn inn 100k
csp inp 0 1p
csn inn 0 1p
xdut inp inn phc dp dn vddd 0 comp
xcp dp 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2
xcn dn 0 sky130_fd_pr__cap_mim_m3_1 w=2.2 l=2.2

.include benches/comp_guard.inc
xguard phc 0 comp_step_guard

.save v(vddd) v(phc) v(inp) v(inn) v(sp) v(sn) v(dp) v(dn) v(xdut.opb) v(xdut.onb) i(vdd)

.control
set noaskquit
run
let vs = v(vddd)[1]
let vm = vs/2
let kdm = abs((v(inp)-v(inn))-(v(sp)-v(sn)))
let kcm = abs((v(inp)+v(inn))/2-(v(sp)+v(sn))/2)
let mn = (v(dp)+v(dn)-abs(v(dp)-v(dn)))/2
let mx = (v(dp)+v(dn)+abs(v(dp)-v(dn)))/2
let lmn = (v(xdut.opb)+v(xdut.onb)-abs(v(xdut.opb)-v(xdut.onb)))/2
meas tran bh max mn from=1.5u to=35.5u
meas tran bl min mx from=1.5u to=35.5u
meas tran lbh max lmn from=1.5u to=35.5u
compose vd values (-0.001) (0.001) (-0.001) (1) (-1) (0.001) (-1) (1) (-0.001)
let nerr = 0
let nfail = 0
let dmax = 0
let bbmin = 1
let kd = 0
let kc = 0
let k = 1
while k < 9
  let t0 = 1e-6 + 4e-6*k
  let tp = -1
  meas tran tp when v(phc)=$&vm rise=1 from=$&t0
  if tp < 0
    let nfail = nfail + 1
    let tp = t0
  end
  let tf = tp - 30e-9
  let tw = tp + 100e-9
  let tdp = -1
  let tdn = -1
  if vd[k] > 0
    meas tran tdp when v(dp)=$&vm rise=1 from=$&tf to=$&tw
    meas tran tdn when v(dn)=$&vm fall=1 from=$&tf to=$&tw
  else
    meas tran tdp when v(dp)=$&vm fall=1 from=$&tf to=$&tw
    meas tran tdn when v(dn)=$&vm rise=1 from=$&tf to=$&tw
  end
  if tdp < 0
    let nfail = nfail + 1
    let tdp = tw
  end
  if tdn < 0
    let nfail = nfail + 1
    let tdn = tw
  end
  if vd[k] > 0
    let bb = tdp - tdn
  else
    let bb = tdn - tdp
  end
  if bb < bbmin
    let bbmin = bb
  end
  let dd = tdp - tp
  if tdn - tp > dd
    let dd = tdn - tp
  end
  if dd > dmax
    let dmax = dd
  end
  let ts = t0 + 3e-6
  meas tran sdp find v(dp) at=$&ts
  meas tran sdn find v(dn) at=$&ts
  if vd[k] > 0
    if sdp < 0.9*vs
      let nerr = nerr + 1
    end
    if sdn > 0.1*vs
      let nerr = nerr + 1
    end
  else
    if sdp > 0.1*vs
      let nerr = nerr + 1
    end
    if sdn < 0.9*vs
      let nerr = nerr + 1
    end
  end
  let tk0 = tp - 10e-9
  let tk1 = t0 + 2.45e-6
  meas tran kdk max kdm from=$&tk0 to=$&tk1
  meas tran kck max kcm from=$&tk0 to=$&tk1
  if kdk > kd
    let kd = kdk
  end
  if kck > kc
    let kc = kck
  end
  let k = k + 1
end
meas tran iavg avg i(vdd) from=2u to=34u
if nfail > 0
  echo "comp_tb: $&nfail measures found nothing: the run is void"
  let comp_tb_void = no_such_vector_the_run_is_void
end
let dns = dmax*1e9
let kdmv = kd*1e3
let kcmv = kc*1e3
let ina = -iavg*1e9
let bbns = bbmin*1e9
echo "errors = $&nerr"
echo "decide_ns = $&dns"
echo "latch_both_high_v = $&lbh"
echo "both_high_v = $&bh"
echo "both_low_v = $&bl"
echo "bbm_min_ns = $&bbns"
echo "kick_dm_mv = $&kdmv"
echo "kick_cm_mv = $&kcmv"
echo "ivddd_na = $&ina"
.endc
