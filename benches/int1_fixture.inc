* int1_fixture.inc: integrator 1 as the int1_cm, trim, offset and input benches drive it (included by those decks).
* sc1 + ota1 with the bias, refdiv and clkgen blocks that feed them, loaded by the next stage (sc2 + ota2 and the
* comparator's input capacitance). Bench sources: clock 250 kHz square through 1 kOhm with 10 ns edges (rises at
* 1 us: phase 1 from 1 us to 3 us of each 4 us cycle, phase 2 from 3 us to 5 us), references through 1 kOhm
* each, bias from benches/bias_fixture.inc. Power-up: the supplies, the references and the bias current ramp
* from 0 V over tpu (5 us), so every bench starts from power-up with all nodes at 0 V. The including deck drives
* ain_p/ain_n (preamp, through 10 kOhm here), sel1, sel0, trim4..trim0, dp, dn and irst, and sets .param T.
.param tpu=5u
vdda vdda 0 pwl(0 0 {tpu} {vdd})
vddd vddd 0 pwl(0 0 {tpu} {vdd})
vclk clk_s 0 pulse(0 {vdd} 1u 10n 10n {T/2-10n} {T})
rclk clk_s clk 1k
vrp vrefp_s 0 pwl(0 0 {tpu} {vrefp})
rrp vrefp_s vrefp 1k
vrn vrefn_s 0 pwl(0 0 {tpu} {vrefn})
rrn vrefn_s vrefn 1k
.include benches/bias_fixture.inc
rainp ain_p ainp 10k
rainn ain_n ainn 10k
XBIAS ibias ib1 ib2 vdda 0 bias
XREF vrefp vrefn vcm vcmi vtp vtn 0 refdiv
* the divider's nodes at their ideal taps at the operating point (t = 0, references at 0 V: 0 V; the trim
* pins' DC lifts the string to 0.01 to 0.41 V through the unpowered gates, a nodeset only seeds the iteration),
* the kit's internal body nodes t1/t2 of each res_xhigh_po unit included: the expression body has a negative
* branch a few hundred volts away, and an operating-point iteration that starts a string node elsewhere can
* end there (a string node at -303 V at ff_hot in the first cut; doc/design-notes.md)
.nodeset v(vcm)=0 v(vcmi)=0 v(vtp)=0 v(vtn)=0
.nodeset v(xref.ru1)=0 v(xref.ru2)=0 v(xref.ru3)=0 v(xref.ru4)=0 v(xref.ru5)=0 v(xref.ru6)=0 v(xref.ru7)=0 v(xref.rl1)=0 v(xref.rl2)=0 v(xref.rl3)=0 v(xref.rl4)=0 v(xref.rl6)=0 v(xref.rl7)=0
.nodeset v(xref.xru1.t1)=0 v(xref.xru1.t2)=0 v(xref.xru2.t1)=0 v(xref.xru2.t2)=0 v(xref.xru3.t1)=0 v(xref.xru3.t2)=0 v(xref.xru4.t1)=0 v(xref.xru4.t2)=0 v(xref.xru5.t1)=0 v(xref.xru5.t2)=0 v(xref.xru6.t1)=0 v(xref.xru6.t2)=0 v(xref.xru7.t1)=0 v(xref.xru7.t2)=0 v(xref.xru8.t1)=0 v(xref.xru8.t2)=0 v(xref.xrm1.t1)=0 v(xref.xrm1.t2)=0 v(xref.xrm2.t1)=0 v(xref.xrm2.t2)=0
.nodeset v(xref.xrl1.t1)=0 v(xref.xrl1.t2)=0 v(xref.xrl2.t1)=0 v(xref.xrl2.t2)=0 v(xref.xrl3.t1)=0 v(xref.xrl3.t2)=0 v(xref.xrl4.t1)=0 v(xref.xrl4.t2)=0 v(xref.xrl5.t1)=0 v(xref.xrl5.t2)=0 v(xref.xrl6.t1)=0 v(xref.xrl6.t2)=0 v(xref.xrl7.t1)=0 v(xref.xrl7.t2)=0 v(xref.xrl8.t1)=0 v(xref.xrl8.t2)=0
XCLK clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc vddd 0 clkgen
.include circuits/sc1.spice
.include circuits/sc2.spice
XSC1 ainp ainn vrefp vrefn vcm vcmi vtp vtn sel1 sel0 trim4 trim3 trim2 trim1 trim0 dp dn irst
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db sum1p sum1n x1p x1n vddd 0 sc1
XOTA1 sum1n sum1p x1p x1n vcm ib1 ph1 ph1b ph2 ph2b vdda 0 ota1
XSC2 x1p x1n vrefp vrefn vcm vcmi dp dn irst ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ sum2p sum2n x2p x2n vddd 0 sc2
XOTA2 sum2n sum2p x2p x2n vcm ib2 ph1 ph1b ph2 ph2b vdda 0 ota2
* the comparator's input capacitance on OTA2 (gate and overlap of its 2/0.5 input pair, about 10 fF)
ccmp1 x2p 0 10f
ccmp2 x2n 0 10f
