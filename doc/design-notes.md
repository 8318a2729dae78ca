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

## Comparator decisions that followed the time step (L-9)

Seen: at the top bench's `.tran 20n`, +-1 mV decisions came out inverted (benches/comp_tb.sp without its
guard: errors = 6 at tt, with void measures).

Cause: numerical. While both regeneration nodes fall together in the first ns after phc rises, the
solver's error on them is as large as the imbalance that 1 mV makes.

Fix: benches/comp_guard.inc, a step guard that watches phc without loading it and forces a time point
every 100 ps for 8 ns after each phc rise; every bench that holds the comparator includes it. comp_tb at
the top bench's settings decides every case right at tt, ss_cold and ff_hot, and benches/comp_fine_tb.sp
(a 20 ps maximum step everywhere, outside CI, about 12 min a corner) gives the same decisions and decide
times within 0.01 ns. With the guard but the default reltol of 1e-3 the latch jumped to its metastable
point at ff_hot while phc was low (dp and dn above the rail): also numerical, gone at reltol 1e-4, which
every bench holding the comparator now sets.

## Digital supply over its budget (L-10)

Seen: clkgen_tb's loaded vddd current was 1.01 uA at tt against 0.6 uA planned for clocks, drivers and
comparator.

Cause: the bench loaded the phases with 150 to 250 fF of MIM, three to five times the gates they really
drive; the summing-node switches (tgs) were 3/0.15 um n and p, although their pfet hardly conducts at
vcmi = 0.6 V; the bottom-plate delay was 27 ns where 10 ns serves.

Fix: the bench's loads are the gates each phase drives in sc1, sc2, ota1 and ota2; tgs is nfet-dominant
(n 2/0.15, p 0.42/0.15; 6 kOhm at ss_cold near 0.6 V, 144 time constants in a phase, benches/sw_tb.sp);
tgl is minimum size; one small driver; a shorter delay. clkgen_tb: 0.37 uA at tt (0.32 ss_cold,
0.46 ff_hot), non-overlap 52.7 to 81.6 ns over the three corners.

## Post-reset irst of 8 cycles instead of 16 edges (DR-7)

Cause: the sequencer's reset counter stopped at 6 after the 2 synchroniser edges. Fix: 14 edges after the
synchroniser; the logic bench checks irst runs of 16, 2 and 2 cycles and benches/seq_cosim_tb.sp prints
irst_cycles = 16 at three corners. A consequence: the shortest legal test from reset is 237 cycles
(16 + 4 + 64 + 2 x (2 + 4 + 64) + 13), over the architecture's 230-cycle budget for the top bench
(DR-9); only window 1's own irst can overlap the post-reset irst. The top bench runs 240 cycles.

## sel stayed on a test input for 2 edges after test_en fell

Cause: test_en reached sel only through its two-flop synchroniser. Fix: sel is gated by test_en directly
(sel = 00 whenever test_en is low); the logic bench checks it 1 ps after every change.

## A co-simulation pattern that could not tell windows apart

Seen: benches/seq_cosim_tb.sp's dout, high every third cycle, gave 21, 21 and 22: a window shifted by a
cycle or two counts swapped would have gone unnoticed. Fix: runs of ones that give exactly 16, 32 and 48,
each changed by a one-cycle shift of its window.

## The follower that could not source (OTA1 and OTA2 under mismatch)

Seen: the offset bench at tt on its six fixed-seed mismatch samples: three samples trimmed to within
0.8 mV, three gave offsets near 1 V. Sample 1's nodes: node c, and with it x's common mode, sat at 0.11 V
against vbn = 0.44 V, the gain devices were nearly off and the outputs' common mode 0.18 V above vcm.

Cause: node c is fed by the pmos group (the tail through the pair and M2/M2b, and the follower's bias MBF
through MF) and drained by the vn4 group (the nmos loads, and later the sink MS) and by MFB, the only
device that can give way. The flipped voltage follower sinks freely but sources nothing: MFB's quiescent
current is the whole margin against the vn4 group drawing more than the pmos group. First cut: loads equal
to the tail and MFB at 0.4 unit (8 %). After the follower's stability repair (MBF 2 units, MS 1.5 units on
vn4, MFB 0.5 unit, CF 50 fF), the margin was 0.5 unit out of 6.5 units of the vn4 group, and 4 of 6
samples failed the same way.

Fix (circuits/ota1.spice, circuits/ota2.spice): the loads take 4 of the tail's 5 units, so the fifth always
flows into c; MS is 1 unit; MFB then runs at 2 units and absorbs up to 40 % of mismatch between the groups.
CF grows from 50 fF to 0.2 pF so that the follower loop's crossover, gm(MFB)/CF, stays where it was, under
node c's pole (common-mode margin at least 65 deg in benches/ota1_ac.sp and ota2_ac.sp at the three
corners). The surplus unit through R2 lifts x's common mode by about Vt/4, so the gain devices carry about
20 % more per copy: OTA1 has 20 copies a side (was 25), OTA2 6 (was 8). Sample 1's code-0 run then holds c
at vbn (0.430 V against 0.438 V); samples 4, 5 and 6 likewise.

## The first stage's follower nearly oscillated (L-3 repair, second step)

Seen: benches/ota1_ac.sp, once rewritten for the repaired topology, gave the follower loop 6 deg of
margin at tt and 3 deg at ss_cold; the impedance at node c peaked 46 times at 2.5 MHz.

Cause: node c carries x's common-mode capacitance through M2/M2b, so its pole, gm(MF)/C(c), was below
the loop's crossover, gm(MFB)/C(fd), with MF and MFB at equal current. A large capacitor on fd (0.5 pF)
gave 91 deg in AC but a 170 kHz loop that slews at 40 mV/us; benches/int1_cm.sp then lost the output
common mode by 640 mV.

Fix: MF runs at 2 units (MBF 2 exact units, MF an exact 2x copy of MFR, so c = vbn) and MFB at a lower
gm than MF, with CF on fd setting the crossover under node c's pole (now MFB 2 units, CF 0.2 pF: see the
note above on mismatch). The same step put MBF at exact units: the first cut's MBF (W=2 L=2) was not an
exact 0.4 unit, so c sat 6 to 12 mV below vbn, A1 spread from 0.46 to 0.72 over the corners and unity gain
fell to 0.98 MHz at ss_cold.

## OTA2's load capacitor was not needed

Seen: with 0.2 pF a side added to keep node x's pole 3x above the phase-1 crossover, benches/ota2_ac.sp
gave a unity gain of 1.06 MHz (architecture: 1.5 MHz) with node x 17 times above the crossover. Fix: the
capacitors are gone; unity gain 2.2 to 2.6 MHz with the pole at least 4 times the crossover.

## The first DR-3 measure was wrong

Seen: the step bench's charge error, from gains computed from the read input and references, moved from
0.07 % to 2.4 % with reltol and corner. Cause: a 1 mV reading error is 1 % of an 11 mV step. Fix:
benches/ota1_step.sp reads the charge left untransferred at the summing node, at reltol 1e-4.

## OTA1's gain droops over +-0.5 V a side (DR-2, open: three attempts)

