* sc2_core: integrator 2's switches and capacitors (sky130A): the part of sc2 drawn with OTA2 (layout/).
* CS2 (3 units of 0.1 pF a side), CI2 (10 units a side), the bottom-plate, top-plate and reset switches (tgl off
* the summing node, tgs on it, DR-6). Controls come from sc2_gates with their complements; ph1d/ph1db and the
* clock phases from clkgen. circuits/sc2.spice has the charge equations.
* Drawn by layout/sc2_core.py: its wiring comes from the extracted layout (signoff/lagoon.toml's layout key),
* so this netlist carries no estimated wire loads.
.subckt sc2_core vinp vinn vrefp vrefn vcmi ph1d ph1db c_dp c_dpb c_dn c_dnb irst irstb
+ ph1 ph1b ph2 ph2b sump sumn outp outn vddd vss
* ---- bottom plates: x1 in phase 1 (ph1d: after the top plates open), the DAC's reference in phase 2 ----
XSBP1 bp_p vinp ph1d ph1db vddd vss tgl
XSBP2 bp_p vrefp c_dp c_dpb vddd vss tgl
XSBP3 bp_p vrefn c_dn c_dnb vddd vss tgl
XSBN1 bp_n vinn ph1d ph1db vddd vss tgl
XSBN2 bp_n vrefn c_dp c_dpb vddd vss tgl
XSBN3 bp_n vrefp c_dn c_dnb vddd vss tgl
* ---- top plates: vcmi in phase 1 (low-Vt), summing node in phase 2 (standard-Vt) ----
XSTP1 tp_p vcmi ph1 ph1b vddd vss tgl
XSTN1 tp_n vcmi ph1 ph1b vddd vss tgl
XSTP2 tp_p sump ph2 ph2b vddd vss tgs
XSTN2 tp_n sumn ph2 ph2b vddd vss tgs
* ---- reset (DR-7) ----
XSRP1 sump vcmi irst irstb vddd vss tgs
XSRN1 sumn vcmi irst irstb vddd vss tgs
XSRO outp outn irst irstb vddd vss tgl

* ---- CS2: 3 units of 0.1 pF a side; (6.92 + 0.15)^2 um^2 x 2 fF/um^2 = 100 fF ----
XCSp1 tp_p bp_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSp2 tp_p bp_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSp3 tp_p bp_p sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSn1 tp_n bp_n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSn2 tp_n bp_n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCSn3 tp_n bp_n sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92

* ---- CI2: 10 units of 0.1 pF a side (1 pF), top plate on the summing node ----
XCIp1 sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp2 sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp3 sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp4 sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp5 sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp6 sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp7 sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp8 sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp9 sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIp10 sump outp sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn7 sumn outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn8 sumn outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn9 sumn outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
XCIn10 sumn outn sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends sc2_core
