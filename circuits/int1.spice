* int1: integrator 1 of lagoon_dsm as drawn (sky130A): sc1_core (CS1 halves A and B, CI1, trim DAC units and their
* switches) with OTA1. Wiring only; the layout of this level is the drawn core (layout/, signoff/core.toml).
* The local gates (circuits/sc1_gates.spice) stay schematic outside it and drive every control with its
* complement. sump/sumn go to OTA1's inverting/non-inverting inputs: CI1 closes negative feedback
* (circuits/lagoon_dsm.spice wires the same through circuits/sc1.spice).
.subckt int1 ainp ainn vrefp vrefn vcm vcmi vtp vtn
+ c_ext c_extb c_sh c_shb c_nx c_nxb c_ap c_apb c_am c_amb c_dp c_dpb c_dn c_dnb irst irstb
+ tp1 tp1b tp2 tp2b trim3 trim3b trim2 trim2b trim1 trim1b trim0 trim0b
+ ph1 ph1b ph2 ph2b ib x1p x1n vdda vddd vss
XC ainp ainn vrefp vrefn vcm vcmi vtp vtn
+ c_ext c_extb c_sh c_shb c_nx c_nxb c_ap c_apb c_am c_amb c_dp c_dpb c_dn c_dnb irst irstb
+ tp1 tp1b tp2 tp2b trim3 trim3b trim2 trim2b trim1 trim1b trim0 trim0b
+ ph1 ph1b ph2 ph2b sump sumn x1p x1n vddd vss sc1_core
XOTA sumn sump x1p x1n vcm ib ph1 ph1b ph2 ph2b vdda vss ota1
.ends int1
