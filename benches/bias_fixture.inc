* bias_fixture.inc: the bench's bias current, the one fixture that every bench of lagoon_dsm includes (L-11).
* A Norton source with 100 MOhm, both from vdda into the ibias pin (a pmos mirror output of the chip's bias
* generator has its output resistance to its own rail), set so that the pin receives ib_pin (100 nA, the
* architecture's bias) at its operating point: the source gives ib_pin - (vdd - 0.486 V) / 100 MOhm, and the
* 100 MOhm adds (vdd - v(ibias)) / 100 MOhm. 0.486 V is the pin's voltage at tt with 100 nA in (the bias block's
* four-unit input diode; benches/int1_cm.sp prints it as ibias_pin_v, schematic), so the pin receives 100 nA at
* tt; at ss_cold (pin about 0.53 V) and ff_hot (about 0.43 V) the sum is within 1 nA of it (the first cut's
* source of a full 100 nA gave 113 nA at tt: review finding R-2). A deck may set another pin current with
* alterparam ib_pin (benches/int1_cm.sp runs 70, 100 and 130 nA). The including deck names the pin node
* ibias and the supply node vdda, and sets .param tpu (power-up ramp time) and vdd.
* An operating point (.op, .ac, .noise) takes the dc term, ib_src (ngspice 45 says "dc value used for op
* instead of transient time=0 value"); a transient starts from 0 A and ramps with the supplies over tpu.
.param ib_pin=100n
.param ib_src={ib_pin - (vdd - 0.486)/100meg}
ibias vdda ibias dc {ib_src} pwl(0 0 {tpu+1n} {ib_src})
rbias vdda ibias 100meg
