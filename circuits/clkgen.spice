* clkgen: clock buffer, two-phase non-overlapping clock generator with delayed
* (bottom-plate) phases, complements for the transmission gates, and the
* comparator clock phc. lagoon_dsm, SKY130 (sky130A), supply vddd.
*
* clk high -> phase 1 (ph1, then ph1d), clk low -> phase 2 (ph2, then ph2d).
* ph1 ends first; ph1d ends one short delay later (bottom-plate sampling); the
* other phase starts one long delay after the delayed phase has fallen (its NOR
* sees the final output ph1d/ph2d, so the gap holds at the loaded pins). phc =
* NOR(ph2, ph2d): it rises in the gap after ph2d has fallen and falls when ph2
* starts, so the comparator precharges through phase 2 and fires at its end.
* The sequencer's clock is ph2 itself (rising edge = start of phase 2).
*
* Non-overlap (clkgen_rcdly, one in each phase's path): a node precharged to vddd and discharged through a
* poly resistor into an nfet-gate capacitor, read by a long-channel inverter with positive feedback. The
* gap is about R C ln(1/k), with k the detector's trip over vddd (near 0.4): a ratio, so it moves little
* with the supply and the transistors. The resistor sets most of the corner spread; the gate capacitor's
* oxide corner (+-3.6 %) goes with the transistor corner, not with the resistor's.
* The previous gap was a long nfet discharging an nfet gate, a gate delay that moved 2.4 times over the
* crossings (40 to 95 ns) against the window's 2:1 (doc/design-notes.md).
* Drawn: layout/clkgen.py (build/layout/clkgen.gds, 133.5 x 28.6 um), signed off by signoff/clkgen.toml.
* The delays are sized for the drawn circuit: its wiring (about 150 fF in all, 11 fF of it on each timing
* node) lengthens the gap by about a quarter over this netlist's, and its charge is most of the drawn
* generator's vddd current above this netlist's. Figures, benches/clkgen_tb.sp with the gates each phase
* really drives in sc1, sc2, ota1 and ota2 (`signoff sim ... clkgen_tb` with clkgen's layout key):
*   extracted (capacitance only): non-overlap 69.1 ns at tt, 91.6 ns at ss_cold, 55.1 ns at ff_hot (row: 50
*   to 100 ns); bottom-plate delay (ph fall to phd fall) 9.4 / 14.0 / 7.2 ns; vddd current with those loads
*   0.40 / 0.35 / 0.49 uA (budget 0.5 uA), 0.27 / 0.23 / 0.35 uA of it the generator's own;
*   this netlist (schematic): non-overlap 54.0 ns at tt, 69.9 ns at ss_cold, 43.0 ns at ff_hot, under the
*   row's 50 ns there: the netlist lacks the drawn wiring, so the clk_* rows take clkgen's layout key;
*   bottom-plate delay 5.6 / 7.8 / 4.8 ns; vddd current 0.28 / 0.25 / 0.34 uA.
* benches/clkgen_nov.sp (signoff/clkgen.toml's row, extracted): 69.3 / 91.4 / 55.0 ns.
* The first drawn cut (strings of 6 x 125 um on the general res_high_po model, 3 x 3 um capacitors, 2 x 2 um
* in the bottom-plate delay) read 111 ns at ss_cold and 0.58 uA at ff_hot (doc/design-notes.md).
* Devices: nfet_01v8, pfet_01v8_hvt, one pfet_01v8 in each detector, res_high_po(_0p35); logic uses short
* channels (less switched gate charge than long ones) and only the timing devices are long. No
* pfet_01v8_hvt of W 0.42 um and L 0.4 or 0.5 um: at ss that size passes microamps with its gate at its
* source (doc/design-notes.md).

* ---------------------------------------------------------------------------
* inverter, small (internal logic): n 0.42/0.15, p hvt 0.84/0.15
.subckt clkgen_inv a y vddd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP y a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* inverter, medium (drives one delay element's long gate):
* p hvt 1.5 um so the slow element's input edge stays short at ss_cold
.subckt clkgen_invm a y vddd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP y a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

* output driver for the phases: each drives 50 to 90 fF (its switch and gate inputs in sc1, sc2, ota1
* and ota2 plus wiring, counted in benches/clkgen_tb.sp); n 0.42, p hvt 0.84: a few ns edges at ss_cold,
* and no more gate charge than needed in the stages before it
.subckt clkgen_drv1 a y vddd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP y a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* 2-input NOR; series hvt pfets 1.5 um so the rising edge into the next delay
* element, which is part of the non-overlap, stays a few ns at ss_cold
.subckt clkgen_nor2 a b y vddd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA m a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMPB y b m vddd sky130_fd_pr__pfet_01v8_hvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

* 2-input NOR for phc: weak series hvt pfets 0.42/1 so that phc rises a few ns
* after ph2d is down (the comparator fires on a settled, released integrator)
.subckt clkgen_nor2l a b y vddd vss
XMNA y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNB y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPA m a vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMPB y b m vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* Short delay element (bottom-plate delay, 9.4 ns at tt drawn, 5.6 ns schematic): out rises td after
* in rises; out falls a few ns after in falls. ls: length of the timing nfet
* (W 0.42 um, gate at full drive); wc x lc: nfet gate used as timing capacitor.
* Its spread over the corners does not matter: the bottom-plate delay needs only
* to be clearly positive (clk_bottom_plate >= 3 ns).
.subckt clkgen_dly in out vddd vss ls=20 wc=3 lc=3
* precharge of x while in is low: minimum-width p hvt, L 0.25 um, so that a delayed
* phase rises clearly after its own phase (clkgen_tb: phd_rise_lag_ns; at L 0.15 it
* came within 0.03 ns of zero at ff); not L 0.4..0.5 (leaky at ss, header)
XMPR x in vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* timing current sink: long nfet, full gate drive (least corner spread),
* drawn as two series halves: the kit's model gives no operating point for a
* single L = 20 um nfet at ss, 0 C with Vds = 0 (checked: L <= 16 um converges)
XMT1 x in mt vss sky130_fd_pr__nfet_01v8 w=0.42 l={ls/2} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMT2 mt in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l={ls/2} ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* timing capacitor: nfet gate on x, channel/body on vss; inverted over vddd..Vtn
XMC vss x vss vss sky130_fd_pr__nfet_01v8 w={wc} l={lc} ad={wc*0.29} as={wc*0.29} pd={2*(wc+0.29)} ps={2*(wc+0.29)}
* detector: strong nfet, weak long hvt pfet (limits the crowbar current while
* x ramps through the detector's input range). A trip point pinned to Vtn by a
* weak pull-up was tried and widened the corner spread (doc/design-notes.md).
XMDN out x vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMDP out x vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* positive feedback: once out starts to rise, pull x to ground (snap edge);
* series device on in keeps it off during precharge (no fight with XMPR)
XMB1 x out nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2 nb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* Non-overlap delay element: out rises about R C ln(1/k) after in rises; out falls
* a few ns after in falls. Figures: benches/clkgen_tb.sp, schematic.
.subckt clkgen_rcdly in out vddd vss
* precharge of x while in is low (the phase before): minimum p hvt; x is back at
* vddd within a few ns, so the phase this element starts ends promptly
XMPR x in vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* timing resistor: 8 units res_high_po 0.35 x 120 um, 134 kOhm each at tt, 1.07 MOhm, written as the
* kit's res_high_po_0p35: the model that the kit gives a 0.35 um bar and that Magic extracts from the
* drawn one (1112 Ohm/um at tt); the general res_high_po model at w = 0.35 reads 14 % lower
* (doc/design-notes.md). res_high_po, not the 6 times denser res_xhigh_po (an expression body with the
* faults of doc/design-notes.md). Not longer: the bars are as long as the gates beside them; more units
* would make the strip taller. A larger string and a smaller capacitor for the same gap: less C vddd f
XR1 x r1 vss sky130_fd_pr__res_high_po_0p35 l=120
XR2 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=120
XR3 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=120
XR4 r3 r4 vss sky130_fd_pr__res_high_po_0p35 l=120
XR5 r4 r5 vss sky130_fd_pr__res_high_po_0p35 l=120
XR6 r5 r6 vss sky130_fd_pr__res_high_po_0p35 l=120
XR7 r6 r7 vss sky130_fd_pr__res_high_po_0p35 l=120
XR8 r7 r vss sky130_fd_pr__res_high_po_0p35 l=120
* discharge switch: minimum nfet, some kOhm against 1.07 MOhm
XMS r in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* timing capacitor: nfet gate 3 x 1.3 um (about 33 fF; drawn as two 1.5 um fingers), channel and body
* on vss, inverted from vddd down to the trip; four times denser than MIM, and its oxide corner is the
* transistors' (thin at ff), not the cap corner that goes with the resistor's (a smaller share of the
* node's capacitance widened the corner spread: 1.66 to 1, against 1.57 with 3 x 3 um). Sized so that the
* drawn gap is centred in 50..100 ns (by ratio) over the corners: 69.1 ns at tt (clkgen_tb, extracted)
XMC vss x vss vss sky130_fd_pr__nfet_01v8 w=3 l=1.3 ad=0.87 as=0.87 pd=6.58 ps=6.58
* detector: inverter of long devices, nfet 0.42/1 against pfet 1/1 (standard Vt,
* whose threshold moves with the nfet's more closely than hvt's), trip near
* 0.4 vddd at tt, ss and ff alike; L 1 um keeps the crowbar current while x
* ramps slowly through the trip to a couple of uA, for a few ns
XMDN out x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDP out x vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* positive feedback: once out starts to rise, pull x to ground (sharp edge, ends
* the crowbar); series device on in keeps it off during precharge
XMB1 x out nb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2 nb in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* ---------------------------------------------------------------------------
.subckt clkgen clk ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db phc vddd vss
* input buffer: clk arrives with 10 ns edges through 1 kOhm; L = 0.5 um limits
* the crowbar current of the first inverter during the slow input edge
XMI0N ckb clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0P ckb clk vddd vddd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1 ckb ck vddd vss clkgen_inv

* phase 1: starts when clk is high and ph2d is low
XNOR1 ckb ph2d a1 vddd vss clkgen_nor2
XD1 a1 g1 vddd vss clkgen_rcdly
XI1N g1 n1 vddd vss clkgen_invm
XI1P n1 p1 vddd vss clkgen_inv
XDR1 n1 ph1 vddd vss clkgen_drv1
XDR1B p1 ph1b vddd vss clkgen_drv1
* ph1d falls one short delay (9.4 ns at tt, drawn; capacitor 1 x 1 um) after ph1 (bottom plate), rises after ph1 rises
XD1D n1 h1 vddd vss clkgen_dly ls=8 wc=1 lc=1
XI1H h1 hb1 vddd vss clkgen_inv
XDR1D h1 ph1d vddd vss clkgen_drv1
XDR1DB hb1 ph1db vddd vss clkgen_drv1

* phase 2: starts when clk is low and ph1d is low
XNOR2 ck ph1d a2 vddd vss clkgen_nor2
XD2 a2 g2 vddd vss clkgen_rcdly
XI2N g2 n2 vddd vss clkgen_invm
XI2P n2 p2 vddd vss clkgen_inv
XDR2 n2 ph2 vddd vss clkgen_drv1
XDR2B p2 ph2b vddd vss clkgen_drv1
XD2D n2 h2 vddd vss clkgen_dly ls=8 wc=1 lc=1
XI2H h2 hb2 vddd vss clkgen_inv
XDR2D h2 ph2d vddd vss clkgen_drv1
XDR2DB hb2 ph2db vddd vss clkgen_drv1

* comparator clock: high from the end of ph2d until ph2 starts again
XNORC ph2 ph2d pcb vddd vss clkgen_nor2l
XIC1 pcb pcn vddd vss clkgen_inv
XIC2 pcn phc vddd vss clkgen_inv
.ends
