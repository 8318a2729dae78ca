* sc1: integrator-1 switches and capacitors of lagoon_dsm (sky130A)
* Input mux (sel: 00 external, 01 shorted, 10 plus half, 11 minus half), CS1 = 2 pF a side in two equal halves
* A and B (5 + 5 units of 0.2 pF), the 1-bit DAC, the 5-bit sign-magnitude trim DAC, CI1 = 8.8 pF a side
* (44 units), reset, and the local gates on vddd (kit sky130_fd_sc_hd cells).
* Wiring only: the local gates are the leaf sc1_gates (kit cells, schematic); the switches and capacitors are
* the leaf sc1_core, the part of integrator 1 that is drawn with OTA1 (layout/).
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
XG sel1 sel0 trim4 trim3 trim2 trim1 trim0 dp dn irst ph1d ph1db ph2d
+ c_ext c_extb c_sh c_shb c_nx c_nxb c_ap c_apb c_am c_amb c_dp c_dpb c_dn c_dnb irstb
+ tp1 tp1b tp2 tp2b trim3b trim2b trim1b trim0b vddd vss sc1_gates
XC ainp ainn vrefp vrefn vcm vcmi vtp vtn
+ c_ext c_extb c_sh c_shb c_nx c_nxb c_ap c_apb c_am c_amb c_dp c_dpb c_dn c_dnb irst irstb
+ tp1 tp1b tp2 tp2b trim3 trim3b trim2 trim2b trim1 trim1b trim0 trim0b
+ ph1 ph1b ph2 ph2b sump sumn outp outn vddd vss sc1_core
* estimated wire load outside the drawn core: x1 from integrator 1 to sc2's CS2 switches (~0.3 mm of metal,
* about 0.05 fF/um); the core's own wiring comes from its extracted layout
cw_outp outp vss 15f
cw_outn outn vss 15f
.ends sc1
