* comp: dynamic regenerative comparator (StrongARM type) and NOR SR latch.
* lagoon_dsm, SKY130 (sky130A), supply vddd. Follows the structure of the
* reference design's section 3.2 (precharged while the clock is low, regenerates
* when it rises, SR latch holds the decision); sizes are this kit's.
*
* phc low: op, on and the input-pair drains precharged to vddd, tail off, no
* static path (leakage only). phc high: the input pair discharges its drains, the cross-coupled pair
* regenerates; on falls when V(inp) > V(inn). After regeneration one side of
* each inverter is off, so the comparator draws no current while phc stays high.
* The latch is set when on falls (dp = 1) and reset when op falls (dn = 1), and
* holds while both are high (precharge). dp = 1 when V(inp) > V(inn).
* Inputs 0.4..1.4 V a side (OTA2 outputs around 0.9 V).
*
* benches/comp_tb.sp (schematic, fired by clkgen's phc as in the top bench, at the top bench's .tran 100n
* with reltol 1e-4 and the step guard of benches/comp_guard.inc): +-1 mV and +-1 V decided right at tt,
* ss_cold and ff_hot (errors = 0); decide time 2.64 ns at tt, 3.86 ns at ss_cold, 2.18 ns at ff_hot; vddd
* 17.8 / 16.8 / 19.2 nA with a decision that flips every cycle (budget 20 nA at tt). Extracted (layout/comp.py,
* capacitance only, signoff sim with the layout key): errors 0, decide 6.02 / 9.19 / 5.00 ns, 36.7 / 33.0 /
* 40.6 nA. benches/comp_fine_tb.sp (the same fixture at a 20 ps maximum step everywhere, schematic) gives the
* same at ss_cold and ff_hot: errors 0, decide 3.87 / 2.18 ns, 16.7 / 19.2 nA (tt not rerun with this tail).
* Without the guard (remove the xguard line of benches/comp_fixture.inc)
* comp_tb's +-1 mV decisions go wrong, as design review L-9 found. With the guard but ngspice's default
* reltol (1e-3), the latch at ff_hot jumped to its metastable point and flipped while phc was low and both
* of its inputs were inactive (dp and dn above the rail: a numerical fault, gone at reltol 1e-4): benches that
* hold the comparator set reltol = 1e-4.

.subckt comp inp inn phc dp dn vddd vss
* tail: nfet 0.42/1.25, a weak tail: a slower common-mode discharge gives the
* input pair more time to integrate the input before regeneration (less offset
* and noise, less kickback). L = 2 missed the 10 ns decide row on the drawn cell's
* wiring (comp_tb extracted, ss_cold: 11.42 ns); 1.25 gives 9.19 ns there at
* +0.06 mV of differential kickback; L = 1 gave wrong +-1 mV decisions on the
* schematic at ff_hot (doc/attempts/comp_decide_2.md, comp_decide_3.md)
XMT tail phc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* input pair: 2/0.5 (1 um2 each); L = 0.5 for offset (a loop of this order shapes it away;
* it must only stay small against x2's swing),
* W no larger, so the gate-drain charge kicked back into OTA2 stays small
XM1A da inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM1B db inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled nfets (sources on the input-pair drains): 0.84/0.15, fast gm
XM3A on op da vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM3B op on db vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* cross-coupled hvt pfets: 0.84/0.15, restore the winning side to vddd
XM4A on op vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM4B op on vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* precharge (phc low): outputs and input-pair drains to vddd, minimum hvt pfets;
* precharging da/db removes the memory of the last decision (no hysteresis)
XM5A on phc vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM5B op phc vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6A da phc vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM6B db phc vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* equal, state-independent loads on op and on: each drives one low-threshold
* inverter (n 0.84/0.15, p hvt 0.42/0.3; it trips low, below the common-mode
* dip of op/on before they split, so the latch never sees both set and reset:
* comp_tb and comp_fine_tb print latch_both_high_v, the highest min(opb, onb)
* after the first decision: under 0.005 V at every corner, i.e. the latch's set and
* reset inputs are never high together, at the fine step as at the guarded one).
* Loading op/on straight with the latch's NAND gates made their capacitance
* depend on the stored state: a memory offset (doc/design-notes.md).
XIAN opb op vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIAP opb op vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIBN onb on vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIBP onb on vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* NOR SR latch, active-high set (onb: on fell) and reset (opb: op fell);
* q = NOR(opb, qb), qb = NOR(onb, q); series hvt pfets 0.84/0.15, nfets 0.42/0.15
XL1N q opb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2N q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL1P l1 opb vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL2P q qb l1 vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL3N qb onb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL4N qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL3P l2 onb vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL4P qb q l2 vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* outputs, break-before-make: dp = q and dn = qb through two inverters each.
* When the latch flips, the output going low moves first (its latch node is the
* first to change), so dp and dn are never both high (a DAC never joins VREFP and
* VREFN); they are both low for about one gate delay at a flip only.
* first stage minimum; output stage n 0.42, p hvt 0.84 (into about 10 fF: DAC gating and sequencer input)
XQIN qi q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQIP qi q vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQBIN qbi qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XQBIP qbi qb vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOPN dp qi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XOPP dp qi vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XONN dn qbi vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XONP dn qbi vddd vddd sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
