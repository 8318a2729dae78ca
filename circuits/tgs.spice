* tgs: standard-Vt switch for the summing nodes (DR-6), nfet-dominant
* Standard-Vt devices leak far less at ff, 70 C than low-Vt ones, and leakage on a summing node integrates into
* offset. They only pass voltages near the input common mode vcmi (about 0.6 V), where the nfet is
* well above threshold even at ss, 1.62 V, 0 C and the pfet (Vsg 0.6 V) hardly conducts: the nfet sets
* the resistance, the pfet is minimum (it helps only if vcmi sits high). The nfet is sized for the
* resistance, not only for settling: R x 2.2 pF (CS1 plus the summing node) makes a pole in OTA1's phase-2
* feedback network, kept near 10 MHz or above at ss_cold (5x OTA1's 2 MHz unity gain). benches/sw_tb.sp
* prints the on-resistance near 0.6 V, the time-constant count, that pole, and the off-leakage at ff_hot
* (schematic): 6.0 kOhm, 144 time constants, 12 MHz at ss_cold; 1.2 kOhm at tt; 0.68 kOhm at ff_hot;
* off-leakage with 0.1 V across 0.62 pA at ff_hot, 1.2 uV of input-referred offset per switch. The first
* cut (n and p 3/0.15) had 3.6 kOhm at ss_cold and put 2.5 times this gate charge on ph2 and ph2b.
* c: nfet gate (on high), cb: pfet gate (on low). Bodies: nfet to vss, pfet to vdd (the drivers' supply).
.subckt tgs a b c cb vdd vss
XMN a c b vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP a cb b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends tgs
