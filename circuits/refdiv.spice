* refdiv: reference divider of lagoon_dsm (sky130A)
* A string of 18 equal res_xhigh_po units between the bench references VREFP (1.35 V) and VREFN (0.45 V):
* each unit drops 50 mV at 0.42 uA (budget <= 0.5 uA from the references, architecture.md "Budgets").
* Taps are ratios of equal units, so they track the references and match to the unit mismatch
* (res_xhigh_po 4.64 %/sqrt(um2); 0.35 x 16 um units: 1.96 % a unit, 0.23 % on the 9-unit vcm tap).
*   vtp  = vrefn + 10/18 * 0.9 V = 0.95 V   (trim DAC high tap)
*   vcm  = vrefn +  9/18 * 0.9 V = 0.90 V   (output common mode, CS1 half B, shorted input)
*   vtn  = vrefn +  8/18 * 0.9 V = 0.85 V   (trim DAC low tap)
*   vcmi = vrefn +  3/18 * 0.9 V = 0.60 V   (OTA1/OTA2 input common mode: the summing nodes; their
*                                            low-Vt pmos pairs keep headroom at 1.62 V with 0.6 V)
* Unit: res_xhigh_po w = 0.35 um (narrowest: fewest um2 a kOhm), l = 16 um: rbody = 2 kOhm/sq x 15.94 um /
* 0.271 um (kit's effective width with its narrow-line term) = 117.6 kOhm, two heads 0.1 kOhm each:
* 117.8 kOhm a unit, 2.12 MOhm the string, 0.424 uA at tt (res corners +-15 %: 0.37 to 0.50 uA).
* l = 16 rather than 17: vtp-vtn source resistance 2 units || 16 units = 1.78 x 117.8k = 209 kOhm at tt, under
* DR-8's 220 kOhm (the res_high_po cut had 222 kOhm); at the res-high corner it is 240 kOhm, a 2.2 % sag of the
* trim step at code 15, inside the 1.0 to 1.5 mV step window. Each tap is decoupled by MIM so that the trim
* units' and CS1's switched charge is taken from the capacitor, not the string.
* Simulation of the kit's model (doc/design-notes.md): the body is an expression resistor, rbody (1 - bp2 +
* bp2 sqrt(1 + (bq2 |V| Efac)^2)), bp2 = -0.1228, whose resistance passes through zero at 192 V across a
* 16 um unit and is negative beyond; its internal nodes t1/t2 carry no capacitance. Every deck that holds
* this block nodesets the string's nodes and those internal nodes at their ideal taps at the operating
* point. In ngspice the body has no temperature coefficient (the real one is tc1 = -2.5e-3/K: -11 % at 70 C,
* +6 % at 0 C) and makes no thermal noise in .noise (benches/noise.sp prints both figures; the noise
* estimate carries the string's thermal noise by hand, scripts/noise_total.py). Poly over field; the body
* terminal b is vss (the substrate under it). Area ~30 x 20 um as 18 parallel strips at the kit pitch.
.subckt refdiv vrefp vrefn vcm vcmi vtp vtn vss
* upper 8 units: vrefp .. vtp (0.40 V)
XRU1 vrefp ru1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
XRU2 ru1 ru2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
XRU3 ru2 ru3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
XRU4 ru3 ru4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
XRU5 ru4 ru5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
XRU6 ru5 ru6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
XRU7 ru6 ru7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
XRU8 ru7 vtp vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
* middle: vtp .. vcm .. vtn (50 mV a unit)
XRM1 vtp vcm vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
XRM2 vcm vtn vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
* lower 8 units: vtn .. vrefn (0.40 V); vcmi is the tap three units above vrefn
XRL1 vtn rl1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
XRL2 rl1 rl2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
XRL3 rl2 rl3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
XRL4 rl3 rl4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
XRL5 rl4 vcmi vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
XRL6 vcmi rl6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
XRL7 rl6 rl7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
XRL8 rl7 vrefn vss sky130_fd_pr__res_xhigh_po w=0.35 l=16
* decoupling: 2 pF a tap (two 1 pF units of 22.4 um square). The 19 fC that trim code 15 moves a cycle
* dips vtp by ~10 mV at the switch; the string recovers it with tau = 209 kOhm x 2 pF = 0.42 us, four time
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