Seen: benches/ota1_swing.sp: gain at least 46 dB across +-0.5 V a side at every corner (the 40 dB limit
holds), but it droops 20 % at tt and 39 % at ss_cold from its centre value, against the 10 % of DR-2.
Attempt 1: pull-ups three times wider; attempt 2: pull-ups at L = 2 um: neither moved the droop.
Attempt 3: the cascodes M5C/M5CB at L = 1 um (W 12.5 and 25 um) and L = 2 um (W 25 um), against 0.5 um:
droop 39.0 to 40.0 % at ss_cold and 18.9 to 19.3 % at tt (schematic, benches/ota1_swing.sp through a
scratch configuration), no change.
Analysis (operating points of the same bench at ss_cold, schematic, centre against vout = +1.0 V
differential): a side's output resistance is the pull-up's (17 MOhm) in parallel with the cascoded gain
devices' (about 51 MOhm). At +0.5 V a side the output sits at 1.40 V, 0.22 V under the 1.62 V supply, and
the pull-up's output conductance rises 2.7 times (0.058 to 0.158 uS a side); at -0.5 V a side it sits at
0.40 V and the cascoded side's resistance falls by about 37 % (cascode gds 0.52 to 0.77 uS, gain devices
0.40 V over 0.12 V of drain). Both ends lose gain at once, and no device size moves the cause: the
headroom of a 0.9 V output common mode at 1.62 V (0.22 V above, 0.40 V below a +-0.5 V swing). A wider or
longer pull-up lowers its conductance at both points by the same factor (attempts 1 and 2); a longer
cascode raises the nmos side's resistance but the pull-up still sets the total (attempt 3). What is left
is architectural: OTA1's output common mode nearer the middle of its headroom (about 0.8 V at 1.62 V,
which needs its own CMFB reference apart from vcm), or a flat gain from a stage whose output resistance
does not depend on the swing. Neither is built; the row stays printed as unmet in signoff/pending with its
best figure (tt 19.9 %, ss_cold 39.0 %, ff_hot 14.6 %: the sign-off run's) and these three attempts.

## One mismatch sample lost integrator 1 at ff, 1.98 V, 70 C: the divider's resistor model

Seen: the offset bench in the sign-off run: ff_hot sample 6 trimmed to 0.23 mV at 1.8 V 27 C and held at
1.62 V and at 1.98 V 0 C, but at 1.98 V 70 C read -137.5 mV: from about 40 us, x1 read -29 mV just after
irst instead of about 0 and drifted 31 mV a cycle.
Cause: that run's deck, rerun with the divider's nodes saved (same header, netlist and seed, signoff's
start-up file): at 35.065 us, on a clock edge, one time step put the internal nodes of two res_xhigh_po
units of refdiv (XRL6, XRL7, between body and heads) at +7 kV and -7 kV, then +-35 MV, and vcmi at -0.8 V
for the rest of the run. The kit's res_xhigh_po body is an expression resistor whose voltage coefficient
term, rbody (1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)) with bp2 = -0.1228, turns negative above about
117 V across a 17 um unit: the solver accepted a Newton step into that branch, where a negative body and a
positive one in series hold any voltage. The circuit did not fail; the model and the solver did, and the
same deck run without signoff's start-up file (other thread count and compatibility mode) did not. A divider that a wrong step can flip is still no divider to
sign off.
Fix (circuits/refdiv.spice): the string is res_high_po, a linear kit resistor with its temperature
coefficient and noise (325 Ohm/sq; units of 0.35 x 125 um, 125 kOhm, the same string current and taps;
unit mismatch 0.31 % against 1.9 %). The offset bench at ff_hot then trims all six samples to 0.34 to
0.76 mV across supply and temperature (schematic, `signoff sim signoff/lagoon.toml offset --corner ff_hot
--samples 6`). The noise bench's divider copy now makes noise in .noise (tap_sim_uvrms 1.36 uV at tt, the
4kTR of the 222 kOhm trim-tap source); the taps' sampled kT/C stays added by hand.

## OTA1's node-x pole fell under 3x the crossover once drawn (L-5)

Seen: OTA1 extracted from layout/ota1.py (benches/ota1_ac.sp through a scratch configuration with the
layout key): node-x pole over the loop crossover 2.75 / 2.84 / 2.30 at tt / ss_cold / ff_hot, against the
row's 3 (schematic: 4.04 / 3.78 / 3.44). The interleaved gain copies, the common-centroid loads and the
input quad put about 20 fF of wiring on each x node (x1 23 fF extracted), against the few fF of room
that the schematic's 3.4 at ff_hot left.
Cause: the ratio goes as CL / (gm1 gm5 R2^2 Cx): with Cx up by half, R2 (the triode devices M2/M2B) had
to come down.
Fix (circuits/ota1.spice, layout/ota1.py): M2/M2B at W = 6 um instead of 5: extracted 4.36 / 4.82 / 3.59
with unity gain 1.92 / 1.62 / 2.21 MHz and gain 51.5 / 50.2 / 52.2 dB (all rows met). Shortening the
x wiring first (spines beside the loads, li1 gate joins) had taken x1 from 45 to 23 fF.

## The extracted summing node carries 0.4 pF that the chip does not have

