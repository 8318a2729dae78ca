# lagoon_dsm

lagoon_dsm is a second-order, single-bit, single-loop discrete-time delta-sigma modulator IP on SKY130
(sky130A, 1.8 V devices, cap_mim_m3_1) for the cardiac sensing channel of a pacemaker chip: 500 Hz band,
250 kHz clock (oversampling ratio 250), at least 72 dB peak SNDR on under 10 uW, with a production test
mode: a sequencer counts the bitstream over a minus-half, a shorted and a plus-half input, so that a wafer
tester reads offset and gain and writes a 5-bit offset trim code. It follows "A 2.1 uW 80 dB SNR DT
delta-sigma modulator for medical implant devices in 65 nm CMOS" (Fazli Yeknami and Alvandpour, Analog
Integrated Circuits and Signal Processing, 2013), sections 2 to 3.4: a two-stage load-compensated OTA with
no Miller capacitor, whose dominant pole is the integrator load, a low-gain first stage with a
continuous-time CMFB and a high-gain second stage with a switched-capacitor CMFB.

The whole circuit runs on transistors and counts its three test inputs right at the three corners; its
two integrators (OTA1 and OTA2 with their capacitor arrays and switches), the comparator and the clock
generator are drawn (layout/; "Drawn blocks" below) and simulated as their extracted layouts; a real-number model of the loop (model/,
Verilator) takes its parameters from block simulations at each corner and mismatch sample and gives the
SNDR and the 4096-cycle counts; the sequencer goes through the kit's stock OpenROAD flow. The datasheet is
doc/datasheet.md. signoff/pending lists every row not met and every part not built yet, and every
`make test` prints it.

## Block diagram

```
 ainp/ainn (preamp) ---+         vrefp vrefn   vtp/vtn   trim[4:0]
 vrefp/vrefn, vcm -----+--[ sc1: input mux + CS1 in halves A/B + DAC + trim DAC + CI1 + reset ]
                                    sump/sumn |  ^ dp/dn        outp1/outn1 |
                                          [ ota1 ]---------------------------+---> [ sc2: CS2 + DAC + CI2 + reset ]
                                                                                     sump2/sumn2 | ^ dp/dn
                                                                                           [ ota2 ]--> [ comp ]--> dout
 ibias --> [ bias ] --> ib1, ib2        vrefp/vrefn --> [ refdiv ] --> vcm vcmi vtp vtn
 clk ----> [ clkgen ] --> ph1 ph1d ph2 ph2d (+ bars), phc      dout --> [ seq ] --> sel[1:0], irst, sdo, sdv, done
```

x1 += a1 (u - y), x2 += a2 (x1 - y), y = sign(x2); a1 = CS1/CI1 = 10/44 (2 pF / 8.8 pF), a2 = 0.3 pF / 1 pF;
full scale +-0.9 V differential (VREFP - VREFN). One block a file in circuits/; circuits/lagoon_dsm.spice
only wires them; rtl/seq.sv is the test sequencer, co-simulated in the transistor runs through ngspice's
d_cosim and the kit's buffer cells.

## Results

From one `make test` run in a fresh clone (.ci/run, empty HOME, 114 min; doc/ci-time.md, twelfth run) at tt
(1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high) and ff_hot (ff, 1.98 V, 70 C, res and cap low),
with 100 nA into the bias pin; rows marked (11th) were not read again from that run and are the eleventh
run's, before integrator 2, the comparator and the clock generator were drawn. OTA1, sc1_core, OTA2, sc2_core,
the comparator and the clock generator are simulated as their extracted layouts (capacitance only, signoff's
Magic extraction of build/layout/), except in ota1_ac and ota2_ac, which load each extracted OTA with lumped
kit capacitors in place of its extracted core, whose wiring lowers the unity gain; the divider, the bias
block, the local gates and the switch cells as their schematics. "own" marks a row of the project's own; the
others are the locked rows. The drawn blocks' rows on schematic and extraction side by side: doc/drawn.md.

