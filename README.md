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
core, integrator 1 (OTA1, the CS1/CI1 common-centroid array, the trim DAC and their switches), is drawn
(layout/, 354 x 173 um) and simulated as its extracted layout; a real-number model of the loop (model/,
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

From one `make test` run in a fresh clone (.ci/run, empty HOME, 71 min; doc/ci-time.md) at tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high) and ff_hot (ff, 1.98 V, 70 C, res and cap low). OTA1
and sc1_core (the drawn core's leaves) are simulated as their extracted layouts (capacitance only, signoff's
Magic extraction of build/layout/); every other block as its schematic (junction areas, estimated wire
loads). "sch" columns are the schematic of the same circuits from scratch runs of the same benches
(`signoff sim ... --schematic`), for the rows that the specification takes on the extracted layout. "own"
marks a row of the project's own; the others are the locked rows.

| figure | tt | ss_cold | ff_hot | limit | bench |
|---|---|---|---|---|---|
| worst count error of the three 64-cycle windows from reset (16 / 32 / 48 at every corner) | 0 | 0 | 0 | <= 3 | top |
| vdda power over the test | 8.99 uW | 7.88 | 10.22 | <= 10 uW at tt (stretch 6) | top |
| vddd power: clocks, gates, comparator, kit buffers | 0.99 uW | 0.78 | 1.30 | printed | top |
| power drawn from the two references | 0.62 uW | 0.62 | 0.63 | printed | top |
| OTA1 gain, extracted (sch) | 51.5 dB (51.6) | 50.2 (50.8) | 52.2 (52.1) | >= 40 | ota1_ac |
| OTA1 unity gain on the phase-2 load, extracted (sch) | 1.92 MHz (2.00) | 1.62 (1.78) | 2.21 (2.27) | >= 1 | ota1_ac |
| OTA1 lesser margin of both networks, extracted (sch) | 78.5 deg (83.4) | 81.7 (84.4) | 74.1 (79.9) | >= 50 | ota1_ac |
| OTA1 common-mode loops, least margin, extracted (sch) | 57.6 deg (68.1) | 57.3 (68.2) | 53.0 (65.0) | >= 45 | ota1_ac |
| OTA1 node-x pole over crossover, extracted (sch) (own, L-5) | 4.36 (6.46) | 4.82 (6.60) | 3.59 (5.38) | >= 3 | ota1_ac |
| OTA1 supply current, extracted | 3.55 uA | 3.36 | 3.77 | | ota1_ac |
| OTA2 lesser margin / common-mode margin | 77.0 / 71.0 deg | 79.9 / 67.9 | 74.4 / 74.0 | >= 45 / 45 | ota2_ac |
| OTA2 node-x ratio / gain / unity gain (own) | 4.49 / 55.1 dB / 2.45 MHz | 4.81 / 54.3 / 2.20 | 3.99 / 55.4 / 2.60 | >= 3 / 42 / 1.5 | ota2_ac |
| input-referred noise 0.5..500 Hz (an estimate: OTA1 .noise 1:1, kT/C, taps by hand) | 27.4 uVrms | 28.2 | 26.7 | <= 60 | noise |
| trim span / least step / largest step, extracted | 19.3 / 1.199 / 1.306 mV | 20.3 / 1.273 / 1.369 | 18.4 / 1.125 / 1.243 | >= 15 / 1.0 / 1.5 | trim |
| residual offset after trim, worst of 6 mismatch samples at 1.62/1.98 V, 0/70 C, extracted core | all 18 sample runs 0.17 to 1.16 mV | | | <= 2 | offset |
| offset before trim, 6 samples a corner | all 18: 1.1 to 9.9 mV | | | stretch 15 | offset |
| integrator 1's gain through sel = 00 over the half reference (own) | 0.9989 | 0.9990 | 0.9987 | 0.98..1.02 | input |
| OTA1 output common mode from vcm after reset / while counting (own, L-3) | 12.2 / 22.3 mV | 10.2 / 18.8 | 13.6 / 22.7 | <= 50 | int1_cm |
| OTA2 output common mode from vcm while counting (own) | 11.5 mV | 10.3 | 11.9 | <= 50 | int1_cm |
| drawn core int1 alone: a1 (own, signoff/core.toml) | 0.2239 | 0.2241 | 0.2236 | 0.2228..0.2318 | core_a1 |
| comparator: wrong decisions at +-1 mV / decide time (own, L-9) | 0 / 3.49 ns | 0 / 4.95 | 0 / 2.96 | 0 / 10 | comp_tb |
| clock non-overlap, least (own) | 59.6 ns | 81.3 | 52.7 | 50..100 | clkgen_tb |
| clock generator's vddd current (own, L-10) | 0.37 uA | 0.32 | 0.45 | <= 0.5 | clkgen_tb |
| switch time constants in a phase / summing-node switch leakage (own, DR-6) | 95 / 0.60 pA | 32 / 0.42 | 160 / 0.62 | >= 8 / <= 50 | sw_tb |
| OTA1 gain over +-0.5 V a side: least / droop (own, DR-2), extracted | 49.6 dB / 19.1 % | 46.0 / 38.4 | 50.9 / 13.6 | >= 40 / <= 10 (unmet) | ota1_swing |
| charge error, large step against small (own, DR-3), extracted | 0.019 % | 0.107 | 0.017 | <= 0.3 | ota1_step |
| sequencer through kit buffers: count error of a known pattern / irst cycles after reset (own) | 0 / 16 | 0 / 16 | 0 / 16 | 0 / >= 16 | seq_cosim |
| sequencer: failed checks / unknown outputs after reset (Icarus) | 0 / 0 | | | 0 / 0 | logic |
| model: SNDR at -4 dBFS in the 500 Hz band (worst of 4 mismatch samples) | 82.71 dB (80.67) | 82.86 (80.20) | 83.14 (81.42) | >= 72 (stretch 78) | model |
| model: shorted 4096-cycle count after the trim search, 4 samples a corner | 2047..2049 | 2047..2050 | 2047..2049 | 2040..2056 | model |
| model: plus-half less minus-half 4096-cycle count, 4 samples a corner | 2046 | 2043..2045 | 2046..2048 | 2017.28..2078.72 | model |
| model against transistors: worst count difference, same reset | 0 | 0 | 0 | <= 2 | top |
| sequencer through OpenROAD (sky130hd): violations / setup / hold slack, ss and ff Liberty with 5 % derate | 0 / 1796 ns / 0.125 ns | | | 0 / >= 0 / >= 0 | flow |

