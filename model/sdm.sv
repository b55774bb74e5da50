// sdm_model: real-number model of the sdm modulator, one phase per sample (fs = 4 MHz).
//
// The loop of the architecture (section 1), Y = +-1 the decision, U the differential input,
// Vref the differential reference, X1 and X2 the integrator outputs (differential volts):
//
//   X1(n) = X1(n-1) + a1(n) U'(n-1) - Vref [ b1h (Y(n-1) + Y(n-2)) + cp1(n) Y(n-2) ]
//   X2(n) = X2(n-1) + a2(n) X1(n-1) - Vref [ wb (Y(n-1) + Y(n-2)) + wd (Y(n-1) - Y(n-2))
//                                            + cp2(n) Y(n-2) ]                    (floating)
//         = X2(n-1) + a2(n) X1(n-1) - Vref [ c1(n) Y(n-1) + c2(n) Y(n-2) ]      (published)
//   Y(n)  = +1 if X2(n) + vos_cmp >= 0, else -1
//   U'(n) = U(n) + vos_in + sigma_in w(n) + F(n)        (offset and noise, referred to the input)
//
// a1(n), a2(n), c1(n), c2(n): double-sampled branches, one capacitor per path, so the coefficient
// alternates between its two paths' values (path 0 on even samples, path 1 on odd ones): path
// mismatch. b1h = Cd1/Cf1 (half of b1), wb, wd: the fully floating branches, one capacitor per
// side in both phases. cp1(n), cp2(n): design review L1, the parasitic of the floating branch's
// plate that arrives at the summing node, over Cf: it was charged to the reference of Y(n-2)
// while on the reference side, and plates a and b arrive in turn (a on even samples). Their mean
// is a plain delayed DAC term (a gain error of the DC transfer); their difference alternates and
// folds quantization noise as a double-sampled branch would.
//
// Non-ideal integrator (each of the two). The OTA's gain A depends on its output: A(v) is given
// at the differential output levels v = 0, 1, 2, 3, 4 times a0_step_v (a0_N_v0 .. a0_N_v4, from
// an AC run at each level), its reciprocal linear between them and continued along the last
// segment beyond (never below 0). The OTA's input then sits at e(X) = integral from 0 to X of
// dv / A(|v|) (an odd function: X/A0 for a constant gain). Charge conservation at the summing
// node (parasitic-insensitive integrator, s = the capacitance switched onto the summing node in a
// transfer over Cf) gives the settled output X as the root of
//   X + (1 + s) e(X) = X(n-1) + e(X(n-1)) + terms          (terms: the bracket above)
// (for a constant gain, X = p X(n-1) + g terms with g = 1/(1 + (1 + s)/A0), p = (1 + 1/A0) g),
// found by one step from the constant-gain answer X0: with e(X) = X/A0 + h(X),
//   X = (X(n-1) + e(X(n-1)) + terms - (1 + s) h(X0)) / (1 + (1 + s)/A0)
// (h moves by h' (X - X0) between X0 and X, so the step is off by ~((1 + s) h')^2 X: below 1e-7 V
// for these gains). A gain that falls with swing makes the loop compress its large samples:
// harmonics. Bandwidth and slew: incomplete settling within
// the phase's usable length t_settle, with the closed-loop time constant tau and the output slew
// rate sr (volts differential per second), after "Behavioral modeling of switched-capacitor
// sigma-delta modulators" (Malcovati et al., IEEE Trans. Circuits and Systems I, 2003), section on
// integrator settling, for the step D from X(n-1) to the settled X:
//     |D| <= sr tau:            delivered = D (1 - exp(-t_settle/tau))
//     t0 = |D|/sr - tau <= T:    delivered = D - sign(D) sr tau exp(-(t_settle - t0)/tau)
//     otherwise:                 delivered = sign(D) sr t_settle
//
// Offsets: vos_cmp (volts differential) added to X2 at the decision; vos_in (volts differential)
// added to U: the chopped first OTA's residual offset, referred to the input.
// Noise, referred to the input and added to U (the first integrator's; the second's is shaped by
// the first and is not modelled), all from one seeded generator ($dist_normal, +seed=N):
//   white: sigma_in w(n), w(n) unit Gaussians, sigma_in the rms per sample (volts differential);
//   1/f:   F(n) = sum over i of f_i(n), a bank of first-order low-pass filtered white sources with
//          corners fc_i = 1 Hz, 10 Hz, ..., 1 MHz (one a decade):
//            f_i(n) = r_i f_i(n-1) + sqrt(1 - r_i^2) sigma_f w_i(n),  r_i = exp(-2 pi fc_i / fs),
//          each a Lorentzian of variance sigma_f^2, one-sided PSD (2 sigma_f^2/(pi fc_i)) /
//          (1 + (f/fc_i)^2). Spaced by a ratio q = 10, their sum is S(f) = sigma_f^2 / (f ln q)
//          between the corners, within +-0.25 dB, so sigma_f^2 = flicker_k ln 10 gives
//          S(f) = flicker_k / f (V^2/Hz, one-sided), flicker_k the in-band 1/f part of the input
//          noise. Each f_i starts from its stationary spread (sigma_f w) at reset.
//
// Parameters: a file named by the plusarg +params=FILE, one `name = value` per line, `#` starts a
// comment. Every name below must be given once and nothing else; a missing, doubled, unknown or
// garbled line stops the simulation with $fatal and a message. +seed=N seeds the noise (default 1).
`timescale 1ns / 1ps

module sdm_model (
  input  logic dclk,    // one sample per rising edge (fs = 4 MHz)
  input  logic rst_n,   // asynchronous active-low reset: integrators to 0, dout to 0
  input  real  u,       // differential input, volts (full scale +-0.5 V)
  output logic dout,    // the decision, 1 = +1; changes 1 ns after dclk rises
  output real  x1,      // first integrator output, volts differential
  output real  x2       // second integrator output, volts differential
);
  localparam real FS = 4.0e6;          // samples per second
  localparam real PI = 3.14159265358979323846;
  localparam int  NGAIN = 5;           // output levels of the gain table: 0 .. 4 a0_step_v
  localparam int  NFLICKER = 7;        // 1/f bank: corners 1 Hz .. 1 MHz, one a decade
  localparam int  NPAR = 39;
  // The parameter names, in the order of par[] below.
  string names [NPAR] = '{
    "vref_v", "published",
    "a1_p0", "a1_p1", "b1h", "cp1_a", "cp1_b", "s1",
    "a0_1_v0", "a0_1_v1", "a0_1_v2", "a0_1_v3", "a0_1_v4", "tau1_s", "sr1_v_per_s",
    "a2_p0", "a2_p1", "wb", "wd", "cp2_a", "cp2_b", "c1_p0", "c1_p1", "c2_p0", "c2_p1", "s2",
    "a0_2_v0", "a0_2_v1", "a0_2_v2", "a0_2_v3", "a0_2_v4", "tau2_s", "sr2_v_per_s",
    "a0_step_v", "t_settle_s", "vos_cmp_v", "vos_in_v", "sigma_in_v", "flicker_k_v2"
  };
  real par [NPAR];
  bit  seen [NPAR];
  integer seed;

  // ---- the parameters by name (set from par[] once the file is read) ---------------------------
  real vref, a1_p0, a1_p1, b1h, cp1_a, cp1_b, s1, tau1, sr1;
  real a2_p0, a2_p1, wb, wd, cp2_a, cp2_b, c1_p0, c1_p1, c2_p0, c2_p1, s2, tau2, sr2;
  real gain_step, t_settle, vos_cmp, vos_in, sigma_in, flicker_k;
  bit  published;
  real inv_a1 [NGAIN];                 // 1/A of each OTA at the table's output levels,
  real inv_a2 [NGAIN];
  real slope1 [NGAIN];                 // its slope on to the next level (V^-1),
  real slope2 [NGAIN];
  real e1 [NGAIN];                     // and the OTA's input at each level: e(j a0_step_v)
  real e2 [NGAIN];
  real fl_r [NFLICKER];                // the 1/f bank: each filter's pole and input weight
  real fl_b [NFLICKER];
  real fl_x [NFLICKER];                // and its state

  // ---- reading the parameter file --------------------------------------------------------------
  function automatic int index_of(string name);
    for (int i = 0; i < NPAR; i++) if (names[i] == name) return i;
    return -1;
  endfunction

  function automatic real p(string name);
    return par[index_of(name)];
  endfunction

  function automatic void positive(string name);
    if (!(p(name) > 0)) $fatal(1, "sdm_model: %s must be positive, not %g", name, p(name));
  endfunction

  initial begin : read_params
    string file, line, name, eq;
    integer fd, n, k, lineno;
    real value, sigma_f, fc;
    if (!$value$plusargs("params=%s", file)) $fatal(1, "sdm_model: no parameter file (+params=FILE)");
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "sdm_model: parameter file %s can't be opened", file);
    lineno = 0;
    for (int i = 0; i < NPAR; i++) seen[i] = 0;
    while (!$feof(fd)) begin
      line = "";
      n = $fgets(line, fd);
      if (n == 0) break;
      lineno++;
      for (int i = 0; i < line.len(); i++) if (line[i] == "#") begin line = line.substr(0, i - 1); break; end
      name = ""; eq = "";
      n = $sscanf(line, "%s %s %f", name, eq, value);
      if (n <= 0 || name == "") continue;  // a blank or comment line
      if (n != 3 || eq != "=") $fatal(1, "sdm_model: %s line %0d is not `name = number`: %s", file, lineno, line);
      if (value != value) $fatal(1, "sdm_model: %s line %0d: %s is not a number", file, lineno, name);
      k = index_of(name);
      if (k < 0) $fatal(1, "sdm_model: %s line %0d: unknown parameter %s", file, lineno, name);
      if (seen[k]) $fatal(1, "sdm_model: %s gives %s twice", file, name);
      par[k] = value; seen[k] = 1;
    end
    $fclose(fd);
    for (int i = 0; i < NPAR; i++) if (!seen[i]) $fatal(1, "sdm_model: %s lacks parameter %s", file, names[i]);
    if (p("published") != 0 && p("published") != 1)
      $fatal(1, "sdm_model: published is 0 (floating) or 1 (published), not %g", p("published"));
    for (int j = 0; j < NGAIN; j++) begin
      positive($sformatf("a0_1_v%0d", j));
      positive($sformatf("a0_2_v%0d", j));
    end
    positive("a0_step_v"); positive("tau1_s"); positive("tau2_s"); positive("sr1_v_per_s");
    positive("sr2_v_per_s"); positive("t_settle_s");
    if (p("sigma_in_v") < 0) $fatal(1, "sdm_model: sigma_in_v must not be negative, not %g", p("sigma_in_v"));
    if (p("flicker_k_v2") < 0) $fatal(1, "sdm_model: flicker_k_v2 must not be negative, not %g", p("flicker_k_v2"));
    vref = p("vref_v"); published = p("published") != 0;
    a1_p0 = p("a1_p0"); a1_p1 = p("a1_p1"); b1h = p("b1h"); cp1_a = p("cp1_a"); cp1_b = p("cp1_b");
    s1 = p("s1"); tau1 = p("tau1_s"); sr1 = p("sr1_v_per_s");
    a2_p0 = p("a2_p0"); a2_p1 = p("a2_p1"); wb = p("wb"); wd = p("wd"); cp2_a = p("cp2_a"); cp2_b = p("cp2_b");
    c1_p0 = p("c1_p0"); c1_p1 = p("c1_p1"); c2_p0 = p("c2_p0"); c2_p1 = p("c2_p1");
    s2 = p("s2"); tau2 = p("tau2_s"); sr2 = p("sr2_v_per_s");
    gain_step = p("a0_step_v"); t_settle = p("t_settle_s");
    vos_cmp = p("vos_cmp_v"); vos_in = p("vos_in_v"); sigma_in = p("sigma_in_v"); flicker_k = p("flicker_k_v2");
    for (int j = 0; j < NGAIN; j++) begin
      inv_a1[j] = 1.0 / p($sformatf("a0_1_v%0d", j));
      inv_a2[j] = 1.0 / p($sformatf("a0_2_v%0d", j));
    end
    for (int j = 0; j < NGAIN - 1; j++) begin
      slope1[j] = (inv_a1[j + 1] - inv_a1[j]) / gain_step;
      slope2[j] = (inv_a2[j + 1] - inv_a2[j]) / gain_step;
    end
    slope1[NGAIN - 1] = slope1[NGAIN - 2];
    slope2[NGAIN - 1] = slope2[NGAIN - 2];
    e1[0] = 0.0;
    e2[0] = 0.0;
    for (int j = 1; j < NGAIN; j++) begin  // trapezoids: 1/A is linear on each segment
      e1[j] = e1[j - 1] + 0.5 * (inv_a1[j - 1] + inv_a1[j]) * gain_step;
      e2[j] = e2[j - 1] + 0.5 * (inv_a2[j - 1] + inv_a2[j]) * gain_step;
    end
    sigma_f = $sqrt(flicker_k * $ln(10.0));
    fc = 1.0;
    for (int i = 0; i < NFLICKER; i++) begin
      fl_r[i] = $exp(-2.0 * PI * fc / FS);
      fl_b[i] = $sqrt(1.0 - fl_r[i] * fl_r[i]) * sigma_f;
      fc = fc * 10.0;
    end
  end

  // ---- the loop -------------------------------------------------------------------------------
  // One Gaussian of unit variance from the standard's $dist_normal (deterministic for a seed);
  // a macro, not a function: Icarus spends more on a function call than on the draw.
  `define GAUSS ($dist_normal(seed, 0, 1000000) / 1.0e6)

  // e(x) = integral from 0 to x of dv / A(|v|), OTA n's (1 or 2) input at its output x: the exact
  // integral of the piecewise-linear 1/A (e at the table's level below, then the trapezoid from
  // it; beyond a point where 1/A reaches 0, nothing more).
  function automatic real ota_input(int n, real x);
    int j;
    real ax, d, g, sl, e;
    ax = x < 0 ? -x : x;
    j = $rtoi(ax / gain_step);
    if (j > NGAIN - 2) j = NGAIN - 2;
    d = ax - j * gain_step;
    g = n == 1 ? inv_a1[j] : inv_a2[j];
    sl = n == 1 ? slope1[j] : slope2[j];
    if (sl < 0 && g + sl * d < 0) d = -g / sl;
    e = (n == 1 ? e1[j] : e2[j]) + d * (g + 0.5 * sl * d);
    return x < 0 ? -e : e;
  endfunction

  // Incomplete settling of a step d within the phase (see the header).
  function automatic real settle(real d, real tau, real sr, real t);
    real ad, t0;
    ad = d < 0 ? -d : d;
    if (ad <= sr * tau) return d * (1.0 - $exp(-t / tau));
    t0 = ad / sr - tau;
    if (t0 <= t) return d - (d < 0 ? -1.0 : 1.0) * sr * tau * $exp(-(t - t0) / tau);
    return (d < 0 ? -1.0 : 1.0) * sr * t;
  endfunction

  // Integrator n (1 or 2): x, its output, and ex = e(x), its OTA's input, one transfer on. The
  // settled X solves X + (1 + s) e(X) = x + ex + terms. With e(X) = g0 X + h(X) (g0 = 1/A at 0,
  // h the rest), one step from the constant-gain answer X0: X = (rhs - (1 + s) h(X0)) /
  // (1 + (1 + s) g0) (h moves by h' (X - X0), so the step is off by ~((1 + s) h')^2 X: below
  // 1e-7 V for these gains). Then x settles towards X within the phase, and ex follows to first
  // order at the gain g0 (the new output is off X0 by that step and the settling's shortfall).
  task automatic integrate(input int n, inout real x, inout real ex, input real terms, input real s,
                           input real tau, input real sr, input real t);
    real rhs, g0, x0, xs, xn;
    g0 = n == 1 ? inv_a1[0] : inv_a2[0];
    rhs = x + ex + terms;
    x0 = rhs / (1.0 + (1.0 + s) * g0);
    ex = ota_input(n, x0);
    xs = (rhs - (1.0 + s) * (ex - g0 * x0)) / (1.0 + (1.0 + s) * g0);
    xn = x + settle(xs - x, tau, sr, t);
    ex = ex + g0 * (xn - x0);
    x = xn;
  endtask

  // The input-referred noise of this sample: white plus the 1/f bank, each filter one step on
  // (written out filter by filter: a loop costs Icarus more than the arithmetic).
  `define FLICKER_STEP(i) fl_x[i] = fl_r[i] * fl_x[i] + fl_b[i] * `GAUSS;
  function automatic real noise_sample();
    `FLICKER_STEP(0) `FLICKER_STEP(1) `FLICKER_STEP(2) `FLICKER_STEP(3)
    `FLICKER_STEP(4) `FLICKER_STEP(5) `FLICKER_STEP(6)
    return sigma_in * `GAUSS + fl_x[0] + fl_x[1] + fl_x[2] + fl_x[3] + fl_x[4] + fl_x[5] + fl_x[6];
  endfunction

  real y1, y2, u1;      // Y(n-1), Y(n-2), U'(n-1) (with its offset and noise)
  real ex1, ex2;        // each OTA's input at its integrator's output: e(X1), e(X2)
  real t1, t2;
  bit  odd;             // this sample's path: 0 on even samples, 1 on odd ones
  real a1n, a2n, cp1n, cp2n, c1n, c2n;

  always @(posedge dclk or negedge rst_n) begin
    if (!rst_n) begin
      x1 = 0.0; x2 = 0.0; ex1 = 0.0; ex2 = 0.0; y1 = 0.0; y2 = 0.0; u1 = 0.0; odd = 0;
      for (int i = 0; i < NFLICKER; i++) fl_x[i] = fl_b[i] / $sqrt(1.0 - fl_r[i] * fl_r[i]) * `GAUSS;
      dout <= 1'b0;
    end else begin
      a1n  = odd ? a1_p1 : a1_p0;
      cp1n = odd ? cp1_b : cp1_a;
      a2n  = odd ? a2_p1 : a2_p0;
      cp2n = odd ? cp2_b : cp2_a;
      c1n  = odd ? c1_p1 : c1_p0;
      c2n  = odd ? c2_p1 : c2_p0;
      t1 = a1n * u1 - vref * (b1h * (y1 + y2) + cp1n * y2);
      if (!published)
        t2 = a2n * x1 - vref * (wb * (y1 + y2) + wd * (y1 - y2) + cp2n * y2);
      else
        t2 = a2n * x1 - vref * (c1n * y1 + c2n * y2);
      integrate(1, x1, ex1, t1, s1, tau1, sr1, t_settle);
      integrate(2, x2, ex2, t2, s2, tau2, sr2, t_settle);
      y2 = y1;
      y1 = (x2 + vos_cmp >= 0.0) ? 1.0 : -1.0;
      u1 = u + vos_in + noise_sample();
      odd = !odd;
      dout <= #1 (y1 > 0.0);
    end
  end
endmodule
