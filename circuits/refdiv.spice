* refdiv: reference divider of lagoon_dsm (sky130A)
* A string of 18 equal res_high_po units between the bench references VREFP (1.35 V) and VREFN (0.45 V):
* each unit drops 50 mV at 0.4 uA (budget <= 0.5 uA from the references, architecture.md "Budgets").
* Taps are ratios of equal units, so they track the references and match to the unit mismatch
* (res_high_po 2.06 %/sqrt(um2); 0.35 x 125 um units: 0.31 % a unit, 0.1 % on a 9-unit tap).
*   vtp  = vrefn + 10/18 * 0.9 V = 0.95 V   (trim DAC high tap)
*   vcm  = vrefn +  9/18 * 0.9 V = 0.90 V   (output common mode, CS1 half B, shorted input)
*   vtn  = vrefn +  8/18 * 0.9 V = 0.85 V   (trim DAC low tap)
*   vcmi = vrefn +  3/18 * 0.9 V = 0.60 V   (OTA1/OTA2 input common mode: the summing nodes; their
*                                            low-Vt pmos pairs keep headroom at 1.62 V with 0.6 V)
* vtp-vtn source resistance: 2 units || 16 units = 250k || 2M = 222 kOhm (DR-8 asks <= 220 kOhm at the
* extremes of res; the 2 % sag at code 15 is inside the trim step window). Each tap is decoupled by MIM
* so that the trim units' and CS1's switched charge is taken from the capacitor, not the string.
* Unit: res_high_po w = 0.35 um, l = 125 um: rbody = 325 Ohm/sq x 125.2/0.326 = 125 kOhm, heads ~1.4 kOhm
* (two 0.7 kOhm contacts). Body and heads are linear kit resistors with their temperature coefficient, and
* they make noise in .noise. The first cut used res_xhigh_po (0.35 x 17 um at 2 kOhm/sq): its body is an
* expression resistor whose voltage coefficient turns its resistance negative above about 117 V across it,
* and at ff, 1.98 V, 70 C one transient of the offset bench accepted a Newton step that left two of its
* internal nodes at +-35 MV, vcmi at -0.8 V, for the rest of the run (doc/design-notes.md). Poly over field;
* the body terminal b is vss (the substrate under it). Area ~45 x 45 um as a meander.
.subckt refdiv vrefp vrefn vcm vcmi vtp vtn vss
* upper 8 units: vrefp .. vtp (0.40 V)
XRU1 vrefp ru1 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRU2 ru1 ru2 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRU3 ru2 ru3 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRU4 ru3 ru4 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRU5 ru4 ru5 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRU6 ru5 ru6 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRU7 ru6 ru7 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRU8 ru7 vtp vss sky130_fd_pr__res_high_po w=0.35 l=125
* middle: vtp .. vcm .. vtn (50 mV a unit)
XRM1 vtp vcm vss sky130_fd_pr__res_high_po w=0.35 l=125
XRM2 vcm vtn vss sky130_fd_pr__res_high_po w=0.35 l=125
* lower 8 units: vtn .. vrefn (0.40 V); vcmi is the tap three units above vrefn
XRL1 vtn rl1 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRL2 rl1 rl2 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRL3 rl2 rl3 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRL4 rl3 rl4 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRL5 rl4 vcmi vss sky130_fd_pr__res_high_po w=0.35 l=125
XRL6 vcmi rl6 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRL7 rl6 rl7 vss sky130_fd_pr__res_high_po w=0.35 l=125
XRL8 rl7 vrefn vss sky130_fd_pr__res_high_po w=0.35 l=125
* decoupling: 2 pF a tap (two 1 pF units of 22.4 um square). The 19 fC that trim code 15 moves a cycle
* dips vtp by ~10 mV at the switch; the string recovers it with tau = 222 kOhm x 2 pF = 0.44 us, four time
* constants before phase 2 ends. vcm and vcmi take the switched common-mode charge of CS1 and CS2.
XCTP1 vtp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCTP2 vtp vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCTN1 vtn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCTN2 vtn vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCCM1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCCM2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCCI1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCCI2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
.ends refdiv
