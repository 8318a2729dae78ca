* sc1: integrator-1 switches and capacitors of lagoon_dsm (sky130A)
* Input mux (sel: 00 external, 01 shorted, 10 plus half, 11 minus half), CS1 = 2 pF a side in two equal halves
* A and B (5 + 5 units of 0.2 pF), the 1-bit DAC, the 5-bit sign-magnitude trim DAC, CI1 = 8.8 pF a side
* (44 units), reset, and the local gates on vddd (kit sky130_fd_sc_hd cells).
* a1 = CS1/CI1 = 10/44 = 0.227 (specification: 0.23). Units are cap_mim_m3_1, one instance a unit so that each
* draws its own mismatch; top plate (c0) on the switched top node or summing node, bottom plate (c1, more
* parasitic to substrate) on the driven side.
* Phase 1 (ph1, ph1d): CS1 top plates at vcmi, bottom plates sample the selected input; ph1 opens before
* ph1d (bottom-plate sampling), so only the top switch's charge, which is signal independent, is kept.
* Phase 2 (ph2, ph2d): top plates on the summing nodes, bottom plates at VREFP/VREFN as the latched decision
* says (dp = 1: p side VREFP, n side VREFN). Charge balance gives, per side,
*   x1p[n+1] = x1p[n] + CS1/CI1 (vin_p - vdac_p), i.e. x1 += a1 (u - y VFS) differentially,
* with sump on OTA1's inverting input and CI1 from sump to outp (sumn/outn likewise).
* Half reference (architecture.md "Input mux"): plus half: half A samples VREFP on p and VREFN on n, half B
* vcm: a differential input of +(VREFP-VREFN)/2 = +0.45 V, exact to unit matching. Minus half swaps A.
* Trim DAC (DR-8): trim4 = sign (0: positive), trim3..0 = magnitude, groups of 8, 4, 2, 1 units of 12.5 fF
* a side, top plates with CS1's (so they switch exactly as CS1), bottom plates through a static switch either
* to the moving node tq (vtp in one phase, vtn in the other; opposite on the two sides) or parked on vtn
* (no charge). Step = 2 Cu (vtp - vtn) / CS1 = 2 x 12.5 fF x 0.1 V / 2 pF = 1.25 mV input-referred; a
* positive code adds a positive input.
* Reset (irst): summing nodes to vcmi and the two outputs shorted to each other (L-4): CI1 keeps no
* differential charge and OTA1's SC CMFB keeps the output common mode at vcm; no switch ties an output to a tap.
* Switches: low-Vt TGs (tgl) off the summing node, standard-Vt TGs (tgs) on it (DR-6).
.subckt sc1 ainp ainn vrefp vrefn vcm vcmi vtp vtn sel1 sel0 trim4 trim3 trim2 trim1 trim0 dp dn irst
+ ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db sump sumn outp outn vddd vss

* ---- local gates (kit cells on vddd) ----
XGS1B sel1 vss vss vddd vddd sel1b sky130_fd_sc_hd__inv_1
XGS0B sel0 vss vss vddd vddd sel0b sky130_fd_sc_hd__inv_1
XGEXT sel1 sel0 vss vss vddd vddd ext sky130_fd_sc_hd__nor2_1
* c_ext = ph1d & external; c_sh = ph1d & shorted; c_nx = ph1d & not external (half B parks on vcm)
XGCEX ph1db sel1 sel0 vss vss vddd vddd c_ext sky130_fd_sc_hd__nor3_1
XGCSH ph1db sel1 sel0b vss vss vddd vddd c_sh sky130_fd_sc_hd__nor3_1
XGCNX ph1db ext vss vss vddd vddd c_nx sky130_fd_sc_hd__nor2_1
XGPLS ph1db sel1b sel0 vss vss vddd vddd plus_d sky130_fd_sc_hd__nor3_1
XGMIN ph1db sel1b sel0b vss vss vddd vddd minus_d sky130_fd_sc_hd__nor3_1
* c_ap: half A to VREFP on p / VREFN on n: plus half in phase 1, or decision 1 in phase 2 (c_am the mirror)
XGCAP ph2d dp plus_d vss vss vddd vddd c_ap sky130_fd_sc_hd__a21o_1
XGCAM ph2d dn minus_d vss vss vddd vddd c_am sky130_fd_sc_hd__a21o_1
XGCDP ph2d dp vss vss vddd vddd c_dp sky130_fd_sc_hd__and2_1
XGCDN ph2d dn vss vss vddd vddd c_dn sky130_fd_sc_hd__and2_1
XICEX c_ext vss vss vddd vddd c_extb sky130_fd_sc_hd__inv_1
XICSH c_sh vss vss vddd vddd c_shb sky130_fd_sc_hd__inv_1
XICNX c_nx vss vss vddd vddd c_nxb sky130_fd_sc_hd__inv_1
XICAP c_ap vss vss vddd vddd c_apb sky130_fd_sc_hd__inv_1
XICAM c_am vss vss vddd vddd c_amb sky130_fd_sc_hd__inv_1
XICDP c_dp vss vss vddd vddd c_dpb sky130_fd_sc_hd__inv_1
XICDN c_dn vss vss vddd vddd c_dnb sky130_fd_sc_hd__inv_1
XIRST irst vss vss vddd vddd irstb sky130_fd_sc_hd__inv_1
* trim phases: P1 = positive & ph1d | negative & ph2d (tq_p at vtp), P2 the other way round (tq_p at vtn)
XIT4 trim4 vss vss vddd vddd tpos sky130_fd_sc_hd__inv_1
XGP1 tpos ph1d trim4 ph2d vss vss vddd vddd tp1 sky130_fd_sc_hd__a22o_1
XGP2 tpos ph2d trim4 ph1d vss vss vddd vddd tp2 sky130_fd_sc_hd__a22o_1
XIP1 tp1 vss vss vddd vddd tp1b sky130_fd_sc_hd__inv_1
XIP2 tp2 vss vss vddd vddd tp2b sky130_fd_sc_hd__inv_1
XIT3 trim3 vss vss vddd vddd trim3b sky130_fd_sc_hd__inv_1
XIT2 trim2 vss vss vddd vddd trim2b sky130_fd_sc_hd__inv_1
XIT1 trim1 vss vss vddd vddd trim1b sky130_fd_sc_hd__inv_1
XIT0 trim0 vss vss vddd vddd trim0b sky130_fd_sc_hd__inv_1

