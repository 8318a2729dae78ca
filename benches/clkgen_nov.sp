clkgen_nov: the clock generator alone as drawn, its least non-overlap with the loads it really drives (sky130A)
* The one row of signoff/clkgen.toml, on the generator alone: drawn and extracted (capacitance only) there, its
* schematic under `signoff sim ... --schematic`. The loads are benches/clkgen_tb.sp's (the gates each phase drives
* in sc1, sc2, ota1, ota2, the sequencer's clock input and the comparator, on their own supply vddl,
* plus 30 fF of estimated wiring a phase, 10 fF on phc), written out as their devices (tgl, tgs: circuits/tgl.spice
* and tgs.spice; the comparator: its tail nfet and four precharge pfets of circuits/comp.spice, the gates phc drives)
* so that the deck holds no block that is not drawn; one copy of the generator and one and a half clock
* cycles after the first: the gap at clk's rise at 5 us (ph2d falls, ph1 rises) and at its fall at 7 us (ph1d
* falls, ph2 rises). clk: 250 kHz square, 10 ns edges, through 1 kOhm, high -> phase 1; the operating point
* starts in phase 2 (the .nodeset of clkgen_tb).
* Prints nonoverlap_min_ns (the lesser gap, at vdd/2), gap1_ns and gap2_ns.

vdd vddd 0 {vdd}
vddl vddl 0 {vdd}
vclk clks 0 pulse(0 {vdd} 1u 10n 10n 1.99u 4u)
rclk clks clk 1k
vcmi vcmi 0 0.6
v09 n09 0 0.9

xdut clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc vddd 0 clkgen

* ph1/ph1b: 4 tgl top-plate switches at vcmi, 8 CMFB switches at 0.9 V
xa1n vcmi ph1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa1p vcmi ph1b vcmi vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2n vcmi ph1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa2p vcmi ph1b vcmi vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3n vcmi ph1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa3p vcmi ph1b vcmi vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4n vcmi ph1 vcmi 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xa4p vcmi ph1b vcmi vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
xb1n vcmi ph2 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb1p vcmi ph2b vcmi vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb2n vcmi ph2 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb2p vcmi ph2b vcmi vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb3n vcmi ph2 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb3p vcmi ph2b vcmi vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xb4n vcmi ph2 vcmi 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xb4p vcmi ph2b vcmi vddl sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
xd1n n09 ph1d n09 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1p n09 ph1db n09 vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2n n09 ph1d n09 0 sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p n09 ph1db n09 vddl sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* phc: the comparator's gates on phc (tail nfet 0.42/2, four precharge pfets 0.42/0.15)
xcmpt 0 phc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmpa vddl phc vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmpb vddl phc vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmpc vddl phc vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcmpd vddl phc vddl vddl sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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

* start state of the clk-low phase (phase 2 running), for the operating point (clkgen_tb's)
* nodesets on the generator's own nodes only: each delay element's inner node follows from its input (it is
* precharged while the input is low, discharged through its resistor while it is high), and its name differs
* between the schematic (xd1.x) and the flat extraction (xd1_x), where a nodeset on a missing node stopped a run
.nodeset v(xdut.ckb)={vdd} v(xdut.n1)={vdd} v(ph1b)={vdd} v(xdut.h1)={vdd} v(ph1db)={vdd} v(xdut.a2)={vdd} v(xdut.g2)={vdd} v(xdut.p2)={vdd} v(ph2)={vdd} v(ph2d)={vdd} v(xdut.hb2)={vdd} v(xdut.pcn)={vdd} v(xdut.ck)=0 v(xdut.a1)=0 v(xdut.g1)=0 v(xdut.p1)=0 v(ph1)=0 v(xdut.hb1)=0 v(ph1d)=0 v(xdut.n2)=0 v(ph2b)=0 v(xdut.h2)=0 v(ph2db)=0 v(xdut.pcb)=0 v(phc)=0

.tran 1n 7.3u
.save v(vddd) v(ph1) v(ph1d) v(ph2) v(ph2d)

.control
set noaskquit
run
let vm = v(vddd)[1]/2
meas tran g1 trig v(ph2d) val=$&vm fall=1 td=4.9u targ v(ph1) val=$&vm rise=1 td=4.9u
meas tran g2 trig v(ph1d) val=$&vm fall=1 td=6.9u targ v(ph2) val=$&vm rise=1 td=6.9u
let g1ns = g1*1e9
let g2ns = g2*1e9
compose gaps values $&g1ns $&g2ns
let nmin = vecmin(gaps)
echo "gap1_ns = $&g1ns"
echo "gap2_ns = $&g2ns"
echo "nonoverlap_min_ns = $&nmin"
.endc
.end
