`timescale 1ns/1ps
// seq_tb: self-checking bench of rtl/seq.sv.
//
// The bench keeps its own schedule of the test (entry cycle, irst, settling, windows, shifting),
// drives dout from a reference stream (the model's loop, model/lagoon_loop.sv at its design defaults,
// fed by the sequencer's own sel and irst; or all ones, all zeros, a fixed-seed LFSR, or the fixed
// pattern of the co-simulation bench), tallies the ones on the cycles its schedule says are counted,
// and reads the counts back from sdo framed by sdv alone, half a cycle after the edge that changed
// them (the falling clk edge, as a tester reads them at phase 1). It also checks that irst, sdo, sdv
// and done change only at a rising clk edge (or as rst_n falls), and that sel is 00 whenever
// test_en is low.
// Cycle n starts at rising edge n; edge 1 is the first rising edge after rst_n is released.
// Schedule from reset, 64-cycle windows (rtl/seq.sv has it too): irst 1..16 (DR-7: 16 edges),
// sel = 11 from 3, settling 17..20, windows 21..84, 91..154, 161..224, with irst 85..86 and
// 155..156; counts shift out in 85..97, 155..167, 225..237; done and sel = 00 from 238.
// It prints "failures = N" (failed checks) and "P passed, F failed".

module seq_tb;

  localparam real T_NS   = 4000.0;    // 250 kHz
  localparam int  NEVER  = 1 << 30;
  localparam int  CW     = 13;
  localparam int  POST   = 16;        // post-reset irst cycles (edges 1..16 see irst high)

  logic       clk = 1'b0, rst_n = 1'b0, test_en = 1'b0, win_long = 1'b0;
  wire  [1:0] sel;
  wire        irst, sdo, sdv, done, dout;

  seq dut (.clk(clk), .rst_n(rst_n), .test_en(test_en), .win_long(win_long), .dout(dout),
           .sel(sel), .irst(irst), .sdo(sdo), .sdv(sdv), .done(done));

  always #(T_NS / 2.0) clk = ~clk;

  // ---------------------------------------------------------------- bookkeeping
  int passes = 0, failures = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passes++;
    else begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  // ---------------------------------------------------------------- schedule of a scenario
  // Segment A: entry at cycle eA (first cycle with sel = 11), window 1's irst low from ieA,
  // aborted from cycle abA (first cycle the abort shows). Segment B: a second entry at eB.
  int n = 0;                 // current cycle
  int nwin = 64;             // window length of the scenario
  int eA = NEVER, ieA = NEVER, abA = NEVER, eB = NEVER;

  function automatic logic [1:0] win_sel(input int w);
    return (w == 0) ? 2'b11 : (w == 1) ? 2'b01 : 2'b10;
  endfunction

  // first cycle of window w's irst, and first counted cycle, for an entry e with irst low from ie
  function automatic int wstart(input int e, input int ie, input int w);
    return (w == 0) ? e : ie + 4 + (w - 1) * (nwin + 6) + nwin;
  endfunction
  function automatic int cstart(input int ie, input int w);
    return ie + 4 + w * (nwin + 6);
  endfunction

  // expected {sel, irst, sdv, done} in cycle c of one test segment
  function automatic logic [4:0] seg_out(input int c, input int e, input int ie, input int ab);
    logic [1:0] s;
    logic       r, v, d;
    int         tail_end;
    s = 2'b00; r = (c >= 1 && c <= POST); v = 1'b0; d = 1'b0;
    if (c >= e && c < ab) begin
      tail_end = cstart(ie, 2) + nwin + CW;
      if (c >= tail_end) begin
        d = 1'b1;
      end else begin
        s = 2'b10;
        for (int w = 0; w < 3; w++) begin
          if (c >= wstart(e, ie, w) && c < cstart(ie, w) + nwin) s = win_sel(w);
          if (w == 0 && c < ie) r = 1'b1;
          if (w > 0 && c >= wstart(e, ie, w) && c < wstart(e, ie, w) + 2) r = 1'b1;
          if (c >= cstart(ie, w) + nwin && c < cstart(ie, w) + nwin + CW) v = 1'b1;
        end
      end
    end
    if (c >= ab - 2) s = 2'b00;   // test_en fell in cycle ab - 3, after that cycle's sample
    return {s, r, v, d};
  endfunction

  function automatic logic [4:0] ref_out(input int c);
    if (c >= eB) return seg_out(c, eB, eB + 2, NEVER);
    return seg_out(c, eA, ieA, abA);
  endfunction

  // ---------------------------------------------------------------- reference stream
  typedef enum int {M_DSM, M_ONES, M_ZEROS, M_LFSR, M_PATTERN} mode_t;
  mode_t mode = M_DSM;
  real   v_ext = 0.1;               // external input when sel = 00 (V; full scale 0.9 V)
  logic [15:0] lfsr = 16'hACE1;
  logic  dsm_dout, pat_dout = 1'b0;

  // M_DSM: the model's loop around the sequencer, reading its sel and irst (irst holds both
  // integrators at 0, so each scenario's reset restarts the loop); trim code 0.
  lagoon_loop u_dsm (.clk(clk), .sel(sel), .irst(irst), .trim(5'd0), .vin_ext(v_ext), .dout(dsm_dout));

  assign dout = (mode == M_DSM) ? dsm_dout : pat_dout;

  // The decision changes after ph2 falls (comparator at the end of phase 2): falling clk edge.
  always @(negedge clk) begin
    case (mode)
      M_ONES:  pat_dout <= 1'b1;
      M_ZEROS: pat_dout <= 1'b0;
      M_LFSR: begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        pat_dout <= lfsr[0];
      end
      // benches/seq_cosim_tb.sp's dout: high in cycles 1..36 and 123..208, so that the windows
      // from reset (21..84, 91..154, 161..224) count 16, 32 and 48, and a window one cycle early
      // or late counts one more (17, 33, 49)
      M_PATTERN: pat_dout <= ((n + 1 >= 1 && n + 1 <= 36) || (n + 1 >= 123 && n + 1 <= 208));
      default: ;                    // M_DSM: the model's loop
    endcase
  end

  // ---------------------------------------------------------------- bench tally (its own schedule)
  int exp_val[$], exp_len[$];
  int tally = 0;


  always @(posedge clk) begin
    if (rst_n) begin
      int e, ie, ab, len;
      n = n + 1;
      if (n >= eB) begin e = eB; ie = eB + 2; ab = NEVER; end
      else begin e = eA; ie = ieA; ab = abA; end
      if (e != NEVER) begin
        for (int w = 0; w < 3; w++) begin
          if (n >= cstart(ie, w) && n < cstart(ie, w) + nwin && n < ab) begin
            if (n == cstart(ie, w)) tally = 0;
            tally += dout;
            if (n == cstart(ie, w) + nwin - 1) begin
              // the frame runs from the next cycle; an abort cuts it short
              len = (ab > n + 1) ? ((ab - (n + 1) < CW) ? ab - (n + 1) : CW) : 0;
              if (len > 0) begin
                exp_val.push_back(tally >> (CW - len));
                exp_len.push_back(len);
              end
            end
          end
        end
      end
    end
  end

  // ---------------------------------------------------------------- monitor (falling edge)
  int got_val[$], got_len[$];
  int shreg = 0, nbits = 0;
  int mism = 0, first_mism = 0;
  int irst_runs[$], sdv_runs[$];
  int irst_run = 0, sdv_run = 0;
  int first_done = NEVER, last_sdv = 0;
  bit monitoring = 0;

  always @(negedge clk) begin
    if (monitoring && rst_n) begin
      logic [4:0] exp_o, got_o;
      // decoder: framing by sdv only
      if (sdv === 1'b1) begin
        shreg = (shreg << 1) | (sdo === 1'b1);
        nbits++;
      end else if (nbits != 0) begin
        got_val.push_back(shreg);
        got_len.push_back(nbits);
        shreg = 0; nbits = 0;
      end
      // run lengths, measured
      if (irst === 1'b1) irst_run++;
      else if (irst_run != 0) begin irst_runs.push_back(irst_run); irst_run = 0; end
      if (sdv === 1'b1) begin sdv_run++; last_sdv = n; end
      else if (sdv_run != 0) begin sdv_runs.push_back(sdv_run); sdv_run = 0; end
      if (done === 1'b1 && first_done == NEVER) first_done = n;
      // cycle by cycle against the schedule; sdo must be 0 when sdv is low
      exp_o = ref_out(n);
      got_o = {sel, irst, sdv, done};
      if (got_o !== exp_o || (sdv !== 1'b1 && sdo !== 1'b0)) begin
        mism++;
        if (first_mism < 6) begin
          first_mism++;
          $display("  cycle %0d: sel/irst/sdv/done %b_%b_%b_%b, schedule %b_%b_%b_%b, sdo %b",
                   n, got_o[4:3], got_o[2], got_o[1], got_o[0],
                   exp_o[4:3], exp_o[2], exp_o[1], exp_o[0], sdo);
        end
      end
    end
  end

  // ---------------------------------------------------------------- edges and the sel gate
  // irst, sdo, sdv and done may change only at a rising clk edge, or as rst_n falls; sel also as
  // test_en changes. sel must be 00 whenever test_en is low (checked 1 ps after every change of
  // either, and at each falling edge).
  realtime t_pos = -1.0, t_ten = -1.0, t_rst = -1.0;
  int off_edge = 0, gate_fail = 0;
  always @(posedge clk) t_pos = $realtime;
  always @(test_en) t_ten = $realtime;
  always @(negedge rst_n) t_rst = $realtime;
  always @(irst or sdo or sdv or done) begin
    if (monitoring && $realtime != t_pos && $realtime != t_rst) begin
      off_edge++;
      if (off_edge <= 4) $display("  irst/sdo/sdv/done changed at %0.1f ns, off the rising clk edge", $realtime);
    end
  end
  always @(sel) begin
    if (monitoring && $realtime != t_pos && $realtime != t_ten && $realtime != t_rst) begin
      off_edge++;
      if (off_edge <= 4) $display("  sel changed at %0.1f ns, off the rising clk edge and test_en", $realtime);
    end
  end
  always @(test_en or sel or negedge clk) begin
    #0.001;
    if (test_en === 1'b0 && sel !== 2'b00) begin
      gate_fail++;
      if (gate_fail <= 4) $display("  sel = %b at %0.1f ns with test_en low", sel, $realtime);
    end
  end

  // ---------------------------------------------------------------- scenario helpers
  task automatic clear_records();
    exp_val.delete(); exp_len.delete(); got_val.delete(); got_len.delete();
    irst_runs.delete(); sdv_runs.delete();
    shreg = 0; nbits = 0; mism = 0; first_mism = 0; irst_run = 0; sdv_run = 0;
    first_done = NEVER; last_sdv = 0; tally = 0;
  endtask

  // reset, released at a falling edge (mid-cycle), so that edge 1 is the next rising edge
  task automatic do_reset(input bit ten, input bit wl);
    monitoring = 0;
    @(negedge clk);
    rst_n = 1'b0; test_en = ten; win_long = wl;
    repeat (3) @(negedge clk);
    clear_records();
    n = 0;
    rst_n = 1'b1;
    monitoring = 1;
  endtask

  // wait until cycle c has been monitored
  task automatic run_to(input int c);
    while (n < c) @(negedge clk);
    @(posedge clk);
  endtask

  // change test_en between edges c-1 and c (at the falling edge of cycle c-1)
  task automatic set_test_en_before(input int c, input bit v);
    do @(negedge clk); while (n < c - 1);
    #(T_NS / 4.0);                         // clear of the monitor's sample at the falling edge
    test_en = v;
  endtask

  task automatic close_runs();
    if (irst_run != 0) begin irst_runs.push_back(irst_run); irst_run = 0; end
    if (sdv_run != 0) begin sdv_runs.push_back(sdv_run); sdv_run = 0; end
    if (nbits != 0) begin got_val.push_back(shreg); got_len.push_back(nbits); nbits = 0; end
  endtask

  // queues as text ("8 2 2"); Icarus takes no queue as a function argument
`define QSTR(fname, q) \
  function automatic string fname(); \
    string s = ""; \
    for (int i = 0; i < q.size(); i++) s = {s, (i != 0) ? " " : "", $sformatf("%0d", q[i])}; \
    return s; \
  endfunction
  `QSTR(s_got_val, got_val)
  `QSTR(s_got_len, got_len)
  `QSTR(s_exp_val, exp_val)
  `QSTR(s_exp_len, exp_len)
  `QSTR(s_irst_runs, irst_runs)
  `QSTR(s_sdv_runs, sdv_runs)

  task automatic check_frames(input string name);
    bit ok = (got_val.size() == exp_val.size());
    for (int i = 0; ok && i < exp_val.size(); i++)
      ok = (got_val[i] == exp_val[i]) && (got_len[i] == exp_len[i]);
    check(ok, $sformatf("%s: frames decoded [%s] lengths [%s], bench counted [%s] lengths [%s]",
                        name, s_got_val(), s_got_len(), s_exp_val(), s_exp_len()));
  endtask

  task automatic check_timeline(input string name);
    check(mism == 0, $sformatf("%s: %0d cycles differ from the schedule", name, mism));
  endtask

  task automatic check_runs(input string name, input string want_irst, input string want_sdv);
    check(s_irst_runs() == want_irst, $sformatf("%s: irst runs [%s], expected [%s]", name,
                                                s_irst_runs(), want_irst));
    check(s_sdv_runs() == want_sdv, $sformatf("%s: sdv runs [%s], expected [%s]", name,
                                              s_sdv_runs(), want_sdv));
  endtask

  // the three decoded counts against w0, w1, w2 within tol
  task automatic check_counts(input string name, input int w0, input int w1, input int w2, input int tol);
    int  want[3];
    bit  ok;
    want[0] = w0; want[1] = w1; want[2] = w2;
    ok = (got_val.size() == 3);
    for (int i = 0; ok && i < 3; i++)
      ok = (got_val[i] >= want[i] - tol) && (got_val[i] <= want[i] + tol);
    check(ok, $sformatf("%s: counts [%s], expected [%0d %0d %0d] within %0d", name, s_got_val(),
                        w0, w1, w2, tol));
  endtask

  // a whole test from reset with test_en high
  task automatic from_reset(input string name, input mode_t m, input bit wl, output int total);
    mode = m;
    nwin = wl ? 4096 : 64;
    eA = 3; ieA = POST + 1; abA = NEVER; eB = NEVER;
    do_reset(1'b1, wl);
    total = POST + 4 + nwin + 2 * (2 + 4 + nwin) + CW;
    run_to(total + 20);
    close_runs();
    $display("%s: counts %s", name, s_got_val());
    check_timeline(name);
    check_frames(name);
    check_runs(name, "16 2 2", "13 13 13");
    check(last_sdv == total, $sformatf("%s: last sdv cycle %0d, expected %0d", name, last_sdv, total));
    check(first_done == total + 1, $sformatf("%s: done from cycle %0d, expected %0d", name,
                                             first_done, total + 1));
  endtask

  // ---------------------------------------------------------------- scenarios
  initial begin
    int  total;
    real half;

    // 1. From reset, 64-cycle windows, delta-sigma stream: counts near 16, 32, 48; 237 cycles
    //    to the last bit of count 3 (16 post-reset edges + 4 + 64 + 2 x 70 + 13).
    from_reset("dsm64", M_DSM, 1'b0, total);
    check(total == 237, $sformatf("dsm64: schedule total %0d, expected 237", total));
    check_counts("dsm64", 16, 32, 48, 2);

    // 2. From reset, 4096-cycle windows, delta-sigma stream: the model's integrator 1 has the DC
    //    gain A of its OTA (lagoon_params' default table, 350), so the half inputs read
    //    1024 A/(1 + A) either side of 2048 (DR-1): near 1027, 2048, 3069.
    from_reset("dsm4096", M_DSM, 1'b1, total);
    check(total == 12333, $sformatf("dsm4096: schedule total %0d, expected 12333", total));
    half = 1024.0 * lagoon_params::ota1_g[0] / (1.0 + lagoon_params::ota1_g[0]);
    check_counts("dsm4096", $rtoi(2048.0 - half + 0.5), 2048, $rtoi(2048.0 + half + 0.5), 2);

    // 3. Forced full-ones windows give the window length; zeros give 0.
    from_reset("ones64", M_ONES, 1'b0, total);
    check_counts("ones64", 64, 64, 64, 0);
    from_reset("ones4096", M_ONES, 1'b1, total);
    check_counts("ones4096", 4096, 4096, 4096, 0);
    from_reset("zeros64", M_ZEROS, 1'b0, total);
    check_counts("zeros64", 0, 0, 0, 0);

    // 4. Pseudo-random stream: counts with unlike bits check MSB-first order and window edges.
    from_reset("lfsr64", M_LFSR, 1'b0, total);
    check(got_val.size() == 3 && got_val[0] != got_val[1] && got_val[1] != got_val[2],
          $sformatf("lfsr64: counts [%s] should differ", s_got_val()));

    // 5. win_long changed during a test is ignored (held from test entry).
    mode = M_LFSR; nwin = 64; eA = 3; ieA = POST + 1; abA = NEVER; eB = NEVER;
    do_reset(1'b1, 1'b0);
    run_to(40);
    win_long = 1'b1;
    run_to(237 + 10);
    close_runs();
    check_timeline("wl_held");
    check_frames("wl_held");

    // 6. Test entry later (not from reset): 2 irst cycles at entry.
    mode = M_DSM; nwin = 64; eA = 42; ieA = 44; abA = NEVER; eB = NEVER;
    do_reset(1'b0, 1'b0);
    set_test_en_before(40, 1'b1);           // seen at edge 42
    run_to(42 + 2 + 4 + 64 + 2 * 70 + CW + 20);
    close_runs();
    check_timeline("late_entry");
    check_frames("late_entry");
    check_runs("late_entry", "16 2 2 2", "13 13 13");
    check(last_sdv == 42 + 2 + 4 + 64 + 2 * 70 + CW - 1,
          $sformatf("late_entry: last sdv cycle %0d, expected %0d", last_sdv, 42 + 2 + 4 + 64 + 2 * 70 + CW - 1));
    check_counts("late_entry", 16, 32, 48, 2);

    // 7. Entry seen in the last edge of the post-reset irst (edge 16): the irst is stretched so
    //    that window 1 still gets 2 irst cycles with sel = 11 (cycles 16 and 17).
    mode = M_LFSR; nwin = 64; eA = 16; ieA = 18; abA = NEVER; eB = NEVER;
    do_reset(1'b0, 1'b0);
    set_test_en_before(14, 1'b1);           // seen at edge 16
    run_to(18 + 4 + 64 + 2 * 70 + CW + 20);
    close_runs();
    check_timeline("post_entry");
    check_frames("post_entry");
    check_runs("post_entry", "17 2 2", "13 13 13");

    // 7b. Entry seen earlier in the post-reset irst (edge 8): irst still ends after edge 16.
    mode = M_LFSR; nwin = 64; eA = 8; ieA = POST + 1; abA = NEVER; eB = NEVER;
    do_reset(1'b0, 1'b0);
    set_test_en_before(6, 1'b1);            // seen at edge 8
    run_to(POST + 1 + 4 + 64 + 2 * 70 + CW + 20);
    close_runs();
    check_timeline("post_entry_early");
    check_frames("post_entry_early");
    check_runs("post_entry_early", "16 2 2", "13 13 13");

    // 8. test_en dropped in window 2's counting: clean abort; raised again: a fresh test.
    mode = M_DSM; nwin = 64; eA = 3; ieA = POST + 1; abA = 120; eB = 152;
    do_reset(1'b1, 1'b0);
    set_test_en_before(118, 1'b0);          // seen at edge 120
    set_test_en_before(150, 1'b1);          // seen at edge 152
    run_to(152 + 2 + 4 + 64 + 2 * 70 + CW + 20);
    close_runs();
    check_timeline("abort_count");
    check_frames("abort_count");
    check_runs("abort_count", "16 2 2 2 2", "13 13 13 13");
    check(got_val.size() == 4, $sformatf("abort_count: %0d frames, expected 1 before and 3 after", got_val.size()));

    // 9. test_en dropped while count 1 shifts (cycles 85..97): sdv and sdo fall at once, the
    //    frame is cut to 6 bits (85..90).
    mode = M_LFSR; nwin = 64; eA = 3; ieA = POST + 1; abA = 91; eB = NEVER;
    do_reset(1'b1, 1'b0);
    set_test_en_before(89, 1'b0);           // seen at edge 91
    run_to(300);
    close_runs();
    check_timeline("abort_shift");
    check_frames("abort_shift");
    check(got_len.size() == 1 && got_len[0] == 6, "abort_shift: one frame cut to 6 bits");
    check(first_done == NEVER, "abort_shift: done never rises");

    // 10. rst_n asserted mid-cycle during a test: outputs reset at once, no clock needed.
    mode = M_DSM; nwin = 64; eA = 3; ieA = POST + 1; abA = NEVER; eB = NEVER;
    do_reset(1'b1, 1'b0);
    run_to(100);
    #(T_NS / 4.0);
    monitoring = 0;
    rst_n = 1'b0;
    #1;
    check({sel, irst, sdo, sdv, done} === 6'b00_1_0_0_0,
          $sformatf("async_reset: sel %b irst %b sdo %b sdv %b done %b right after rst_n fell",
                    sel, irst, sdo, sdv, done));
    // and a full test from that reset
    from_reset("after_reset", M_DSM, 1'b0, total);
    check_counts("after_reset", 16, 32, 48, 2);

    // 11. The co-simulation bench's pattern: exactly 16, 32, 48 (a window one cycle early or late
    //     would read 17, 33 or 49).
    from_reset("pattern64", M_PATTERN, 1'b0, total);
    check_counts("pattern64", 16, 32, 48, 0);

    // 12. Saturation: count 1 is set to 8150 in cycle 30 of an all-ones test (54 ones still to
    //     come): it must read 8191, not 8204 wrapped to 12; counts 2 and 3 read 64.
    mode = M_ONES; nwin = 64; eA = 3; ieA = POST + 1; abA = NEVER; eB = NEVER;
    do_reset(1'b1, 1'b0);
    do @(negedge clk); while (n < 30);
    force dut.cnt = 13'd8150;
    #1 release dut.cnt;
    run_to(237 + 10);
    close_runs();
    check_timeline("saturate");
    check_counts("saturate", 8191, 64, 64, 0);

    check(off_edge == 0, $sformatf("%0d output changes off the rising clk edge", off_edge));
    check(gate_fail == 0, $sformatf("%0d times sel was not 00 with test_en low", gate_fail));

    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", passes, failures);
    $finish;
  end

  // bound: no scenario may hang
  initial begin
    #(T_NS * 80000.0);
    $display("FAIL: bench timed out");
    failures++;
    $display("failures = %0d", failures);
    $display("%0d passed, %0d failed", passes, failures);
    $finish;
  end

endmodule
