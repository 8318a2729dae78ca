# CI wall time (DR-9)

What was run: `bash .ci/run` (CI=true, empty HOME) in a fresh clone of the project, on this kind of
machine with 8 cores, which installs the Debian and Python packages and runs `make test` (unit tests,
tcltest, the logic bench, then `signoff run signoff/lagoon.toml` whole and the pending list).

| run | wall time | longest part |
|---|---|---|
| fresh clone, make test | 65 min (16:54 to 17:59 on the day of the run) | the spec check, 3438 s: the top bench, about 50 min a corner on one core, its three corners in parallel; then the planted faults, 416 s |
| fresh clone, make test, drawn core extracted (ota1, sc1_core), top at .tran 100n | 71 min (22:12 to 23:24 on the day of the run) | the spec check of signoff/lagoon.toml, 3742 s: the top bench about 54 min a corner; the faults, 538 s; signoff/core.toml (DRC, LVS, extraction, core_a1, its fault) under a minute |
| fresh clone, make test, with the model (model and top benches), the flow bench and the model fault | 126 min (02:27 to 04:33 on the day of the run) | the spec check of signoff/lagoon.toml, 5323 s: 51 rows; the offset bench (18 sample runs of about 15 min each on the extracted core) and the model bench (15 runs of about 4.5 min, two ngspice runs at a time each) shared the cores with the three top runs (about 56 min each); then the faults, 2216 s, of which the model fault re-ran model_short_count at 12 mismatch samples on two cores |
| fresh clone, make test, after the changes below (KLU, shared mismatch-free block simulations, integrator 1's segments in two runs) | 71 min (07:53 to 09:04 on the day of the run) | the spec check of signoff/lagoon.toml, 3318 s: the three top runs 41 min each on average, the 18 offset samples 10 min each, trim 18 min a corner, 15 model runs 3.6 min each; then the faults, 886 s |
| fresh clone under a path with capitals, empty HOME, no run shared between run folders, 100 nA bias, res_xhigh_po divider, RC-delay clock generator, bias-range rows | 83 min (15:44 to 17:07 on the day of the run) | the spec check of signoff/lagoon.toml, 3706 s: the three top runs 61 min each; then the faults, 1168 s |
| the same commit again (sixth run) | 96 min (19:14 to 20:50 on the day of the run) | the spec check, 4149 s: the three top runs 68 min each; then the faults, 1485 s |
| seventh run: the model's integrator-1 runs with one lead-in segment, .tran 50n in those runs and in the step and offset benches | 98 min (21:45 to 23:23 on the day of the run) | the spec check, 4384 s: the three top runs 72 min each; then the faults, 1368 s |
| eighth run: the model's six block simulations side by side, block simulations and offset decks at nice +5 (the top bench's transistor run not lowered) | 86 min (01:36 to 03:02 on the day of the run) | the spec check, 4223 s: the three top runs 54 to 58 min each; then the faults, 800 s |
| ninth run: the same code (its commit adds docs only) | 99 min (03:57 to 05:36 on the day of the run) | the spec check, 4685 s: the three top runs 63 to 67 min each; then the faults, 1145 s |
| tenth run: the offset search in one power-up, integrator 1's model segments in one run, trim and input at .tran 50n, the refdiv fault on a model row of three runs | about 64 min (07:10 to 08:14 on the day of the run), SIGNOFF FAIL | the spec check, 3397 s: the three top runs 51 to 53 min each; then the faults, 310 s |
| eleventh run: the tenth's failures mended | 75 min (09:56:36 to 11:11 on the day of the run) | the spec check, 3936 s: the three top runs 60.2, 59.0 and 59.7 min; then the faults, 413 s |
| twelfth run: integrator 2, the comparator and the clock generator drawn and simulated extracted in signoff/lagoon.toml; three more analog configurations | 114 min (17:38:46 to 19:33:02 on the day of the run) | the four block configurations about 5 min; the spec check of signoff/lagoon.toml to 19:27: the three top runs 86, 88 and 89 min (17:42:48 to 19:08:34 / 19:10:17 / 19:11:19); then the faults, 536 s |
| thirteenth run: the twelfth's simulations (the commits after it change documents, signoff/pending and one layout script whose geometry is unchanged) | 75.5 min (05:51:32 to 07:07:02 on the day of the run) | the four block configurations about 2 min; the spec check of signoff/lagoon.toml, 3952 s: the three top runs 48.0, 50.5 and 50.8 min (05:54:20 to 06:42:21 / 06:44:47 / 06:45:09); then the faults, 414 s |

