clkgen_tb: non-overlapping clock generator with the loads it really drives (sky130A, schematic)
* clk: 250 kHz square from the bench, 10 ns edges, through 1 kOhm; high -> phase 1.
* Loads: the gates each phase drives in lagoon_dsm, as devices (circuits/sc1.spice, circuits/sc2.spice,
* circuits/ota1.spice's SC CMFB and its copy in ota2), channels at their signal levels, plus estimated
* wiring (about 0.6 mm across sc1, sc2, ota1 and ota2 at 0.05 fF/um: 30 fF a phase, 10 fF for phc):
*   ph1 / ph1b   CS1 and CS2 top-plate switches (4 tgl, at vcmi) + 8 CMFB switches (ota1, ota2: n lvt
*                0.42/0.15, p lvt 0.42/0.35, at about 0.9 V)
*   ph2 / ph2b   CS1 and CS2 summing-node switches (4 tgs, at vcmi) + 8 CMFB switches; ph2 also clocks
*                the sequencer (one kit inverter input for its clock tree)
*   ph1d / ph1db CS2 bottom-plate switches (2 tgl, at 0.9 V); sc1's local gates: a22o x 2 on ph1d,
*                nor3 x 4 and nor2 x 1 on ph1db
*   ph2d         sc1: a21o x 2, and2 x 2, a22o x 2; sc2: and2 x 2;  ph2db: wiring only
*   phc          the comparator itself (inputs at 0.9 V)
* The loads' own channels, outputs and bodies sit on a separate supply vddl, so i(vdd) is the generator's
* current including the charge it puts on the load gates; a second, unloaded copy on its own supply gives
* the generator's own current.
* Figures: nonoverlap_min_ns / nonoverlap_max_ns (delayed phase falls to the other
* phase rising, at vdd/2, both gaps, two cycles each), ph_delay_ns (least ph fall to
* phd fall), ph_delay_max_ns, phc_after_ph2_ns (ph2d fall to phc rise, least),
* phc_before_ph1_ns (phc rise to ph1 rise, least), phd_rise_lag_ns (least phd rise
* after its ph rise, must be >= 0), edge_max_ns (worst 10-90 % edge of the nine
* outputs), skew_max_ns (worst |ph - phb| mid-supply crossing difference),
* ph1_width_us, ph2_width_us, ivddd_ua (loaded, two whole cycles), ivddd_core_ua
* (unloaded copy), ivddd_loadgates_ua (the load cells' own supply: the kit gates' switching, for the record).

vdd vddd 0 {vdd}
vddu vdddu 0 {vdd}
vddl vddl 0 {vdd}
vclk clks 0 pulse(0 {vdd} 1u 10n 10n 1.99u 4u)
rclk clks clk 1k
vcmi vcmi 0 0.6
v09 n09 0 0.9

xdut clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc vddd 0 clkgen

* ph1/ph1b: 4 tgl top-plate switches at vcmi, 8 CMFB switches at 0.9 V
xa1 vcmi vcmi ph1 ph1b vddl 0 tgl
xa2 vcmi vcmi ph1 ph1b vddl 0 tgl
xa3 vcmi vcmi ph1 ph1b vddl 0 tgl
xa4 vcmi vcmi ph1 ph1b vddl 0 tgl
xc1n1 n09 ph1 n09 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1p1 n09 ph1b n09 vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1n2 n09 ph1 n09 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1p2 n09 ph1b n09 vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1n3 n09 ph1 n09 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1p3 n09 ph1b n09 vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1n4 n09 ph1 n09 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1p4 n09 ph1b n09 vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1n5 n09 ph1 n09 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1p5 n09 ph1b n09 vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1n6 n09 ph1 n09 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1p6 n09 ph1b n09 vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1n7 n09 ph1 n09 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1p7 n09 ph1b n09 vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1n8 n09 ph1 n09 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc1p8 n09 ph1b n09 vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ph2/ph2b: 4 tgs summing-node switches at vcmi, 8 CMFB switches, the sequencer's clock input
xb1 vcmi vcmi ph2 ph2b vddl 0 tgs
xb2 vcmi vcmi ph2 ph2b vddl 0 tgs
xb3 vcmi vcmi ph2 ph2b vddl 0 tgs
xb4 vcmi vcmi ph2 ph2b vddl 0 tgs
xc2n1 n09 ph2 n09 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2p1 n09 ph2b n09 vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2n2 n09 ph2 n09 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2p2 n09 ph2b n09 vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2n3 n09 ph2 n09 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2p3 n09 ph2b n09 vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2n4 n09 ph2 n09 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2p4 n09 ph2b n09 vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2n5 n09 ph2 n09 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2p5 n09 ph2b n09 vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2n6 n09 ph2 n09 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2p6 n09 ph2b n09 vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2n7 n09 ph2 n09 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2p7 n09 ph2b n09 vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2n8 n09 ph2 n09 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xc2p8 n09 ph2b n09 vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbq ph2 0 0 vddl vddl sq sky130_fd_sc_hd__inv_1
* ph1d/ph1db: sc2's bottom-plate switches; sc1's local gates (the phase on the pin sc1 uses)
xd1 n09 n09 ph1d ph1db vddl 0 tgl
xd2 n09 n09 ph1d ph1db vddl 0 tgl
xd3 0 ph1d 0 0 0 0 vddl vddl y1 sky130_fd_sc_hd__a22o_1
xd4 0 ph1d 0 0 0 0 vddl vddl y2 sky130_fd_sc_hd__a22o_1
xd5 ph1db 0 0 0 0 vddl vddl y3 sky130_fd_sc_hd__nor3_1
xd6 ph1db 0 0 0 0 vddl vddl y4 sky130_fd_sc_hd__nor3_1
xd7 ph1db 0 0 0 0 vddl vddl y5 sky130_fd_sc_hd__nor3_1
xd8 ph1db 0 0 0 0 vddl vddl y6 sky130_fd_sc_hd__nor3_1
xd9 ph1db 0 0 0 vddl vddl y7 sky130_fd_sc_hd__nor2_1
* ph2d: sc1 a21o x 2, and2 x 2, a22o x 2 (pin B2); sc2 and2 x 2
xe1 ph2d 0 0 0 0 vddl vddl z1 sky130_fd_sc_hd__a21o_1
xe2 ph2d 0 0 0 0 vddl vddl z2 sky130_fd_sc_hd__a21o_1
xe3 ph2d 0 0 0 vddl vddl z3 sky130_fd_sc_hd__and2_1
xe4 ph2d 0 0 0 vddl vddl z4 sky130_fd_sc_hd__and2_1
xe5 0 0 0 ph2d 0 0 vddl vddl z5 sky130_fd_sc_hd__a22o_1
xe6 0 0 0 ph2d 0 0 vddl vddl z6 sky130_fd_sc_hd__a22o_1
xe7 ph2d 0 0 0 vddl vddl z7 sky130_fd_sc_hd__and2_1
xe8 ph2d 0 0 0 vddl vddl z8 sky130_fd_sc_hd__and2_1
* phc: the comparator
xcmp n09 n09 phc cq cqb vddl 0 comp
* estimated wiring
cw1 ph1 0 30f
cw2 ph1b 0 30f
cw3 ph2 0 30f
cw4 ph2b 0 30f
cw5 ph1d 0 30f
cw6 ph1db 0 30f
cw7 ph2d 0 30f
cw8 ph2db 0 30f
cw9 phc 0 10f

xunl clk u1 u1b u1d u1db u2 u2b u2d u2db uc vdddu 0 clkgen

* start state of the clk-low phase (phase 2 running), for the operating point
* nodesets on the generator's own nodes only: each delay element's inner node follows from its input (it is
* precharged while the input is low, discharged through its resistor while it is high), and its name differs
* between the schematic (xd1.x) and the flat extraction (xd1_x), where a nodeset on a missing node stopped a run
.nodeset v(xdut.ckb)={vdd} v(xdut.n1)={vdd} v(ph1b)={vdd} v(xdut.h1)={vdd} v(ph1db)={vdd} v(xdut.a2)={vdd} v(xdut.g2)={vdd} v(xdut.p2)={vdd} v(ph2)={vdd} v(ph2d)={vdd} v(xdut.hb2)={vdd} v(xdut.pcn)={vdd} v(xdut.ck)=0 v(xdut.a1)=0 v(xdut.g1)=0 v(xdut.p1)=0 v(ph1)=0 v(xdut.hb1)=0 v(ph1d)=0 v(xdut.n2)=0 v(ph2b)=0 v(xdut.h2)=0 v(ph2db)=0 v(xdut.pcb)=0 v(phc)=0
.nodeset v(xunl.ckb)={vdd} v(xunl.n1)={vdd} v(u1b)={vdd} v(xunl.h1)={vdd} v(u1db)={vdd} v(xunl.a2)={vdd} v(xunl.g2)={vdd} v(xunl.p2)={vdd} v(u2)={vdd} v(u2d)={vdd} v(xunl.hb2)={vdd} v(xunl.pcn)={vdd} v(xunl.ck)=0 v(xunl.a1)=0 v(xunl.g1)=0 v(xunl.p1)=0 v(u1)=0 v(xunl.hb1)=0 v(u1d)=0 v(xunl.n2)=0 v(u2b)=0 v(xunl.h2)=0 v(u2db)=0 v(xunl.pcb)=0 v(uc)=0

.tran 1n 13.2u
.save v(vddd) v(clk) v(ph1) v(ph1b) v(ph1d) v(ph1db) v(ph2) v(ph2b) v(ph2d) v(ph2db) v(phc) i(vdd) i(vddu) i(vddl)

.control
set noaskquit
run
let vs = v(vddd)[1]
let vm = vs/2
let vl = vs*0.1
let vh = vs*0.9
* gaps: phase 1 starts after clk rises at 5 and 9 us, phase 2 after it falls at 7 and 11 us
meas tran g1a trig v(ph2d) val=$&vm fall=1 td=4.9u targ v(ph1) val=$&vm rise=1 td=4.9u
meas tran g1b trig v(ph2d) val=$&vm fall=1 td=8.9u targ v(ph1) val=$&vm rise=1 td=8.9u
meas tran g2a trig v(ph1d) val=$&vm fall=1 td=6.9u targ v(ph2) val=$&vm rise=1 td=6.9u
meas tran g2b trig v(ph1d) val=$&vm fall=1 td=10.9u targ v(ph2) val=$&vm rise=1 td=10.9u
* bottom-plate delay
meas tran d1a trig v(ph1) val=$&vm fall=1 td=6.9u targ v(ph1d) val=$&vm fall=1 td=6.9u
meas tran d1b trig v(ph1) val=$&vm fall=1 td=10.9u targ v(ph1d) val=$&vm fall=1 td=10.9u
meas tran d2a trig v(ph2) val=$&vm fall=1 td=4.9u targ v(ph2d) val=$&vm fall=1 td=4.9u
meas tran d2b trig v(ph2) val=$&vm fall=1 td=8.9u targ v(ph2d) val=$&vm fall=1 td=8.9u
* delayed phase rises after its own phase
meas tran r1 trig v(ph1) val=$&vm rise=1 td=8.9u targ v(ph1d) val=$&vm rise=1 td=8.9u
meas tran r2 trig v(ph2) val=$&vm rise=1 td=10.9u targ v(ph2d) val=$&vm rise=1 td=10.9u
* comparator clock
meas tran ca trig v(ph2d) val=$&vm fall=1 td=4.9u targ v(phc) val=$&vm rise=1 td=4.9u
meas tran cb trig v(ph2d) val=$&vm fall=1 td=8.9u targ v(phc) val=$&vm rise=1 td=8.9u
meas tran pa trig v(phc) val=$&vm rise=1 td=4.9u targ v(ph1) val=$&vm rise=1 td=4.9u
meas tran pb trig v(phc) val=$&vm rise=1 td=8.9u targ v(ph1) val=$&vm rise=1 td=8.9u
meas tran cf trig v(ph2) val=$&vm rise=1 td=10.9u targ v(phc) val=$&vm fall=1 td=10.9u
* edges (10-90 %), cycle from 8.9 us
meas tran e1r trig v(ph1) val=$&vl rise=1 td=8.9u targ v(ph1) val=$&vh rise=1 td=8.9u
meas tran e1f trig v(ph1) val=$&vh fall=1 td=8.9u targ v(ph1) val=$&vl fall=1 td=8.9u
meas tran e1br trig v(ph1b) val=$&vl rise=1 td=8.9u targ v(ph1b) val=$&vh rise=1 td=8.9u
meas tran e1bf trig v(ph1b) val=$&vh fall=1 td=8.9u targ v(ph1b) val=$&vl fall=1 td=8.9u
meas tran e1dr trig v(ph1d) val=$&vl rise=1 td=8.9u targ v(ph1d) val=$&vh rise=1 td=8.9u
meas tran e1df trig v(ph1d) val=$&vh fall=1 td=8.9u targ v(ph1d) val=$&vl fall=1 td=8.9u
meas tran e1dbr trig v(ph1db) val=$&vl rise=1 td=8.9u targ v(ph1db) val=$&vh rise=1 td=8.9u
meas tran e1dbf trig v(ph1db) val=$&vh fall=1 td=8.9u targ v(ph1db) val=$&vl fall=1 td=8.9u
meas tran e2r trig v(ph2) val=$&vl rise=1 td=8.9u targ v(ph2) val=$&vh rise=1 td=8.9u
meas tran e2f trig v(ph2) val=$&vh fall=1 td=8.9u targ v(ph2) val=$&vl fall=1 td=8.9u
meas tran e2br trig v(ph2b) val=$&vl rise=1 td=8.9u targ v(ph2b) val=$&vh rise=1 td=8.9u
meas tran e2bf trig v(ph2b) val=$&vh fall=1 td=8.9u targ v(ph2b) val=$&vl fall=1 td=8.9u
meas tran e2dr trig v(ph2d) val=$&vl rise=1 td=8.9u targ v(ph2d) val=$&vh rise=1 td=8.9u
meas tran e2df trig v(ph2d) val=$&vh fall=1 td=8.9u targ v(ph2d) val=$&vl fall=1 td=8.9u
meas tran e2dbr trig v(ph2db) val=$&vl rise=1 td=8.9u targ v(ph2db) val=$&vh rise=1 td=8.9u
meas tran e2dbf trig v(ph2db) val=$&vh fall=1 td=8.9u targ v(ph2db) val=$&vl fall=1 td=8.9u
meas tran ecr trig v(phc) val=$&vl rise=1 td=8.9u targ v(phc) val=$&vh rise=1 td=8.9u
meas tran ecf trig v(phc) val=$&vh fall=1 td=8.9u targ v(phc) val=$&vl fall=1 td=8.9u
* complement alignment (crossing times at vdd/2)
meas tran t1f when v(ph1)=vm fall=1 td=10.9u
meas tran t1bf when v(ph1b)=vm rise=1 td=10.9u
meas tran t1r when v(ph1)=vm rise=1 td=8.9u
meas tran t1br when v(ph1b)=vm fall=1 td=8.9u
meas tran t1df when v(ph1d)=vm fall=1 td=10.9u
meas tran t1dbf when v(ph1db)=vm rise=1 td=10.9u
meas tran t1dr when v(ph1d)=vm rise=1 td=8.9u
meas tran t1dbr when v(ph1db)=vm fall=1 td=8.9u
meas tran t2f when v(ph2)=vm fall=1 td=8.9u
meas tran t2bf when v(ph2b)=vm rise=1 td=8.9u
meas tran t2r when v(ph2)=vm rise=1 td=10.9u
meas tran t2br when v(ph2b)=vm fall=1 td=10.9u
meas tran t2df when v(ph2d)=vm fall=1 td=8.9u
meas tran t2dbf when v(ph2db)=vm rise=1 td=8.9u
meas tran t2dr when v(ph2d)=vm rise=1 td=10.9u
meas tran t2dbr when v(ph2db)=vm fall=1 td=10.9u
* phase widths
meas tran w1 trig v(ph1) val=$&vm rise=1 td=8.9u targ v(ph1) val=$&vm fall=1 td=8.9u
meas tran w2 trig v(ph2) val=$&vm rise=1 td=6.9u targ v(ph2) val=$&vm fall=1 td=6.9u
* supply current over two whole cycles
meas tran iavg avg i(vdd) from=5u to=13u
meas tran iavgu avg i(vddu) from=5u to=13u

compose gaps values $&g1a $&g1b $&g2a $&g2b
compose dels values $&d1a $&d1b $&d2a $&d2b
compose rls values $&r1 $&r2
compose cas values $&ca $&cb
compose pas values $&pa $&pb
compose edg values $&e1r $&e1f $&e1br $&e1bf $&e1dr $&e1df $&e1dbr $&e1dbf $&e2r $&e2f $&e2br $&e2bf $&e2dr $&e2df $&e2dbr $&e2dbf $&ecr $&ecf
let s1 = abs(t1f-t1bf)
let s2 = abs(t1r-t1br)
let s3 = abs(t1df-t1dbf)
let s4 = abs(t1dr-t1dbr)
let s5 = abs(t2f-t2bf)
let s6 = abs(t2r-t2br)
let s7 = abs(t2df-t2dbf)
let s8 = abs(t2dr-t2dbr)
compose skw values $&s1 $&s2 $&s3 $&s4 $&s5 $&s6 $&s7 $&s8
let nmin = vecmin(gaps)*1e9
let nmax = vecmax(gaps)*1e9
let pdmin = vecmin(dels)*1e9
let pdmax = vecmax(dels)*1e9
let rlag = vecmin(rls)*1e9
let cmin = vecmin(cas)*1e9
let pmin = vecmin(pas)*1e9
let cfall = cf*1e9
let emax = vecmax(edg)*1e9
let smax = vecmax(skw)*1e9
let w1us = w1*1e6
let w2us = w2*1e6
let iua = -iavg*1e6
let iuau = -iavgu*1e6
meas tran iavgl avg i(vddl) from=5u to=13u
let iual = -iavgl*1e6
echo "nonoverlap_min_ns = $&nmin"
echo "nonoverlap_max_ns = $&nmax"
echo "ph_delay_ns = $&pdmin"
echo "ph_delay_max_ns = $&pdmax"
echo "phd_rise_lag_ns = $&rlag"
echo "phc_after_ph2_ns = $&cmin"
echo "phc_before_ph1_ns = $&pmin"
echo "phc_fall_after_ph2_ns = $&cfall"
echo "edge_max_ns = $&emax"
echo "skew_max_ns = $&smax"
echo "ph1_width_us = $&w1us"
echo "ph2_width_us = $&w2us"
echo "ivddd_ua = $&iua"
echo "ivddd_core_ua = $&iuau"
echo "ivddd_loadgates_ua = $&iual"
.endc
.end
