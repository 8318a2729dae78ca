* sc2: integrator-2 switches and capacitors of lagoon_dsm (sky130A)
* CS2 = 0.3 pF a side (3 units of 0.1 pF), CI2 = 1 pF a side (10 units): a2 = CS2/CI2 = 0.3.
* Phase 1: CS2 samples integrator 1's output (vinp/vinn, held by CI1 in phase 1) bottom plate, top plate at
* vcmi. Phase 2: bottom plates at VREFP/VREFN as the decision says, top plates on the summing nodes:
*   x2 += a2 (x1 - y VFS)   (sump on OTA2's inverting input, CI2 from sump to outp).
* Reset (irst): summing nodes to vcmi, the two outputs shorted to each other (L-4: no switch ties an
* OTA output to a tap; OTA2's SC CMFB keeps the common mode). Same switch rules as sc1 (DR-6).
.subckt sc2 vinp vinn vrefp vrefn vcm vcmi dp dn irst ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ sump sumn outp outn vddd vss

* ---- local gates (kit cells on vddd) ----
XGCDP ph2d dp vss vss vddd vddd c_dp sky130_fd_sc_hd__and2_1
XGCDN ph2d dn vss vss vddd vddd c_dn sky130_fd_sc_hd__and2_1
XICDP c_dp vss vss vddd vddd c_dpb sky130_fd_sc_hd__inv_1
XICDN c_dn vss vss vddd vddd c_dnb sky130_fd_sc_hd__inv_1
XIRST irst vss vss vddd vddd irstb sky130_fd_sc_hd__inv_1

* ---- bottom plates ----
XSBP1 bp_p vinp ph1d ph1db vddd vss tgl
XSBP2 bp_p vrefp c_dp c_dpb vddd vss tgl
XSBP3 bp_p vrefn c_dn c_dnb vddd vss tgl
XSBN1 bp_n vinn ph1d ph1db vddd vss tgl
XSBN2 bp_n vrefn c_dp c_dpb vddd vss tgl
XSBN3 bp_n vrefp c_dn c_dnb vddd vss tgl
* ---- top plates ----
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

* ---- estimated wire loads (no layout yet) ----
cw_sump sump vss 20f
cw_sumn sumn vss 20f
cw_tpp tp_p vss 10f
cw_tpn tp_n vss 10f
cw_bpp bp_p vss 10f
cw_bpn bp_n vss 10f
* CI2 bottom plates (10 x 50 um2 x 0.03 fF/um2) plus routing to the comparator
cw_outp outp vss 30f
cw_outn outn vss 30f
.ends sc2