Seen: the extraction of sc1_core (signoff's Magic flow, capacitance only) puts about 405 fF between each
summing node and its output, in parallel with CI1 (8.8 pF), and the drawn core's a1 reads 0.2236 at tt
(benches/core_a1.sp on signoff/core.toml), 1.2 % under the schematic's 0.2264.
Cause: each CI1 row's top plates are joined by a met4 sheet over the units; the extraction counts met4
over met3 (the bottom plate) straight through capm, which is the top plate on met4's own net and shields
it in silicon. Not mended: the sheet is kept, since it shields the top plates from metal routed above;
the coefficient stays inside the core_a1 row (0.2233 to 0.2238 at the three corners) and the loop's
rows are met with it. Narrow met4 straps over the via3 arrays would take most of it out of the netlist.

## The drawn core's first integration lost at ss_cold with a 50 nA unit (open)

Seen: benches/core_a1.sp on the extracted int1 (signoff/core.toml), with OTA1's ib sunk by a bench source
of 50 nA (the architecture's unit at a 100 nA bias): at ss_cold the first integration after a 41 us reset
from power-up moved x1 by 3 mV instead of 0.30 V; the second was right (0.546 V); tt and ff_hot were right.
With 56 nA, the unit that the bias block gives from the bench's Norton source (111 to 113 nA in), all three
corners integrate from the first cycle (a1 0.2236 to 0.2241). The whole modulator at ss_cold, whose reset
lasts 16 cycles after rst_n, counts right (top bench). Cause not looked into: most likely OTA1 still
starting (its SC CMFB or the first stage's follower) at 41 us with the lower current. The bench keeps
56 nA; the start-up time against the bias current is an open item. (Closed: cause and fix in "OTA1 started
late because its vbp capacitor sat on vdda" below.)

## The clock generator's non-overlap fell to 40 ns at ff, 1.98 V, 0 C (a crossing; mended by the RC delay, below)

Seen: `make crossings` (doc/crossings.md, schematic): clkgen_tb's least non-overlap is 40.1 ns at ff,
1.98 V, 0 C with res and cap low, against the 50 to 100 ns window of clk_nonoverlap_min; the three sign-off
corners read 52.7 to 81.3 ns and the other crossings 52.7 to 95.0 ns. Cause: the non-overlap is a chain of
gate delays, which moves 2.4 times from ss, 1.62 V, 70 C to ff, 1.98 V, 0 C, more than the window's 2:1.
Not mended: a longer chain would push the slow hot crossing past 100 ns; a delay set by a poly resistor
and a MIM capacitor would track the process far less. Listed in signoff/pending.


## The model refused the figures of a circuit with a slip

Seen: with the planted fault refdiv_trim_taps_swapped (trim taps in the wrong port order), the model bench
measured a trim step of -1.23 mV a code at ff_hot, and the model stopped on its parameter file: "trim_step
outside 0..0.01". Cause: the loader's range checks (model/lagoon_params.sv), meant to catch a garbled
file, took the design's signs for the only ones possible. Fix: signed figures (trim step, half references,
input gain, settling error, hysteresis) keep both signs within their magnitude ranges, so that the model
shows what a reversed DAC or swapped pins do; a file that is not a number, names an unknown parameter or
is out of every physical range still stops it.

## The step bench's settling figure swamped by a mismatch sample's offset

Seen: the model bench's block simulations at ff_hot, mismatch sample 1, read step_error_pct = 11.5 % from
benches/ota1_step.sp (0.016 % on the nominal circuit), and the model, which takes it as integrator 1's
settling error, gave a half-reference span of 1928 counts instead of about 2047; sample 2's step run
failed its own input check (the 11 mV steps moved by the offset). Cause: the bench reads the charge a step
leaves at the summing node as vin / (beta s); with mismatch, OTA1's input offset (about a mV) sits in vin
at the end of every integration (the reset holds the summing nodes at vcmi, so it is not in the
reference), which is 10 % of the 11 mV small step. Fix: scripts/model_params.py runs the step deck with
the mismatch draw switched off (MC_MM_SWITCH = 0, the corner's nominal circuit); the sample's offset
reaches the model through the int1 run's off1. The step bench itself runs only at the nominal corners in
CI, where its row is read.

## CI ran past its time limit

Seen: the project's CI stopped at its 7200 s limit in the planted-fault phase of signoff/lagoon.toml; the
same CI had taken 126 min in a fresh clone on an 8-core machine here (doc/ci-time.md, third run). Cause:
the model's block simulations (scripts/model_params.py) ran at 30 points (15 in the model bench, 3 in top,
12 again under the refdiv fault, two at a time), each waiting on integrator 1's 180 us segment run on the
extracted core, and each repeating the step deck's 106 us run, which has the mismatch draw off and so is
the same simulation at every sample of a corner (the sign-off run read five equal step_error_pct at each
corner); every transient also ran on ngspice's default dense solver. Fix: ngspice's KLU solver in every
transient deck (not in .noise, which it breaks); the step run made once a corner, its log shared by the
other samples (run_deck_shared, keyed on the deck, netlist and include files); integrator 1's segments in
two runs side by side (int1a, int1b) with two lead-in segments each. Single-corner runs at tt after the
change (signoff sim, schematic-and-extracted netlist as in CI) gave the same figures to within the
solver's scatter: trim span 19.321 mV (19.324 before), the offset bench's two samples within 0.002 mV,
input gain 0.99888 (0.99888), the model's off1 0.274 mV (0.271) and trim step 1.2911 mV a code (1.2912),
top's counts, power (8.987 uW) and model_delta 0 unchanged. A model run at tt took 4.4 min of wall time
with the two integrator runs side by side, against 7.3 with the one run (both with other benches running).

## Runs shared between run folders (R-1)

Seen: scripts/model_params.py kept a store of mismatch-free block simulations beside the sign-off run's
folders and copied them into the model and top benches' folders (the last section's fix). Cause: CI time
was cut by reuse. Benches share no results and write no cache. Fix: the store is gone (run_deck_shared and
its key); every run folder makes its own six block simulations, the step run included. CI time is cut by
cheaper runs instead: the offset bench reads each transient after two lead-in segments (three before) and
runs its four supply and temperature extremes one after another (doc/ci-time.md has the run).

## The trim procedure read a tester's zero-padded count as octal (R-6)

Seen: `tclsh scripts/trimcode.tcl offset_from_count 02050 4096`, a count as a fixed-width tester log
writes it, was read by Tcl's expr as an octal number (1064), and the code came out clamped with the wrong
sign, rc 0; a hexadecimal count, a plus sign or a step of 1e-300 mV passed unchecked. Cause: the procedure
checked `string is integer`, which takes Tcl's own number forms (leading 0 octal, 0x hexadecimal, signs).
Fix: counts, windows and codes are read digit by digit as decimal after trimming blanks and leading
zeros; offsets, residuals and steps as decimal fixed point; anything else, a window over the 13-bit
counter, an offset beyond full scale or a step outside 0.5..2.5 mV is refused with a message that names
the procedure and the value (tests/tcl/trimcode.test).

## The model ran a misspelt plusarg at its default (and Icarus's string case)

Seen: `Vlagoon_model +trm=4` ran at trim 0 and printed counts. Cause: $value$plusargs reads only the names
asked for; nothing looked at the rest of the command line. Fix: the model reads its own command line
(/proc/self/cmdline) and stops on any plusarg that is not one of its names or has no value. On the way,
a first version that matched the names with a case statement on a string let `+trm=3` through in Icarus
(Verilator refused it): Icarus 13 compared the case items wrongly; the names are now compared with ==
(tests/model/run.sh runs both simulators on the refusals).

## The main job failed in a folder whose path holds a capital letter (R-7)

Seen: the review's `make sim` in such a clone failed after 34 minutes ("ngspice failed ... see
mp_top.log"); it printed nothing while it ran. Cause: benches/top.py put the clone's absolute path into the
d_cosim line, and ngspice lower-cases a device model's string parameters, so Icarus never found the
sequencer; ngspice's batch mode prints nothing during a .control `run`, and its stdout into a pipe is
block-buffered. Fix: top.py links build/seq.vvp into its run folder and names it ./seq.vvp (decks name
no absolute path: offset.py and model_params.py write paths relative to the run folder); benches/top.sp
pauses its transient every 16 us with stop/resume and prints the simulated time, which top.py reads
line-buffered (stdbuf -oL) into progress.txt and make sim prints (scripts/sim_progress.sh);
tests/test_top_deck.py runs the co-simulation deck from a folder named with capitals (it fails with the
absolute path).

## The AC and noise benches put the trim units on the wrong node (R-9)

Seen: benches/ota1_ac.sp loaded the summing node with the trim units' 0.2 pF in its phase-1 copy and left
them out of the phase-2 copy. Cause: the trim units share CS1's top plate (sc1_core's tp_p/tp_n), which is
on vcmi in phase 1 and on the summing node in phase 2; the bench had them the other way round. Fix: the
phase-2 copy (and benches/noise.sp's network) carries them, the phase-1 copy does not. The phase-1 loop
now crosses over higher, so the node-x ratio falls (extracted OTA1, signoff sim ota1_ac: 3.80 / 4.00 / 3.15
at tt / ss_cold / ff_hot, from 4.36 / 4.82 / 3.59); ota1_xpole still holds its 3.

## The noise estimate left out OTA1's sampled white noise (R-3)

Seen: the review's .noise of OTA1 from 1 kHz to 20 MHz at tt: about 393 uV at its output, 313 uV a sample
at the summing node, 19.8 uV in band, missing from the 27.4 uV estimate; the model's SNDR was about 1.8 dB
optimistic. Cause: the estimate took OTA1's noise in the band only, as if the integrator were continuous;
a sampled integrator folds all of the OTA's broadband noise into the band. Fix: benches/noise.sp runs the
broadband .noise and measures the network's noise gain; scripts/noise_total.py adds
out / noise gain / sqrt(OSR), and OTA2's noise referred through integrator 1, and bounds the comparator's;
the model's noise1 takes the new total (33.4 uV at tt, signoff sim noise, extracted OTA1).
## The non-overlap as a gate delay spread 2.4:1 over the crossings (R-5, mended)

Seen: the open note above. clkgen_tb's least non-overlap was 40.1 ns at ff, 1.98 V, 0 C, res/cap low
(`make crossings`, schematic) and 95.0 ns at ss, 1.62 V, 70 C, against 50..100 ns.

Cause: the gap was a long nfet discharging an nfet-gate capacitor: a drain current, which moves with the
threshold, the mobility and the supply all at once, the way a gate delay does. Its spread over the
crossings (2.4:1) exceeds the window's 2:1, so no sizing of that element could meet both ends.

Fix (circuits/clkgen.spice, clkgen_rcdly): a node precharged to vddd and discharged through 750 kOhm of
res_high_po (6 units 0.35 x 125 um) into a 3 x 3 um nfet gate, read by a long-channel inverter (nfet
0.42/1, standard-Vt pfet 1/1) with positive feedback. The gap is about R C ln(1/k), k the detector's trip
over vddd (near 0.4), a ratio that moves little with supply and transistors; the resistor's corner
(-15/+14 %) sets most of the spread, and the gate capacitor's oxide corner goes with the transistors, not
with the resistor. res_high_po rather than res_xhigh_po: a plain model that keeps its temperature
coefficient in ngspice. clkgen_tb (schematic): 68.3 ns at tt, 86.3 ns at ss_cold, 57.0 ns at ff_hot
(`signoff sim signoff/lagoon.toml clkgen_tb --corner ...`), and 57.2 to 80.6 ns at the seven crossings
(`python3 scripts/crossings.py --bench clkgen_tb`, doc/crossings.md): 57.0 to 86.3 ns over all ten, a
1.51:1 spread. The long nfet's gate (about 80 fF) no longer switches every cycle: the loaded vddd current
fell from 0.372 / 0.318 / 0.455 uA to 0.325 / 0.281 / 0.406 uA (tt / ss_cold / ff_hot), the generator's
own from 0.233 / 0.196 / 0.311 to 0.185 / 0.158 / 0.247 uA. With the new element's sharper output the
bottom-plate phase's rise lag (clk_phd_order, the short delay element) came within 0.03 ns of zero at ff
(seen in a scratch copy of clkgen_tb); that element's precharge pfet went from L 0.15 to 0.25 um, and the
lag is now 0.59 ns at ff_hot and 0.68 to 1.65 ns at the crossings. comp_tb, whose fixture holds the
generator, meets its rows at the three corners and, rerun with it (`--bench comp_tb`), at the crossings as
before (comp_ivddd is a tt row). int1_cm, which starts integrator 1 from a supply ramp on the
generator's own clocks, meets its rows at the three corners with it (x1 step 201.3 / 201.5 / 201.0 mV
at tt / ss_cold / ff_hot, `signoff sim signoff/lagoon.toml int1_cm`). Not run: the whole modulator (top,
the DR-7 pair) and the model with the new generator.

## A pfet_01v8_hvt size that conducts with its gate off at ss

Seen: with the short delay element's precharge pfet at W 0.42, L 0.4 um, a scratch copy of clkgen_tb at
ss_cold drew 6.6 uA from vddd instead of 0.28, the discharged short element's node held 35 mV above vss. A
one-device check (pfet_01v8_hvt, gate and source at vddd, drain at 30 mV, scratch deck, at the three
corners and the seven crossings) gave 6.2 to 7.5 uA at W 0.42, L 0.4 and 52 to 261 nA at L 0.5, at ss
only (tt, ff, sf and fs: a few pA); at W 0.42 with L 0.15 to 0.35, and at W 1, L 0.5, a few pA at tt,
ss_cold, ss_hot and ff_hot.

Cause: the kit's model at ss for that width and length (a bin), not the circuit. Fix: no pfet_01v8_hvt of
W 0.42 um with L 0.4 or 0.5 um in clkgen (the precharge is L 0.25); the header says so.
## Every bench ran at 113 nA of bias, not 100 nA (R-2)

Seen: benches/bias_fixture.inc's Norton source gave 100 nA beside a 100 MOhm to vdda, so the pin received
100 nA + (vdda - v(ibias)) / 100 MOhm, about 113 nA at tt (the pin sits at 0.486 V); every OTA figure
was taken 13 % above the architecture's bias, and the start-up margin at the nominal current was unknown.
The AC, noise and DC decks also set the source's dc term to 100 nA by alter, on the belief that an
operating point takes the PWL's 0 A at t = 0; ngspice 45 takes the dc term ("dc value used for op instead
of transient time=0 value"), so the alter changed nothing. Cause: the fixture's source was not reduced by
the 100 MOhm's share. Fix: the source is ib_pin - (vdd - 0.486 V) / 100 MOhm; benches/int1_cm.sp prints the
pin's voltage and current at tt (0.4856 V and 100.0 nA, extracted OTA1 and sc1_core, the rest
schematic); within 1 nA of 100 nA at ss_cold and ff_hot (scratch .op of the bias block: pin at 0.528 and
0.428 V). The alters are gone. OTA1 at the true 100 nA, benches/ota1_ac.sp at tt, extracted: unity gain
1.75 MHz (1.92 at 113 nA), 3.15 uA (3.55).

