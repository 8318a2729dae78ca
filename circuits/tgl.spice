* tgl: low-Vt transmission gate for switches off the summing node (DR-6)
* At ss, 1.62 V, 0 C standard-Vt gates are sub-threshold mid-rail; low-Vt devices conduct over the whole
* 0.45..1.35 V range of the sampled inputs and references. Minimum sizes: every gate here is a load on a
* clock phase or on a local gate of sc1/sc2 (vddd budget, design review L-10), and the settling needs only
* 8 time constants of a 1 pF half of CS1 in a 1.9 us phase (R <= 240 kOhm); benches/sw_tb.sp prints the
* worst on-resistance over 0.45..1.35 V and the time-constant count at each corner (schematic): 58.8 kOhm,
* 32 time constants at ss_cold; 20.1 kOhm at tt; 11.9 kOhm at ff_hot. The first cut (0.84 um devices) had
* 24.6 kOhm at ss_cold, twice the gate charge for 77 time constants that nothing needs.
* c: nfet gate (on high), cb: pfet gate (on low). Bodies: nfet to vss, pfet to vdd (the drivers' supply).
.subckt tgl a b c cb vdd vss
* nfet_01v8_lvt has no model under W = 0.42 um: 0.42/0.15 is its least size
XMN a c b vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pfet_01v8_lvt needs L >= 0.35 um; least width: carries the upper half of the range
XMP a cb b vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tgl
