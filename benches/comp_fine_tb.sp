comp_fine_tb: the comparator fixture at a 20 ps maximum step everywhere (reference for comp_tb; outside CI)
* sky130A, schematic. Same circuit, stimulus and measurements as benches/comp_tb.sp (benches/comp_fixture.inc),
* with .tran's maximum step at 20 ps for the whole run and comp_tb's reltol of 1e-4: the reference that shows comp_tb's step guard
* sufficient. About 12 minutes a corner on one core, so it is not a CI bench.
.tran 20n 36u 0 20p
.options reltol=1e-4
.include benches/comp_fixture.inc
.end
