* sc2_gates: the local gates of integrator 2's switches (sky130A kit cells on vddd, schematic)
* Gate the decision dp/dn into phase 2 (the DAC's bottom-plate switches of CS2) and complement it and the reset
* for the transmission gates of sc2_core (c: nfet gate, cb: pfet gate). circuits/sc2.spice has the charge equations.
.subckt sc2_gates dp dn irst ph2d c_dp c_dpb c_dn c_dnb irstb vddd vss
XGCDP ph2d dp vss vss vddd vddd c_dp sky130_fd_sc_hd__and2_1
XGCDN ph2d dn vss vss vddd vddd c_dn sky130_fd_sc_hd__and2_1
XICDP c_dp vss vss vddd vddd c_dpb sky130_fd_sc_hd__inv_1
XICDN c_dn vss vss vddd vddd c_dnb sky130_fd_sc_hd__inv_1
XIRST irst vss vss vddd vddd irstb sky130_fd_sc_hd__inv_1
.ends sc2_gates