## OTA1 started late because its vbp capacitor sat on vdda (R-2)

Seen: benches/core_a1.sp on the extracted int1 at ss_cold with OTA1's unit at 35 nA (the low end of the
bias range), irst released at 31, 39, 47 and 55 us after power-up (bias valid at 5 us): the first step of x1
was -0.90 V instead of +0.30 V; only a reset ending at 63 us (58 us after a valid bias) gave it right, 8 us
inside the product's 16-cycle reset (71 us). Node voltages (scratch run, schematic, same case): vbp (the ib
node) rose with vdda to 1.22 V at 5 us and then fell at 10 mV/us to 0.69 V at 55 us; the pmos mirrors
only then carried current, and vn4 (the loads' gates, about 2 pF) charged behind them until 60 us. Cause:
XCB, vbp's 1 pF decoupling capacitor, had its bottom plate on vdda, so the supply ramp dragged vbp up to
vdda, and from there only the bias unit (35 nA) could pull it down through XCB and the SC CMFB's Cs refresh
(about 3.5 pF in all); the diode MB, which sources any current, could not help from above. Fix: XCB's
bottom plate on vss in circuits/ota1.spice and layout/ota1.py (and in circuits/ota2.spice): vbp now starts
low and MB pulls it to its level in a few us. After it, with the product's reset (irst 16 ph2 edges after
rst_n's release, rst_n released as the bias becomes valid), core_a1 on the extracted int1 at 35, 50 and
71 nA reads a1 0.22353 to 0.22407 at tt, ss_cold and ff_hot, and at 35 nA with irst ending 6 us after the
bias becomes valid (core_a1_early_ib70) 0.22355 to 0.2242; signoff run signoff/core.toml: SIGNOFF PASS
(DRC, LVS, extraction, the four rows, the layout fault). That bench feeds int1 from bench sources; with
its real neighbours (bias block, divider, clock generator, integrator 2: benches/int1_cm.sp at ss_cold,
70 nA, scratch runs with rst_n released earlier), irst ending 6 us after a valid bias still lost the loop
(OTA1's output common mode 596 mV off vcm while counting, a first step of 601 mV for 201), while 14, 22
and 30 us gave it right (27, 18 and 17 mV; 201 mV steps). int1_cm's early run (irst 26 us after a valid
bias, 70 nA) is now a row at every corner: the start-up needs about a quarter of the 16-cycle reset. The price: vbp now holds to vss at high frequency, so vdda noise reaches the pmos sources as a
common-mode current, which the CMFBs take; no bench measures supply rejection yet.

## The divider back on res_xhigh_po, and what guards its model (R-4)

Seen: the specification names a res_xhigh_po divider; circuits/refdiv.spice had gone to res_high_po after
the kit's res_xhigh_po body gave a false point in one offset-bench transient (above, ff_hot sample 6).
Cause of the false point, from the kit's model (models_resistors.spice): the body is an expression
resistor, rbody (1 - bp2 + bp2 sqrt(1 + (bq2 |V| Efac)^2)) with bp2 = -0.1228, which passes through zero at
192 V across a 0.35 x 16 um unit and is negative beyond; out there a unit carries at least
1/(rbody |bp2| bq2 Efac), about 1.5 mA, against its voltage, so units far out on that branch together with
the rest of the string make a second solution of hundreds of volts. The body sits between two internal
nodes (t1, t2) that carry no capacitance, so only the body holds them. ngspice turns the body into a
behavioural source: no voltage limiting in Newton's iterations, no temperature coefficient (a unit reads
117.8 kOhm at 27 C and at 70 C; the model's tc1 is -2.5e-3/K) and no thermal noise.
Fix (circuits/refdiv.spice and the decks): the kit's res_xhigh_po again, 0.35 x 16 um units (117.8 kOhm,
0.424 uA at tt, vtp - vtn source 209 kOhm against 222 kOhm on the res_high_po cut). Every deck that holds
the divider nodesets its 17 string nodes and the 36 internal body nodes t1/t2 at their ideal taps at the
operating point: 0 V in the power-up decks (benches/int1_fixture.inc, taken by the int1_cm, trim, offset,
input and step decks and by the model's int1 runs; top, top_late_clock, top_overload), whose references
start at 0 V, and 0.45 to 1.35 V in benches/noise.sp, whose references are at their DC values. The old
nodesets left out the t1/t2 nodes, which are the ones that went to +-35 MV. The nodesets shape the
operating point only. In the offset deck at ff_hot (sample 1, code 0) the operating point came out the same
to 10 digits with and without them (the string sits at 0.01 to 0.41 V there, lifted by the trim pins' DC
through the unpowered gates; a hand run outside the project). The first cut's false point arose in a
transient at a clock edge, where no nodeset reaches. A smaller maximum step was not tried: the step at a
clock edge is already cut to a few ns, and C/h of the few fF on the string's nodes stays far below the
body's 8.5 uS, so it would not hold those nodes either. The offset bench's 18 sample runs
(`signoff sim signoff/lagoon.toml offset --corner ff_hot|ss_cold|tt -j 3`, OTA1 and sc1_core extracted, the
rest schematic) all trim, 0.134 to 1.241 mV against 2 mV; int1_cm at ff_hot (22.5 mV) and trim at tt (span
19.33 mV, steps 1.200 to 1.304 mV) are met.
They do not meet the false point again with this string, but they do not show that it cannot happen.
Noise: benches/noise.sp runs the string alone through .noise beside a twin string of plain 117.8 kOhm
resistors. At tt the kit's string gives tap_sim_uvrms = 0.059 uV (the heads only) against
tap_lin_uvrms = 1.317 uV (4kTR of 209 kOhm in 0.5 to 500 Hz), so the body is silent. The noise estimate
carries the string's thermal noise by hand (scripts/noise_total.py): tap_uvrms, the sampled kT/C of the
decoupled trim taps, and string_4ktr_uvrms, the unsampled in-band 4kTR (1.3165 uV at 300 K, with
known-answer tests). The first already contains the string's 4kTR integrated under its decoupling, so the
two are not added to each other.

## CI over its 90-minute aim again (R-1)

Seen: the fifth CI run took 83 min; the same commit run again on this kind of machine took 96 min (spec
check 4149 s, faults 1485 s), over the 90 minutes CI must hold. Cause: the sign-off run is bound by the
cores' throughput, not by one bench: the load stays at 8 to 13 for most of the spec check, so every process
waits its turn. signoff hands each bench run one core, but the model bench runs its block simulations two
at a time and top runs its block simulations beside its transistor run, so up to 13 ngspice processes
share the 8 cores; the top bench, the longest single run, is slowed most (in the sixth run 42 s of wall
time per 16 us of simulated time with 3 to 4 processes running, 90 to 130 s with 11 to 13). A further
share is the machine's own spread: the same decks took 10 to 20 % longer than in the fifth run. Fix
tried (commit "CI time: ..."): the model's integrator-1 runs with one lead-in segment (their offset-
sensitive segments are still read fourth and fifth) and a 50 ns maximum step in those runs, the step
bench and the offset bench. Hand runs of the decks outside the project (copies of the sixth run's tt
integrator-1 and step decks and of a ss_cold offset sample's decks, one ngspice thread each): the figures
moved by at most 1.2 uV of x1 (off1 0.7 uV, a1' 1 ppm, step_error_pct 0.02588 to 0.02596); the 50 ns step
took 9 to 13 % less time on the integrator-1 decks and 11 % on the step deck, one lead-in segment a further
23 % on integrator 1; the offset decks' saving was not measured cleanly (those runs had ngspice's default
thread count, without the num_threads=1 that signoff's start-up file sets). The seventh run, with that change, took 98 min (spec check
4384 s, faults 1368 s): the decks ran about as long as in the sixth run, so the cut was lost in the
machine's spread. Partly mended: 86 min in the eighth run, 99 min in the ninth with the same code (doc/ci-time.md), by
where the cores go rather than by fewer CPU-minutes. Seen in the seventh run's folders: signoff runs a planted fault's model samples two at a
time, so the refdiv fault's 12 runs waited 23 minutes with their block simulations two at a time and most
cores idle; and the top bench, at the same priority as everything else, was the last run of the spec
check. Fix: benches/model.py starts all six block simulations of a run side by side, and every block
simulation (scripts/model_params.py, give_way) and offset deck runs at nice +5, the top bench's
transistor run not lowered. Faults 800 s against 1368, top 54 to 58 min a corner against 72, the spec check
4223 s against 4384; no figure moved (the same decks; the datasheet table from the run is unchanged).
Tried on the way and not kept, each a `signoff sim` of the project's bench with the change (the step bench
at the three corners, the offset and model benches at tt), outside CI, except where said:
- Step deck with irst released at 43 us instead of 67 us (82 us simulated instead of 106; its run took 77 s
  against about 103 s, the two at different loads): step_error_pct went
  from 0.0260 / 0.1157 / 0.0058 % (seventh run) to 0.0316 / 0.1455 / 0.0042 % at tt / ss_cold / ff_hot.
  The circuit is still settling after power-up there (the summing node's reading moved by 2 to 3 uV of
  860), so the 16-cycle reset stays.
