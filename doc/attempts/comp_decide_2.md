# comp_decide, attempt 2: tail 0.42/1 instead of 0.42/2

Row: comp_decide / comp_cell_decide, at most 10 ns; after attempt 1, 11.21 ns (comp_cell) and 11.49 ns (comp_tb)
at ss_cold, extracted.
Change tried: the tail MT of circuits/comp.spice (and layout/comp.py's XMT row) at L = 1 (twice the current that
discharges da/db and on/op together before regeneration), on top of attempt 1's drawing.
Result: extracted, decide 5.37 / 8.24 / 4.45 ns at tt / ss_cold / ff_hot (signoff run signoff/comp.toml),
comp_tb extracted 5.43 / 8.46 / 4.47 ns, errors 0, kick_dm 6.30 / 5.95 / 6.64 mV (was 6.25 / 5.89 / 6.58).
But the schematic's comp_tb (the locked rows) failed: 2 wrong decisions at ff_hot, and at ss_cold the measure of
dp/dn found nothing (the run void). Rejected.
Why (probable, not shown): with the schematic's small node capacitances and the faster tail, the common-mode
fall of on/op and the start of regeneration take under 1 ns at ff_hot, so the +-1 mV imbalance is resolved
within a few of the step guard's 100 ps points, where the solver's error is as large as the imbalance (design
review L-9's cause). benches/comp_fine_tb.sp (20 ps step, 12 min a corner) was not run with this tail.
