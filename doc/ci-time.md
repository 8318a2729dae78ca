# CI wall time (DR-9)

What was run: `bash .ci/run` (CI=true, empty HOME) in a fresh clone of the project, on this kind of
machine with 8 cores, which installs the Debian and Python packages and runs `make test` (unit tests,
tcltest, the logic bench, then `signoff run signoff/lagoon.toml` whole and the pending list).

| run | wall time | longest part |
|---|---|---|
| fresh clone, make test | 65 min (16:54 to 17:59 on the day of the run) | the spec check, 3438 s: the top bench, about 50 min a corner on one core, its three corners in parallel; then the planted faults, 416 s |
| fresh clone, make test, drawn core extracted (ota1, sc1_core), top at .tran 100n | 71 min (22:12 to 23:24 on the day of the run) | the spec check of signoff/lagoon.toml, 3742 s: the top bench about 54 min a corner; the faults, 538 s; signoff/core.toml (DRC, LVS, extraction, core_a1, its fault) under a minute |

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
