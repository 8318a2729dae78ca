# lagoon_dsm design notes

Each design failure met while building the modulator, with its cause and its fix. Figures name the bench
that made them; all are schematic simulations (sky130A models, estimated wire loads) unless a note says
otherwise.

## OTA1's output common mode at the rail in the time domain (L-3)

Seen: in a clocked transient of integrator 1 (the first landing's input bench) OTA1's outputs sat at the
1.8 V rail for most of each cycle, during irst too, while the AC bench, whose DC fixture replaced the
switched-capacitor CMFB with a source, reported a healthy 55 dB and 57 degrees.

Cause: the switched-capacitor CMFB did not act on the second stage. It drove node c of the first stage
through a flipped voltage follower, and so moved x's common mode and the current of the gain devices M5.
At power-up cmfb started low, x sat below what M5 needed, and the outputs rose to the rail. The SC loop
pushed cmfb up with the right sign, but then the follower starved (its bias device alone, about 20 nA,
charged x's common-mode capacitance, made about 1 pF by M5's gate-drain capacitance times the second
stage's gain): the common-mode loop was slew-bound at some 15 mV per us against a 4 us cycle.

Fix (circuits/ota1.spice): the two loops are now the ones the specification names. The SC CMFB drives the
gates of the second stage's pull-ups M6/M6B directly, its Cs refreshed across vcm..vbp, so the pull-ups
carry what the gain devices ask with the outputs at vcm; the loop is one stage with no slow internal
node. The first stage's CT CMFB holds x's common mode at vbn, the replica's gate voltage, from the
follower, whose gate is now the replica's vgf (a fixed, low-impedance level). benches/int1_cm.sp
(integrator 1 with sc2 + ota2 as its load, from power-up, its own clocks, divider and bias) now shows the
output common mode within 11 mV of vcm at the end of the power-up reset and within 17 mV over the counting
cycles at tt, and x1 steps of 203.5 mV (a1 x 0.9 V = 204.5 mV).

## The reset dragged the divider taps (L-4)

Seen: irst tied OTA1's outputs to vcm through low-Vt gates while OTA1 drove them; vcm (about 0.5 MOhm of
string, 2 pF) moved by 0.4 V and every block referenced to it moved too.

Cause: a switch from an active output to a high-impedance tap.

Fix (circuits/sc1.spice, circuits/sc2.spice): irst shorts each integrator's two outputs to each other and
its summing nodes to vcmi; CI keeps no differential charge and the OTA's own CMFB keeps the common mode.
No switch ties an OTA output to a tap.

## Trim steps scattered by the bench, not the DAC

Seen: the first trim sweep (benches/trim.sp at tt) gave steps of 0.5 and 2.0 mV in turn, then, with
4-cycle segments, 1.1 to 2.9 mV with one code going backwards.

Cause, twice in the bench: (1) segments of 3 cycles against a decision of period 2 cycles flipped the order
of the two integrations (up then down, or down then up) from one segment to the next, and the OTA's gain
differs between an up and a down step of 0.2 V, which put a false 0.75 mV into every other code; (2) the
solver's default reltol of 1e-3 leaves a charge error of a few tenths of a mV on x1's 0.2 V steps, against
0.57 mV of x1 per trim step.

Fix: segments of 4 cycles (2 reset cycles, then always up then down) in the trim, input and offset
benches, and reltol 1e-4 in those decks. The trim bench at tt then gives steps of 1.242 to 1.256 mV and a
span of 18.7 mV.
