# comp_decide, attempt 1: precharge pfets abutting the cross-coupled pfets

Row: comp_cell_decide (signoff/comp.toml) and comp_decide (signoff/lagoon.toml), the worst phc rise to the later
of dp/dn at vdd/2, at most 10 ns; the drawn comparator gave 11.13 ns at ss_cold (comp_cell) and 11.42 ns
(comp_tb, extracted).
Change tried: layout/comp.py's pfet band with the precharge rows turned round (M6A M5A, M5B M6B: their on/op
drains next to M4's) and abutting M4A_M4B with no dummy between them (the group keeps a dummy at each end), the
inverter nfets XIBN/XIAN moved out by 0.6 um so that their drain stubs clear M6A/M6B's da/db stubs. Area 748 to
678 um2.
Result: on 7.36 to 7.05 fF and op 7.47 to 7.10 fF of wiring, da/db unchanged (4.60 fF); decide 7.74 / 11.21 /
6.60 ns at tt / ss_cold / ff_hot (signoff run signoff/comp.toml, extracted), comp_tb extracted 7.86 ns at tt and
11.49 ns at ss_cold: no better. Errors 0; kick_cm 3.67 to 3.47 mV at tt, kick_dm 6.25 to 6.28 mV.
Why: the rows moved only the precharge drains; on/op still reach the inverters at the band's ends and take a
track in each of two channels joined by a met3 segment, and the inverter gates XIBN/XIAN moved out with the
space the stubs needed (on's track in the lower channel grew from 3.4 to 4.0 um). The wiring left is in the
channel scheme itself (every pin to a full-width track), which only a drawing with on/op local to the
cross-coupled pair would remove; that was not done in the time. The change is kept (smaller cell, lower
supply current: comp_ivddd_1.md).
