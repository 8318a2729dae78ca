* sc2: integrator-2 switches and capacitors of lagoon_dsm (sky130A)
* CS2 = 0.3 pF a side (3 units of 0.1 pF), CI2 = 1 pF a side (10 units): a2 = CS2/CI2 = 0.3.
* Phase 1: CS2 samples integrator 1's output (vinp/vinn, held by CI1 in phase 1) bottom plate, top plate at
* vcmi. Phase 2: bottom plates at VREFP/VREFN as the decision says, top plates on the summing nodes:
*   x2 += a2 (x1 - y VFS)   (sump on OTA2's inverting input, CI2 from sump to outp).
* Reset (irst): summing nodes to vcmi, the two outputs shorted to each other (L-4: no switch ties an
* OTA output to a tap; OTA2's SC CMFB keeps the common mode). Same switch rules as sc1 (DR-6).
* Wiring only: the local gates are the leaf sc2_gates (kit cells, schematic); the switches and capacitors are
* the leaf sc2_core, the part of integrator 2 that is drawn with OTA2 (layout/). vcm is not used here (the
* port is kept so that circuits/lagoon_dsm.spice wires sc1 and sc2 alike).
.subckt sc2 vinp vinn vrefp vrefn vcm vcmi dp dn irst ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ sump sumn outp outn vddd vss
XG dp dn irst ph2d c_dp c_dpb c_dn c_dnb irstb vddd vss sc2_gates
XC vinp vinn vrefp vrefn vcmi ph1d ph1db c_dp c_dpb c_dn c_dnb irst irstb
+ ph1 ph1b ph2 ph2b sump sumn outp outn vddd vss sc2_core
* estimated wire load outside the drawn integrator: x2 from OTA2 to the comparator's input (~0.3 mm of metal,
* about 0.05 fF/um); the integrator's own wiring comes from its extracted layout
cw_outp outp vss 15f
cw_outn outn vss 15f
.ends sc2
