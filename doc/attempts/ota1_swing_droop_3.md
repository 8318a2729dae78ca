# ota1_swing_droop, attempt 3: longer cascodes

Row: ota1_swing_droop (DR-2), OTA1's gain droop over +-0.5 V a side against its centre value, limit 10 %.
Change tried: the cascodes M5C/M5CB at L = 1 um (W 12.5 and 25 um) and at L = 2 um (W 25 um), against
0.5 um, on the schematic, through a scratch configuration of benches/ota1_swing.sp (not kept).
Result: droop 39.0 to 40.0 % at ss_cold and 18.9 to 19.3 % at tt: no change.
Why: a longer cascode raises the nmos side's output resistance, but the pull-up still sets the total, and
both ends of the swing lose gain at once: the cause is the headroom of a 0.9 V output common mode at
1.62 V, not a device size. Best figure, the drawn OTA1 extracted (sign-off run): 19.1 % tt, 38.4 %
ss_cold, 13.6 % ff_hot. Analysis: doc/design-notes.md, "OTA1's gain droops over +-0.5 V a side".
