comp_tb: the comparator (dynamic, SR latch) deciding +-1 mV and +-1 V at 0.9 V CM, at the top bench's step
* sky130A, schematic. The circuit, stimulus and measurements are benches/comp_fixture.inc; this deck runs
* them at the top bench's transient settings (.tran 20n, default tolerances) with the comparator's step
* guard (benches/comp_guard.inc), as the top bench must. benches/comp_fine_tb.sp is the same fixture at a
* 20 ps maximum step everywhere; the two agree (decisions, decide time) at tt, ss_cold and ff_hot.
.tran 20n 36u
.options reltol=1e-4
.include benches/comp_fixture.inc
.end