- Offset decks with one lead-in segment instead of two (36 us simulated instead of 52): at tt the readings moved by
  up to 0.32 mV (sample 4, 1.98 V 0 C: -0.14 to -0.46 mV) and sample 6 ended on code -7 instead of -8 with
  1.92 mV at 1.62 V 0 C against the 2 mV limit (1.08 mV with two). Two lead-in segments stay.
- Integrator 1's eight read segments in one run with one lead-in (148 us simulated instead of 2 x 84; the
  saving in CPU time was not measured cleanly: 178 s under load against 94 + 89 s for the two runs on an
  idle machine): worth it only while the block simulations ran one at a time; side by side the two
  shorter runs finish sooner.
- ngspice's gear integration on an offset deck (a hand run outside the project): 81 s against 67 s, slower.
Open after that: the ninth run, the same code on a slower machine (every run about 20 % longer from the
start), took 99 min; one commit's time spreads by 13 to 16 minutes between runs, so CI holds 90 only with
fewer CPU-minutes and a shorter end.

Third cut (commit "CI time: ..." after the ninth run). Seen in the eighth and ninth runs: the planted
faults took 13 to 19 minutes after the spec check, nearly all of it the refdiv fault, which was aimed at
model_short_count, a row of 4 mismatch samples a corner, so signoff reran 12 model runs for it two at a
time; and the spec check ran 11 to 12 minutes past the top bench with the other benches' work. Hand
measurements on this machine (outside the project, copies of `signoff sim` decks at tt): eight copies of
one integrator-1 deck side by side took 37 to 55 s each against 35 s alone (the cores share more than the
scheduler shows); the device evaluation is three quarters of an integrator-1 deck's time (ngspice's
rusage: 62 of 82 s load time, 4.3 Newton iterations a time point), of which the divider's res_xhigh_po
bodies are about 6 % and integrator 2's load about 12 %; the comparator's step guard adds 17 % of the top
bench's time points (a 56 us top run: 14200 with it, 12083 without; 188 s with dt 200 ps and tw 6 ns
against 176 s as it is, the two at different loads). Fix, no row, sample, corner or fault dropped:
- The refdiv fault aimed at a new model row on the nominal circuit, model_trim_counts (the model's shorted
  4096-cycle count at code +15 less that at -15, signed, 68..103 counts): three model runs instead of
  twelve, and still a figure of the model that the slip moves (+88 to -87 at tt). A short bench of the
  divider alone (refdiv_taps: its taps from power-up, 2 s a corner) fails on the same slip.
