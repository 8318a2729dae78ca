* top_overload: DR-7's overload run, a copy of benches/top.sp with these changes: the preamp drives
* 1.5 x full scale from power-up, ainp at 0.9 + 0.675 V and ainn at 0.9 - 0.675 V (1.35 V differential
* against the 0.9 V full scale), each ramping with the supplies over 5 us through its 10 kOhm; test_en
* stays low (sel = 00, the external input) for 100 cycles after rst_n's release at 8 us and rises at
* 408 us (a fast edge), after which the test runs as in top; .tran runs 400 us longer (1366 us). The
* power and vcm measures span from the first irst fall (the post-reset one, before the overload ends)
* to done. Everything else is benches/top.sp's, whose header follows.
*
* top: the whole lagoon_dsm modulator on transistors from power-up and reset, the test sequencer acting
* (sky130A, schematic). Every analog block is transistors (circuits/lagoon_dsm.spice and its leaves); the
* sequencer rtl/seq.sv runs in Icarus through d_cosim (benches/seq_cosim.inc, needs build/seq.vvp) and
* drives sel1, sel0 and irst through kit buffers. Bench sources: supplies and references ramp from 0 V over
* 5 us (power-up); clock 250 kHz square through 1 kOhm with 10 ns edges (phase 1 while it is high), running
* from the start; references through 1 kOhm each; bias from benches/bias_fixture.inc; preamp at 0.9 V
* through 10 kOhm a side (unused: sel is never 00 during the test); trim code 0. rst_n is released at 8 us,
* test_en rises at 6 us (a fast edge: a slow ramp through the sequencer input bridge's threshold made the
* co-simulation fail with a time reversal) and win_long is low: windows of 64 cycles, minus half, shorted, plus half.
* The comparator's decisions are resolved by the step guard of benches/comp_guard.inc (L-9).
* scripts/top_post.py reads the counts from sdo framed by sdv alone, sampled at the rising edges of the
* tester's clock (the bench clock, start of phase 1): count_m, count_s, count_p, count_err.
* The deck prints, over the test (from the end of the post-reset irst to done):
*   power_analog_uw   mean vdda power;  power_digital_uw  mean vddd power (clocks, gates, comparator,
*   sequencer's kit buffers);  power_ref_uw  mean power drawn from the two references
*   vcm_exc_mv, vcmi_exc_mv  largest excursion of the vcm and vcmi taps from their mean (L-4)
*   x1_peak_mv  largest |x1p - x1n| (integrator 1's differential swing)
.param T=4u tpu=5u
vdda vdda 0 pwl(0 0 {tpu} {vdd})
vddd vddd 0 pwl(0 0 {tpu} {vdd})
vvss vss 0 0
vclk clk_s 0 pulse(0 {vdd} 1u 10n 10n {T/2-10n} {T})
rclk clk_s clk 1k
vrp vrefp_s 0 pwl(0 0 {tpu} {vrefp})
rrp vrefp_s vrefp 1k
vrn vrefn_s 0 pwl(0 0 {tpu} {vrefn})
rrn vrefn_s vrefn 1k
.include benches/bias_fixture.inc
vainp ainp_s 0 pwl(0 0 {tpu} 1.575)
vainn ainn_s 0 pwl(0 0 {tpu} 0.225)
rainp ainp_s ainp 10k
rainn ainn_s ainn 10k
vtrim trim_s 0 0
rt4 trim_s trim4 1k
rt3 trim_s trim3 1k
rt2 trim_s trim2 1k
rt1 trim_s trim1 1k
rt0 trim_s trim0 1k
vrst rst_s 0 pwl(0 0 8u 0 8.01u {vdd})
rrst rst_s rst_n 1k
vten ten_s 0 pwl(0 0 408u 0 408.01u {vdd})
rten ten_s test_en 1k
rwl win_long vss 1k
XDSM ainp ainn vrefp vrefn ibias clk sel1 sel0 irst trim4 trim3 trim2 trim1 trim0 dout clk_seq
+ vdda vddd vss lagoon_dsm
.include circuits/lagoon_dsm.spice
.include circuits/sc1.spice
.include circuits/sc2.spice
* the divider's nodes at their ideal taps at the operating point (t = 0, references at 0 V: 0 V; the trim
* pins' DC lifts the string to 0.01 to 0.41 V through the unpowered gates, a nodeset only seeds the iteration),
* the kit's internal body nodes t1/t2 of each res_xhigh_po unit included (circuits/refdiv.spice)
.nodeset v(xdsm.vcm)=0 v(xdsm.vcmi)=0 v(xdsm.vtp)=0 v(xdsm.vtn)=0
.nodeset v(xdsm.xref.ru1)=0 v(xdsm.xref.ru2)=0 v(xdsm.xref.ru3)=0 v(xdsm.xref.ru4)=0 v(xdsm.xref.ru5)=0 v(xdsm.xref.ru6)=0 v(xdsm.xref.ru7)=0 v(xdsm.xref.rl1)=0 v(xdsm.xref.rl2)=0 v(xdsm.xref.rl3)=0 v(xdsm.xref.rl4)=0 v(xdsm.xref.rl6)=0 v(xdsm.xref.rl7)=0
.nodeset v(xdsm.xref.xru1.t1)=0 v(xdsm.xref.xru1.t2)=0 v(xdsm.xref.xru2.t1)=0 v(xdsm.xref.xru2.t2)=0 v(xdsm.xref.xru3.t1)=0 v(xdsm.xref.xru3.t2)=0 v(xdsm.xref.xru4.t1)=0 v(xdsm.xref.xru4.t2)=0 v(xdsm.xref.xru5.t1)=0 v(xdsm.xref.xru5.t2)=0 v(xdsm.xref.xru6.t1)=0 v(xdsm.xref.xru6.t2)=0 v(xdsm.xref.xru7.t1)=0 v(xdsm.xref.xru7.t2)=0 v(xdsm.xref.xru8.t1)=0 v(xdsm.xref.xru8.t2)=0 v(xdsm.xref.xrm1.t1)=0 v(xdsm.xref.xrm1.t2)=0 v(xdsm.xref.xrm2.t1)=0 v(xdsm.xref.xrm2.t2)=0
.nodeset v(xdsm.xref.xrl1.t1)=0 v(xdsm.xref.xrl1.t2)=0 v(xdsm.xref.xrl2.t1)=0 v(xdsm.xref.xrl2.t2)=0 v(xdsm.xref.xrl3.t1)=0 v(xdsm.xref.xrl3.t2)=0 v(xdsm.xref.xrl4.t1)=0 v(xdsm.xref.xrl4.t2)=0 v(xdsm.xref.xrl5.t1)=0 v(xdsm.xref.xrl5.t2)=0 v(xdsm.xref.xrl6.t1)=0 v(xdsm.xref.xrl6.t2)=0 v(xdsm.xref.xrl7.t1)=0 v(xdsm.xref.xrl7.t2)=0 v(xdsm.xref.xrl8.t1)=0 v(xdsm.xref.xrl8.t2)=0
.include benches/seq_cosim.inc
.include benches/comp_guard.inc
xguard xdsm.phc vss comp_step_guard
* estimated wire loads of the sequencer's nets
cw_sdo sdo vss 50f
cw_sdv sdv vss 50f
cw_done done vss 50f
* reltol 1e-4: the comparator resolves +-1 mV at this step with its guard (benches/comp_tb.sp, L-9)
.option reltol=1e-4
.save v(vdda) v(vddd) v(vrefp_s) v(vrefn_s) v(sdv) v(sdo) v(clk) v(done) v(irst) i(vdda) i(vddd) i(vrp) i(vrn)
+ v(xdsm.x1p) v(xdsm.x1n) v(xdsm.x2p) v(xdsm.x2n) v(dout) v(xdsm.vcm) v(xdsm.vcmi)
.tran 20n 1366u
.control
run
wrdata top_sdo.txt v(sdv) v(sdo) v(clk)
let vth = v(vddd)[length(v(vddd))-1] / 2
* the test: from the end of the post-reset irst to done
meas tran t0 when v(irst)=$&vth fall=1
meas tran t1 when v(done)=$&vth rise=1
meas tran ia avg i(vdda) from=$&t0 to=$&t1
meas tran id avg i(vddd) from=$&t0 to=$&t1
meas tran ip avg i(vrp) from=$&t0 to=$&t1
meas tran in avg i(vrn) from=$&t0 to=$&t1
meas tran vda find v(vdda) at=$&t1
meas tran vdd_d find v(vddd) at=$&t1
meas tran vrp_v find v(vrefp_s) at=$&t1
meas tran vrn_v find v(vrefn_s) at=$&t1
meas tran vcm_avg avg v(xdsm.vcm) from=$&t0 to=$&t1
meas tran vcm_max max v(xdsm.vcm) from=$&t0 to=$&t1
meas tran vcm_min min v(xdsm.vcm) from=$&t0 to=$&t1
meas tran vcmi_avg avg v(xdsm.vcmi) from=$&t0 to=$&t1
meas tran vcmi_max max v(xdsm.vcmi) from=$&t0 to=$&t1
meas tran vcmi_min min v(xdsm.vcmi) from=$&t0 to=$&t1
let x1d = v(xdsm.x1p) - v(xdsm.x1n)
meas tran x1max max x1d from=$&t0 to=$&t1
meas tran x1min min x1d from=$&t0 to=$&t1
let pa = -ia * vda * 1e6
let pd = -id * vdd_d * 1e6
let pr = (-ip * vrp_v - in * vrn_v) * 1e6
let ve = 1000 * (vcm_max - vcm_avg)
if vcm_avg - vcm_min > vcm_max - vcm_avg
  let ve = 1000 * (vcm_avg - vcm_min)
end
let vie = 1000 * (vcmi_max - vcmi_avg)
if vcmi_avg - vcmi_min > vcmi_max - vcmi_avg
  let vie = 1000 * (vcmi_avg - vcmi_min)
end
let xp = 1000 * x1max
if -x1min > x1max
  let xp = -1000 * x1min
end
echo "power_analog_uw = $&pa"
echo "power_digital_uw = $&pd"
echo "power_ref_uw = $&pr"
echo "vcm_exc_mv = $&ve"
echo "vcmi_exc_mv = $&vie"
echo "x1_peak_mv = $&xp"
.endc
.end
