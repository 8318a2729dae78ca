lagoon_dsm review table
=======================

Each finding of the design review (DR-1 to DR-9), of the review of the first landing (L-1 to L-11), each
case of the second review of the plan (C-1, C-2) and each finding of the review of the landings that built
the specification (R-1 to R-10), and a finding on the documents (D-1), with the bench, test or run that
covers it and its status. "signoff row" names a row of signoff/lagoon.toml (locked rows come from
signoff/lagoon.limits.toml); figures are schematic simulations at tt unless the line says otherwise, and
come from the bench named. Status: *closed* (the run shows it met), *open* (listed in signoff/pending),
*later* (the part is not built yet; listed in signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 8 32 36 24

   * - finding
     - what it asks
     - bench, test or run
     - status
   * - DR-1
     - model integrator leak from charge balance (p, a'), known-answer test
     - model/lagoon_params.sv (leak_p, gain_ap, one line each); tests/model/dr1_tb.sv run by
       tests/model/run.sh (make model-test, in make unit): DC gain a'/(1 - p) = A, and 0.990 +- 0.002 at
       A = 100 and 0.5 FS in a loop whose mean x equals mean y; the old form, applied to a copy by
       tests/model/old_form.patch, reads 0.971 and must fail
     - closed (the old form fails 8 checks; the whole model with it reads 1040 / 3056 against 1027 / 3069)
   * - DR-2
     - OTA1 swing +-0.5 V a side at ss_cold, gain >= 40 dB, droop <= 10 %; the model's x1 range
     - benches/ota1_swing.sp (extracted OTA1); rows ota1_swing_gain, ota1_swing_droop; the model takes
       A(vout) from the same fixture swept over +-1.5 V (scripts/model_params.py) and the model bench prints
       x1_peak_v, integrator 1's largest \|x1\| at -4 dBFS
     - gain met at the three corners; droop unmet after three recorded attempts (19.1 % tt, 38.4 %
       ss_cold, 13.6 % ff_hot, extracted; the cause is the headroom of a 0.9 V output common mode at
       1.62 V, doc/design-notes.md), printed as unmet in signoff/pending with out_of_reach records. With
       that A(vout) the model meets sndr_model at every corner (80.2 dB worst over the mismatch samples);
       x1 peaks at 0.80 to 0.81 V differential, about +-0.40 V a side
   * - DR-3
     - OTA1 current for its slew; step bench at ss_cold, charge error <= 0.3 %
     - benches/ota1_step.sp, row ota1_step_error (0.116 % at ss_cold, CI run); OTA1 draws 3.48 to 3.81 uA
       (benches/ota1_ac.sp), about 1.4 uA a side in the second stage
     - closed on the schematic
   * - DR-4
     - stability on both phase networks; the comparator fires at the end of phase 2
     - benches/ota1_ac.sp and ota2_ac.sp print the lesser margin of both networks (locked rows ota1_pm,
       ota2_pm, ota1_cm_pm, ota2_cm_pm); clkgen_tb row clk_phc_order (phc after ph2d falls)
     - closed on the extracted OTA1 (layout/ota1.py, capacitance only; scratch runs of benches/ota1_ac.sp
       at the three corners: ota1_pm at least 74.1 deg, cm at least 53.0 deg); OTA2 on the schematic
   * - DR-5
     - OTA noise referred 1:1, known-answer test of the noise arithmetic
     - benches/noise.sp + scripts/noise_total.py (locked row noise); tests/test_noise_total.py
     - closed on the schematic (24.6 uVrms worst, an estimate from .noise plus kT/C and taps)
   * - DR-6
     - mid-rail switches at ss_cold, leakage at ff_hot
     - benches/sw_tb.sp; rows sw_tau (>= 8 time constants), sw_tgs_pole, sw_tgs_leak
     - closed on the schematic (32 time constants at ss_cold, 0.62 pA at ff_hot)
   * - DR-7
     - irst 2 cycles at test entry and before each window; 16 edges after rst_n; supply ramp with late
       clock; 1.5 FS overload then test entry
     - tests/logic/seq_tb.sv (irst runs 16, 2, 2; entry during the post-reset irst); benches/seq_cosim_tb.sp
       row seq_cosim_reset_hold (16 cycles at three corners); the top bench starts from a supply ramp;
       the late-clock and overload runs are crossings, outside CI
     - closed: the late-clock and overload runs (benches/top_late_clock.sp, top_overload.sp, at tt on
       the schematic, make crossings) both read 16 / 32 / 48 (count_err 0), doc/crossings.md; run on the
       schematic before the core was drawn, with the first divider (res_xhigh_po) and OTA1's M2 at 5 um
   * - DR-8
     - closed trim search, clamp, top-plate switching, step 1.25 mV
     - scripts/trimcode.tcl with tests/tcl/trimcode.test (clamp, sign change, rounding both ways);
       benches/offset.py (closed search per mismatch sample); benches/trim.sp (rows trim_span,
       trim_step_min, trim_step_max)
     - trim rows met at tt, ss_cold and ff_hot on the schematic (steps 1.174 to 1.327 mV, span at least
       17.7 mV, schematic); offset_trimmed met on all 18 sample runs after refdiv moved to res_high_po (and again on res_xhigh_po, R-4)
       (ff_hot sample 6 had been lost to the res_xhigh_po model, doc/design-notes.md); trim and offset
       now run on the extracted sc1_core and OTA1 in signoff/lagoon.toml
   * - crossings
     - each block's shortest bench at the crossings (slow hot, fast hot at low supply, fast cold,
       passives against transistors, sf and fs cold)
     - make crossings (scripts/crossings.py), doc/crossings.md: schematic netlists before the core was
       drawn (OTA1's M2 at 5 um; ss_hot and ff_hot_low with the first divider)
     - every row met except OTA1's droop (DR-2), listed in signoff/pending; the clock non-overlap at ff,
       1.98 V, 0 C (40.1 ns) mended by the RC delay (R-5: clkgen_tb and comp_tb rerun at the crossings);
       the other benches not rerun on the drawn core
   * - mismatch
     - offset trim over mismatch, yield and histogram
     - make mc (scripts/mc.py), doc/mc.md and doc/mc_offset.png: 37 of the 50 samples at tt (cut short),
       on the schematic before the core was drawn (OTA1's M2 at 5 um); in CI the offset row runs six
       samples at each corner on the drawn core
     - 37 of 37 trim to 1.39 mV or better; untrimmed 5.98 mV mean, 3.09 mV sigma, 12.1 mV worst
   * - DR-9
     - runtime budgets, a 10-cycle probe, CI's wall time recorded; the model's comparison inside top
     - scripts/probe.sh (make probe, not run yet); CI's wall time in doc/ci-time.md; benches/top.py runs
       the block simulations and the model beside the transistor run (top.model_delta); 4 mismatch samples
       a corner for the model rows; KLU in the transient decks; every run folder makes its own block
       simulations (R-1)
     - open: the test from reset is 237 cycles, over the 230-cycle budget (DR-7's 16 post-reset edges);
       the top bench takes 59 to 60 minutes a corner in CI against 20 (eleventh run); a model
       run's block simulations take about 6 CPU-minutes against 4; CI takes 75 min, not 30
       (doc/ci-time.md)
   * - L-1
     - vcmi tapped; the top run prints it
     - circuits/refdiv.spice (vcmi three units above vrefn, 0.60 V); int1_cm prints vcmi_mv (600 mV at tt);
       top prints vcmi_exc_mv
     - closed
   * - L-2
     - ota2 exists, the scaled copy
     - circuits/ota2.spice; benches/ota2_ac.sp (rows ota2_pm, ota2_cm_pm, ota2_gain, ota2_ugb, ota2_idd,
       ota2_xpole); int1_cm (cm2_count_mv)
     - closed on the schematic
   * - L-3
     - OTA1's output common mode holds in the time domain, from power-up and from irst
     - benches/int1_cm.sp, rows ota1_outcm_reset, ota1_outcm_count, ota2_outcm_count (<= 50 mV); note in
       doc/design-notes.md
     - closed on the schematic at tt, ss_cold, ff_hot
   * - L-4
     - no switch ties an OTA output to a tap; the top run prints the taps' excursion
     - circuits/sc1.spice, sc2.spice (XSRO shorts the outputs); top prints vcm_exc_mv and vcmi_exc_mv
     - closed
   * - L-5
     - node-x pole over crossover >= 3 on both networks
     - rows ota1_xpole, ota2_xpole (benches/ota1_ac.sp, ota2_ac.sp)
     - closed: OTA1 on its extracted layout 3.13 worst (ff_hot, CI run, with the trim units in the phase-2 network, R-9; 3.59 before) after M2 went to 6 um (5 um gave 2.30
       extracted, doc/design-notes.md); OTA2 on the schematic
   * - L-6
     - a planted circuit fault on a short bench; one circuit fault moves a figure of the model
     - tests/faults/sc1_half_b_on_vcm.patch, [[fault]] sc1_half_b_on_vcm on row input_gain;
       tests/faults/refdiv_trim_taps_swapped.patch (refdiv's trim taps in the wrong port order: the
       measured trim step changes sign), [[fault]] refdiv_trim_taps_swapped on row model_trim_counts (the
       model's shorted count at code +15 less that at -15, on the nominal circuit at each corner); the same
       slip fails refdiv_trim_taps (benches/refdiv_tb.sp, the divider alone)
     - closed (caught in the sign-off run); sc1_half_b_on_vcm is a slip in sc1_gates, since sc1_core is
       drawn; the refdiv fault moves the model's counts: model_trim_counts -87 against +88 at tt (a
       `signoff sim` of the model bench on a patched copy), and in earlier sign-off runs, when the fault was
       aimed at model_short_count, 11 of its 12 sample runs left 2040..2056 (2038 to 2088 counts after
       trim); aimed now at a row of three runs instead of twelve (signoff reruns a fault's row at every
       corner and sample). The layout fault tests/faults/ci1_unit_top_open.patch
       is caught by lvs:int1 in signoff/core.toml
   * - L-7
     - every figure in a comment from a committed bench
     - comments in circuits/ name benches/comp_tb.sp, clkgen_tb.sp, sw_tb.sp, ota1_ac.sp, ota2_ac.sp,
       int1_cm.sp, trim.sp
     - closed for the blocks touched; read again at each landing
   * - L-8
     - checks first: .ci/run, Makefile, README, pending
     - .ci/run, Makefile (make sim, make test), README.md, signoff/pending
     - closed
   * - L-9
     - the comparator's decisions independent of the time step
     - benches/comp_tb.sp (the top bench's settings with benches/comp_guard.inc) row comp_errors;
       benches/comp_fine_tb.sp (20 ps everywhere, outside CI) agrees; top.sp includes the guard
     - closed on the schematic
   * - L-10
     - vddd within budget or shown plainly
     - benches/clkgen_tb.sp row clk_ivddd (0.37 uA at tt); top prints power_digital_uw; README states all
       rails
     - closed for the clock generator; the top bench prints the whole vddd rail: 0.54 uW at tt, and
       vdda 9.29 uW, references 0.59 uW (README states all rails; the whole IP is 10.4 uW at tt)
   * - L-11
     - one bias fixture for every bench
     - benches/bias_fixture.inc, included by int1_fixture.inc, top.sp, ota1_ac.sp, ota2_ac.sp, noise.sp;
       100 nA into the pin at its operating point (R-2)
     - closed
   * - C-1
     - the external input on transistors: gain through sel = 00 against the half reference
     - benches/input.sp, row input_gain (0.98 to 1.02); fault sc1_half_b_on_vcm (half B's vcm gate
       loses its "not external" term: gain 0.31 to 0.69 over the corners in the sign-off run) caught by it
     - closed (gain 0.9987 to 0.9990 at the three corners, integrator 1 extracted, in the sign-off run)
   * - C-2
     - the tester knows where each count starts on sdo
     - sdv frames each count (rtl/seq.sv); scripts/sdo_decode.py reads by sdv alone with tests for an
       early or late start, swapped columns, a short frame; seq_cosim row seq_cosim_counts; top reads
       its counts the same way; README states the timing
     - closed
   * - model
     - the real-number model in Verilator, its parameters from block simulations at the same corner and
       sample; the model against transistors from the same reset
     - benches/model.py (scripts/model_params.py: integrator 1 in segments, both OTAs' A(vout), the step
       run, the noise estimate, the comparator, the netlist's capacitors; then the trim search through
       scripts/trimcode.tcl and a -4 dBFS tone, scripts/spectrum.py); benches/top.py (model_delta); rows
       sndr_model, model_short_count, model_half_span, model_agreement
     - closed (CI run, with the noise estimate's sampled white noise, R-3): SNDR 81.43 / 81.60 / 81.17 dB at tt /
       ss_cold / ff_hot (79.54 dB worst of the 12 mismatch samples); short counts 2047 to 2049 and spans 2044
       to 2049 over the 12 samples after trim; model_delta 0 at the three corners
   * - logic
     - the sequencer's self-checking bench around the model; an Icarus reset test that fails on any
       unknown output; the sequencer's planted fault
     - tests/logic/seq_tb.sv (its delta-sigma stream from model/lagoon_loop.sv), tests/logic/seq_reset_tb.sv,
       scripts/logic_bench.sh (bench logic, rows logic_bench, logic_reset); [[fault]] seq_count_off_by_one
     - closed: 0 failures, 0 unknown outputs; the fault gives 37 failures
   * - flow
     - rtl/seq.sv through the kit's stock OpenROAD flow, routed with no violation and no negative slack at
       the slow and fast corners with a 5 % derate
     - scripts/flow.sh with flow/config.mk and flow/seq.sdc (bench flow, rows flow_violations, flow_setup,
       flow_hold)
     - closed: 0 violations, setup slack 1796 ns, hold slack 0.125 ns (ff, -40 C); rst_n, test_en and
       win_long are false paths into their two-flop synchronisers, so those synchronisers' first flops
       are not timed
   * - R-1
     - no runs shared between run folders; CI under 90 minutes on 8 cores without dropping a row, sample,
       corner or fault
     - scripts/model_params.py (the store of shared runs removed; tests/test_model_params.py checks it is
       gone); benches/offset.py (the search at 1.8 V 27 C in one power-up, an ngspice session; the four
       extremes a transient each; at nice +5); benches/top.py (one block simulation at a time beside its
       transistor run) and benches/model.py (all five side by side, integrator 1 in one run), every block
       simulation at nice +5 (model_params.give_way); the trim and input benches at .tran 50n; the refdiv
       fault on a model row of three runs (model_trim_counts); doc/ci-time.md
     - no run shared: closed (every bench makes its own runs; no row, sample, corner or fault dropped).
       CI time: closed in the eleventh run, 75 min (.ci/run in a fresh clone, empty HOME, rc 0, 4 of 4
       faults caught; doc/ci-time.md), after 86 and 99 min for one commit in the eighth and ninth runs and
       a tenth run of about 64 min that failed on two mended slips (doc/design-notes.md)
   * - R-2
     - 100 nA into the bias pin in every bench; first integration right and output common mode settled at
       70 and 130 nA at every corner from the product's reset; start-up mended at its cause; the datasheet's
       bias range and least time from a valid bias to rst_n release
     - benches/bias_fixture.inc (ib_pin, 100 nA at the pin's operating point); circuits/ota1.spice,
       ota2.spice and layout/ota1.py (the vbp capacitor on vss); benches/core_a1.sp (signoff/core.toml rows
       core_a1, core_a1_ib70, core_a1_ib130, core_a1_early_ib70, extracted int1); benches/int1_cm.sp (rows
       ota1_outcm_reset/count, ota2_outcm_count at 100, 70 and 130 nA, and the early-reset rows); notes in
       doc/design-notes.md
     - closed at tt, ss_cold, ff_hot (CI run): core_a1 0.2239 / 0.2241 / 0.2236 at 100 nA, 0.2239 / 0.2240 / 0.2236 at 70 nA, 0.2239 / 0.2240 / 0.2235 at 130 nA, early reset 0.2239 / 0.2242 / 0.2235; OTA1's common mode while counting 17.9 / 15.1 / 18.0 mV at 70 nA and 19.4 / 16.5 / 19.9 mV at 130 nA; least time from a valid bias to rst_n release 0 (doc/datasheet.md)
   * - R-3
     - OTA1's sampled white noise in the estimate with a known-answer test; OTA2's and the comparator's
       noise stated; the model takes the new total
     - benches/noise.sp (OTA1's 1 kHz..20 MHz output noise, the network's noise gain, OTA2 on integrator
       2's network); scripts/noise_total.py (sampled_white_uvrms, ota2_referred_uvrms, comp_bound_uvrms;
       tests/test_noise_total.py); scripts/model_params.py (noise1 from the total)
     - closed (CI run): in_uvrms 32.9 / 32.8 / 34.2 uV, of it OTA1's sampled white noise 18.8 / 16.8 / 21.5 uV and OTA2 referred 2.0 uV; comparator bound 1.3 uV; the model's SNDR at -4 dBFS 81.4 / 81.6 / 81.2 dB (82.7 / 82.9 / 83.1 before)
   * - R-4
     - refdiv on res_xhigh_po, its false operating point guarded in every deck, its thermal noise by hand
     - circuits/refdiv.spice (18 units of 0.35 x 16 um); .nodeset lines in benches/int1_fixture.inc, top.sp,
       top_late_clock.sp, top_overload.sp, noise.sp (the string and the kit's internal body nodes);
       benches/noise.sp's twin string (tap_sim_uvrms against tap_lin_uvrms); the offset bench's 18 sample
       runs
     - closed on the CI run's 18 offset sample runs (0.13 to 1.12 mV after trim) and every other bench; the nodesets act on the operating point only and are not shown to prevent a false transient step (doc/design-notes.md); no attempt failed, so no refdiv_res_xhigh_po row
   * - R-5
     - clock non-overlap met at ff, 1.98 V, 0 C and at every crossing, by a delay that tracks the process less
     - circuits/clkgen.spice (clkgen_rcdly: res_high_po and an nfet-gate capacitor); benches/clkgen_tb.sp
       (rows clk_*); scripts/crossings.py --bench clkgen_tb, doc/crossings.md
     - closed on the schematic: least non-overlap 68.3 / 86.3 / 57.0 ns at tt / ss_cold / ff_hot (CI run); at the seven crossings 57.2 to 80.2 ns (ff_cold,
       40.1 ns before); the crossing rows for the other benches are from the earlier run (doc/crossings.md)
   * - R-6
     - counts read as decimal whatever their leading zeros or blanks; every other form and out-of-range
       steps and offsets refused with a message naming the value and the procedure
     - scripts/trimcode.tcl; tests/tcl/trimcode.test (70 cases: zero-padded counts, blanks, hexadecimal,
       signs, fractions, exponents, empty values, windows, offsets and steps out of range, unequal values
       in both orders, the command line)
     - closed: 70 of 70 pass in make unit
   * - R-7
     - the main job from a path with capitals; no absolute path in a deck; make sim tells how far it is;
       make model-test alone in a fresh clone
     - benches/top.py (./seq.vvp linked into its run folder), benches/top.sp (paused every 16 us, prints
       the simulated time), scripts/model_params.py (run_with_progress, paused_ok), scripts/sim_progress.sh,
       Makefile; tests/test_top_deck.py (the co-simulation deck run from a folder with capitals; it fails
       with the absolute path); offset.py and model_params.py decks name paths relative to the run folder
     - closed: make sim in a fresh clone under /tmp/Caps/LagoonClone ran 33 minutes, printed its progress
       every 30 to 60 s, and read counts 16 / 32 / 48, 8.99 uW (before the bias and divider changes);
       make model-test in a fresh clone: 35 of 35
   * - R-8
     - layout matching: OTA1's triode pair and bias mirror interleaved with dummies, shields between the
       summing-node stubs and the clocks, a smaller core
     - layout/ota1.py (band B1: the mirror's W = 2 units as islands in one row, interleaved, one orientation,
       dummy islands at the ends; M2 and M2B in one orientation with poly dummies at both ends);
       layout/sc1_core.py (a vss line between each summing-node or top-plate stub and its clock stub; the
       dummy ring as 2 um strips on three sides); signoff/core.toml (DRC, LVS, core_a1 at 100 / 70 / 130 nA)
       and the extracted rows of signoff/lagoon.toml (ota1_ac, trim, offset, int1_cm, top); `make layout`
       prints the area; doc/design-notes.md ("OTA1's matching repairs first cost node x its pole")
     - closed for the matching and the shields (core.toml SIGNOFF PASS; ota1_ac at tt 51.6 dB, 76.8 deg,
       common mode 55.8 deg, node-x ratio 3.72, extracted, `signoff sim` by hand; every corner in CI).
       Smaller core: int1 61,140 um2 before, 55,688 um2 after (338.2 x 164.7 um). Open (signoff/pending
       review:R-8_floorplan): OTA1 and the trim array in the free corner, not done
   * - R-9
     - the AC benches' networks as sc1_core switches them (trim units on vcmi in phase 1, on the summing
       node in phase 2)
     - benches/ota1_ac.sp and benches/noise.sp (the trim units in the phase-2 network only)
     - closed (CI run, extracted OTA1): node-x ratio 3.72 / 4.05 / 3.13, margin 76.8 / 82.3 / 72.0 deg, common-mode 57.6 / 54.5 / 53.2 deg
   * - R-10
     - the IP placeable and simulable at chip level: every block drawn, a LEF, a pin-level model, the
       datasheet's integration and wafer-test sections
     - drawn so far: int1 (signoff/core.toml), int2 (OTA2 and sc2_core, signoff/int2.toml, row int2_a2), the
       comparator (signoff/comp.toml, row comp_cell_errors and comp_cell_decide, planted fault
       comp_latch_crossed caught by LVS) and the clock generator (signoff/clkgen.toml, row clkgen_nonoverlap,
       planted fault clkgen_string_open caught by LVS), each simulated as its extraction in
       signoff/lagoon.toml; doc/drawn.md (`make drawn`) sets their rows on schematic and extraction side by side
     - later: refdiv, bias and the gates, the assembled macro with its LEF, the pin-level model and the
       datasheet's sections (signoff/pending)
   * - D-1
     - ota1_ac and ota2_ac load the extracted OTAs with lumped capacitors, not the extracted core
     - README "Results"; datasheet "Bias and start-up", "What the figures are and are not"
     - closed: rows say "OTA extracted, lumped load"; 70 nA figure withdrawn
