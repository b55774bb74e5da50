// sdm_model: real-number model of the sdm modulator, one phase per sample (fs = 4 MHz).
//
// The loop of the architecture (section 1), Y = +-1 the decision, U the differential input,
// Vref the differential reference, X1 and X2 the integrator outputs (differential volts):
//
//   X1(n) = X1(n-1) + a1(n) U(n-1) - Vref [ b1h (Y(n-1) + Y(n-2)) + cp1(n) Y(n-2) ]
//   X2(n) = X2(n-1) + a2(n) X1(n-1) - Vref [ wb (Y(n-1) + Y(n-2)) + wd (Y(n-1) - Y(n-2))
//                                            + cp2(n) Y(n-2) ]                    (floating)
//         = X2(n-1) + a2(n) X1(n-1) - Vref [ c1(n) Y(n-1) + c2(n) Y(n-2) ]      (published)
//   Y(n)  = +1 if X2(n) + vos_cmp >= 0, else -1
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
// Non-ideal integrator (each of the two), applied to the ideal step D(n) = X(n) - X(n-1) above:
//   finite DC gain A0 (parasitic-insensitive integrator, charge conservation at the summing node
//   with the OTA input at -X/A0): X(n) = p X(n-1) + g (terms), g = 1/(1 + (1 + s)/A0),
//   p = (1 + 1/A0) g, s = the capacitance switched onto the summing node in a transfer over Cf;
//   bandwidth and slew as incomplete settling within the phase of usable length t_settle, with the
//   closed-loop time constant tau and the output slew rate sr (volts differential per second),
//   after "Behavioral modeling of switched-capacitor sigma-delta modulators" (Malcovati et al.,
//   IEEE Trans. Circuits and Systems I, 2003), section on integrator settling:
//     |D| <= sr tau:            delivered = D (1 - exp(-t_settle/tau))
//     t0 = |D|/sr - tau <= T:    delivered = D - sign(D) sr tau exp(-(t_settle - t0)/tau)
//     otherwise:                 delivered = sign(D) sr t_settle
// Noise: one seeded Gaussian per sample added to U, of standard deviation sigma_in_v (volts
// differential, referred to the input): the first integrator's kT/C and OTA noise, an estimate
// scaled from .noise runs (ngspice has no periodic noise analysis). The second integrator's noise
// is shaped by the first and is not modelled.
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
  localparam int NPAR = 28;
  // The parameter names, in the order of par[] below.
  string names [NPAR] = '{
    "vref_v", "published",
    "a1_p0", "a1_p1", "b1h", "cp1_a", "cp1_b", "s1", "a0_1", "tau1_s", "sr1_v_per_s",
    "a2_p0", "a2_p1", "wb", "wd", "cp2_a", "cp2_b", "c1_p0", "c1_p1", "c2_p0", "c2_p1",
    "s2", "a0_2", "tau2_s", "sr2_v_per_s",
    "t_settle_s", "vos_cmp_v", "sigma_in_v"
  };
  real par [NPAR];
  bit  seen [NPAR];
  integer seed;

  // ---- reading the parameter file --------------------------------------------------------------
  function automatic int index_of(string name);
    for (int i = 0; i < NPAR; i++) if (names[i] == name) return i;
    return -1;
  endfunction

  initial begin : read_params
    string file, line, name, eq;
    integer fd, n, k, lineno;
    real value;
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
    if (par[1] != 0 && par[1] != 1) $fatal(1, "sdm_model: published is 0 (floating) or 1 (published), not %g", par[1]);
    for (int i = 0; i < NPAR; i++)
      if ((names[i] == "a0_1" || names[i] == "a0_2" || names[i] == "tau1_s" || names[i] == "tau2_s" ||
           names[i] == "sr1_v_per_s" || names[i] == "sr2_v_per_s" || names[i] == "t_settle_s") && !(par[i] > 0))
        $fatal(1, "sdm_model: %s must be positive, not %g", names[i], par[i]);
    if (par[27] < 0) $fatal(1, "sdm_model: sigma_in_v must not be negative, not %g", par[27]);
  end

  // ---- the loop -------------------------------------------------------------------------------
  // One Gaussian of unit variance from the standard's $dist_normal (deterministic for a seed).
  function automatic real gauss();
    return $dist_normal(seed, 0, 1000000) / 1.0e6;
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

  // A finite-gain integrator: X(n) = p X(n-1) + g terms, settled within the phase.
  function automatic real integrate(real x, real terms, real s, real a0, real tau, real sr, real t);
    real g, p;
    g = 1.0 / (1.0 + (1.0 + s) / a0);
    p = (1.0 + 1.0 / a0) * g;
    return x + settle(p * x + g * terms - x, tau, sr, t);
  endfunction

  real y1, y2, u1;      // Y(n-1), Y(n-2), U(n-1) (with its noise)
  real t1, t2, vref;
  bit  odd;             // this sample's path: 0 on even samples, 1 on odd ones
  real a1n, a2n, cp1n, cp2n, c1n, c2n;

  always @(posedge dclk or negedge rst_n) begin
    if (!rst_n) begin
      x1 = 0.0; x2 = 0.0; y1 = 0.0; y2 = 0.0; u1 = 0.0; odd = 0;
      dout <= 1'b0;
    end else begin
      vref = par[0];
      a1n  = odd ? par[3] : par[2];
      cp1n = odd ? par[6] : par[5];
      a2n  = odd ? par[12] : par[11];
      cp2n = odd ? par[16] : par[15];
      c1n  = odd ? par[18] : par[17];
      c2n  = odd ? par[20] : par[19];
      t1 = a1n * u1 - vref * (par[4] * (y1 + y2) + cp1n * y2);
      if (par[1] == 0)
        t2 = a2n * x1 - vref * (par[13] * (y1 + y2) + par[14] * (y1 - y2) + cp2n * y2);
      else
        t2 = a2n * x1 - vref * (c1n * y1 + c2n * y2);
      x1 = integrate(x1, t1, par[7], par[8], par[9], par[10], par[25]);
      x2 = integrate(x2, t2, par[21], par[22], par[23], par[24], par[25]);
      y2 = y1;
      y1 = (x2 + par[26] >= 0.0) ? 1.0 : -1.0;
      u1 = u + par[27] * gauss();
      odd = !odd;
      dout <= #1 (y1 > 0.0);
    end
  end
endmodule