| figure | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|
| worst count error of the three 64-cycle windows from reset (16 / 32 / 48 at every corner) | 0 | 0 | 0 | <= 3 | top |
| vdda power over the test | 8.29 uW | 7.42 | 9.27 | <= 10 uW at tt (stretch 6) | top |
| vddd power: clocks, gates, comparator, kit buffers | 1.21 uW | 0.97 | 1.57 | printed | top |
| power drawn from the two references | 0.65 uW | 0.64 | 0.69 | printed | top |
| OTA1 gain, OTA extracted, lumped load | 51.6 dB | 50.3 | 52.2 | >= 40 | ota1_ac |
| OTA1 unity gain on the phase-2 load, OTA extracted, lumped load | 1.65 MHz | 1.39 | 1.85 | >= 1 | ota1_ac |
| OTA1 lesser margin of both networks, OTA extracted, lumped load | 76.8 deg | 82.3 | 72.0 | >= 50 | ota1_ac |
| OTA1 common-mode loops, least margin, OTA extracted, lumped load | 55.8 deg | 51.2 | 51.2 | >= 45 | ota1_ac |
| OTA1 node-x pole over crossover, OTA extracted, lumped load (own, L-5) | 3.72 | 4.05 | 3.13 | >= 3 | ota1_ac |
| OTA1 supply current, OTA extracted, lumped load (11th) | 3.15 uA | 3.03 | 3.30 | | ota1_ac |
| OTA2 lesser margin / common-mode margin, OTA extracted, lumped load | 75.0 / 50.0 deg | 75.2 / 45.6 | 75.4 / 55.3 | >= 45 / 45 | ota2_ac |
| OTA2 node-x ratio / gain / unity gain (own), OTA extracted, lumped load | 4.23 / 56.1 dB / 1.57 MHz | 3.64 / 56.0 / 1.59 | 4.61 / 55.7 / 1.51 | >= 3 / 42 / 1.5 | ota2_ac |
| input-referred noise 0.5..500 Hz (an estimate: OTA1 in band and sampled white, OTA2 referred, kT/C, taps) | 32.9 uVrms | 32.8 | 34.2 | <= 60 | noise |
| of it: OTA1's sampled white noise / OTA2 referred through integrator 1 | 18.8 / 2.0 uV | 16.8 / 2.0 | 21.5 / 2.0 | | noise (11th) |
| trim span / least step / largest step, extracted | 19.3 / 1.200 / 1.306 mV | 20.3 / 1.274 / 1.368 | 18.4 / 1.125 / 1.244 | >= 15 / 1.0 / 1.5 | trim |
| residual offset after trim, worst of 6 mismatch samples at 1.62/1.98 V, 0/70 C, extracted core | all 18 sample runs 0.21 to 0.97 mV | | | <= 2 | offset |
| offset before trim, 6 samples a corner | all 18: 1.6 to 5.5 mV | | | stretch 15 | offset |
| integrator 1's gain through sel = 00 over the half reference (own) | 0.9989 | 0.9990 | 0.9988 | 0.98..1.02 | input |
| OTA1 output common mode from vcm after reset / while counting (own, L-3) | 11.3 / 18.1 mV | 9.5 / 16.5 | 12.9 / 17.9 | <= 50 | int1_cm |
| OTA1 output common mode while counting at 70 / 130 nA of bias (own, R-2) | 16.1 / 17.7 mV | 14.5 / 16.4 | 15.4 / 17.7 | <= 50 | int1_cm |
| OTA2 output common mode from vcm while counting (own), extracted | 24.0 mV | 21.3 | 25.7 | <= 50 | int1_cm |
| drawn core int1 alone: a1 at 100 / 70 / 130 nA (own, signoff/core.toml) | 0.2239 / 0.2239 / 0.2239 | 0.2241 / 0.2240 / 0.2240 | 0.2236 / 0.2236 / 0.2235 | 0.2228..0.2318 | core_a1 (tt: 0.2236 / 0.2236 / 0.2235 in the twelfth run; other corners 11th) |
| comparator: wrong decisions at +-1 mV / decide time (own, L-9), extracted | 0 / 6.03 ns | 0 / 9.21 | 0 / 5.01 | 0 / <= 10 | comp_tb |
| clock non-overlap, least (own), extracted | 69.1 ns | 91.6 | 55.2 | 50..100 | clkgen_tb |
| clock generator's vddd current (own, L-10), extracted | 0.40 uA | 0.36 | 0.50 | <= 0.5 | clkgen_tb |
| OTA1 gain over +-0.5 V a side: least / droop (own, DR-2), extracted | 49.7 dB / 19.0 % | 46.1 / 38.0 | 50.9 / 13.4 | >= 40 / <= 10 (unmet) | ota1_swing |
| charge error, large step against small (own, DR-3), extracted | 0.014 % | 0.132 | 0.007 | <= 0.3 | ota1_step |
| sequencer through kit buffers: count error of a known pattern (own) | 0 | 0 | 0 | 0 | seq_cosim |
| model: SNDR at -4 dBFS in the 500 Hz band (worst of 4 mismatch samples) | 81.23 dB (79.88) | 81.46 (79.87) | 81.16 (80.21) | >= 72 (stretch 78) | model |
| model: shorted 4096-cycle count after the trim search, 4 samples a corner | 2047..2048 | 2046..2049 | 2047..2049 | 2040..2056 | model |
| model: plus-half less minus-half 4096-cycle count, 4 samples a corner | 2044..2046 | 2041..2044 | 2046..2047 | 2017.28..2078.72 | model |
| model: count at trim +15 less count at trim -15, 4096 cycles, nominal circuit (own) | 88 | 92 | 83 | 68..103 | model (11th) |
| divider alone: trim tap ratio / vcm tap / vcmi tap (own, L-6) | 0.1111 / 0.5001 / 0.1667 | 0.1111 / 0.5001 / 0.1667 | 0.1111 / 0.5001 / 0.1667 | 0.1100..0.1122 / 0.495..0.505 / 0.1650..0.1683 | refdiv_taps (11th) |
| model against transistors: worst count difference, same reset | 0 | 0 | 0 | <= 2 | top |