That run's verdict was SIGNOFF FAIL on two items that the configuration then took in: the int1_cm
common-mode figures (a few mV against a 50 mV bound, which signoff took for a lost unit prefix: the bench
now lists them in as_printed) and the offset row's ff_hot mismatch sample 6 (now in signoff/pending with
its reason). Every other row was met or already pending, and the three planted faults were caught. The
whole of CI was not run again after those two changes.

Against DR-9's budgets: CI aims at 30 minutes and takes 65; the top bench is budgeted 20 minutes a
corner and takes about 50 (240 cycles with the comparator's step guard and reltol 1e-4, L-9). Open:
a shorter top run (the 16-edge post-reset irst fixes the cycle count at 237; the time a cycle is the
lever) or a longer budget.

Second run (the drawn core): the verdicts were SIGNOFF PASS for signoff/core.toml and SIGNOFF OPEN for
signoff/lagoon.toml, every failed item on signoff/pending. The top bench moved from .tran 20n to 100n
(benches/comp_tb.sp shows the same decisions at both steps at the three corners; a scratch run of the top
bench at tt on the schematic took 37 min at 100n against about 50 at 20n, with the same counts and power);
the extracted core then made each top run about 54 min, with the other benches sharing the 8 cores. The
30-minute aim stays missed: a shorter top run needs fewer cycles or a cheaper cycle, and neither is built.

Third run (the model): SIGNOFF PASS for signoff/core.toml, SIGNOFF OPEN for signoff/lagoon.toml (50 of 51
rows met; the one failure, ota1_swing_droop, is on signoff/pending), 4 of 4 planted faults caught, rc 0.
That run read the droop row's out_of_reach as three sentences, which signoff takes as file names, so the
row ended as an error instead of unmet-and-recorded; the three records are now files (doc/attempts/), a
change made after the run and not covered by a whole run. CI went from 71 to 126 minutes: the model's block
simulations run at 15 points in the model bench, 3 in top and 12 again in the fault, each about 9 CPU-minutes
(integrator 1 in 11 segments on the extracted core is 4.5 of them). The 30-minute aim stays missed; a
shorter integrator-1 run for the model (fewer lead-in segments, a coarser step) and fewer cores for the
offset bench's samples are the levers, none built.

Fourth run (after CI on the project's own machine stopped at its 7200 s limit in the faults of the third
run's configuration): SIGNOFF PASS for signoff/core.toml, SIGNOFF OPEN for signoff/lagoon.toml (50 of 51
rows met; ota1_swing_droop unmet, recorded as out of reach with its three attempt files, and on
signoff/pending), 4 of 4 planted faults caught (refdiv_trim_taps_swapped: 11 of 12 sample runs outside
2040..2056), rc 0, 71 min. What changed (doc/design-notes.md, "CI ran past its time limit"): ngspice's KLU
solver in every transient deck and in the decks that benches/offset.py and scripts/model_params.py write
(a scratch run of one offset deck alone, tt sample 3: 1 min 33 s against 2 min 7 s); the step run, which has
the mismatch draw off, made once a corner and shared by the samples, and all six block simulations at a
nominal corner made once for the model and top benches (the model bench now lists top's cells, so both
have one netlist; the run folders hold the copies and an mp_NAME.shared note); integrator 1's eight
segments in two runs side by side with two lead-in segments each. Per bench in that run: top 41 min a
corner (43 the longest), offset 10 min a sample (16 the longest), trim 18 min, a model run 3.6 min (5.3),
input 3.1, ota1_step 1.9, int1_cm 2.1, flow 3.7. The 30-minute aim stays missed: the top bench alone is
41 minutes, and the offset bench's 18 samples of six or seven power-up transients each are the largest
share of the CPU time. Their lead-in stays at three segments: in scratch runs of one offset deck (tt
sample 3) over nine segments, the shorted drift read 0.21, 0.44, 0.52, 0.48 and then 0.474 mV from
power-up, and 1.13, 0.58, 0.50, 0.477 mV from a DC operating point at full supply, so the slow part is the
circuit's own settling, not the power-up ramp.

Fifth run (the review's repairs R-1 to R-7 and R-9): `env HOME=EMPTY CI=true bash .ci/run` in a fresh clone
under /tmp/CI_Run/Lagoon, 15:44:07 to 17:07:25, rc 0: SIGNOFF PASS for signoff/core.toml (76 s for its
rows, now four core_a1 rows), SIGNOFF OPEN for signoff/lagoon.toml (59 of 60 rows met; ota1_swing_droop
unmet, recorded as out of reach, on signoff/pending), 4 of 4 planted faults caught. No block simulation is
shared between run folders any more: the model and top benches and each sample make their own. Wall time
of each run folder in that run (first to last file written, every core busy), minutes, mean (longest):
top 61.0 (61.7) a corner; trim 16.4 (16.9); offset 6.8 (10.6) a sample, 18 samples; model 6.7 (7.5) a
run, 15 runs; int1_cm 3.9 (4.2); input 3.0 (3.4); flow 2.6; ota1_step 1.6; seq_cosim 1.5; clkgen_tb 0.4;
the others under 0.2. What cut the time against the shared-run design: the offset bench reads each
transient after two lead-in segments (three before; a nine-segment scratch run at tt put the third segment
within 0.01 mV of the settled drift), and no bench holds more processes than it needs (top's block
simulations one at a time beside its transistor run, the offset bench's extremes one after another, the
model's two at a time). A first attempt of this run, with those at three, two and three processes, put
11 to 17 processes on the 8 cores; its top runs went at 11 us of simulated time a minute and would have
taken about 85 minutes, so it was stopped after 24 minutes and not counted. The top bench itself became
slower than in the fourth run (61 against 41 minutes a corner); which of this cut's changes (the
res_xhigh_po string's expression bodies, the clock generator's RC delay, the 16 us pauses for the progress
lines) costs most was not measured. Against DR-9's budgets: CI aims at 30 minutes and takes 83 (under the
90 that CI must hold); the top bench is budgeted 20 minutes a corner and takes 61.

Sixth and seventh runs (same command, fresh clones under /tmp/CI_Run/Lagoon, empty HOME): rc 0 both, SIGNOFF
PASS for signoff/core.toml, SIGNOFF OPEN for signoff/lagoon.toml (59 of 60 rows met; ota1_swing_droop
unmet, recorded as out of reach, on signoff/pending), 4 of 4 planted faults caught. Both over the
90-minute aim: 96 min for the fifth run's commit (with make unit now building build/seq.vvp, which the
co-simulation test needs), 98 min after the cut of the seventh run. Wall time of each ngspice run in the
seventh run (deck written to log closed, every core busy), minutes, mean: top 72.2 a corner; trim 18.8;
model: int1a 3.22, int1b 3.18, step 3.54, comp 1.82 (15 runs each; 3.45, 3.43, 3.43, 1.59 in the sixth
run); offset 1.19 to 1.32 a deck, six decks a sample, 18 samples; int1_cm 5.3; input 4.7. The cut
(hand runs of the decks outside the project: 9 to 23 % less time a deck; doc/design-notes.md) does not show: the same decks ran 10 to 20 % slower
on the machine than in the fifth run, and the load stood at 8 to 13 for most of the spec check (the model
bench's two block simulations a run and top's block simulations beside its transistor run, on one core
each that signoff hands out). In the sixth run the top bench ran at about 42 s of wall time per 16 us of simulated time
with 3 to 4 processes running and 90 to 130 s with 11 to 13. Open (doc/design-notes.md, "CI over its
90-minute aim again"; signoff/pending ci:wall_time): no bench holding more processes than its one core,
then fewer CPU-minutes in the model's runs.

Eighth run (commit "CI time: the model's six block simulations side by side, ...", the same command, a
fresh clone under /tmp/CI_Run/Lagoon, empty HOME, 01:36:42 to 03:02:24, rc 0): 85.7 min, under the 90
minutes CI must hold. SIGNOFF PASS for signoff/core.toml, SIGNOFF OPEN for signoff/lagoon.toml (59 of 60
rows met; ota1_swing_droop unmet, recorded as out of reach, on signoff/pending), 4 of 4 planted faults
caught. No deck changed, and the figures did not: the datasheet's table generated from this run's
values.csv (`python3 scripts/datasheet.py table`) is line for line the one from the seventh run. What
changed is where the cores go:
- The planted faults took 800 s against 1368: signoff runs the refdiv fault's 12 model samples two at a
  time (seen in the seventh run's folders: six pairs of about 3.8 min), so a model run there waited for its
  block simulations two at a time with six cores idle. With all six side by side a run took 2.2 min on
  average (1.7 to 2.8), the longest block simulation (step or integrator 1's first run, about 1.7 min)
  alone.
- The top bench took 54.4, 58.1 and 57.5 min a corner (tt, ss_cold, ff_hot) against 72: its transistor run
  keeps its core while the model's block simulations and the offset decks, at nice +5, take what is left
  (the load went to 20 to 24 while the model runs went, 02:17 to 02:45).
- The spec check took 4223 s against 4384: it stays bound by the cores' throughput (the offset bench's 18
  samples ended at 02:36, the model's 15 runs at 02:45, then the short benches to 02:49).
Wall time of each run folder in that run (first to last file written), minutes, mean (longest): top 56.7
(58.1); trim 15.6 (16.4); offset 9.0 (23.8) a sample, 18 samples; model 8.7 (10.5) a run, 15 runs, with
up to 90 block simulations on the 8 cores; int1_cm 4.8; input 3.9; flow 3.0; ota1_step 1.9; in the faults,
a model run 2.2 (2.8) and the input bench 3.9. Block simulations alone on an idle machine (hand runs of the
seventh run's tt sample 1 decks outside the project, one ngspice thread each, side by side): int1a 94 s,
int1b 89 s, step 103 s, comp 59 s, swing 29 s, noise 4 s; an offset deck 60 s (1.8 V, 27 C) to 74 s
(1.98 V, 70 C); the trim deck 731 s. The margin to 90 minutes is 4 minutes, less than the 13 minutes by
which the same commit's time has spread between runs (fifth and sixth runs); the CPU-minutes themselves
did not fall. Tried and not kept (doc/design-notes.md, "CI over its 90-minute aim again"): a shorter
power-up reset in the step deck and one lead-in segment in the offset decks (figures moved), ngspice's
gear integration (an offset deck 21 % slower). Against DR-9's budgets: CI aims at 30 minutes and takes 86;
the top bench is budgeted 20 minutes a corner and takes 54 to 58.

Ninth run (the commit after the eighth run's, which changed docs and signoff/pending only; the same
command, a fresh clone under /tmp/CI_Run/Lagoon, empty HOME, 03:57:04 to 05:36:22, rc 0): 99.3 min, over
the 90. SIGNOFF PASS for signoff/core.toml, SIGNOFF OPEN for signoff/lagoon.toml (59 of 60 rows met, the
droop row pending), 4 of 4 planted faults caught; every value in its values.csv equals the eighth run's.
The same code ran slower throughout: spec check 4685 s against 4223, top 62.9 / 64.8 / 66.8 min a corner
against 54 to 58 (the top runs were about 20 % slower from their first minutes, with the same processes
on the machine), the faults 1145 s against 800 (the refdiv fault 1143 s, sc1_half_b_on_vcm 667 s against
478). Per run folder, minutes, mean (longest): model 8.8 (10.8), offset 10.5 (24.8), trim 15.8 (16.6),
int1_cm 5.2, input 4.6. So CI's time on this kind of machine spreads from 83 to 99 minutes for the same
work (fifth and sixth runs, eighth and ninth runs); the eighth run's change took about 12 minutes off the
seventh run's 98 on a machine as fast, not enough to hold 90 on a slow one. Open (signoff/pending
ci:wall_time): fewer CPU-minutes, about 15 % of them, without moving a figure.

Tenth run (commit "CI time: the offset search in one power-up ...", the same command, a fresh clone under
/tmp/CI_Run/Lagoon, empty HOME, from 07:10:38): the spec check 3397 s (its first run folder written at
07:12:37), the faults 310 s, so about 64 minutes in all; exit 2, SIGNOFF PASS for signoff/core.toml and
SIGNOFF FAIL for signoff/lagoon.toml, 4 of 4 planted faults caught. The top runs ended 51.0, 52.6 and
51.6 min after they started (tt, ss_cold, ff_hot), and the other benches had ended before them but for
the short ones; the faults took 310 s against 800 to 1145. Two failures, both mended in the next commit
(doc/design-notes.md, "The offset bench's session and the divider's rows in the tenth run"): the three
refdiv_taps rows were refused because their deck never uses {vdd}, which the corners set (the divider has
no supply pin; the rows now say so in their reason); and offset_trimmed had no value at tt sample 5, whose
1.62 V 0 C transient (code 2) printed an ngspice error in its operating point, an overflow in a
res_xhigh_po body, which the bench rightly takes for a failure: the RC that the session puts on the trim
pins was in the transients from power-up as well, and changed their operating point's iteration at a
non-zero code. Every other row was met or pending as before (59 of 64 items passed; ota1_swing_droop
pending).

Eleventh run (commit "Offset bench: the RC on the trim pins only in the session ...", the same command, a fresh clone under /tmp/CI_Run/Lagoon, empty HOME, 09:56:36 to 11:11): 75 min, rc 0, SIGNOFF PASS for signoff/core.toml, SIGNOFF OPEN for signoff/lagoon.toml (every failed row on signoff/pending: ota1_swing_droop), 4 of 4 planted faults caught. The spec check took 3936 s, its three top runs 60.2 / 59.0 / 59.7 min (tt / ss_cold / ff_hot); the faults 413 s. Against the eighth and ninth runs (86 and 99 min, spec check 4223 and 4685 s, faults 800 and 1145 s) the cut took the faults from the refdiv fault's 12 model samples to its 3 nominal runs, and the spec check's tail behind the top bench to a few minutes. One run on this kind of machine: the spread between runs of one commit has been 13 to 16 minutes (doc/ci-time.md above), so the margin to 90 is that run's and not a bound. Against DR-9's budgets: CI aims at 30 minutes and takes 75; the top bench is budgeted 20 minutes a corner and takes 60.2 to 59.0.

Twelfth run (commit "Merge the drawn comparator ...", the same command, a fresh clone under /tmp/CI_Run/Lagoon,
empty HOME, 17:38:46 to 19:33:02): 114 min, rc 0; SIGNOFF PASS for signoff/clkgen.toml, comp.toml, core.toml
and int2.toml (their spec checks 26, 2, 108 and 16 s); SIGNOFF OPEN for signoff/lagoon.toml, every failed row
on signoff/pending (ota1_swing_droop, comp_ivddd); 4 of 4 planted faults of lagoon.toml caught (536 s), and
each block configuration's own fault. Against the eleventh run the top bench went from 59-60 to 86-89 min a
corner: its netlist now holds the extractions of OTA2, sc2_core, the comparator and the clock generator
(capacitance only, coupling capacitors included), and a hand run of the top bench at tt (outside CI, 5 to 7
processes on the machine) simulated 12.8 us a minute against 14.5 before, so most of the cost is in the
netlist, the rest in the load (11 to 16 processes on the 8 cores for the first 90 minutes). The benches that
signoff started after the top runs (int1_cm, input, comp_tb, clkgen_tb and the short ones) ran from 19:09 to
19:27. CI is over its 100-minute aim and under the 120 at which it is stopped (signoff/pending ci:wall_time).
Next: find which extraction costs the top bench its time (a 10-cycle probe of top with one block extracted at
a time, `make probe`) and cut it at its cause, without dropping a window or a corner.

Thirteenth run (`env HOME=EMPTY CI=true bash .ci/run` in a fresh clone under /tmp/CI_Run/Lagoon): 75.5 min,
rc 0, the same verdicts as the twelfth (SIGNOFF PASS for clkgen, comp, core and int2; SIGNOFF OPEN for
lagoon with ota1_swing_droop and comp_ivddd on signoff/pending; 4 of 4 planted faults caught). Nothing else
ran on the machine beside it. Its top runs took 48 to 51 min a corner with the same netlist that took 86 to
89 in the twelfth, so the twelfth run's time is not the netlist's alone; what else slowed it is not known
(its machine load was not recorded). Two runs of one netlist 39 min apart leave DR-9's aim open:
signoff/pending ci:wall_time stays, and the top bench is over DR-9's 20 min a corner in both.
