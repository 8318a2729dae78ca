# lagoon_dsm datasheet

lagoon_dsm is a second-order, single-bit, discrete-time delta-sigma modulator for the cardiac sensing
channel of a pacemaker chip, on SKY130 (sky130A, 1.8 V devices, cap_mim_m3_1 capacitors). It converts
the sensing preamplifier's differential output over a 500 Hz band at a 250 kHz clock (oversampling ratio
250) and has a production test mode: a sequencer counts the bitstream over a minus-half, a shorted and a
plus-half input, so that a wafer tester reads offset and gain and writes a 5-bit offset trim code. It
follows "A 2.1 uW 80 dB SNR DT delta-sigma modulator for medical implant devices in 65 nm CMOS" (Fazli
Yeknami and Alvandpour, Analog Integrated Circuits and Signal Processing, 2013), sections 2 to 3.4: a
two-stage load-compensated OTA with no Miller capacitor, whose dominant pole is the integrator load.

Every figure here names its source: **extracted** (the drawn leaves, OTA1, sc1_core, OTA2, sc2_core, the
comparator and the clock generator, simulated from their layouts, capacitance only), **schematic** (the
divider, the bias block, the local gates and the switch cells), or **model** (the real-number model, model/, with its parameters from block simulations at
the same corner). Unless a line says otherwise the figures come from one `make test` run (signoff run of
signoff/lagoon.toml at tt, ss_cold and ff_hot; see "Performance" for the run).

## Summary

| | value | conditions, source |
|---|---|---|
| resolution | SNDR 81.2 dB worst corner at -4 dBFS (ff_hot; 81.4 dB at tt); 79.5 dB worst of 12 mismatch samples | 500 Hz band, model at tt, ss_cold, ff_hot (bench model) |
| dynamic range | about 85 dB, extrapolated (SNDR 5.0 dB at -80 dBFS, rising about 1 dB a dB) | model at tt (make datasheet) |
| full scale | +-0.9 V differential (vrefp - vrefn), input common mode 0.9 V | |
| clock, band, OSR | 250 kHz, 500 Hz, 250 | |
| analog supply power | 8.29 uW (7.42 ss_cold, 9.27 ff_hot) | transistors from reset, the drawn blocks extracted, 100 nA bias (bench top, twelfth CI run) |
| whole IP, all rails | 10.15 uW at tt (vdda 8.29, vddd 1.21, references 0.65): over the architecture's 10 uW by 0.15 | bench top, twelfth CI run |
| input-referred noise | 32.9 uVrms (34.2 worst corner), 0.5 to 500 Hz | an estimate: OTA1 .noise (extracted) in band 1:1 and its sampled white noise (18.8 uV at tt), OTA2 referred through integrator 1, kT/C and taps by hand (bench noise) |
| offset | 0.38 to 9.8 mV before trim; 0.13 to 1.12 mV after trim over 1.62 to 1.98 V and 0 to 70 C | 6 mismatch samples a corner, transistors, core extracted (bench offset) |
| trim | 5-bit sign-magnitude, +-15 codes, steps 1.12 to 1.37 mV, span at least 18.4 mV | extracted integrator 1 (bench trim) |
| supply, temperature | 1.62 to 1.98 V, 0 to 70 C | |
| drawn area | int1 338.2 x 164.7 um (55,688 um2), int2 211.0 x 113.2 um (23,886 um2), comparator 28.1 x 22.1 um (622 um2), clock generator 133.5 x 28.6 um (3,814 um2): 84,010 um2 | layout/, `make layout` (signoff/core.toml, int2.toml, comp.toml, clkgen.toml: DRC clean, LVS match) |
| test sequencer | 409 logic cells + 143 taps, 110 x 110 um die in sky130hd; slack 1796 ns setup, 0.125 ns hold | scripts/flow.sh (bench flow) |

## Function

```
 ainp/ainn -->[ input mux + CS1 (halves A/B) + DAC + trim DAC + CI1 ]--[ OTA1 ]--[ CS2 + DAC + CI2 ]--[ OTA2 ]--[ comparator ]--> dout
                 sel1 sel0   vrefp vrefn   trim4..0   irst                                                       (SR latch)
 ibias -->[ bias ]    vrefp/vrefn -->[ refdiv: vcm 0.90, vcmi 0.60, vtp 0.95, vtn 0.85 V ]    clk -->[ clkgen ]--> phases, clks
 dout --> [ seq: test sequencer ] --> sel, irst, sdo, sdv, done
```