## Drawn blocks

Four leaf blocks are drawn, each by a short klayout.db script of its own in layout/ (built by `make layout`
into build/layout/, never committed), each signed off alone by a configuration of kind analog: DRC in the
kit's KLayout deck and Magic's full rules, LVS against its schematic, extraction with capacitance only, one
row of its own on a short bench at the three corners, and a planted layout fault (a patch in tests/faults/).
signoff/lagoon.toml simulates every drawn leaf as its extraction.

| block | drawn size | configuration | its own row (bench) | planted fault, caught by | picture |
|---|---|---|---|---|---|
| int1: OTA1, CS1/CI1, trim DAC, switches | 338.2 x 164.7 um, 55,688 um2 | signoff/core.toml | core_a1 at 100 / 70 / 130 nA (core_a1) | ci1_unit_top_open, LVS | doc/layout_int1.png |
| int2: OTA2, CS2/CI2, switches | 211.0 x 113.2 um, 23,886 um2 | signoff/int2.toml | int2_a2, 0.294..0.306 (int2_a2) | ci2_unit_top_open, LVS | doc/layout_int2.png |
| comparator | 28.1 x 22.1 um, 622 um2 | signoff/comp.toml | wrong +-1 mV decisions 0, decide <= 10 ns (comp_cell) | comp_latch_crossed, LVS | doc/layout_comp.png |
| clock generator | 133.5 x 28.6 um, 3,814 um2 | signoff/clkgen.toml | least non-overlap 50..100 ns (clkgen_nov) | clkgen_string_open, LVS | doc/layout_clkgen.png |

Together 84,010 um2 of the macro's 0.12 mm2 budget, before the divider, the bias, the gates and the
assembly. int1 was 61,140 um2 before its dummy ring became strips on three sides (layout review R-8; the
free-corner floor plan is open on signoff/pending). The rows of each drawn block on its schematic and on its
extraction, side by side at the three corners: doc/drawn.md (`make drawn`, outside CI, run once on the
committed code). The clock generator's schematic alone gives 43 ns of non-overlap at ff_hot, under the
row's 50: its delay strings were sized with their drawn wiring, which the extraction brings (55 ns).

The reference divider is the specification's res_xhigh_po string (18 units of 0.35 x 16 um, with nodesets at
its nodes and the kit's internal body nodes in every deck that holds it); the clock generator's
non-overlap comes from a poly-resistor RC delay.

All rails together draw 10.15 uW at tt (vdda 8.29, vddd 1.21, references 0.65; top bench, twelfth run), over the
architecture's 10 uW for all rails by 0.15 uW (the specification's row, vdda at tt, is met): the drawn clock
generator and comparator charge their wiring every cycle (vddd 0.91 uW before they were drawn). The bias range is 70 to 130 nA; rst_n may be released as the bias becomes valid
(doc/datasheet.md, "Bias and start-up").

Open (signoff/pending): OTA1's gain droop (DR-2, unmet after three attempts recorded in doc/attempts/;
the model's SNDR includes it); the drawn comparator's vddd current (36.7 nA at tt against 20, unmet after
three attempts in doc/attempts/comp_ivddd_*.md); the free-corner floor plan of int1 (R-8); CI's wall time.
Crossings: doc/crossings.md (clkgen_tb and comp_tb rerun with the earlier clock generator, before it was
drawn; the other rows from before the core was drawn); offset over mismatch: doc/mc.md (run before the core
was drawn). In CI the top bench took 86 to 89 minutes a corner with every core busy in the twelfth run and 48
to 51 in the thirteenth, with the same simulations (59 to 60 in the eleventh, before integrator 2, the
comparator and the clock generator were simulated extracted; DR-9 budgets 20), and CI 114 and 75.5 minutes
(75 in the eleventh; the aim of DR-9 is 30): doc/ci-time.md.

