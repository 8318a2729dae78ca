* int2: integrator 2 of lagoon_dsm as drawn (sky130A): sc2_core (CS2, CI2 and their switches) with OTA2. Wiring
* only; the layout of this level is layout/int2.py (signoff/int2.toml). The local gates (circuits/sc2_gates.spice)
* stay schematic outside it and drive every control with its complement. sump/sumn go to OTA2's inverting/
* non-inverting inputs: CI2 closes negative feedback (circuits/lagoon_dsm.spice wires the same through
* circuits/sc2.spice).
.subckt int2 vinp vinn vrefp vrefn vcm vcmi ph1d ph1db c_dp c_dpb c_dn c_dnb irst irstb
+ ph1 ph1b ph2 ph2b ib x2p x2n vdda vddd vss
XC vinp vinn vrefp vrefn vcmi ph1d ph1db c_dp c_dpb c_dn c_dnb irst irstb
+ ph1 ph1b ph2 ph2b sump sumn x2p x2n vddd vss sc2_core
XOTA sumn sump x2p x2n vcm ib ph1 ph1b ph2 ph2b vdda vss ota2
.ends int2