- The offset bench's search at 1.8 V 27 C in one power-up, as a tester does it: one ngspice session
  (`ngspice -p` through a pipe) pauses after each read segment, the bench writes the code to the trim pins
  and lets a segment pass before it reads again (84 or 116 us simulated instead of 104 or 156). Seen on the
  way: the segment right after a code write read 0.3117 mV at tt sample 2 (code 0 to -2), the next three
  0.2873, 0.2843, 0.2858, and a transient from power-up at -2 0.2898: the divider's trim taps settle to the
  trim units' new load over several microseconds, so the session waits one segment (SETTLE). At tt samples
  1 and 2 the session's figures against the batch decks': untrimmed 0.4552 / 2.8492 mV (0.4552 / 2.8490),
  trimmed_nom 0.4575 / 0.2873 (0.4552 / 0.2898), trimmed 0.5410 / 0.4140 (0.5405 / 0.4124), codes 0 / -2
  (the same).
- The model's eight integrator-1 segments in one run with one lead-in (148 us instead of 2 x 84): CI is
  bound by throughput, and no planted fault waits on a model sample run any more. At tt against the two
  runs: off1 0.6 uV lower, the half references 3 uV, g_in 5 ppm, trim_step the same; sndr_model 81.38 dB
  against 81.43, half_span_count 2047 against 2046.
- The trim bench at .tran 50n (span, least and largest step within 0.4 uV at the three corners of the
  seventh to ninth runs' figures); the input bench at 50n with two lead-in segments (gain 0.99893 / 0.99899
  / 0.9988 as before).
