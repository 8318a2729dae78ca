`timescale 1ns/1ps
// lagoon_params: the parameters of the real-number model of lagoon_dsm's loop (model/lagoon_loop.sv).
//
// Each figure is a package variable whose default is the design value. load_params(FILE) replaces them
// from a parameter file written from block simulations at one corner: one `name = value` a line, `#`
// starts a comment, and the OTA gain tables as repeated rows `ota1_av = VOUT GAIN` (`ota2_av` likewise),
// the first row of a file replacing the default table. An unknown name, a line it cannot parse, a table
// row without two numbers, a value out of its range or a missing file ends the run ($fatal).
// Voltages are differential, in volts; capacitor ratios are to the integrating capacitor CI.
//
// Integrator of OTA gain A (design review DR-1), from the charge at the summing node in phase 2, with
// CS's bottom plate moving from the sample v to the DAC level y VFS and the node at -x/A:
//   x[n+1] (1 + (1 + cp + a)/A) = x[n] (1 + (1 + cp)/A) + a (v[n] - y[n] VFS)
// that is x[n+1] = p x[n] + a' (v[n] - y[n] VFS) with p and a' below. Its DC gain a'/(1 - p) is A.
package lagoon_params;

  // ---- loop coefficients
  real a1  = 10.0 / 44.0;   // CS1/CI1 = 2 pF / 8.8 pF (circuits/sc1.spice); the core_a1 bench measures it
  real a2  = 0.3;           // CS2/CI2 = 0.3 pF / 1 pF (circuits/sc2.spice)
  real cp1 = 0.1;           // summing-node parasitic over CI1 (OTA1 input, switches, wiring): an allowance
  real cp2 = 0.1;           // the same for integrator 2
  real vfs = 0.9;           // DAC full scale vrefp - vrefn (V)

  // ---- OTA incremental gain against the differential output: rows (vout V, gain V/V), kept sorted
  // by vout; linear between rows, clamped beyond the ends. Default: a flat 350 V/V (50.9 dB, a round
  // figure under OTA1's 51.5 dB at tt from the ota1_ac bench, extracted; the ota1_swing bench's
  // fixture gives the curve over the swing).
  real ota1_v[$] = '{0.0};
  real ota1_g[$] = '{350.0};
  real ota2_v[$] = '{0.0};
  real ota2_g[$] = '{350.0};

  // ---- swing: the integrator outputs clip at +-swing (differential V); +-0.5 V a side (DR-2)
  real swing1 = 1.0;
  real swing2 = 1.0;

  // ---- integrator 1's input
  real u_half_p  = 0.45;     // sel = 10: the plus-half input (V); the input bench measures it
  real u_half_m  = -0.45;    // sel = 11: the minus-half input (V)
  real g_in      = 1.0;      // sel = 00: gain from the external differential input (the input bench)
  real off1      = 0.0;      // input-referred offset of integrator 1 (V; the offset bench)
  real trim_step = 1.25e-3;  // trim DAC step, input-referred (V; DR-8, the trim bench measures it)
  real noise1    = 0.0;      // input-referred noise, rms of one sample (V): white, so the noise
                             //   bench's in-band total x sqrt(OSR = 250)

  // ---- comparator: y = +1 when x2 > comp_off - comp_hyst/2 after a +1, comp_off + comp_hyst/2
  // after a -1 (a positive comp_hyst keeps the last decision); comp_off is the threshold in V of x2
  real comp_off  = 0.0;
  real comp_hyst = 0.0;

  // ---- incomplete settling: a step D of x is reduced by settle |D| / dref, where settle is the
  // fractional charge error of a step of size dref against a small one (the ota1_step bench: a large
  // step of 0.33 V). No step bench exists for integrator 2; settle2 = 0 leaves dref2 without effect.
  real settle1 = 0.0;
  real dref1   = 0.33;
  real settle2 = 0.0;
  real dref2   = 0.33;

  int seed = 1;              // seed of the loop's noise generator

  // ---- the integrator's two coefficients (DR-1)
  function automatic real leak_p(input real av, input real cp, input real a);
    return (1.0 + (1.0 + cp) / av) / (1.0 + (1.0 + cp + a) / av);
  endfunction

  function automatic real gain_ap(input real av, input real cp, input real a);
    return a / (1.0 + (1.0 + cp + a) / av);
  endfunction

  // ---- OTA gain at the output vout: k = 1 (OTA1) or 2 (OTA2)
  function automatic real ota_gain(input int k, input real vout);
    int  n;
    real v0, v1, g0, g1;
    v0 = 0.0;
    g0 = 0.0;
    n = (k == 1) ? ota1_v.size() : ota2_v.size();
    for (int i = 0; i < n; i++) begin
      v1 = (k == 1) ? ota1_v[i] : ota2_v[i];
      g1 = (k == 1) ? ota1_g[i] : ota2_g[i];
      if (vout <= v1) begin
        if (i == 0) return g1;                             // below the first row: clamped
        return g0 + (g1 - g0) * (vout - v0) / (v1 - v0);   // linear between rows
      end
      v0 = v1;
      g0 = g1;
    end
    return g0;                                             // above the last row: clamped
  endfunction

  // ---- parameter file

  // a decimal number: [+-] digits [. digits] [e [+-] digits], at least one mantissa digit
  function automatic bit is_number(input string s);
    int  i, n, nd;
    byte c;
    n  = s.len();
    i  = 0;
    nd = 0;
    if (n == 0) return 1'b0;
    c = s[0];
    if (c == "+" || c == "-") i++;
    while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
    if (i < n && s[i] == ".") begin
      i++;
      while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
    end
    if (nd == 0) return 1'b0;
    if (i < n && (s[i] == "e" || s[i] == "E")) begin
      i++;
      if (i < n && (s[i] == "+" || s[i] == "-")) i++;
      nd = 0;
      while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
      if (nd == 0) return 1'b0;
    end
    return i == n;
  endfunction

  // a whole number: [+-] digits
  function automatic bit is_int(input string s);
    int i;
    i = (s.len() > 0 && (s[0] == "+" || s[0] == "-")) ? 1 : 0;
    if (i == s.len()) return 1'b0;
    while (i < s.len()) begin
      if (s[i] < "0" || s[i] > "9") return 1'b0;
      i++;
    end
    return 1'b1;
  endfunction

  function automatic bit is_space(input byte c);
    return c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  // s from character i0 to i1 (inclusive) without leading and trailing blanks
  function automatic string strip(input string s, input int i0, input int i1);
    while (i0 <= i1 && is_space(s[i0])) i0++;
    while (i1 >= i0 && is_space(s[i1])) i1--;
    if (i1 < i0) return "";
    return s.substr(i0, i1);
  endfunction

  // the blank-separated words of s: the first three, and how many there are
  task automatic words(input string s, output string w0, output string w1, output string w2,
                       output int nw);
    int i, j;
    w0 = ""; w1 = ""; w2 = "";
    nw = 0;
    i  = 0;
    while (i < s.len()) begin
      if (is_space(s[i])) begin i++; continue; end
      j = i;
      while (j < s.len() && !is_space(s[j])) j++;
      case (nw)
        0: w0 = s.substr(i, j - 1);
        1: w1 = s.substr(i, j - 1);
        2: w2 = s.substr(i, j - 1);
        default: ;
      endcase
      nw++;
      i = j;
    end
  endtask

  // s without a leading "+" (for atoreal)
  function automatic string unplus(input string s);
    if (s.len() > 1 && s[0] == "+") return s.substr(1, s.len() - 1);
    return s;
  endfunction

  // a real from a plusarg or a file value; fatal if it is not one number
  function automatic real to_real(input string what, input string s);
    string t;
    if (!is_number(s)) $fatal(1, "lagoon_params: %s: '%s' is not a number", what, s);
    t = unplus(s);
    return t.atoreal();
  endfunction

  // a whole number, digit by digit (Icarus's atoi takes no sign)
  function automatic int to_int(input string what, input string s);
    longint v;
    int     i;
    if (!is_int(s) || s.len() > 10) $fatal(1, "lagoon_params: %s: '%s' is not a whole number", what, s);
    v = 0;
    i = (s[0] == "+" || s[0] == "-") ? 1 : 0;
    while (i < s.len()) begin
      v = 10 * v + longint'(s[i]) - 64'sd48;   // 48: "0"
      i++;
    end
    if (s[0] == "-") v = -v;
    if (v > 64'sd2147483647 || v < -64'sd2147483648)
      $fatal(1, "lagoon_params: %s: '%s' is out of range", what, s);
    return int'(v);
  endfunction

  // insert a table row (vout, gain) into OTA k's table in vout order; a repeated vout is an error
  task automatic add_row(input int k, input real v, input real g, input string where);
    int  i, n;
    real vi;
    n = (k == 1) ? ota1_v.size() : ota2_v.size();
    i = 0;
    while (i < n) begin
      vi = (k == 1) ? ota1_v[i] : ota2_v[i];
      if (vi == v) $fatal(1, "lagoon_params: %s: ota%0d_av row at %g V given twice", where, k, v);
      if (vi > v) break;
      i++;
    end
    if (k == 1) begin ota1_v.insert(i, v); ota1_g.insert(i, g); end
    else        begin ota2_v.insert(i, v); ota2_g.insert(i, g); end
  endtask

  task automatic check_range(input string name, input real v, input real lo, input real hi);
    if (!(v >= lo && v <= hi))
      $fatal(1, "lagoon_params: %s = %g outside %g..%g", name, v, lo, hi);
  endtask

  // ranges that any corner of the circuit stays well inside; a value outside is a garbled file. Signed
  // figures keep both signs: a circuit with a slip (a reversed trim DAC, swapped input pins, a step that
  // overshoots) is measured as it is, and the model must show what it does.
  task automatic check_all();
    check_range("a1", a1, 1e-3, 2.0);
    check_range("a2", a2, 1e-3, 2.0);
    check_range("cp1", cp1, 0.0, 2.0);
    check_range("cp2", cp2, 0.0, 2.0);
    check_range("vfs", vfs, 0.1, 2.0);
    check_range("swing1", swing1, 0.01, 4.0);
    check_range("swing2", swing2, 0.01, 4.0);
    check_range("u_half_p", u_half_p, -2.0, 2.0);
    check_range("u_half_m", u_half_m, -2.0, 2.0);
    check_range("g_in", g_in, -2.0, 2.0);
    check_range("off1", off1, -0.1, 0.1);
    check_range("trim_step", trim_step, -0.01, 0.01);
    check_range("noise1", noise1, 0.0, 0.1);
    check_range("comp_off", comp_off, -0.5, 0.5);
    check_range("comp_hyst", comp_hyst, -0.5, 0.5);
    check_range("settle1", settle1, -0.5, 0.5);
    check_range("settle2", settle2, -0.5, 0.5);
    check_range("dref1", dref1, 1e-3, 4.0);
    check_range("dref2", dref2, 1e-3, 4.0);
    foreach (ota1_g[i]) check_range("ota1_av gain", ota1_g[i], 1.0, 1e12);
    foreach (ota2_g[i]) check_range("ota2_av gain", ota2_g[i], 1.0, 1e12);
  endtask

  // set the real parameter called name; 0 if there is none (an if chain: Icarus cannot case on a string)
  function automatic bit set_real(input string name, input real v);
    if      (name == "a1")        a1        = v;
    else if (name == "a2")        a2        = v;
    else if (name == "cp1")       cp1       = v;
    else if (name == "cp2")       cp2       = v;
    else if (name == "vfs")       vfs       = v;
    else if (name == "swing1")    swing1    = v;
    else if (name == "swing2")    swing2    = v;
    else if (name == "u_half_p")  u_half_p  = v;
    else if (name == "u_half_m")  u_half_m  = v;
    else if (name == "g_in")      g_in      = v;
    else if (name == "off1")      off1      = v;
    else if (name == "trim_step") trim_step = v;
    else if (name == "noise1")    noise1    = v;
    else if (name == "comp_off")  comp_off  = v;
    else if (name == "comp_hyst") comp_hyst = v;
    else if (name == "settle1")   settle1   = v;
    else if (name == "dref1")     dref1     = v;
    else if (name == "settle2")   settle2   = v;
    else if (name == "dref2")     dref2     = v;
    else return 1'b0;
    return 1'b1;
  endfunction

  task automatic load_params(input string fname);
    int    fd, nr, eq, lineno, nw;
    bit    new1, new2;
    string line, name, rhs, where, w0, w1, w2;
    real   v;
    fd = $fopen(fname, "r");
    if (fd == 0) $fatal(1, "lagoon_params: cannot open parameter file '%s'", fname);
    lineno = 0;
    new1   = 1'b0;
    new2   = 1'b0;
    while (!$feof(fd)) begin
      line = "";
      nr   = $fgets(line, fd);
      if (nr == 0) break;
      lineno++;
      where = $sformatf("%s:%0d", fname, lineno);
      // cut the comment
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end
      line = strip(line, 0, line.len() - 1);
      if (line.len() == 0) continue;
      eq = -1;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "=") begin eq = i; break; end
      if (eq <= 0) $fatal(1, "lagoon_params: %s: not `name = value`: '%s'", where, line);
      name = strip(line, 0, eq - 1);
      rhs  = strip(line, eq + 1, line.len() - 1);
      words(name, w0, w1, w2, nw);
      if (nw != 1) $fatal(1, "lagoon_params: %s: not one name: '%s'", where, name);
      words(rhs, w0, w1, w2, nw);
      if (name == "ota1_av" || name == "ota2_av") begin
        if (nw != 2)
          $fatal(1, "lagoon_params: %s: %s needs two numbers, VOUT GAIN: '%s'", where, name, rhs);
        if (name == "ota1_av") begin
          if (!new1) begin ota1_v.delete(); ota1_g.delete(); new1 = 1'b1; end
          add_row(1, to_real(where, w0), to_real(where, w1), where);
        end else begin
          if (!new2) begin ota2_v.delete(); ota2_g.delete(); new2 = 1'b1; end
          add_row(2, to_real(where, w0), to_real(where, w1), where);
        end
        continue;
      end
      if (nw != 1) $fatal(1, "lagoon_params: %s: %s needs one value: '%s'", where, name, rhs);
      if (name == "seed") begin
        seed = to_int(where, w0);
        continue;
      end
      v = to_real(where, w0);
      if (!set_real(name, v)) $fatal(1, "lagoon_params: %s: unknown name '%s'", where, name);
    end
    $fclose(fd);
    check_all();
  endtask

endpackage
