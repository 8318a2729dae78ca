* ota2: integrator-2 OTA of lagoon_dsm (SKY130, schematic): the scaled copy of ota1 (same topology and
* unit devices, see circuits/ota1.spice for the reasons of the topology), after "A 2.1 uW 80 dB SNR DT
* delta-sigma modulator for medical implant devices in 65 nm CMOS" (Fazli Yeknami and Alvandpour, 2013),
* section 3.1 ("the second integrator uses a scaled version").
* Scaling: the bias block gives OTA2 a unit of 25 nA (half of OTA1's; 26.4 nA at tt with 100 nA into
* the bias pin: benches/int1_cm.sp's ib2_na). The first stage keeps OTA1's device counts at half the current: the
* pair at half the width (same density, same gm1/I), the triode devices at 6.5 um, whose conductance
* follows the unit (R2 ~ Vt/(2 units)); node x is lighter than OTA1's. The follower and the 4-of-5 loads are OTA1's (MBF 2 units, MS sinking 1 unit,
* MFB at 2 units with the pair's surplus unit, CF 0.2 pF).
* The second stage has 6 copies of the replica a side (about 7.5 units with x a quarter Vt above vbn,
* about 0.22 uA a side at tt: integrator 2's steps, 0.3 pF x at most 0.9 V a side, slew in about 1.1 us of
* the 1.9 us phase) against 9 pull-up units.
* Load: integrator 2 alone (CS2 0.3 pF in series with CI2 1 pF, about 0.25 pF, comparator and wiring). The
* first cut added CL 0.2 pF a side to keep node x's pole 3x above the phase-1 crossover; benches/ota2_ac.sp
* showed 17x with it and a unity gain of 1.06 MHz (architecture: 1.5 MHz), so CL is gone.
* As drawn (layout/ota2.py; benches/ota2_ac.sp through signoff/lagoon.toml, OTA2 extracted, 100 nA into the
* bias pin), tt / ss_cold / ff_hot: node-x pole 4.23 / 3.64 / 4.61 times the crossover (the lesser network),
* unity gain 1.57 / 1.59 / 1.51 MHz on the phase-2 load, differential margin 75.0 / 75.2 / 75.4 deg,
* common-mode loops at least 50.0 / 45.6 / 55.3 deg (the SC CMFB on the phase-1 network), DC gain 56.1 / 56.0 /
* 55.7 dB. With the triode devices at 4.5 um (the schematic's first size) the extracted node x, about 17 fF of
* wiring a side more, put its pole only 1.76 times over the crossover at tt (doc/design-notes.md).
* V(outp)-V(outn) = +A*(V(inp)-V(inn)).  Input common mode vcmi 0.6 V; output common mode vcm 0.9 V.
* vdda current: 1 + 5 + 1 + 1 + 2 + 2 x ~7.5 = ~25 units: 0.68 / 0.67 / 0.71 uA at tt / ss_cold / ff_hot
* (benches/ota2_ac.sp, extracted, 100 nA into the bias pin; budget 0.8 uA at tt).
* nf: every device's fingers as layout/ota2.py draws them: the kit's models are binned on a finger's width
* (W/nf), so the schematic simulates the drawn devices and differs from the extraction only by its wiring.
.subckt ota2 inp inn outp outn vcm ib ph1 ph1b ph2 ph2b vdda vss
* ---------- bias: pmos unit = pfet_01v8 W=2 L=1 (one finger) at one unit of current ----------
XMB ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbp decoupling, bottom plate on vss (as OTA1's, for its start-up: see circuits/ota1.spice; OTA2's unit is
* half of OTA1's, so a cap on vdda would start it slower still): 1 pF takes the SC CMFB's Cs refresh charge
* and the tail's kicks
XCB ib vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* ---------- first stage ----------
* tail: 5 units (~0.15 uA)
XM0 ns ib vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 nf=10 ad=2.9 as=2.9 pd=25.8 ps=25.8
* input pair: low-Vt pmos, half of OTA1's width at half its current (same density, weak inversion);
* OTA2's noise is shaped by integrator 1's gain, so its area can be small
XM1 x1 inp ns vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1.25 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM1B x2 inn ns vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1.25 nf=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* loads: 4 long nmos units (W=1 L=20) a side at half a unit each: 80 um2 for flicker, gm4 < gm1,
* narrow drains so node x stays light; bias diode M4D = 2 units on one unit of current. The loads take
* 4 of the tail's 5 units: the fifth unit always flows through M2/M2b into c, where MS and MFB sink it,
* so the follower never has to source, whatever the sign of the pair/load mismatch (with the loads at 5
* units, 3 of the offset bench's 6 mismatch samples at tt pulled c to 0.11 V and the OTA died)
XM4D_1 vn4 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4D_2 vn4 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 vn4 ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4_1 x1 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_2 x1 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_3 x1 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_4 x1 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4B_1 x2 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4B_2 x2 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4B_3 x2 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4B_4 x2 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* triode devices: x to c, gate vgf (= c + Vgs of the follower copy), so R2 ~ Vt/(2 units) tracks gm1;
* 6.5 um: node x's pole over the crossover goes as 1/R2^2, the unity gain as R2; 6 um left 2.90x at ss_cold and
* 6.25 um a phase-1 CMFB loop under 45 deg at ss_cold, 6.5 um meets both with 1.51 MHz of unity gain at ff_hot
* (benches/ota2_ac.sp, extracted; see the header). Drawn as 4 fingers of 1.625 um each, interleaved
XM2 x1 vgf c vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.35 nf=4 ad=1.885 as=1.885 pd=13.58 ps=13.58
XM2B x2 vgf c vss sky130_fd_pr__nfet_01v8 w=6.5 l=0.35 nf=4 ad=1.885 as=1.885 pd=13.58 ps=13.58
* replica stack, one unit: M5R = one finger of M5 under its own cascode M5CR (same drain voltage as the
* gain devices, so x's common mode lands on vbn), MFR on top gives vgf = vbn + Vgs: the triode devices
* see the Vgs of a weakly inverted device carrying one unit, so R2 ~ Vt/(2 units) tracks gm1 ~ I1/(n Vt)
XMBR vgf ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFR vgf vgf vbn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.35 ad=0.73 as=0.73 pd=5.58 ps=5.58
XM5CR vbn vn4 c1r vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5R c1r vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* flipped voltage follower as OTA1's (see circuits/ota1.spice for its loop): MBF 2 units, MF at MFR's density
* (2 units on 5 um), so c = vbn; MS (1 unit) leaves MFB 2 units with the pair's surplus unit, its margin
* against mismatch between the vn4 group and the pmos group; CF (0.2 pF) keeps the loop's crossover well
* under node c's pole: the first cut (0.4 unit, no MS, no CF) had 11 deg of margin in benches/ota2_ac.sp at tt
XMBF fd ib vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=4 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMF fd vgf c vss sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMFB c fd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCF fd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* MS: c's sink, 2 load units (W=1 L=20 at vn4, half a unit each: 1 unit) beside the loads
XMS_1 c vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS_2 c vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---------- second stage (class A) ----------
* gain devices: low-Vt nmos, 6 copies of M5R a side (weak inversion, about 7.5 units); short L keeps
* x light (the cascode supplies the output resistance). Separate instances: a multi-finger device does not
* keep its ratio to a one-finger replica over the kit's corners
XM5_1 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_2 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_3 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_4 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_5 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_6 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_1 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_2 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_3 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_4 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_5 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_6 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cascodes (gate vn4): output resistance; ~0.2 V left across the gain devices
XM5C outp vn4 c1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM5CB outn vn4 c2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 nf=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pull-ups: 9 units a side at vbp (about 1.5 more than the gain devices ask); L=1 for ro at 0.2 V headroom. Gates on the
* SC-CMFB node: they carry exactly what the gain devices ask, whatever the ratio error of x's common mode
XM6 outp cmfb vdda vdda sky130_fd_pr__pfet_01v8 w=18 l=1 nf=18 ad=5.22 as=5.22 pd=36.2 ps=36.2
XM6B outn cmfb vdda vdda sky130_fd_pr__pfet_01v8 w=18 l=1 nf=18 ad=5.22 as=5.22 pd=36.2 ps=36.2
* ---------- switched-capacitor CMFB on the second stage (MIM top plate first) ----------
* Cc 0.1 pF (6.92 um square) beside the pull-ups' gates (~0.2 pF both sides): about half of an output
* common-mode step reaches cmfb at once; Cs 0.2 pF moves cmfb towards its steady state by a third a cycle
XCC1 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCC2 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCS1 sb1 sa1 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCS2 sb2 sa2 sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
* low-Vt transmission gates (mid-rail at ss, 1.62 V, 0 C), minimum size
XS1N outp ph1 sa1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1P outp ph1b sa1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2N cmfb ph1 sb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2P cmfb ph1b sb1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3N vcm ph2 sa1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3P vcm ph2b sa1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4N ib ph2 sb1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4P ib ph2b sb1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS5N outn ph1 sa2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS5P outn ph1b sa2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS6N cmfb ph1 sb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS6P cmfb ph1b sb2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS7N vcm ph2 sa2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS7P vcm ph2b sa2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS8N ib ph2 sb2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS8P ib ph2b sb2 vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42
* (no load capacitor of its own: integrator 2's network sets the dominant pole, see the header)
.ends ota2
