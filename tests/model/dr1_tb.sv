`timescale 1ns/1ps
// dr1_tb: known answers of the model's integrator (design review DR-1) and of its parameter package.
// Runs in Icarus (tests/model/run.sh). Prints "FAIL: ..." for each failed check and "failures = N".
//
// An integrator of OTA gain A, x[n+1] = p x[n] + a' (v[n] - y[n]), has the DC gain a'/(1 - p), which
// charge balance makes A (model/lagoon_params.sv). The checks, at A = 100, a = 0.5, cp = 0 (where the
// old form p = 1 - (1 + a)/A, a' = a gives a DC gain of A a/(1 + a) = 33.3):
//   1. the coefficients: a'/(1 - p) = A at several A, cp, a; p = 1 - a/A to first order
//   2. open integrator (no DAC) fed 1 mV for 5000 cycles (25 of its time constants 1/(1 - p)):
//      x = A x 1 mV = 0.1000 V
//   3. first-order loop (this integrator, a comparator), fed 0.5 FS: the loop's own record gives the
//      integrator's DC gain back, sum(x) / sum(u - y) = A (to the end terms, 0.3 % here)
//   4. the same integrator followed by an ideal one and the comparator (the model's loop with OTA2
//      ideal), fed 0.5 FS: the ideal integrator makes the mean of x equal the mean of y, so the
//      first one's DC error is mean(y)/A and mean(y) = 0.5 A/(1 + A): mean(y)/0.5 = 0.990 (old form 0.971)
//   5. the OTA gain table: linear between rows, clamped beyond the ends, rows given in either order;
//      comments, blank lines and the first table row replacing the default table
//   6. the noise generator: 200000 draws have mean 0 and rms 1 to 1 %
module dr1_tb;
  import lagoon_params::*;

  int failures = 0;

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL: %s", what);
    end
  endtask

  function automatic real rel(input real got, input real want);
    return (got - want) / want;
  endfunction

  function automatic real fabs(input real v);
    return (v < 0.0) ? -v : v;
  endfunction

  // a lagoon_loop for its noise generator only (clk never moves)
  logic clk0 = 1'b0, dout0;
  lagoon_loop u_loop (.clk(clk0), .sel(2'b01), .irst(1'b1), .trim(5'd0), .vin_ext(0.0), .dout(dout0));

  localparam real AV = 100.0, A = 0.5, CP = 0.0;

  initial begin
    real p, ap, x, x2, y, u, sx, se, sy, g, s, ss;
    string cases;

    // ---- 1. coefficients
    p  = leak_p(AV, CP, A);
    ap = gain_ap(AV, CP, A);
    check(fabs(rel(ap / (1.0 - p), AV)) < 1e-9,
          $sformatf("1: a'/(1 - p) = %.6f at A = 100, a = 0.5, cp = 0, expected 100", ap / (1.0 - p)));
    for (int i = 0; i < 3; i++) begin
      real av_i, cp_i, a_i;
      av_i = (i == 0) ? 10.0 : (i == 1) ? 350.0 : 1.0e4;
      cp_i = (i == 0) ? 0.3 : (i == 1) ? 0.1 : 0.0;
      a_i  = (i == 0) ? 0.3 : (i == 1) ? 10.0 / 44.0 : 1.0;
      g = gain_ap(av_i, cp_i, a_i) / (1.0 - leak_p(av_i, cp_i, a_i));
      check(fabs(rel(g, av_i)) < 1e-9, $sformatf("1: DC gain %.6f at A = %g, cp = %g, a = %g", g, av_i,
                                                  cp_i, a_i));
    end
    p = leak_p(1.0e4, 0.1, 0.3);
    check(fabs(rel(1.0 - p, 0.3 / 1.0e4)) < 2e-4,
          $sformatf("1: 1 - p = %g at A = 1e4, a = 0.3, expected about a/A = 3e-5", 1.0 - p));
    check(fabs(rel(gain_ap(1.0e4, 0.1, 0.3), 0.3)) < 2e-4, "1: a' about a at A = 1e4");

    // ---- 2. open integrator, 1 mV in
    p  = leak_p(AV, CP, A);
    ap = gain_ap(AV, CP, A);
    x  = 0.0;
    repeat (5000) x = p * x + ap * 1.0e-3;
    check(fabs(rel(x, 0.1)) < 1e-3, $sformatf("2: open integrator settles at %.6f V, expected 0.1000", x));

    // ---- 3. first-order loop at 0.5 FS (levels in FS: y = +-1)
    u  = 0.5;
    x  = 0.0;
    sx = 0.0;
    se = 0.0;
    sy = 0.0;
    for (int n = 0; n < 200000; n++) begin
      y  = (x > 0.0) ? 1.0 : -1.0;
      sx = sx + x;
      se = se + (u - y);
      sy = sy + y;
      x  = p * x + ap * (u - y);
    end
    $display("first-order loop, 0.5 FS, 200000 cycles: mean y = %.5f, mean x = %.5f, DC gain = %.2f",
             sy / 200000.0, sx / 200000.0, sx / se);
    check(fabs(rel(sx / se, AV)) < 0.02,
          $sformatf("3: first-order loop gives the DC gain %.2f back, expected 100 (2 %%)", sx / se));

    // ---- 4. the integrator, an ideal integrator (a = 0.5), the comparator; 0.5 FS
    x  = 0.0;
    x2 = 0.0;
    y  = -1.0;
    sy = 0.0;
    for (int n = 0; n < 200000; n++) begin
      real xn;
      xn = p * x + ap * (u - y);
      x2 = x2 + 0.5 * (x - y);
      x  = xn;
      y  = (x2 > 0.0) ? 1.0 : -1.0;
      sy = sy + y;
    end
    $display("integrator + ideal integrator, 0.5 FS, 200000 cycles: mean y / 0.5 = %.5f (A/(1 + A) = %.5f)",
             sy / 200000.0 / u, AV / (1.0 + AV));
    check(fabs(sy / 200000.0 / u - 0.990) <= 0.002,
          $sformatf("4: mean y / 0.5 = %.5f, expected 0.990 +- 0.002", sy / 200000.0 / u));

    // ---- 5. the gain table and the file's syntax: tests/cases/model_table_*.params
    //         (the same rows, ascending and descending)
    for (int i = 0; i < 2; i++) begin
      string f;
      f = (i == 0) ? "tests/cases/model_table_up.params" : "tests/cases/model_table_down.params";
      load_params(f);
      check(ota1_v.size() == 3 && ota2_v.size() == 1, $sformatf("5: %s: %0d and %0d rows, expected 3 and 1",
                                                               f, ota1_v.size(), ota2_v.size()));
      check(fabs(ota_gain(1, -0.5) - 200.0) < 1e-9, $sformatf("5: %s: gain %g at -0.5 V, expected 200", f,
                                                              ota_gain(1, -0.5)));
      check(fabs(ota_gain(1, 0.25) - 300.0) < 1e-9, $sformatf("5: %s: gain %g at 0.25 V, expected 300", f,
                                                              ota_gain(1, 0.25)));
      check(fabs(ota_gain(1, -0.25) - 300.0) < 1e-9, $sformatf("5: %s: gain %g at -0.25 V, expected 300", f,
                                                               ota_gain(1, -0.25)));
      check(fabs(ota_gain(1, 0.4) - 240.0) < 1e-9, $sformatf("5: %s: gain %g at 0.4 V, expected 240", f,
                                                             ota_gain(1, 0.4)));
      check(fabs(ota_gain(1, -2.0) - 200.0) < 1e-9 && fabs(ota_gain(1, 2.0) - 200.0) < 1e-9,
            $sformatf("5: %s: gain %g / %g beyond the ends, expected 200 (clamped)", f, ota_gain(1, -2.0),
                      ota_gain(1, 2.0)));
      check(fabs(ota_gain(2, 0.3) - 350.0) < 1e-9, $sformatf("5: %s: OTA2 keeps its default table", f));
      check(a2 == 0.25 && seed == 42 && fabs(rel(noise1, 2.0e-5)) < 1e-12 && fabs(rel(off1, -1.5e-3)) < 1e-12,
            $sformatf("5: %s: a2 %g seed %0d noise1 %g off1 %g, expected 0.25 42 2e-05 -0.0015", f, a2, seed,
                      noise1, off1));
    end

    // ---- 6. the noise generator
    u_loop.seed_rng(1);
    s  = 0.0;
    ss = 0.0;
    for (int n = 0; n < 200000; n++) begin
      g  = u_loop.gauss();
      s  = s + g;
      ss = ss + g * g;
    end
    $display("noise generator, 200000 draws: mean %.5f, rms %.5f", s / 200000.0, $sqrt(ss / 200000.0));
    check(fabs(s / 200000.0) < 0.01, $sformatf("6: mean of the normal draws %.5f, expected 0", s / 200000.0));
    check(fabs($sqrt(ss / 200000.0) - 1.0) < 0.01,
          $sformatf("6: rms of the normal draws %.5f, expected 1", $sqrt(ss / 200000.0)));

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
