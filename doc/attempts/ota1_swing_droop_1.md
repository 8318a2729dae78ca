# ota1_swing_droop, attempt 1: pull-ups three times wider

Row: ota1_swing_droop (DR-2), OTA1's gain droop over +-0.5 V a side against its centre value, limit 10 %.
Change tried: the second-stage pull-ups M6/M6B three times wider at the same length, on the schematic,
through a scratch configuration of benches/ota1_swing.sp (not kept).
Result: the droop did not move (about 20 % at tt, 39 % at ss_cold, as before).
Why: a wider pull-up lowers its output conductance at the centre and at +0.5 V a side by the same factor,
so the ratio that the droop measures stays. Analysis and the other two attempts: doc/design-notes.md,
"OTA1's gain droops over +-0.5 V a side".
