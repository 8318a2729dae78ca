# ota1_swing_droop, attempt 2: pull-ups at L = 2 um

Row: ota1_swing_droop (DR-2), OTA1's gain droop over +-0.5 V a side against its centre value, limit 10 %.
Change tried: the second-stage pull-ups M6/M6B at L = 2 um, on the schematic, through a scratch
configuration of benches/ota1_swing.sp (not kept).
Result: the droop did not move (about 20 % at tt, 39 % at ss_cold).
Why: at +0.5 V a side the output sits 0.22 V under the 1.62 V supply at ss_cold, and the pull-up's output
conductance rises 2.7 times there whatever its length. Analysis: doc/design-notes.md, "OTA1's gain droops
over +-0.5 V a side".
