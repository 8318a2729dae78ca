# comp_ivddd, attempt 3: the latch's inverters with their drains straight through the channel

Row: comp_ivddd (signoff/lagoon.toml, at tt), budget 20 nA; 38.5 nA (comp_tb extracted) after comp_ivddd_1.md
and comp_decide_3.md.
Change tried: layout/comp.py's output inverters (XQBI, XQI, XON, XOP): the pfet drains' stubs down and the
nfet drains' stubs up, at the same x, meeting on one via on one track in the channel between the rows
(before: pfet drains up to the top channel, nfet drains down to the channel under the nfets, a met3 segment
over each row between them). The top channel loses four tracks: the cell is 28.11 x 22.14 um = 622 um2.
Result: qi 6.4 to 3.7, qbi 7.0 to 4.0, dp 5.7 to 3.8, dn 5.8 to 4.5 fF of wiring; comp_tb extracted (layout
key on comp's cell) ivddd 36.7 / 33.0 / 40.6 nA at tt / ss_cold / ff_hot, errors 0, decide 6.02 / 9.19 /
5.00 ns, both_high 0.13 / 0.05 / 0.18 V (was 0.33 / 0.23 / 0.37), kickback unchanged (6.30 / 3.49 mV at tt).
Kept; the row is still missed at 36.7 nA.
Why: the nets switch each cycle and their wiring is now one short track each; what is left is the on/op/da/db
wiring (23 fF) and the NOR gates' q/qb (7.8 / 6.8 fF), whose series pfets put their pfet and nfet drains at
different places, and the 10 fF loads' 4.5 nA of the schematic's 17.8. Meeting 20 nA needs under about 5 fF
of switched wiring in all: a drawing of the core with on/op local to the cross-coupled pair, not the channel
scheme, and was not reached in this work.