* ---- half A bottom plates ----
XSAP1 bpa_p ainp c_ext c_extb vddd vss tgl
XSAP2 bpa_p vcm c_sh c_shb vddd vss tgl
XSAP3 bpa_p vrefp c_ap c_apb vddd vss tgl
XSAP4 bpa_p vrefn c_am c_amb vddd vss tgl
XSAN1 bpa_n ainn c_ext c_extb vddd vss tgl
XSAN2 bpa_n vcm c_sh c_shb vddd vss tgl
XSAN3 bpa_n vrefn c_ap c_apb vddd vss tgl
XSAN4 bpa_n vrefp c_am c_amb vddd vss tgl
* ---- half B bottom plates ----
XSBP1 bpb_p ainp c_ext c_extb vddd vss tgl
XSBP2 bpb_p vcm c_nx c_nxb vddd vss tgl
XSBP3 bpb_p vrefp c_dp c_dpb vddd vss tgl
XSBP4 bpb_p vrefn c_dn c_dnb vddd vss tgl
XSBN1 bpb_n ainn c_ext c_extb vddd vss tgl
XSBN2 bpb_n vcm c_nx c_nxb vddd vss tgl
XSBN3 bpb_n vrefn c_dp c_dpb vddd vss tgl
XSBN4 bpb_n vrefp c_dn c_dnb vddd vss tgl
* ---- top plates: vcmi in phase 1 (low-Vt: both sides sit at vcmi, so it leaks nothing into the summing
* node), summing node in phase 2 (standard-Vt) ----
XSTP1 tp_p vcmi ph1 ph1b vddd vss tgl
XSTN1 tp_n vcmi ph1 ph1b vddd vss tgl
XSTP2 tp_p sump ph2 ph2b vddd vss tgs
XSTN2 tp_n sumn ph2 ph2b vddd vss tgs
* ---- reset (DR-7) ----
XSRP1 sump vcmi irst irstb vddd vss tgs
XSRN1 sumn vcmi irst irstb vddd vss tgs
XSRO outp outn irst irstb vddd vss tgl
* ---- trim DAC moving nodes ----
XSQP1 tq_p vtp tp1 tp1b vddd vss tgl
XSQP2 tq_p vtn tp2 tp2b vddd vss tgl
XSQN1 tq_n vtp tp2 tp2b vddd vss tgl
XSQN2 tq_n vtn tp1 tp1b vddd vss tgl
* ---- trim groups: static switches, on the moving node when the bit is set, parked on vtn when not ----
XSG3p1 tb3_p tq_p trim3 trim3b vddd vss tgl
XSG3p2 tb3_p vtn trim3b trim3 vddd vss tgl
XSG3n1 tb3_n tq_n trim3 trim3b vddd vss tgl
XSG3n2 tb3_n vtn trim3b trim3 vddd vss tgl
XSG2p1 tb2_p tq_p trim2 trim2b vddd vss tgl
XSG2p2 tb2_p vtn trim2b trim2 vddd vss tgl
XSG2n1 tb2_n tq_n trim2 trim2b vddd vss tgl
XSG2n2 tb2_n vtn trim2b trim2 vddd vss tgl
XSG1p1 tb1_p tq_p trim1 trim1b vddd vss tgl
XSG1p2 tb1_p vtn trim1b trim1 vddd vss tgl
XSG1n1 tb1_n tq_n trim1 trim1b vddd vss tgl
XSG1n2 tb1_n vtn trim1b trim1 vddd vss tgl
XSG0p1 tb0_p tq_p trim0 trim0b vddd vss tgl
XSG0p2 tb0_p vtn trim0b trim0 vddd vss tgl
XSG0n1 tb0_n tq_n trim0 trim0b vddd vss tgl
XSG0n2 tb0_n vtn trim0b trim0 vddd vss tgl

