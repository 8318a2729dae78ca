# comp_decide, attempt 3: tail 0.42/1.25

Row: comp_decide / comp_cell_decide, at most 10 ns.
Change tried: the tail MT at L = 1.25 (1.6 times the current of L = 2), with attempt 1's drawing; L = 1.5 was
also run (comp_tb extracted: 6.67 ns at tt, 9.99 ns at ss_cold, no margin; schematic errors 0).
Result: met. signoff run signoff/comp.toml (extracted): errors 0, decide 5.97 / 8.99 / 5.00 ns at tt / ss_cold
/ ff_hot. comp_tb extracted (layout key on comp's cell): errors 0, decide 6.06 / 9.24 / 5.03 ns,
latch_both_high 0.0057 / 0.0054 / 0.0072 V, both_high 0.33 / 0.23 / 0.37 V (were 0.46 / 0.36 / 0.48),
ivddd 38.5 / 34.7 / 42.5 nA. comp_tb schematic: errors 0 at all three corners, decide 2.64 / 3.86 / 2.18 ns,
ivddd 17.8 nA at tt.
Cost: differential kickback kick_dm 6.30 / 5.95 / 6.64 mV against 6.25 / 5.89 / 6.58 before (+0.05 to 0.06 mV,
1 %); common-mode kickback lower, kick_cm 3.49 / 2.84 / 3.93 mV against 3.67 / 2.98 / 4.14. A shorter
integration before regeneration (1.6 times faster common-mode fall) gives offset and input noise a smaller
gain in front of the latch; neither was simulated here (no mismatch or noise bench holds the comparator).
Why: the decide time at ss_cold is mostly the common-mode discharge of the loaded on/op and da/db by the
tail; 1.6 times its current cuts it in proportion, while L = 1 left the schematic's decisions to the solver.
