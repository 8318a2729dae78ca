# comp_ivddd, attempt 2: M4 split to stand over M3, on/op stubs straight through the channel

Row: comp_ivddd (signoff/lagoon.toml, at tt), budget 20 nA; 38.6 nA after comp_ivddd_1.md and the tail of
comp_decide_3.md (signoff run signoff/comp.toml).
Change tried: layout/comp.py's M4A_M4B row split into M4A and M4B, each with its own vddd column, at the same
x as M3A and M3B (gap 0.4 in both rows, 0.61 um between the halves); M3's gates strapped up, so that each of
on's and op's drain and gate pins in the two rows meets its twin on one via in the channel between; M3's
sources (da, db) down to the input pair's channel.
Result: on 7.05 to 6.92 fF and da 4.60 to 4.14 fF of wiring, but the on-op coupling rose from 1.54 to 1.86 fF;
signoff run signoff/comp.toml: ivddd 38.8 nA at tt (was 38.6), decide 5.97 / 8.84 / 4.97 ns at tt / ss_cold /
ff_hot, errors 0; area 699 um2. Not kept.
Why: the on/op pins then sit closer together on their two adjacent tracks, so their coupling, which swings by
the full rail between them and counts twice, grew by what their own wire lost; the inverters XIBN/XIBP at the
band's ends still set the length of both tracks.
