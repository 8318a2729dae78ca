comp_tb: the comparator (dynamic, SR latch) deciding +-1 mV and +-1 V at 0.9 V CM, at the top bench's step
* sky130A, schematic. The circuit, stimulus and measurements are benches/comp_fixture.inc; this deck runs
* them as the top bench must run the comparator: .tran 100n, reltol 1e-4, and the comparator's step guard
* (benches/comp_guard.inc, inside the fixture). Without the guard the same deck inverts +-1 mV decisions;
* with ngspice's default reltol (1e-3) the latch flips at ff_hot while phc is low (a numerical fault; see
* circuits/comp.spice). benches/comp_fine_tb.sp is the same fixture at a 20 ps maximum step everywhere, the
* reference; the figures it gave are in circuits/comp.spice. About 10 s a corner.
.tran 100n 36u
* klu: ngspice's KLU sparse solver, for speed only (about a quarter faster on these transients; doc/ci-time.md)
.options reltol=1e-4 klu
.include benches/comp_fixture.inc
.end
