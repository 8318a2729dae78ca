* sc1_core: integrator 1's switches and capacitors (sky130A): the part of sc1 drawn with OTA1 (layout/).
* CS1 in halves A and B (5 + 5 units of 0.2 pF a side), CI1 (44 units a side), the trim DAC's 15 units a side,
* the bottom-plate, top-plate, reset and trim switches (tgl off the summing node, tgs on it, DR-6). Controls
* come from sc1_gates with their complements. circuits/sc1.spice has the charge equations.
* Drawn by layout/sc1_core.py: its wiring comes from the extracted layout (signoff/lagoon.toml's layout key),
* so this netlist carries no estimated wire loads.
.subckt sc1_core ainp ainn vrefp vrefn vcm vcmi vtp vtn
+ c_ext c_extb c_sh c_shb c_nx c_nxb c_ap c_apb c_am c_amb c_dp c_dpb c_dn c_dnb irst irstb
+ tp1 tp1b tp2 tp2b trim3 trim3b trim2 trim2b trim1 trim1b trim0 trim0b
+ ph1 ph1b ph2 ph2b sump sumn outp outn vddd vss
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

.ends sc1_core
