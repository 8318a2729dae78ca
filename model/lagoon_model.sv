`timescale 1ns/1ps
// lagoon_model: the real-number model of lagoon_dsm (model/lagoon_loop.sv) with its test sequencer
// (rtl/seq.sv), for Verilator (--binary --timing; make build/model/Vlagoon_model) and Icarus.
//
// Clock: clk is ph2, the sequencer's clock, 250 kHz: it rises at 3 us and every 4 us after (the
// transistor top bench's clock rises at 1 us with phase 1 high, so ph2 rises about 2 us later).
// rst_n is low from 0.5 us (an edge for the sequencer's asynchronous reset) to 8 us, as in
// benches/top.sp; edge 1 of the sequencer is then the rising edge at 11 us.
//
// Plusargs:
//   +params=FILE   parameter file (model/lagoon_params.sv); design defaults without it
//   +seed=N        noise seed, over the file's
//   +trim=CODE     signed trim code -15..15 (sign-magnitude on the trim pins), default 0
//   +mode=test     test_en rises at 6 us (as in benches/top.sp); +win_long=0|1 (64- or 4096-cycle
//                  windows). Reads the three counts from sdo framed by sdv alone, sampled at the
//                  falling clk edge (half a cycle after they change, as a tester does), until done.
//                  Prints count_m, count_s, count_p (minus half, shorted, plus half). A count missing
//                  or a frame that is not 13 bits is fatal.
//   +mode=tone     test_en low (sel = 00); the external input is A_fs vfs sin(2 pi bin k / N) at the
//                  k-th phase 1, A_fs = 10^(amp_dbfs/20); after the post-reset irst, skips +settle=M
//                  decisions and writes the next +n=N, one a line "1" or "0", to +bits=FILE.
//                  +amp_dbfs=X +bin=K +n=N +settle=M +bits=FILE are all required.
// Both print x1_peak_v and x2_peak_v, the largest |x1| and |x2| (differential V) of the run.
// Every plusarg on the command line must be one of the names above, written +name=value with a value
// (a misspelt +trm=4 or an empty +trim= must not run at trim 0): the model reads its own command line from
// /proc/self/cmdline (Linux; Icarus's vvp and the Verilator binary alike) and stops with a fatal message
// naming the first unknown or empty one. Verilator's own +verilator+... options pass.
module lagoon_model;
  import lagoon_params::*;

  localparam realtime T_CYC = 4000ns;   // 250 kHz
  localparam int      CW    = 13;       // count width (rtl/seq.sv)

  logic       clk = 1'b0, rst_n = 1'b1, test_en = 1'b0, win_long = 1'b0;
  logic [4:0] trim = 5'd0;
  real        vin_ext = 0.0;
  wire  [1:0] sel;
  wire        irst, sdo, sdv, done, dout;

  seq u_seq (.clk(clk), .rst_n(rst_n), .test_en(test_en), .win_long(win_long), .dout(dout),
             .sel(sel), .irst(irst), .sdo(sdo), .sdv(sdv), .done(done));

  lagoon_loop u_loop (.clk(clk), .sel(sel), .irst(irst), .trim(trim), .vin_ext(vin_ext), .dout(dout));

  // ph2: high 3..5 us (phase 2), low 5..7 us (phase 1), ...
  initial begin
    #3000ns;
    forever begin
      clk = 1'b1;
      #(T_CYC / 2);
      clk = 1'b0;
      #(T_CYC / 2);
    end
  end

  initial begin
    #500ns  rst_n = 1'b0;
    #7500ns rst_n = 1'b1;
  end

  // ---- plusargs
  string mode = "test";
  bit    tone = 1'b0;
  real   amp = 0.0;                 // tone amplitude (V)
  longint unsigned n_tone = 0, bin = 0;

  // the names the model reads; anything else on the command line is refused (check_plusargs)
  function automatic bit known(input string name);
    return name == "params" || name == "seed" || name == "trim" || name == "mode" || name == "win_long" ||
           name == "amp_dbfs" || name == "bin" || name == "n" || name == "settle" || name == "bits";
  endfunction

  // one command-line word (NUL-ended in /proc/self/cmdline) -> fatal if it is a plusarg the model does not know
  // or one without a value
  function automatic void check_word(input string w);
    string name;
    int    eq;
    if (w.len() == 0 || w[0] != "+") return;
    if (w.len() >= 10 && w.substr(0, 9) == "+verilator") return;
    eq = -1;
    for (int i = 1; i < w.len(); i++) if (w[i] == "=") begin eq = i; break; end
    if (eq < 0) $fatal(1, "lagoon_model: plusarg '%s' has no =value", w);
    name = w.substr(1, eq - 1);
    if (!known(name)) $fatal(1, "lagoon_model: unknown plusarg '%s'", w);
    if (eq == w.len() - 1) $fatal(1, "lagoon_model: plusarg '%s' has an empty value", w);
  endfunction

  function automatic void check_plusargs();
    int    fd, c;
    byte   b;
    string w;
    fd = $fopen("/proc/self/cmdline", "r");
    if (fd == 0) $fatal(1, "lagoon_model: cannot read /proc/self/cmdline to check the plusargs");
    w = "";
    c = $fgetc(fd);
    while (c != -1) begin
      if (c == 0) begin
        check_word(w);
        w = "";
      end else begin
        b = c[7:0];
        w = {w, string'(b)};
      end
      c = $fgetc(fd);
    end
    check_word(w);
    $fclose(fd);
  endfunction

  function automatic string arg_str(input string name, input bit required);
    string s;
    if ($value$plusargs({name, "=%s"}, s)) return s;
    if (required) $fatal(1, "lagoon_model: +%s= is required", name);
    return "";
  endfunction

  // external input for the phase 1 that follows each rising edge (tone mode)
  longint unsigned k_in = 0;
  always @(posedge clk) begin
    if (tone) begin
      vin_ext = amp * $sin(6.283185307179586 * real'((bin * k_in) % n_tone) / real'(n_tone));
      k_in    = k_in + 1;
    end
  end

  function automatic real peak(input real mx, input real mn);
    return (mx > -mn) ? mx : -mn;
  endfunction

  int count[$];   // counts read from sdo (a module variable: Icarus keeps no queue in a task)

  task automatic run_test();
    int sh, nb, cyc, limit;
    sh  = 0;
    nb  = 0;
    cyc = 0;
    limit = (win_long ? 12334 : 238) + 20;   // done from cycle 12334 / 238 (rtl/seq.sv)
    #6000ns test_en = 1'b1;
    wait (rst_n === 1'b1);
    forever begin
      @(negedge clk);
      cyc++;
      if (sdv === 1'b1) begin
        sh = (sh << 1) | int'(sdo === 1'b1);
        nb++;
      end else if (nb != 0) begin
        if (nb != CW) $fatal(1, "lagoon_model: a frame of %0d bits, not %0d", nb, CW);
        count.push_back(sh);
        sh = 0;
        nb = 0;
      end
      if (done === 1'b1) break;
      if (cyc > limit) $fatal(1, "lagoon_model: done not seen in %0d cycles", limit);
    end
    if (count.size() != 3) $fatal(1, "lagoon_model: %0d counts read, not 3", count.size());
    $display("count_m = %0d", count[0]);
    $display("count_s = %0d", count[1]);
    $display("count_p = %0d", count[2]);
  endtask

  task automatic run_tone();
    string bits;
    int    fd, settle, nrec, k;
    amp    = $pow(10.0, to_real("+amp_dbfs", arg_str("amp_dbfs", 1'b1)) / 20.0) * vfs;
    bin    = longint'(to_int("+bin", arg_str("bin", 1'b1)));
    n_tone = longint'(to_int("+n", arg_str("n", 1'b1)));
    settle = to_int("+settle", arg_str("settle", 1'b1));
    bits   = arg_str("bits", 1'b1);
    if (n_tone < 16) $fatal(1, "lagoon_model: +n=%0d, at least 16", n_tone);
    if (bin < 1 || 2 * bin >= n_tone) $fatal(1, "lagoon_model: +bin=%0d outside 1..N/2-1", bin);
    if (settle < 0) $fatal(1, "lagoon_model: +settle=%0d is negative", settle);
    fd = $fopen(bits, "w");
    if (fd == 0) $fatal(1, "lagoon_model: cannot write %s", bits);
    tone = 1'b1;
    // decisions made with irst low, read 1 ns after the falling edge that made them
    k    = 0;
    nrec = 0;
    while (nrec < int'(n_tone)) begin
      @(negedge clk);
      #1ns;
      if (irst === 1'b1) begin
        if (k != 0) $fatal(1, "lagoon_model: irst rose in tone mode");
        continue;
      end
      if (k >= settle) begin
        $fwrite(fd, "%0d\n", dout);
        nrec++;
      end
      k++;
    end
    $fclose(fd);
  endtask

  initial begin
    string f, s;
    int    code;
    check_plusargs();
    f = arg_str("params", 1'b0);
    if (f != "") load_params(f);
    s = arg_str("seed", 1'b0);
    if (s != "") seed = to_int("+seed", s);
    s = arg_str("trim", 1'b0);
    code = (s != "") ? to_int("+trim", s) : 0;
    if (code < -15 || code > 15) $fatal(1, "lagoon_model: +trim=%0d outside -15..15", code);
    trim = {code < 0, 4'((code < 0) ? -code : code)};
    s = arg_str("win_long", 1'b0);
    if (s != "" && s != "0" && s != "1") $fatal(1, "lagoon_model: +win_long=%s, not 0 or 1", s);
    win_long = (s == "1");
    s = arg_str("mode", 1'b0);
    if (s != "") mode = s;
    if (f == "") f = "design defaults";
    $display("lagoon_model: mode %s, parameters %s, seed %0d, trim %0d", mode, f, seed, code);
    if (mode == "test") run_test();
    else if (mode == "tone") run_tone();
    else $fatal(1, "lagoon_model: +mode=%s, not test or tone", mode);
    $display("x1_peak_v = %.6f", peak(u_loop.x1_max, u_loop.x1_min));
    $display("x2_peak_v = %.6f", peak(u_loop.x2_max, u_loop.x2_min));
    $finish;
  end

endmodule