Not kept: a looser comparator step guard (dt 200 ps, tw 6 ns; no faster in the hand run), a loose
integrator-1 load (integrator 2 replaced by capacitors: 12 %, but the bench would no longer hold the
circuit's own load).

## The offset bench's session and the divider's rows in the tenth run

Seen: the tenth CI run (doc/ci-time.md) ended SIGNOFF FAIL. (1) The three refdiv_taps rows were refused:
their deck never uses {vdd}, which the corners set. Cause: the divider is a resistor string between the
references with no supply pin, and signoff asks a row whose deck ignores a corner's supply to say why. Fix:
the rows' reason says so. (2) offset_trimmed had no value at tt sample 5: its transient from power-up at
1.62 V 0 C, code 2, printed "Error: 4.78157e+158, 2 out of range for ^ in line b.xref.xru7.brbody" while
its operating point iterated (gmin stepping then converged), and the bench takes any ngspice error for a
failure. Cause: the 10 kOhm and 1 pF that the session puts on each trim pin (so that a code written while
the circuit runs has an edge, not a step) were in every offset deck; at a non-zero code the pins' DC
reaches the unpowered gates through them differently at t = 0, and the iteration passed through a
res_xhigh_po body's overflow. A copy of that deck without the RC, cut to 2 us, printed no error; with it,
the same error. Fix: only the session's deck has the RC; it starts at code 0, where every pin is at 0 V
and the operating point is that of the code-0 transient. On the way, a run of the offset bench at tt
(6 samples, outside CI) stopped at sample 4, 1.98 V 0 C, on a "singular matrix" warning inside gmin
stepping, which the new check had taken for a failure; the same deck passed in every earlier run and the
iteration recovers, so the warning is no longer one (errors, aborted or stalled transients and ignored
deck lines still are).

## make unit failed in a fresh clone on the co-simulation test

Seen: in a fresh clone, `make unit` before `make build` failed tests/test_top_deck.py (build/seq.vvp is not
built); .ci/run passed only because `make test` builds first. Cause: the unit target depended on the
model's test alone, not on the sequencer that the co-simulation test runs. Fix: `unit: model-test
build/seq.vvp` in the Makefile; make unit then passed (171 tests) after removing build/seq.vvp.

## OTA1's matching repairs first cost node x its pole (R-8)

Seen: with M2 and M2B each on a diffusion of its own with a dummy transistor at both ends (tied to its outer
column, so that LVS drops it), the node-x pole over the crossover fell from 3.72 to 3.11 at tt and the
common-mode margin from 57.6 to 51.6 deg (ota1_ac, extracted, `signoff sim signoff/lagoon.toml ota1_ac
--corner tt`); at ff_hot the ratio, 3.13 before, would have gone under its limit of 3. Cause: a dummy beside
the drain is a device on node x (its gate, its channel and an extra drain column of W = 6 um), and one beside
the source is one on node c, the follower loop's node; both poles are set by those capacitances. Fix: the
end dummies are poly stripes beside each diffusion, at the poly-to-diffusion space, as long as the gate: the
gate sees a neighbour on both sides, both devices face the same way, and neither node gains a junction.
With them: 3.69 / 3.85 / 3.08 (tt / ss_cold / ff_hot) and 56.1 / 52.5 / 51.6 deg, all met.

Seen next: with the mirror's units as two fingers of W = 1 sharing their drain (no orientation, so they
interleaved on one diffusion), OTA1's output common mode from vcm went from 11 to 32 mV at tt (int1_cm,
extracted; limit 50). Cause: the kit's models are binned on a finger's width, and near 50 nA the W = 1 bin
passes 1.6 times the current of one W = 2 finger at the same Vgs (a DC sweep of the two at tt, 0.9 V on the
drain); the pull-ups are W = 2 fingers on cmfb, so they were no longer a copy of the diode MB and the SC CMFB
had to move cmfb to make up the difference. Fix: every mirror unit is again one W = 2 finger, each on an
island of its own in one row (source left, drain right, so one orientation; a shared diffusion gives each
drain column two gates), interleaved, with a dummy island at each end and one poly strap over all the gates.
With it: ota1_ac at tt 51.6 dB, 1.65 MHz, 76.8 deg, common mode 55.8 deg, node-x ratio 3.72 (extracted). The
schematics now give every device its drawn fingers as nf (OTA1's input pair and cascodes, all of OTA2's
split devices), so that a schematic run uses the bins of the drawn devices.

## The drawn clock generator's gap: the kit's two res_high_po models, and the second string's longer wires

Seen: the first drawing of clkgen (layout/clkgen.py, strings of 6 x 0.35/125 um, signoff/clkgen.toml) gave a
least non-overlap of 86.1 ns at tt, 111.0 ns at ss_cold and 69.8 ns at ff_hot on benches/clkgen_nov.sp,
extracted, against 68 / 86 / 57 ns for the schematic: ss_cold was over the row's 100 ns. Cause: Magic
extracts a 0.35 um res_high_po bar as sky130_fd_pr__res_high_po_0p35, the kit's model for that width
(1112 Ohm/um and 590 Ohm a head at tt), while the schematic used the general res_high_po model, which
reads 14 % lower at w = 0.35; the drawn wiring (11 fF on each timing node, the detector's output track, the
poly straps) added the rest. In the same run phase 2's gap was 4.5 % longer than phase 1's: its delay's
transistors stood 13 um further from the strip's heads than phase 1's, and its NOR and its inverter 45 um
from them. Fix: the schematic names the model that the layout extracts (res_high_po_0p35), the strings are
sized on the extracted circuit (below); the floor plan is mirrored about the middle at the slot level
(every device the same way round, phase 2's slots in the reverse order), phase 1's string ending at the
strip's left heads and phase 2's, the same chain turned by 180 degrees, at its right heads, so that each
delay's tracks are alike: the two gaps now agree within 1 %. The schematic reads about a quarter short of
the drawing (54.0 / 69.9 / 43.0 ns with the final sizes, under 50 ns at ff_hot): the clk_* rows are
judged with clkgen's layout key.

## The drawn clock generator's vddd current was over its 0.5 uA at ff_hot

Seen: with strings of 6 x 103 um, 3 x 3 um timing capacitors and the 2 x 2 um bottom-plate capacitors,
clkgen_tb with clkgen's layout key (extracted, capacitance only) drew 0.46 uA at tt, 0.39 at ss_cold and
0.58 uA at ff_hot (row clk_ivddd, at most 0.5 uA), against 0.32 / 0.28 / 0.38 uA for the schematic; the
generator's own share went from 0.22 to 0.42 uA at ff_hot. Cause: the wiring's charge. The extraction held
about 85 fF to the supplies and 88 fF between signal nets; a copy of the extracted netlist without its
capacitors drew what the schematic draws (0.23 uA, unloaded, ff_hot), one with only the supply part 0.29
uA, one with only the coupling part 0.36 uA. Every net added about 1 nA per fF (twice C vddd f: slower
edges let the next gate's both devices conduct longer); no single net carried it. A wider track pitch
saved nothing (longer stubs); longer detector channels cost more than they saved. Fix, each step measured
on the unloaded extracted generator at ff_hot (a hand deck on build/extracted/clkgen.spice, 1 ns
steps; about +-0.01 uA from run to run): short devices' gate stubs 0.35 um from their column stubs (0.45
-> 0.43 uA), the capacitors drawn as 1.5 um fingers and the rows' stubs 1 um long, so that every stub across
the channel is about 3 um shorter, with the bottom-plate capacitor at 1.4 x 1.4 um (0.38 uA), then strings
of 8 x 120 um (the strip as long as the gates) with a 3 x 1.3 um capacitor and the bottom-plate capacitor
at 1 x 1 um (its delay needs only 3 ns: 7.2 ns drawn at ff_hot): 0.33 uA, against 0.19 uA for the same
schematic; the wiring is now 76 fF to the supplies and 73 fF between signal nets. clkgen_tb, extracted: 0.40 / 0.35 / 0.49 uA; the non-overlap 69.1 /
91.6 / 55.1 ns. The margin at ff_hot is 1 %: what would widen it is fewer wires across the channel (each
slot's gate and output joined inside the slot), which the layout script does not do yet. The crossings (the seven corners of
scripts/crossings.py, run by hand with clkgen's layout key in a scratch copy of signoff/lagoon.toml):
non-overlap 55.3 to 84.2 ns, every clk_* row met except clk_ivddd at ff_hot_rc_high (ff, 1.98 V, 70 C,
res/cap high): 0.52 uA (open; the schematic drew 0.42 uA there).

## Integrator 2 drawn: a2 low on the extracted layout

Seen: the first sc2_core layout (layout/sc2_core.py) put a met4 sheet over each array row as
layout/sc1_core.py does (a CS2 row: its left unit's net over it, leaving along a band at the row's bottom
over the right unit, the right unit's net above that band). DRC and LVS were clean, but benches/int2_a2.sp
(signoff/int2.toml, int2 extracted) gave a2 = 0.2933 / 0.2944 / 0.2924 at tt / ss_cold / ff_hot against
0.2991 on the schematic, under the row's 0.294 at tt and ff_hot. Cause: the extracted netlist had 56 fF from
sump to outp beside CI2's 1 pF (5.6 % of a unit a unit) and 12 fF from tp_p to bp_p beside CS2's 0.3 pF
(4 %): the parasitic from each top plate's met4 to its own bottom plate follows the met4 area over the unit,
and the CS2 units under a band had less of it; with units of 0.1 pF, a per-unit difference of a fraction of
a femtofarad moves a2 by a percent. Fix: every active unit has the same met4 patch over its capm and one
stub down or up to a corridor line in the gap between rows (no met3 under it, one net a corridor), so no
unit carries another net's met4 and CS2 and CI2 units carry the same parasitic (4.3 fF a unit): a2 0.2969 /
0.2975 / 0.2964. The rest came from wires that only CI2 has: the outp bus beside the sump bus in the bus
band (about 5 fF) and the sump port line 0.9 um from outp's. The output buses now come after vcmi and the
sump line is 1.4 um from outp's: sump to outp 44.8 fF (4.48 fF a unit, CS2 4.32), and int2_a2 = 0.2987 /
0.2991 / 0.2985 (extracted); 0.2984 / 0.2987 / 0.2982 with OTA2's triode devices at 6.5 um (the note below).

## OTA2 drawn: node vbn shorted to x2

Seen: the first layout/ota2.py (layout/ota1.py's floor plan at OTA2's sizes) failed LVS with vbn on node x2.
Cause: OTA2's gain row is shorter than OTA1's, so the replica M5R stood over the loads' comb, and its gate
pin's met2 stub, run down to vbn's track, overlapped the comb's x2 stub coming up. Fix: M5R's gate pin goes
up to a vbn track in the channel above (layout/ota2.py). On the way the follower MF's node-c strap (met2
along its 5 um diffusion) ran past node x1's via stack on its spine: MF's c column now drops to a c track
in the channel below.

## OTA2 extracted: node x's pole too close to the crossover

Seen: with OTA2 simulated as its extracted layout (signoff/lagoon.toml's ota2 cell), benches/ota2_ac.sp first
printed no figures at all: its gm probes named the schematic's devices (@m.xh1.xd.xmfb...), which the
extracted netlist renumbers. Fix: replicas of MFB and of one drawn pull-up finger at their originals' terminal
voltages, as benches/ota1_ac.sp has (checked on the schematic with a w = 2 replica: the same loops as the
device probes, common-mode margin 70.9 deg at tt). Then, at tt: node x's pole 4.0 MHz against 9.7 MHz on
the schematic, 1.76 times the phase-1 crossover (row ota2_xpole: at least 3), and the phase-1 copy's SC-CMFB
loop at 41.7 deg (ota2_cm_pm: at least 45). Cause: node x carries about 17 fF a side of wiring in the layout
(its spines over the bands to the quad, the triode pair, the gain row and the loads; extracted), beside a
node that is lighter than OTA1's, and the triode pair drawn as 4 fingers a device (1.125 um) came out of a
narrower bin with a higher R2 (unity gain up 13 %). Fix: the triode devices at 6.5 um (circuits/ota2.spice):
the pole ratio goes as 1/R2^2 and the unity gain as R2. Tried, extracted: 6 um left 2.90x at ss_cold and a
phase-1 CMFB loop that the bench refuses there (its return ratio leads at |T| = 3); 6.25 um the same CMFB
refusal at ss_cold; 6.5 um meets every ota2_ac row at the three corners: node x 4.23 / 3.64 / 4.61x, unity gain
1.57 / 1.59 / 1.51 MHz, common-mode margin 50.0 / 45.6 / 55.3 deg (tt / ss_cold / ff_hot). Thin: the unity gain
at ff_hot and the phase-1 CMFB margin at ss_cold; the CMFB loop's loss on extraction is not yet understood
(cmfb carries 83 fF of wiring, 14 fF of it to vbp).

## The drawn comparator (layout/comp.py): offset, extraction of dummies, wiring load

Seen, in order, on benches/comp_cell.sp through signoff/comp.toml (extracted, capacitance only):
(1) The first drawing (one met1 track a net in each channel, in any order, spines at the cell's sides) decided
every +-1 mV input the same way at tt (4 errors): da carried 14.5 fF of wiring and db 13.5, dn 9.8 and dp 7.5.
Cause: a net's stubs cross every track between its row and its own track, so the net drawn higher in a channel
collects more wire and more crossings than its mirror image. Fix: a pair whose nets stay in their own half
shares one track split at the axis (exact mirror images); on/op, which cross (the cross-coupled gates), take two
adjacent tracks between vss tracks. da/db, on/op then matched within 0.01 fF and the errors went to 0.
(2) The extraction summed the shared diffusion of an end dummy tied to the device's own net differently at the
two ends of a row: on had 0.83 um2 of n junction and op 0.71 (da 2.96, db 2.67) in a mirror-symmetric drawing,
and the cell decided +-1 mV one way again. Fix: each dummy on its own diffusion with every terminal on the rail;
the junctions of every pair now agree exactly.
(3) The wiring load: with the side spines the decision took 16 to 17 ns at tt (schematic 3.49), on had 16 fF and
da 13.6 fF of wiring, the supply 71 nA. Steps that helped: spines as short segments near the pins (not at the
sides), the taps next to the bands whose rails they take (the rail stubs crossed every track before), the latch
and output stage beside the core in standard-cell style (its gate pins from above and below on one track), the
core's pfet drains down into the cross-coupled pair's channel (no spine over the pfets for on/op/da/db), and
no vss shield tracks beside on/op (an empty slot keeps their neighbours alike: 11.51 to 11.13 ns at ss_cold).
Now (signoff run signoff/comp.toml): on 7.36 fF and op 7.47 fF, da/db 4.57 fF of wiring; decide 7.79 / 11.13 /
6.59 ns at tt / ss_cold / ff_hot, errors 0, vddd 39.7 / 35.0 / 45.7 nA. Not mended: comp_cell_decide (10 ns) at ss_cold, and comp_ivddd (20 nA at tt) on the drawn cell; scratch
runs that removed wiring from the extracted netlist at ss_cold put the excess mostly on on/op (all of it: 7.6
ns; their 1.5 fF to each other alone: 0.95 ns, as it counts twice while they split) and the latch nets (1.6 ns);
from on/op crossing vdd/2 (together) to onb or opb at vdd/2 takes 2.9 ns of the 11.5 at ss_cold (schematic:
1.0 of 4.7), the latch and output stage 1.7 (0.6). Tried and dropped (slower at
ss_cold, with the shields still in): a vss track between on and op (12.2 ns), the precharge devices beside the inverters (12.4 ns), the N1
gates up into one channel with all of on/op (11.7 ns; on-op coupling rose to 2.0 fF).
(4) A first bench took phc from clkgen's schematic: signoff judges a row only on laid-out cells, so the row
was "met on the schematic" and failed. Fix: phc from a source shaped like clkgen's (0.5 ns rise), plain 10 fF
loads.
(5) A scripting slip: the right-hand spine segment of a pair was drawn at the left net's track heights, which
differ for on/op; LVS found on and op open. Fix: each net's segment takes its own tracks' heights, both spanning
the union.
(6) The decide row on the drawn cell (comp_decide, 10 ns): 11.42 ns at ss_cold (comp_tb extracted). The
precharge pfets abutting the cross-coupled pfets (on/op drains side by side, 748 to 678 um2) took only 0.3 fF
off on/op and did not shorten the decision (doc/attempts/comp_decide_1.md). Fix: the tail at 0.42/1.25 instead
of 0.42/2 (comp_decide_3.md): comp_tb extracted 6.06 / 9.24 / 5.03 ns at tt / ss_cold / ff_hot, errors 0;
differential kickback 0.05 to 0.06 mV higher, common-mode kickback 0.14 to 0.21 mV lower.
(7) A tail of 0.42/1 (comp_decide_2.md) decided the drawn cell in 8.46 ns at ss_cold but the schematic's
comp_tb went wrong: 2 wrong +-1 mV decisions at ff_hot, a void run at ss_cold. Cause: with the schematic's small
nodes the regeneration starts within a few of the step guard's 100 ps points, where the solver's error is as
large as 1 mV's imbalance (as in L-9). Fix: L = 1.25, which decides every case right on the schematic at the
three corners.
(8) Not mended: comp_ivddd (20 nA at tt) on the drawn cell, 36.7 nA (comp_tb extracted; schematic 17.8). The
latch's inverters drawn with their drains joined straight through the channel (one track each) took it from
38.5 nA; M4 split to stand over M3 did not help (doc/attempts/comp_ivddd_1.md to _3.md). The switched wiring
left (on/op/da/db 23 fF, latch and output nodes about 35 fF) is several times the 5 fF the budget leaves.

## CI over its 100-minute aim once the last three leaves were simulated extracted

Seen: the twelfth CI run took 114 min (75 in the eleventh); the top bench 86 to 89 min a corner against 59
to 60 (doc/ci-time.md). Cause: the top deck now holds the extractions of OTA2, sc2_core, the comparator and
the clock generator; a hand run of the top bench at tt simulated 12.8 us a minute against 14.5 before at a
lighter load, and the CI machine carried 11 to 16 processes on 8 cores for the first 90 minutes. Which
extraction costs most is not measured yet. The thirteenth run, with the same simulations and nothing else on
the machine, took 75.5 min and 48 to 51 min a corner, so the netlist explains at most part of the twelfth's
time. Fix: not yet; the next step is a 10-cycle probe of the top
bench with one block extracted at a time, then the cut at that cause (signoff/pending ci:wall_time).
