`timescale 1ns/1ps
// lagoon_loop: lagoon_dsm's loop in real numbers, cycle for cycle with the transistor circuit
// (second order, single bit; circuits/lagoon_dsm.spice). Parameters: package lagoon_params.
//
// clk is ph2, the sequencer's clock (T = 4 us): high = phase 2, low = phase 1.
//   phase 2: each integrator integrates the charge sampled in the phase 1 before it against the DAC
//            of the decision latched at the end of the phase 2 before that; irst high (set at the
//            rising edge that started this phase 2) holds x1 = x2 = 0 instead
//   end of phase 2 (falling edge): the comparator decides on the new x2; dout changes here
//   phase 1: CS1 samples v_in with the present sel, CS2 samples the present x1
// so at each falling edge: x1, x2 from the stored samples, then y, then the new samples.
//
//   x1[n+1] = p1 x1[n] + a1' (v_in[n] - y[n] VFS)     p, a' from OTA1's gain at x1[n] (DR-1)
//   x2[n+1] = p2 x2[n] + a2' (x1[n]   - y[n] VFS)     p, a' from OTA2's gain at x2[n]
//   y[n+1]  = +1 if x2[n+1] > comp_off - y[n] comp_hyst/2, else -1
//   v_in    = u(sel) + noise + trim code x trim_step + off1
// Each step D = x[n+1] - x[n] loses settle |D| / dref of itself (incomplete settling), then x clips
// at +-swing.
module lagoon_loop (
  input  logic       clk,      // ph2: rising = start of phase 2, falling = end of phase 2
  input  logic [1:0] sel,      // 00 external, 01 shorted, 10 plus half, 11 minus half
  input  logic       irst,     // integrators held at 0 (outputs shorted, summing nodes held)
  input  logic [4:0] trim,     // sign-magnitude trim code: trim[4] = sign (1 = negative)
  input  real        vin_ext,  // external differential input (V), sampled at each phase 1
  output logic       dout      // latched decision, 1 for y = +1; changes at the falling clk edge
);
  import lagoon_params::*;

  real x1 = 0.0, x2 = 0.0;     // integrator outputs (differential V)
  real s1 = 0.0;               // CS1's sample of the last phase 1: v_in (V)
  real s2 = 0.0;               // CS2's sample of the last phase 1: x1 (V)
  real y  = -1.0;              // decision latched at the end of the last phase 2
  real x1_max = 0.0, x1_min = 0.0, x2_max = 0.0, x2_min = 0.0;   // extremes of x1, x2 (V)

  initial dout = 1'b0;

  // ---- Gaussian noise: xorshift64* (Vigna) for uniforms, Box-Muller for the normal draw; seeded
  // from lagoon_params::seed at the first falling edge (after the parameter file is read), or by
  // seed_rng from a bench.
  logic [63:0] rng = 64'd0;
  bit          seeded = 1'b0;

  // the generator's state from a seed (splitmix64: distinct seeds give unrelated streams)
  task automatic seed_rng(input int s);
    logic [63:0] z;
    z   = {32'd0, s} + 64'h9E3779B97F4A7C15;
    z   = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
    z   = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
    rng = z ^ (z >> 31);
    if (rng == 64'd0) rng = 64'd1;    // xorshift's one forbidden state
    seeded = 1'b1;
  endtask

  // uniform in (0, 1]: the top 53 bits of xorshift64*'s output
  function automatic real uniform();
    logic [63:0] r;
    rng = rng ^ (rng >> 12);
    rng = rng ^ (rng << 25);
    rng = rng ^ (rng >> 27);
    r   = rng * 64'h2545F4914F6CDD1D;
    return (real'(r[63:11]) + 1.0) / 9007199254740992.0;   // 2^53
  endfunction

  function automatic real gauss();
    real u1, u2;
    u1 = uniform();
    u2 = uniform();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real fabs(input real v);
    return (v < 0.0) ? -v : v;
  endfunction

  function automatic real clip(input real v, input real lim);
    return (v > lim) ? lim : (v < -lim) ? -lim : v;
  endfunction

  // the input integrator 1 samples through the mux (V), before trim, offset and noise
  function automatic real u_sel(input logic [1:0] s, input real vext);
    case (s)
      2'b00:   return g_in * vext;    // external: preamp output through the input switches
      2'b10:   return u_half_p;       // plus half: half A samples VREFP/VREFN, half B vcm
      2'b11:   return u_half_m;       // minus half: half A swapped
      default: return 0.0;            // shorted
    endcase
  endfunction

  function automatic int trim_code(input logic [4:0] t);
    return t[4] ? -int'(t[3:0]) : int'(t[3:0]);
  endfunction

  always @(negedge clk) begin
    real av1, av2, d1, d2;
    if (!seeded) seed_rng(seed);
    // phase 2 that ends here
    if (irst) begin
      x1 = 0.0;
      x2 = 0.0;
    end else begin
      av1 = ota_gain(1, x1);                                                   // OTA1's gain at x1 (V/V)
      av2 = ota_gain(2, x2);                                                   // OTA2's gain at x2
      d1  = leak_p(av1, cp1, a1) * x1 + gain_ap(av1, cp1, a1) * (s1 - y * vfs) - x1;   // step of x1
      d2  = leak_p(av2, cp2, a2) * x2 + gain_ap(av2, cp2, a2) * (s2 - y * vfs) - x2;   // step of x2
      x1  = clip(x1 + d1 * (1.0 - settle1 * fabs(d1) / dref1), swing1);               // settled, clipped
      x2  = clip(x2 + d2 * (1.0 - settle2 * fabs(d2) / dref2), swing2);
    end
    if (x1 > x1_max) x1_max = x1;
    if (x1 < x1_min) x1_min = x1;
    if (x2 > x2_max) x2_max = x2;
    if (x2 < x2_min) x2_min = x2;
    // the comparator at the end of phase 2, with its offset and hysteresis
    y    = (x2 > comp_off - y * comp_hyst / 2.0) ? 1.0 : -1.0;
    dout <= (y > 0.0);
    // phase 1: the new samples
    s1 = u_sel(sel, vin_ext) + noise1 * gauss() + trim_code(trim) * trim_step + off1;
    s2 = x1;
  end

endmodule
