* sc1_gates: the local gates of integrator 1's switches (sky130A kit cells on vddd, schematic)
* Decode sel1/sel0 (00 external, 01 shorted, 10 plus half, 11 minus half) with the delayed phases into the
* bottom-plate switch controls of CS1's halves A and B, gate the decision dp/dn into phase 2 (the DAC), and make
* the trim DAC's phase pair tp1/tp2 from the sign bit trim4 (circuits/sc1.spice has the charge equations).
* Every control goes out with its complement for the transmission gates of sc1_core (c: nfet gate, cb: pfet
* gate). The trim magnitude bits are static: they and their complements go to the group switches.
.subckt sc1_gates sel1 sel0 trim4 trim3 trim2 trim1 trim0 dp dn irst ph1d ph1db ph2d
+ c_ext c_extb c_sh c_shb c_nx c_nxb c_ap c_apb c_am c_amb c_dp c_dpb c_dn c_dnb irstb
+ tp1 tp1b tp2 tp2b trim3b trim2b trim1b trim0b vddd vss
XGS1B sel1 vss vss vddd vddd sel1b sky130_fd_sc_hd__inv_1
XGS0B sel0 vss vss vddd vddd sel0b sky130_fd_sc_hd__inv_1
XGEXT sel1 sel0 vss vss vddd vddd ext sky130_fd_sc_hd__nor2_1
* c_ext = ph1d & external; c_sh = ph1d & shorted; c_nx = ph1d & not external (half B parks on vcm)
XGCEX ph1db sel1 sel0 vss vss vddd vddd c_ext sky130_fd_sc_hd__nor3_1
XGCSH ph1db sel1 sel0b vss vss vddd vddd c_sh sky130_fd_sc_hd__nor3_1
XGCNX ph1db ext vss vss vddd vddd c_nx sky130_fd_sc_hd__nor2_1
XGPLS ph1db sel1b sel0 vss vss vddd vddd plus_d sky130_fd_sc_hd__nor3_1
XGMIN ph1db sel1b sel0b vss vss vddd vddd minus_d sky130_fd_sc_hd__nor3_1
* c_ap: half A to VREFP on p / VREFN on n: plus half in phase 1, or decision 1 in phase 2 (c_am the mirror)
XGCAP ph2d dp plus_d vss vss vddd vddd c_ap sky130_fd_sc_hd__a21o_1
XGCAM ph2d dn minus_d vss vss vddd vddd c_am sky130_fd_sc_hd__a21o_1
XGCDP ph2d dp vss vss vddd vddd c_dp sky130_fd_sc_hd__and2_1
XGCDN ph2d dn vss vss vddd vddd c_dn sky130_fd_sc_hd__and2_1
XICEX c_ext vss vss vddd vddd c_extb sky130_fd_sc_hd__inv_1
XICSH c_sh vss vss vddd vddd c_shb sky130_fd_sc_hd__inv_1
XICNX c_nx vss vss vddd vddd c_nxb sky130_fd_sc_hd__inv_1
XICAP c_ap vss vss vddd vddd c_apb sky130_fd_sc_hd__inv_1
XICAM c_am vss vss vddd vddd c_amb sky130_fd_sc_hd__inv_1
XICDP c_dp vss vss vddd vddd c_dpb sky130_fd_sc_hd__inv_1
XICDN c_dn vss vss vddd vddd c_dnb sky130_fd_sc_hd__inv_1
XIRST irst vss vss vddd vddd irstb sky130_fd_sc_hd__inv_1
* trim phases: P1 = positive & ph1d | negative & ph2d (tq_p at vtp), P2 the other way round (tq_p at vtn)
XIT4 trim4 vss vss vddd vddd tpos sky130_fd_sc_hd__inv_1
XGP1 tpos ph1d trim4 ph2d vss vss vddd vddd tp1 sky130_fd_sc_hd__a22o_1
XGP2 tpos ph2d trim4 ph1d vss vss vddd vddd tp2 sky130_fd_sc_hd__a22o_1
XIP1 tp1 vss vss vddd vddd tp1b sky130_fd_sc_hd__inv_1
XIP2 tp2 vss vss vddd vddd tp2b sky130_fd_sc_hd__inv_1
XIT3 trim3 vss vss vddd vddd trim3b sky130_fd_sc_hd__inv_1
XIT2 trim2 vss vss vddd vddd trim2b sky130_fd_sc_hd__inv_1
XIT1 trim1 vss vss vddd vddd trim1b sky130_fd_sc_hd__inv_1
XIT0 trim0 vss vss vddd vddd trim0b sky130_fd_sc_hd__inv_1

.ends sc1_gates