x1 += a1 (u - y VFS), x2 += a2 (x1 - y VFS), y = sign(x2), with a1 = CS1/CI1 = 10/44 (2 pF / 8.8 pF),
a2 = 0.3 pF / 1 pF and VFS = vrefp - vrefn = 0.9 V: full scale is +-0.9 V differential, and 0 dBFS is a
sine of 0.9 V peak differential. Integrator 1 samples the selected input in phase 1 (clk high) and
integrates in phase 2; the comparator decides at the end of phase 2 and its latch holds dout through the
next phase 2. The mean of y is u / VFS (scaled by A/(1 + A), A the OTA gain, about 0.997).

## Pins and timing

Logic levels are 0 / vddd (1.8 V nominal); benches read them at vddd/2.

**lagoon_dsm pins** (`circuits/lagoon_dsm.spice`)

| pin | dir | level | function |
|---|---|---|---|
| ainp, ainn | in | 0.45..1.35 V, around 0.9 V | external preamplifier output (sel = 00); full scale +-0.9 V differential |
| vrefp, vrefn | in | 1.35 V, 0.45 V | references (through the chip's source impedance) |
| ibias | in | about 0.49 V (0.43 to 0.53 V over the corners) | bias current into the pin: 100 nA nominal, 70 to 130 nA (see "Bias and start-up") |
| vdda, vddd, vss | supply | 1.62..1.98 V | analog supply (OTAs, bias), digital supply (clocks, switch drivers, comparator), ground |
| clk | in | 0/vddd | 250 kHz cycle clock; high = phase 1, low = phase 2 |
| clks | out | 0/vddd | ph2 from clkgen; the sequencer's clock (rising = start of phase 2) |
| dout | out | 0/vddd | latched decision; changes at the end of phase 2, stable at clks rising |
| sel1, sel0 | in | 0/vddd | input mux: 00 external, 01 shorted, 10 plus half (+0.45 V), 11 minus half (-0.45 V) |
| irst | in | 0/vddd | integrator reset (summing nodes to vcmi, each integrator's outputs shorted together) |
| trim4..trim0 | in | 0/vddd | offset trim, sign-magnitude (trim4 = sign, 1 = negative), 1.25 mV a step by design |

**Sequencer `rtl/seq.sv`** (outputs through sky130_fd_sc_hd__buf_2 on vddd)

| pin | dir | function |
|---|---|---|
| clk | in | from clks (ph2) |
| rst_n | in | asynchronous assert, synchronous release |
| test_en | in | high runs the test; low aborts it, sel = 00 at once |
| win_long | in | 0: 64-cycle windows, 1: 4096; held from test entry |
| dout | in | from lagoon_dsm dout |
| sel[1:0] | out | to sel1, sel0; 00 whenever test_en is low |
| irst | out | to irst |
| sdo | out | serial counts, 13 bits each, MSB first; 0 when sdv is low |
| sdv | out | high for exactly the 13 bits of each count |
| done | out | high after the third count, until test_en falls |

**Timing.** sdo, sdv and done change on the sequencer's rising clock edge (start of phase 2). A tester
samples them on the next rising edge of its own clk (start of phase 1), half a cycle later, and frames each
count by sdv alone: no start cycle is assumed. Cycle n starts at edge n; edge 1 is the first rising edge of
ph2 after rst_n is released. With test_en high from reset:

| | win_long = 0 | win_long = 1 |
|---|---|---|
| irst after reset (DR-7, 16 edges); sel = 11 from cycle 3 | 1-16 | 1-16 |
| settling | 17-20 | 17-20 |
| window 1, minus half (sel 11) | 21-84 | 21-4116 |
| irst, sel 01; count 1 on sdo | 85-86; 85-97 | 4117-4118; 4117-4129 |
| window 2, shorted (sel 01) | 91-154 | 4123-8218 |
| irst, sel 10; count 2 on sdo | 155-156; 155-167 | 8219-8220; 8219-8231 |
| window 3, plus half (sel 10) | 161-224 | 8225-12320 |
| count 3 on sdo | 225-237 | 12321-12333 |
| done high, sel 00 | from 238 | from 12334 |

A test entered later (test_en seen high at edge e, two edges after it rises) has irst in cycles e and e+1,
settles in e+2 to e+5 and counts from e+6. Counts saturate at 8191 and never wrap. Over 64-cycle windows
the ideal counts are 16 (minus half), 32 (shorted) and 48 (plus half).

## Bias and start-up

| | value | conditions, source |
|---|---|---|
| bias current into ibias | 100 nA nominal; the IP works from 70 to 130 nA | checked at 70, 100 and 130 nA at tt, ss_cold and ff_hot: rows core_a1_ib70 / _ib130 (signoff/core.toml, int1 extracted) and ota1_outcm_*_ib70 / _ib130, ota2_outcm_count_ib70 / _ib130 (int1_cm, OTA1 and sc1_core extracted); nothing outside that range was run |
| pin voltage at 100 nA | 0.486 V (0.528 ss_cold, 0.428 ff_hot) | int1_cm (ibias_pin_v, schematic bias block) |
| OTA1 / OTA2 unit currents at 100 nA | 52.5 / 26.4 nA at tt (50.6 / 25.4 ss_cold, 54.3 / 27.3 ff_hot) | int1_cm (ib1_na, ib2_na) |
| least time from a valid bias to rst_n release | 0: rst_n may be released as the bias becomes valid | the product's reset (irst high while rst_n is low and for 16 cycles after its release, 64 us) covers the start-up at every corner and at 70, 100 and 130 nA (core_a1, int1_cm rows) |
| divider taps after the references are valid | within 0.1 mV of their final values 26 us after the references' 5 us ramp ends at tt (34 us ss_cold, 19 us ff_hot); taps at 2, 9 and 3 units of 18 to within 1e-4 of the span | refdiv_taps (benches/refdiv_tb.sp, schematic: settle_us and rows refdiv_trim_taps, refdiv_cm_tap, refdiv_cmi_tap); inside the product's 64 us reset |
| start-up without the reset's margin | integrator 1 alone integrates right with irst ending 6 us after a valid bias; integrator 1 with integrator 2, its bias, divider and clocks, 26 us | rows core_a1_early_ib70 and int1_cm's early rows at 70 nA (rst_n released before the bias was valid) |

"Valid bias" means the supplies and references up and 70 to 130 nA flowing into ibias. The bias block
mirrors the pin current to the OTAs (OTA1 takes about half of it, OTA2 a quarter); the OTAs' vbp
capacitor sits on vss, so at power-up vbp starts low and the pmos diode sets it within a few microseconds
(doc/design-notes.md, "OTA1 started late because its vbp capacitor sat on vdda"). At 70 nA the OTAs'
bandwidth falls with their current (at 70 nA and ss_cold OTA1's unity gain on the extracted
integrator falls below the 1 MHz of ota1_ugb, which is judged at 100 nA): 70 nA is the low end, not a
margin.

## Test mode and trim, for a wafer tester

The tester drives clk (250 kHz), rst_n, test_en and win_long, and reads sdo, sdv and done at the rising
edges of its own clk (start of phase 1), half a cycle after the sequencer changes them; it frames each
count by sdv alone. One test with 4096-cycle windows (win_long = 1) takes 12,334 cycles from reset, 49.3
ms. The procedure (scripts/trimcode.tcl, the same procedures that the offset bench and the model bench
call; tests in tests/tcl/trimcode.test):

1. Power up with trim code 0 (trim4..trim0 low), hold rst_n low, start clk, release rst_n, raise test_en
   with win_long high, and read the three counts: c_m (minus half), c_s (shorted), c_p (plus half).
2. Offset: `offset_from_count c_s 4096` = (2 c_s / 4096 - 1) x 900 mV, input-referred.
3. Code: `code_from_offset OFFSET 1.25` = the code whose trim cancels it at the design step of 1.25 mV,
   rounded to the nearest step, clamped to +-15 with a flag. Write it to trim4..trim0
   (`encode CODE`: trim4 = sign, 1 = negative; trim3..0 = magnitude).
4. Test again at that code; `adjust CODE RESIDUAL 1.25` moves it by one step when the residual exceeds half
   a step. Write the final code, and test once more to log the counts. A code written while the IP runs
   needs four cycles before a reading (the divider's trim taps settle to the trim units' new load: in the
   offset bench's session, benches/offset.py, the reading right after a write was 25 uV off, the next ones
   within 3 uV); a new test's reset, 16 cycles, covers that.
5. Limits after trim: c_s within 2048 +- 8 (the model row model_short_count), c_p - c_m within 2048 +- 1.5 %
   (model_half_span: the gain of the path through the half reference). Before trim the offset is
   reported (offset_untrimmed).

Trim covers at least +-15 mV (at least 18.4 mV, extracted, at the three corners) in monotonic steps of 1.0 to 1.5 mV (1.13 to 1.37 mV); the trim
DAC switches unit capacitors across the 0.1 V vtp - vtn tap of the reference divider, so its step follows
the references, not the supply.

![trim transfer](ds_trim.png)

## Performance

Every row of the specification (the locked rows of signoff/lagoon.limits.toml) and of the project's own
(signoff/lagoon.toml, marked "own" there) at each corner: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res
and cap high), ff_hot (ff, 1.98 V, 70 C, res and cap low). The values are from one `make test` run in a
fresh clone (.ci/run, the twelfth run; its verdicts and time in doc/ci-time.md); the table was generated by `python3
scripts/datasheet.py table` from the values file (values.csv) that signoff wrote in that run, and pasted
here; it is not regenerated by make. "Source"
says which netlists the bench ran: signoff writes "schematic" for a bench with any schematic cell, and the
table adds which cells were extracted; "configured" is what it writes for a command with no cell (the
logic and flow benches, RTL and standard cells); "model" is the real-number model. ota1_swing_droop and comp_ivddd are the rows
not met (signoff/pending, three recorded attempts each in doc/attempts/).

| row | what it is | tt | ss_cold | ff_hot | limit | met (tt, ss_cold, ff_hot) | source |
|---|---|---|---|---|---|---|---|
| counts_tt | transistors: worst \|count - ideal\| of the three 64-cycle windows (ideal 16, 32, 48) from ... | 0 | - | - | <= 3 counts | yes, -, - | schematic, clkgen and comp and ota1 and ota2 and sc1_core and sc2_core extracted (top) |
| counts_all | transistors: worst \|count - ideal\| of the three 64-cycle windows (ideal 16, 32, 48) from ... | 0 | 0 | 0 | <= 3 counts | yes, yes, yes | schematic, clkgen and comp and ota1 and ota2 and sc1_core and sc2_core extracted (top) |
| power_analog | transistors: mean power from the analog supply over the three windows, 1.8 V, 27 C | 8.29 | - | - | <= 10 uW | yes, -, - | schematic, clkgen and comp and ota1 and ota2 and sc1_core and sc2_core extracted (top) |
| power_analog_stretch (stretch) | transistors: stretch bar for analog supply power | 8.29 | - | - | <= 6 uW | no, -, - | schematic, clkgen and comp and ota1 and ota2 and sc1_core and sc2_core extracted (top) |
| ota1_gain | OTA1 with its integrator load: DC gain at the output common mode (extracted layout once ... | 51.632 | 50.293 | 52.229 | >= 40 dB | yes, yes, yes | schematic, ota1 extracted (ota1_ac) |
| ota1_ugb | OTA1 with its integrator load: unity-gain frequency on the heavier (phase-2) load ... | 1.6545 | 1.3944 | 1.8505 | >= 1 MHz | yes, yes, yes | schematic, ota1 extracted (ota1_ac) |
| ota1_pm | OTA1 with its integrator load: the lesser phase margin of its phase-1 and phase-2 ... | 76.777 | 82.306 | 71.972 | >= 50 deg | yes, yes, yes | schematic, ota1 extracted (ota1_ac) |
| ota1_cm_pm | OTA1: least phase margin of its common-mode loops, both phase networks | 55.757 | 51.239 | 51.154 | >= 45 deg | yes, yes, yes | schematic, ota1 extracted (ota1_ac) |
| ota2_pm | OTA2 with its integrator load: the lesser phase margin of its phase-1 and phase-2 networks | 75.033 | 75.225 | 75.404 | >= 45 deg | yes, yes, yes | schematic, ota2 extracted (ota2_ac) |
| ota2_cm_pm | OTA2: least phase margin of its common-mode loops, both phase networks | 50.043 | 45.614 | 55.27 | >= 45 deg | yes, yes, yes | schematic, ota2 extracted (ota2_ac) |
| noise | estimate: input-referred noise 0.5 Hz to 500 Hz: OTA1 .noise referred 1:1 plus sampled ... | 32.891 | 32.759 | 34.223 | <= 60 uVrms | yes, yes, yes | schematic, ota1 and ota2 extracted (noise) |
| trim_span | integrator 1: the lesser of the two ends of the trim range, input-referred | 19.325 | 20.255 | 18.392 | >= 15 mV | yes, yes, yes | schematic, clkgen and ota1 and ota2 and sc1_core and sc2_core extracted (trim) |
| trim_step_min | integrator 1: least step between adjacent codes, signed in the code's direction ... | 1.1998 | 1.2744 | 1.1252 | >= 1 mV | yes, yes, yes | schematic, clkgen and ota1 and ota2 and sc1_core and sc2_core extracted (trim) |
| trim_step_max | integrator 1: largest step between adjacent codes | 1.3061 | 1.3677 | 1.2439 | <= 1.5 mV | yes, yes, yes | schematic, clkgen and ota1 and ota2 and sc1_core and sc2_core extracted (trim) |
| offset_trimmed | transistors: \|residual offset\| after trim set at 1.8 V 27 C, worst over 1.62 and 1.98 V ... | 0.9194 (6 of 6 pass) | 0.9682 (6 of 6 pass) | 0.8956 (6 of 6 pass) | <= 2 mV | yes, yes, yes | schematic, clkgen and ota1 and ota2 and sc1_core and sc2_core extracted (offset) |
| offset_untrimmed (stretch) | transistors: \|offset\| before trim at 1.8 V 27 C, reported | 5.4213 (6 of 6 pass) | 5.5311 (6 of 6 pass) | 5.3252 (6 of 6 pass) | <= 15 mV | yes, yes, yes | schematic, clkgen and ota1 and ota2 and sc1_core and sc2_core extracted (offset) |
| sndr_model | model: SNDR at -4 dBFS in the 500 Hz band, parameters from block simulations at the same ... | 81.23 | 81.46 | 81.16 | >= 72 dB | yes, yes, yes | model |
| sndr_model_stretch (stretch) | model: stretch bar for SNDR at -4 dBFS | 81.23 | 81.46 | 81.16 | >= 78 dB | yes, yes, yes | model |
| model_short_count | model: shorted-input count of a 4096-cycle window after trim (2048 +- 8) | 2047 (4 of 4 pass) | 2046 (4 of 4 pass) | 2049 (4 of 4 pass) | 2040 .. 2056 counts | yes, yes, yes | model |
| model_half_span | model: plus-half count less minus-half count in 4096-cycle windows after trim (2048 +- ... | 2044 (4 of 4 pass) | 2041 (4 of 4 pass) | 2046 (4 of 4 pass) | 2017.28 .. 2078.72 counts | yes, yes, yes | model |
| model_agreement | model against transistors: worst \|model count - transistor count\| of the three 64-cycle ... | 0 | 0 | 0 | <= 2 counts | yes, yes, yes | model |
| logic_bench | sequencer: failed checks of its self-checking bench around the model | 0 | - | - | <= 0 failures | yes, -, - | configured (logic) |
| logic_reset | sequencer: outputs unknown after reset in Icarus | 0 | - | - | <= 0 outputs | yes, -, - | configured (logic) |
| flow_violations | sequencer through the kit's stock OpenROAD flow: routing and DRC violations | 0 | - | - | <= 0 violations | yes, -, - | configured (flow) |
| flow_setup | sequencer: worst setup slack at the slow and fast corners with a 5% derate | 1796 | - | - | >= 0 ns | yes, -, - | configured (flow) |
| flow_hold | sequencer: worst hold slack at the slow and fast corners with a 5% derate | 0.12483 | - | - | >= 0 ns | yes, -, - | configured (flow) |
| seq_cosim_counts (own) | sequencer RTL co-simulated (d_cosim, Icarus) through kit buffers: worst \|count - ... | 0 | 0 | 0 | <= 0 counts | yes, yes, yes | schematic (seq_cosim) |
| seq_cosim_reset_hold (own) | sequencer through kit buffers: cycles with irst high after the first clock edge following ... | 16 | 16 | 16 | >= 16 cycles | yes, yes, yes | schematic (seq_cosim) |
| model_trim_counts (own) | model: shorted count of a 4096-cycle window at trim code +15 less that at -15, signed ... | 88 | 92 | 83 | 68 .. 103 counts | yes, yes, yes | model |
| refdiv_trim_taps (own) | schematic: the divider's trim taps, (vtp - vtn) over the references' span at its pins ... | 0.11111 | 0.11111 | 0.11111 | 0.11 .. 0.1122 ratio | yes, yes, yes | schematic (refdiv_taps) |
| refdiv_cm_tap (own) | schematic: the divider's vcm tap above vrefn over the references' span (9 of 18 units ... | 0.50006 | 0.50006 | 0.50006 | 0.495 .. 0.505 ratio | yes, yes, yes | schematic (refdiv_taps) |
| refdiv_cmi_tap (own) | schematic: the divider's vcmi tap above vrefn over the references' span (3 of 18 units ... | 0.1667 | 0.1667 | 0.1667 | 0.165 .. 0.1683 ratio | yes, yes, yes | schematic (refdiv_taps) |
| ota1_outcm_reset (own) | extracted OTA1 and sc1_core: OTA1's output common mode against vcm at the end of the ... | 11.284 | 9.5497 | 12.926 | <= 50 mV | yes, yes, yes | schematic, clkgen and ota1 and ota2 and sc1_core and sc2_core extracted (int1_cm) |
| ota1_outcm_count (own) | extracted OTA1 and sc1_core: OTA1's output common mode against vcm at the end of every ... | 18.05 | 16.5 | 17.915 | <= 50 mV | yes, yes, yes | schematic, clkgen and ota1 and ota2 and sc1_core and sc2_core extracted (int1_cm) |
| ota2_outcm_count (own) | OTA2 schematic (integrator 1 extracted): OTA2's output common mode against vcm at the end ... | 23.988 | 21.251 | 25.663 | <= 50 mV | yes, yes, yes | schematic, clkgen and ota1 and ota2 and sc1_core and sc2_core extracted (int1_cm) |
| ota1_outcm_reset_ib70 (own) | bias range (R-2), 70 nA into the bias pin, rst_n released as the bias becomes valid ... | 11.543 | 9.2841 | 13.338 | <= 50 mV | yes, yes, yes | schematic, clkgen and ota1 and ota2 and sc1_core and sc2_core extracted (int1_cm) |
| ota1_outcm_count_ib70 (own) | bias range (R-2), 70 nA into the bias pin: OTA1's output common mode against vcm at the ... | 16.072 | 14.548 | 15.447 | <= 50 mV | yes, yes, yes | schematic, clkgen and ota1 and ota2 and sc1_core and sc2_core extracted (int1_cm) |
| ota2_outcm_count_ib70 (own) | bias range (R-2), 70 nA into the bias pin: OTA2's output common mode against vcm at the ... | 22.126 | 18.056 | 23.962 | <= 50 mV | yes, yes, yes | schematic, clkgen and ota1 and ota2 and sc1_core and sc2_core extracted (int1_cm) |
| ota1_outcm_reset_ib130 (own) | bias range (R-2), 130 nA into the bias pin, rst_n released as the bias becomes valid ... | 11.234 | 9.2804 | 12.744 | <= 50 mV | yes, yes, yes | schematic, clkgen and ota1 and ota2 and sc1_core and sc2_core extracted (int1_cm) |
| ota1_outcm_count_ib130 (own) | bias range (R-2), 130 nA into the bias pin: OTA1's output common mode against vcm at the ... | 17.706 | 16.387 | 17.719 | <= 50 mV | yes, yes, yes | schematic, clkgen and ota1 and ota2 and sc1_core and sc2_core extracted (int1_cm) |
| ota2_outcm_count_ib130 (own) | bias range (R-2), 130 nA into the bias pin: OTA2's output common mode against vcm at the ... | 23.793 | 20.464 | 25.624 | <= 50 mV | yes, yes, yes | schematic, clkgen and ota1 and ota2 and sc1_core and sc2_core extracted (int1_cm) |
| ota1_outcm_count_early (own) | start-up without the 16-cycle reset's margin (R-2): OTA1's output common mode against vcm ... | 16.055 | 16.888 | 15.745 | <= 50 mV | yes, yes, yes | schematic, clkgen and ota1 and ota2 and sc1_core and sc2_core extracted (int1_cm) |
| ota2_outcm_count_early (own) | start-up without the 16-cycle reset's margin (R-2): OTA2's output common mode against vcm ... | 22.839 | 23.132 | 26.824 | <= 50 mV | yes, yes, yes | schematic, clkgen and ota1 and ota2 and sc1_core and sc2_core extracted (int1_cm) |
| int1_first_step_early (own) | start-up without the 16-cycle reset's margin (R-2): integrator 1's first step after irst ... | 201.31 | 201.57 | 200.93 | 194 .. 215 mV | yes, yes, yes | schematic, clkgen and ota1 and ota2 and sc1_core and sc2_core extracted (int1_cm) |
| input_gain (own) | extracted OTA1 and sc1_core: integrator 1's step through sel = 00 at +-0.45, +-0.2 ... | 0.99893 | 0.99895 | 0.9988 | 0.98 .. 1.02 ratio | yes, yes, yes | schematic, clkgen and ota1 and ota2 and sc1_core and sc2_core extracted (input) |
| ota1_xpole (own) | extracted OTA1: OTA1's node-x pole over the loop crossover, the lesser of the phase-1 and ... | 3.7236 | 4.053 | 3.1308 | >= 3 x | yes, yes, yes | schematic, ota1 extracted (ota1_ac) |
| ota2_xpole (own) | OTA2 extracted: OTA2's node-x pole over the loop crossover, the lesser of both phase ... | 4.2288 | 3.6429 | 4.6102 | >= 3 x | yes, yes, yes | schematic, ota2 extracted (ota2_ac) |
| ota2_gain (own) | OTA2 extracted: OTA2 with integrator 2's load, DC gain (architecture's budget) | 56.124 | 56 | 55.706 | >= 42 dB | yes, yes, yes | schematic, ota2 extracted (ota2_ac) |
| ota2_ugb (own) | OTA2 extracted: OTA2's unity-gain frequency on the phase-2 load (architecture's budget) | 1.5742 | 1.5946 | 1.5118 | >= 1.5 MHz | yes, yes, yes | schematic, ota2 extracted (ota2_ac) |
| ota2_idd (own) | OTA2 extracted: OTA2's supply current at its operating point, bias from ... | 0.68392 | - | - | <= 0.8 uA | yes, -, - | schematic, ota2 extracted (ota2_ac) |
| ota1_swing_gain (own) | extracted OTA1: OTA1's least incremental gain over +-0.5 V a side of output swing (DR-2) | 49.682 | 46.136 | 50.903 | >= 40 dB | yes, yes, yes | schematic, ota1 extracted (ota1_swing) |
| ota1_swing_droop (own) | extracted OTA1: OTA1's gain droop over +-0.5 V a side against the centre (DR-2) | 18.973 | 38.041 | 13.43 | <= 10 % | no, no, no | schematic, ota1 extracted (ota1_swing) |
| ota1_step_error (own) | extracted OTA1 and sc1_core: integrator 1's charge error of a 0.33 V step against an 11 ... | 0.01378 | 0.13229 | 0.0065535 | <= 0.3 % | yes, yes, yes | schematic, clkgen and ota1 and ota2 and sc1_core and sc2_core extracted (ota1_step) |
| comp_errors (own) | comparator extracted: wrong +-1 mV / +-1 V decisions at the top bench's step (.tran 100n ... | 0 | 0 | 0 | <= 0 decisions | yes, yes, yes | configured, clkgen and comp extracted (comp_tb) |
| comp_decide (own) | comparator extracted: worst phc rise to the later of dp/dn at vdd/2, +-1 mV input | 6.03 | 9.21 | 5.01 | <= 10 ns | yes, yes, yes | configured, clkgen and comp extracted (comp_tb) |
| comp_latch_inputs (own) | comparator extracted: highest min(opb, onb): the SR latch's set and reset never active ... | 0.0056342 | 0.0054139 | 0.0068733 | <= 0.5 V | yes, yes, yes | configured, clkgen and comp extracted (comp_tb) |
| comp_outputs_overlap (own) | comparator extracted: highest min(dp, dn): the decision outputs never both high | 0.13071 | 0.049905 | 0.18038 | <= 0.8 V | yes, yes, yes | configured, clkgen and comp extracted (comp_tb) |
| comp_ivddd (own) | comparator extracted: comparator vddd current, a decision flipping every cycle | 36.67 | - | - | <= 20 nA | no, -, - | configured, clkgen and comp extracted (comp_tb) |
| clk_nonoverlap_min (own) | clkgen extracted (its loads as schematics): least delayed-phase fall to other-phase rise ... | 69.14 | 91.606 | 55.183 | >= 50 ns | yes, yes, yes | schematic, clkgen and comp extracted (clkgen_tb) |
| clk_nonoverlap_max (own) | clkgen extracted (its loads as schematics): largest non-overlap gap | 69.389 | 91.933 | 55.476 | <= 100 ns | yes, yes, yes | schematic, clkgen and comp extracted (clkgen_tb) |
| clk_bottom_plate (own) | clkgen extracted (its loads as schematics): ph opens before phd (bottom-plate sampling) ... | 9.4255 | 13.957 | 7.2176 | >= 3 ns | yes, yes, yes | schematic, clkgen and comp extracted (clkgen_tb) |
| clk_phd_order (own) | clkgen extracted (its loads as schematics): a delayed phase never rises before its own ... | 0.76519 | 1.5521 | 0.6521 | >= 0 ns | yes, yes, yes | schematic, clkgen and comp extracted (clkgen_tb) |
| clk_phc_order (own) | clkgen extracted (its loads as schematics): phc rises only after ph2d has fallen (end of ... | 2.7101 | 5.1466 | 1.7225 | >= 0 ns | yes, yes, yes | schematic, clkgen and comp extracted (clkgen_tb) |
| clk_ivddd (own) | clkgen extracted (its loads as schematics): clkgen vddd current with the gates each phase ... | 0.40472 | 0.35513 | 0.49744 | <= 0.5 uA | yes, yes, yes | schematic, clkgen and comp extracted (clkgen_tb) |
| sw_tau (own) | schematic: lesser of tgl (1 pF, worst over 0.45..1.35 V) and tgs (2.2 pF near 0.6 V) time ... | 94.741 | 32.309 | 160 | >= 8 time constants | yes, yes, yes | schematic (sw_tb) |
| sw_tgs_pole (own) | schematic: 1/(2 pi Ron(tgs) 2.2 pF), at least 5x OTA1's 2 MHz unity gain | 61.888 | 12.067 | 105.86 | >= 10 MHz | yes, yes, yes | schematic (sw_tb) |
| sw_tgs_leak (own) | schematic: tgs off, 0.1 V across, into the summing-node side; 50 pA is 0.1 mV ... | 0.6022 | 0.42036 | 0.62444 | <= 50 pA | yes, yes, yes | schematic (sw_tb) |

A row with mismatch samples shows its worst sample at each corner (the least margin to the limit) and how many samples pass. "not run": no value in the csv; "-": not a corner of the row. met: the value within the limit, ends included (the verdict is signoff's). (stretch): a stretch bar; (own): a row of the project's own, the others are locked.

A row with mismatch samples shows its worst sample at each corner (the least margin to the limit) and how many samples pass. "not run": no value in the csv; "-": not a corner of the row. met: the value within the limit, ends included (the verdict is signoff's). (stretch): a stretch bar; (own): a row of the project's own, the others are locked.

A row with mismatch samples shows its worst sample at each corner (the least margin to the limit) and how many samples pass. "not run": no value in the csv; "-": not a corner of the row. met: the value within the limit, ends included (the verdict is signoff's). (stretch): a stretch bar; (own): a row of the project's own, the others are locked.

A row with mismatch samples shows its worst sample at each corner (the least margin to the limit) and how many samples pass. "not run": no value in the csv; "-": not a corner of the row. met: the value within the limit, ends included (the verdict is signoff's). (stretch): a stretch bar; (own): a row of the project's own, the others are locked.

## Power

From the top bench (the whole modulator on transistors, from reset through the three windows; OTA1 and
sc1_core extracted, the rest schematic), mean power over the test:

| rail | tt | ss_cold | ff_hot | what draws it |
|---|---|---|---|---|
| vdda | 8.29 uW | 7.42 | 9.27 | OTA1 (3.15 uA at tt, bench ota1_ac), OTA2 (0.68 uA at tt, bench ota2_ac), the bias block |
| vddd | 1.21 uW | 0.97 | 1.57 | clock generator and phase drivers, switch gates of sc1 and sc2, comparator, the sequencer's kit buffers |
| vrefp, vrefn | 0.65 uW | 0.64 | 0.69 | the reference divider (res_xhigh_po string) and the switched reference charge |

The locked row holds vdda at tt (<= 10 uW, met; the 6 uW stretch is not). All rails together are 10.15 uW at
tt (twelfth CI run), 0.15 uW over the architecture's 10 uW: the drawn clock generator and comparator
charge their wiring every cycle (vddd 0.91 uW on their schematics, eleventh run). The sequencer's own core (rtl/seq.sv in sky130hd cells) is not in these figures: it is the host chip's
logic.

## Curves

The spectrum and SNDR-against-level plots were made by `make datasheet` (the model bench at
tt) before the model's integrator-1 runs went to one lead-in segment and a 50 ns step; in the sign-off run
after that change the model's SNDR at tt moved from 81.48 to 81.43 dB. They were not made again.

![spectrum](ds_spectrum.png)

![SNDR against level](ds_sndr_level.png)

![OTA1 loop gain](ds_ota1_loop.png)

![layout of integrator 1](layout_int1.png)

## What the figures are and are not

- The SNDR, the dynamic range, the 4096-cycle counts and the spectrum are the model's (model/, Verilator):
  x1 and x2 follow the charge-balance difference equations with each OTA's gain A(vout), clipping, the
  large-step settling error, the comparator's offset, and a white noise draw a sample sized so that its
  in-band part equals the noise estimate. The parameters come from block simulations at the same corner
  and mismatch sample (scripts/model_params.py): integrator 1 on its extracted layout for the half
  references, input gain, offset and trim step; both OTAs' A(vout) (OTA1 extracted, OTA2 schematic); the
  netlist's capacitors for a1 and a2. Flicker noise is folded into the white draw by its in-band power,
  not shaped. The model and the transistors agree on the 64-cycle counts from the same reset
  (model_delta 0 at each corner in the top bench).
- The noise figure is an estimate: OTA1's in-band .noise referred 1:1, its broadband (1 kHz to 20 MHz)
  output noise over the network's noise gain and sqrt(OSR) (the sampled white noise), OTA2's noise referred
  through integrator 1, and the sampled kT/C and tap noise by hand (the divider's res_xhigh_po body makes
  no noise in ngspice's .noise; the string's 4kTR is in the tap term). The comparator's noise is bounded,
  not estimated: 1.3 uV in band even at 20 mV rms at its input. ngspice has no periodic noise analysis and
  its devices are silent in transient.
- OTA1, sc1_core, OTA2, sc2_core, the comparator and the clock generator are simulated from their drawn
  layouts with capacitance only (Magic extraction), except in ota1_ac and ota2_ac, which load each extracted
  OTA with lumped kit capacitors in place of its extracted core, whose wiring lowers the unity gain; the other
  blocks are schematics. The extraction counts about 0.4 pF between each summing node and its output (met4
  over capm), which lowers a1 by about 1 %.
- Open items (signoff/pending): OTA1's gain droop over +-0.5 V a side (19.0 % tt, 38.0 % ss_cold, 13.4 %
  ff_hot against 10 %; unmet after three attempts; the model's SNDR includes it); the drawn comparator's
  vddd current, 36.7 nA at tt against its 20 nA budget (unmet after three attempts).
- Not run: a transistor-level spectrum (the 2^17-cycle record is the model's); crossings and the 50-sample
  Monte Carlo on the drawn core (doc/mc.md and most of doc/crossings.md were run before it was drawn;
  the crossings of clkgen_tb and comp_tb were rerun with the RC-delay clock generator, before it was drawn).
