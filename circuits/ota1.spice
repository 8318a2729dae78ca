* ota1: integrator-1 OTA of lagoon_dsm (SKY130, schematic).
* Fully differential two-stage load-compensated OTA, no Miller capacitor, after "A 2.1 uW 80 dB SNR DT
* delta-sigma modulator for medical implant devices in 65 nm CMOS" (Fazli Yeknami and Alvandpour, 2013),
* section 3.1, Fig. 5. The integrator load sets the dominant pole; node x (first-stage output) is the
* only other pole, kept above 3x the loop crossover on both phase networks.
*  - first stage: low-Vt pmos pair, long nmos current-source loads; triode devices M2/M2b from each x to
*    node c set the low differential gain (A1 = gm1*R2, 0.68 to 0.74 over tt, ss_cold, ff_hot in
*    benches/ota1_ac.sp, schematic) and tie the common mode of x to c: the continuous-time CMFB of the first
*    stage. c is held at vbn, the gate voltage of a replica of the gain devices at one unit, by a flipped
*    voltage follower (low impedance, sinks any load mismatch).
*  - second stage: class A, cascoded low-Vt nmos gain devices (20 copies of the replica a side; x sits
*    about Vt/4 above vbn, carried there by the first stage's surplus unit through R2, so they ask about
*    24 units), pmos pull-ups (26 units at vbp) whose gates are the SC-CMFB node cmfb.
*  - SC CMFB on the second stage: Cc 0.1 pF from each output to cmfb; Cs 0.6 pF across vcm..vbp in ph2
*    and out..cmfb in ph1. Steady state: cmfb - outcm = vbp - vcm, so the pull-ups carry what the gain
*    devices ask with the outputs at vcm (a few mV of cmfb above vbp for the 24/26 ratio). The loop is
*    one gain stage (pull-ups into the output node), with no slow internal node.
*  - stability (DR-4, L-5), benches/ota1_ac.sp on the extracted layout (layout/ota1.py), 100 nA into the
*    bias pin, tt / ss_cold / ff_hot: differential margin 78.0 / 81.7 / 73.8 deg, common-mode loops at
*    least 56.9 / 58.0 / 52.4 deg, node-x pole 4.27 / 4.85 / 3.57 times the loop crossover (the lesser
*    network), unity gain on the phase-2 load 1.75 / 1.48 / 1.96 MHz, gain 51.6 / 50.3 / 52.2 dB.
* V(outp)-V(outn) = +A*(V(inp)-V(inn)).  Input common mode (vcmi) 0.6 V; output common mode = vcm (0.9 V).
* ib: the bias block sinks one unit out of this pin: 52.5 nA at tt with 100 nA into the bias pin (its output
*     drains sit at this diode, above its own diode's drain, so it gives a little over half the pin current),
*     35.6 to 70.1 nA over the 70 to 130 nA bias range and the corners (benches/int1_cm.sp's ib1_na figures);
*     MB (diode) makes vbp on the ib net.
* vdda current: 1 (ref) + 5 (tail) + 1 (replica stack) + 1 (load bias) + 2 (follower) + 2 x ~24 = ~58
*     units: 3.15 / 3.03 / 3.30 uA at tt / ss_cold / ff_hot with 100 nA into the bias pin
*     (benches/ota1_ac.sp, extracted layout).
* nf: every device's fingers as layout/ota1.py draws them: the kit's models are binned on a finger's width
* (W/nf), so the schematic simulates the drawn devices and differs from the extraction only by its wiring.
.subckt ota1 inp inn outp outn vcm ib ph1 ph1b ph2 ph2b vdda vss
* ---------- bias: pmos unit = pfet_01v8 W=2 L=1 (one finger, the pull-ups' finger) at one unit of current;
* drawn as islands in one row, interleaved, all in one orientation (layout/ota1.py, band B1; R-8) ----------
XMB ib ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbp decoupling, bottom plate on vss: 1 pF takes the SC CMFB's Cs refresh charge and the tail's kicks. On
* vss, not vdda (review finding R-2): at power-up the ramping vdda no longer drags vbp up with it, so vbp
* starts low and the diode MB, which sources freely, pulls it to its level in a few us; on vdda, vbp started
* near vdda and only the bias unit (35 to 71 nA) could pull it down, through about 3.5 pF with the Cs refresh:
* 25 to 30 us, then vn4 charged behind it, and at 35 nA, ss_cold the first integration was right only with
* irst ending 58 us or more after the bias became valid (benches/core_a1.sp's reset moved in a scratch run,
* extracted). Now 6 us is enough (core_a1_early_ib70). The price: vbp holds to vss, not vdda, at high
* frequency, so vdda noise reaches the pmos sources as common-mode current, which both CMFBs take.
XCB ib vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* ---------- first stage ----------
* tail: 5 units (~0.3 uA)
XM0 ns ib vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=1 nf=5 ad=2.9 as=2.9 pd=25.8 ps=25.8
* input pair: low-Vt pmos (headroom at 1.62 V with vcmi 0.6 V; low flicker), 20 um2 a side; W/L 12.8
* keeps it in weak inversion, so gm1 ~ I1/(n Vt) follows temperature as R2 does (A1 steady over corners)
XM1 x1 inp ns vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1.25 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XM1B x2 inn ns vdda sky130_fd_pr__pfet_01v8_lvt w=16 l=1.25 nf=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* loads: 4 long nmos units (W=1 L=20) a side at half a unit each: 80 um2 for flicker, gm4 < gm1,
* narrow drains so node x stays light; bias diode M4D = 2 units on one unit of current. The loads take
* 4 of the tail's 5 units: the fifth unit always flows through M2/M2b into c, where MS and MFB sink it,
* so the follower never has to source, whatever the sign of the pair/load mismatch (with the loads at 5
* units, 3 of the offset bench's 6 mismatch samples at tt pulled c to 0.11 V and the OTA died)
XM4D_1 vn4 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4D_2 vn4 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMB4 vn4 ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM4_1 x1 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_2 x1 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_3 x1 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4_4 x1 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4B_1 x2 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4B_2 x2 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4B_3 x2 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4B_4 x2 vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* triode devices: x to c, gate vgf (= c + Vgs of the follower copy), so R2 ~ Vt/(2 units) tracks gm1.
* W = 6 um (L-5): node x's pole over the loop crossover goes as 1/R2^2 while the unity gain goes as R2.
* W = 5 um gave 3.4x at ff_hot on the schematic but 2.30 to 2.84x on the extracted layout, whose
* interleaved gain copies, common-centroid loads and quad add about 20 fF a side to x; W = 6 um gives
* 5.4x (schematic, ff_hot) with 1.78 MHz of unity gain at ss_cold (benches/ota1_ac.sp). Their channel is
* part of node x's capacitance.
XM2 x1 vgf c vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM2B x2 vgf c vss sky130_fd_pr__nfet_01v8 w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* replica stack, one unit: M5R = one finger of M5 under its own cascode M5CR (same drain voltage as the
* gain devices, so x's common mode lands on vbn), MFR on top gives vgf = vbn + Vgs: the triode devices
* see the Vgs of a weakly inverted device carrying one unit, so R2 ~ Vt/(2 units) tracks gm1 ~ I1/(n Vt)
XMBR vgf ib vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFR vgf vgf vbn vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.35 ad=0.73 as=0.73 pd=5.58 ps=5.58
XM5CR vbn vn4 c1r vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5R c1r vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* flipped voltage follower: MBF gives 2 units; c = vgf - Vgs(MF) = vbn, since MF runs at MFR's current
* density (2 units on 5 um, 1 unit on 2.5 um). Low output resistance (MFB closes a local loop), so the
* common-mode pole of x stays near the differential one; MFB long so that MF keeps ~0.2 V of drain headroom.
* Its loop: MF (common gate, c -> fd) then MFB (fd -> c). Node c carries x's common-mode capacitance through
* M2/M2b, so its pole gm(MF)/C(c) is low; with MF and MFB at equal current (the first cut: 0.4 unit) the
* crossover gm(MFB)/C(fd) sat above it and the margin was 6 deg (tt) and 3 deg (ss_cold) in
* benches/ota1_ac.sp. A large capacitor on fd (0.5 pF) gave 90 deg but a 170 kHz loop that slews at
* 40 mV/us; benches/int1_cm.sp then lost the output common mode (640 mV). A sink MS of 1.5 units on vn4
* with MFB at 0.5 unit gave 69 deg, but the offset bench's mismatch samples showed that MFB's 0.5 unit is
* all the margin there is against the vn4 group (loads and MS) drawing more than the pmos group (tail and
* MBF): 4 of 6 samples at tt pulled c to 0.11 V. Here MS is 1 unit, so MFB runs at 2 units (MF's 2 plus
* the pair's surplus unit, less MS) and takes up to 40 % of mismatch between the groups; CF is 0.2 pF, so
* that the crossover gm(MFB)/CF stays where the 0.5-unit MFB and 50 fF put it, well under node c's pole
* (common-mode margin at least 65 deg at tt, ss_cold and ff_hot in benches/ota1_ac.sp and ota2_ac.sp).
XMBF fd ib vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
XMF fd vgf c vss sky130_fd_pr__nfet_01v8 w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMFB c fd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCF fd vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* MS: c's sink, 2 load units (W=1 L=20 at vn4, half a unit each: 1 unit) beside the loads, at x's drain
* voltage: MF's 2 units plus the pair's surplus unit, less MS, leave MFB 2 units
XMS_1 c vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS_2 c vn4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---------- second stage (class A) ----------
* gain devices: low-Vt nmos, 20 copies of M5R a side at about 1.2 units each (weak inversion; about
* 1.3 uA a side at tt, 1.25 at ss_cold with 100 nA into the bias pin: benches/ota1_ac.sp's supply current
* less the first stage's 10 units; DR-3 asked 1.4 uA of pull-up a side, and benches/ota1_step.sp checks the
* charge error that slewing leaves); short L keeps x light (the cascode supplies the output
* resistance). Separate instances: a multi-finger device does not keep its ratio to a one-finger replica
* over the kit's corners
XM5_1 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_2 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_3 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_4 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_5 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_6 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_7 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_8 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_9 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_10 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_11 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_12 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_13 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_14 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_15 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_16 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_17 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_18 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_19 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5_20 c1 x1 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_1 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_2 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_3 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_4 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_5 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_6 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_7 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_8 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_9 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_10 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_11 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_12 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_13 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_14 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_15 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_16 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_17 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_18 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_19 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5B_20 c2 x2 vss vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.35 ad=0.145 as=0.145 pd=1.58 ps=1.58
* cascodes (gate vn4): output resistance; ~0.2 V left across the gain devices
XM5C outp vn4 c1 vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.5 nf=4 ad=3.63 as=3.63 pd=25.58 ps=25.58
XM5CB outn vn4 c2 vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.5 nf=4 ad=3.63 as=3.63 pd=25.58 ps=25.58
* pull-ups: 26 units a side at vbp (about two more than the gain devices ask); L=1 for ro at 0.2 V headroom. Gates
* on the SC-CMFB node: they carry exactly what the gain devices ask (about 1.3 uA a side at tt, DR-3)
XM6 outp cmfb vdda vdda sky130_fd_pr__pfet_01v8 w=52 l=1 nf=26 ad=15.1 as=15.1 pd=104.5 ps=104.5
XM6B outn cmfb vdda vdda sky130_fd_pr__pfet_01v8 w=52 l=1 nf=26 ad=15.1 as=15.1 pd=104.5 ps=104.5
* ---------- switched-capacitor CMFB on the second stage (MIM top plate first) ----------
* Cc 0.1 pF (6.92 um square) beside the pull-ups' gates (~0.2 pF both sides): about half of an output
* common-mode step reaches cmfb at once. Cs 0.6 pF (17.2 um square): sits across the outputs (through the
* common-mode node cmfb) in phase 1 only, so it is a phase-1-only differential load that lowers the phase-1
* crossover (L-5: 0.2 pF gave a node-x pole only 3.7x that crossover at ff_hot) without slowing phase 2
XCC1 cmfb outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCC2 cmfb outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCS1 sb1 sa1 sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
XCS2 sb2 sa2 sky130_fd_pr__cap_mim_m3_1 w=17.2 l=17.2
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
.ends ota1
