* bias_fixture.inc: the bench's bias current, the one fixture that every bench of lagoon_dsm includes (L-11).
* A Norton source of 100 nA with 100 MOhm, both from vdda into the ibias pin (a pmos mirror output of the
* chip's bias generator has its output resistance to its own rail). At tt the pin sits near 0.5 V, so the
* bias block receives about 100 nA + (vdda - v(ibias)) / 100 MOhm, about 113 nA. The including deck names
* the pin node ibias and the supply node vdda, and sets .param tpu (power-up ramp time). An operating point
* (.op, .ac, .noise) sees the dc term, 100 nA; a transient starts from 0 A and ramps with the supplies.
ibias vdda ibias dc 100n pwl(0 0 {tpu+1n} 100n)
rbias vdda ibias 100meg