The drawn core (signoff/core.toml, SIGNOFF PASS in the same run): int1 is 353.9 x 172.8 um (61,140 um2),
zero DRC errors in the kit's KLayout deck and in Magic's full rules, LVS match (316 devices, 46 ports),
and the planted layout fault (one CI1 unit's top plate off its net) fails LVS. Picture: doc/layout_int1.png.

All rails together draw 10.6 uW at tt (vdda 8.99, vddd 0.99, references 0.62; top bench). The locked row
counts the analog supply and is met; the architecture's plan keeps all rails under 10 uW, which this cut
misses by 0.6 uW. vddd rose from 0.54 uW on the schematic to 0.99 uW once sc1_core was extracted: the
wiring of its switch controls, which sc1_gates drives every cycle.

Open (signoff/pending): OTA1's gain droop (DR-2, unmet after three attempts recorded in doc/attempts/;
the model's SNDR includes it) and the clock non-overlap at the ff, 1.98 V, 0 C crossing. Crossings:
doc/crossings.md; offset over mismatch: doc/mc.md (both run before the core was drawn). The top bench
takes about 41 minutes a corner in CI on the drawn core (DR-9 budgets 20), a model run about 3.6 minutes
(budget 4), and CI 71 minutes against its 30-minute aim: doc/ci-time.md.

## Set-up

Two commands, on a machine with ngspice 45, Icarus Verilog, Verilator 5, OpenROAD-flow-scripts under
FLOW_HOME, tclsh, Python 3, the sky130A kit under PDK_ROOT and `signoff`:

    make sim     # the whole modulator on transistors at the typical corner: counts and power
    make test    # builds from source, unit tests, tcltest, logic bench, then signoff run on each configuration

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
  with tests in tests/.
- signoff/: lagoon.limits.toml (the specification's locked limits), lagoon.toml (blocks, benches, the
  project's own rows, planted faults; ota1 and sc1_core as their extracted layouts), core.toml (the drawn
  core, kind analog: DRC, LVS, extraction, the core_a1 row, the planted layout fault), pending.
- tests/faults/: planted bugs, each a patch whose first lines say it is a deliberate test bug.
- doc/design-notes.md: each design failure met, with its cause and fix; doc/design_review.rst: each review
  finding and the bench, test or run that covers it.