## Set-up

Two commands, on a machine with ngspice 45, Icarus Verilog, Verilator 5, OpenROAD-flow-scripts under
FLOW_HOME, tclsh, Python 3, the sky130A kit under PDK_ROOT and `signoff`:

    make sim     # the whole modulator on transistors at the typical corner: counts and power
    make test    # builds from source, unit tests, tcltest, logic bench, then signoff run on each configuration

`make sim` is the top bench at tt: 50 minutes in a fresh clone here before the last three blocks were drawn (not timed again since; a clone under a path with capitals, empty HOME, nothing
else running; counts 16, 32, 48 and the model's the same; 86 to 89 minutes a corner in CI with every core busy, twelfth run) on one core for the transistor run (a second core makes
the model's block simulations beside it). It prints a line of how far the transient has gone at least
once a minute (benches/top.sp pauses the transient every 16 us to say so; scripts/sim_progress.sh prints
the lines while signoff runs) and ends with signoff's rows: the three counts, the analog power and the
model's agreement. It runs from any folder, capitals in its path included (the sequencer is linked into
the run folder; tests/test_top_deck.py runs the co-simulation deck from such a folder).

`signoff` is a tool this project needs: it is the project's sign-off (`signoff help`). Its last line is
the verdict, and only SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in
signoff/pending, which is not a sign-off. .ci/run installs the Python packages (requirements.txt, pinned)
and the Debian packages it uses, then runs `make test`.

Other targets: `make layout` (the drawn core's GDS, build/layout/, from layout/ through KLayout's Python
module: set PYTHON_EXE to a Python that has klayout.db; make build runs it), `make crossings` (each block's
shortest bench at the crossings outside CI, and DR-7's late-clock and overload runs: doc/crossings.md),
`make mc` (the offset bench on 50 mismatch samples at tt: doc/mc.md), `make probe` (a 10-cycle run of
each bench with its wall time, DR-9), `make datasheet` (the model, trim and ota1_ac benches at tt, the
model's SNDR against input level, and the datasheet's plots, doc/ds_*.png), `make model-test` (the model's
known-answer tests, part of make unit).

## Pins and the test sequencer

doc/datasheet.md has the pins of lagoon_dsm and of the sequencer, their timing, the test mode and the trim
procedure for a wafer tester, and every row at each corner.

## Layout of the project

- circuits/: one SPICE subcircuit a block, sizes and their reasons beside the devices; sc1.spice,
  int1.spice and lagoon_dsm.spice only wire leaves.
- layout/: the drawn core by klayout.db scripts: prims.py (devices, taps, vias, MIM units), ota1.py,
  sc1_core.py (the CS1/CI1 array with its dummy ring, the trim array, the switches), core.py (int1, both
  placed and strapped), plot.py (doc/layout_int1.png). The GDS is built by make and never committed.
- benches/: plain ngspice decks, and three command benches: offset.py (the trim search on mismatch
  samples), model.py (block simulations, then the model's trim search, counts and SNDR) and top.py (the
  whole modulator on transistors from reset, with the model from the same reset beside it).
- model/: the real-number model in SystemVerilog: lagoon_params.sv (parameters and the integrator's
  charge-balance coefficients, DR-1), lagoon_loop.sv (the loop's difference equations), lagoon_model.sv
  (the loop with rtl/seq.sv, for Verilator); tests/model/: its known-answer tests.
- rtl/seq.sv: the sequencer; tests/logic/: its self-checking bench (around the model's loop) and reset
  test; flow/: its OpenROAD configuration and constraints, run by scripts/flow.sh.
- scripts/: the measurements the project makes (count decoding, trim, input gain, noise sum, trim code in
  Tcl, the model's parameters from block simulations, the spectrum, the datasheet's tables and plots), each
  with tests in tests/; sim_progress.sh (make sim's progress lines).
- signoff/: lagoon.limits.toml (the specification's locked limits), lagoon.toml (blocks, benches, the
  project's own rows, planted faults; ota1 and sc1_core as their extracted layouts), core.toml (the drawn
  core, kind analog: DRC, LVS, extraction, the core_a1 row, the planted layout fault), pending.
- tests/faults/: planted bugs, each a patch whose first lines say it is a deliberate test bug.
- doc/design-notes.md: each design failure met, with its cause and fix; doc/design_review.rst: each review
  finding and the bench, test or run that covers it.
