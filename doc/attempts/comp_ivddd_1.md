# comp_ivddd, attempt 1: precharge pfets abutting the cross-coupled pfets

Row: comp_ivddd (signoff/lagoon.toml, at tt), the comparator's vddd current with a decision flipping every
cycle, budget 20 nA; the drawn cell gave 39.7 nA (comp_tb extracted; schematic 17.9).
Change tried: the drawing of comp_decide_1.md (precharge rows abutting M4, on/op drains next to each other).
Result: comp_tb extracted at tt 38.9 nA (39.2 nA with the tail of comp_decide_3.md on the old drawing; 38.5 nA
with both); signoff run signoff/comp.toml 38.6 nA. Missed, by about 19 nA.
Why: the supply current is the charge that recharges the switched nodes every cycle, about 72 fC for the
schematic's devices; the extraction adds 80 fF of wiring, of which on/op/da/db hold 23 fF and the latch and
output nodes (q, qb, qi, qbi, onb, opb, dp, dn) about 49 fF (couplings among them counted twice), each 4.5 to
7.4 fF. Below 20 nA, 2 nA over the schematic's 17.9 (8 fC a 4 us cycle at 1.8 V), the wiring that switches
each cycle must stay under about 5 fF in all: even a drawing with on/op/da/db local to the core leaves the
latch's wiring, so the row needs smaller switched devices or fewer switched nodes, not only a tighter drawing.
Missed after this attempt; attempts 2 and 3: comp_ivddd_2.md, comp_ivddd_3.md.