* ---- CS1: 5 + 5 units of 0.2 pF a side; (9.85 + 0.15 edge)^2 um^2 x 2 fF/um^2 = 200 fF ----
XCSAp1 tp_p bpa_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSAp2 tp_p bpa_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSAp3 tp_p bpa_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSAp4 tp_p bpa_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSAp5 tp_p bpa_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSBp1 tp_p bpb_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSBp2 tp_p bpb_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSBp3 tp_p bpb_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSBp4 tp_p bpb_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSBp5 tp_p bpb_p sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSAn1 tp_n bpa_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSAn2 tp_n bpa_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSAn3 tp_n bpa_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSAn4 tp_n bpa_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSAn5 tp_n bpa_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSBn1 tp_n bpb_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSBn2 tp_n bpb_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSBn3 tp_n bpb_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSBn4 tp_n bpb_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCSBn5 tp_n bpb_n sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* ---- CI1: 44 units of 0.2 pF a side (8.8 pF), top plate on the summing node ----
XCIp1 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp2 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp3 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp4 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp5 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp6 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp7 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp8 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp9 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp10 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp11 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp12 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp13 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp14 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp15 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp16 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp17 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp18 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp19 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp20 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp21 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp22 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp23 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp24 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp25 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp26 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp27 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp28 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp29 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp30 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp31 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp32 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp33 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp34 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp35 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp36 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp37 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp38 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp39 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp40 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp41 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp42 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp43 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIp44 sump outp sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn7 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn8 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn9 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn10 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn11 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn12 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn13 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn14 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn15 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn16 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn17 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn18 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn19 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn20 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn21 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn22 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn23 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn24 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn25 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn26 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn27 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn28 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn29 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn30 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn31 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn32 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn33 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn34 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn35 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn36 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn37 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn38 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn39 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn40 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn41 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn42 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn43 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
XCIn44 sumn outn sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* ---- trim units: 12.5 fF each, (2.35 + 0.15)^2 um^2 x 2 fF/um^2; groups of 8, 4, 2, 1 a side ----
XCT3p1 tp_p tb3_p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT3p2 tp_p tb3_p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT3p3 tp_p tb3_p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT3p4 tp_p tb3_p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT3p5 tp_p tb3_p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT3p6 tp_p tb3_p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT3p7 tp_p tb3_p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT3p8 tp_p tb3_p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT2p1 tp_p tb2_p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT2p2 tp_p tb2_p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT2p3 tp_p tb2_p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT2p4 tp_p tb2_p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT1p1 tp_p tb1_p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT1p2 tp_p tb1_p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT0p1 tp_p tb0_p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT3n1 tp_n tb3_n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT3n2 tp_n tb3_n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT3n3 tp_n tb3_n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT3n4 tp_n tb3_n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT3n5 tp_n tb3_n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT3n6 tp_n tb3_n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT3n7 tp_n tb3_n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT3n8 tp_n tb3_n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT2n1 tp_n tb2_n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT2n2 tp_n tb2_n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT2n3 tp_n tb2_n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT2n4 tp_n tb2_n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT1n1 tp_n tb1_n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT1n2 tp_n tb1_n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
XCT0n1 tp_n tb0_n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35

* ---- estimated wire loads (no layout yet): metal over field, about 0.05 fF/um ----
* summing node: CI1 and CS1 top wiring across the array plus the OTA gate lead, ~1 mm
cw_sump sump vss 50f
cw_sumn sumn vss 50f
* CS1 top node: array wiring ~0.6 mm
cw_tpp tp_p vss 30f
cw_tpn tp_n vss 30f
* bottom plates: M3 bottom plate to substrate (~0.03 fF/um2 over 500 um2) plus wiring
cw_bpap bpa_p vss 20f
cw_bpan bpa_n vss 20f
cw_bpbp bpb_p vss 20f
cw_bpbn bpb_n vss 20f
* outputs: CI1 bottom plates (44 x 100 um2 x 0.03 fF/um2 = 130 fF) plus routing to sc2 and OTA1
cw_outp outp vss 150f
cw_outn outn vss 150f
.ends sc1
