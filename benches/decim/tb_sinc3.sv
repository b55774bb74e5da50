// tb_sinc3: self-checking bench of the sinc3 decimator (rtl/sinc3.sv) around the modulator's
// real-number model (model/sdm.sv, parameters from +params=FILE, noise seed from +seed=N).
//
// The reference is the bench's own: each word is the direct convolution of 3R-2 bits the
// decimator was given, the last ones before its latency of LAT bits (below), with the sinc3
// kernel h = box * box * box (the triangle box * box convolved with a box of R ones), built here
// in plain integers; it is not the CIC of the RTL. Its sum is R^3. A bit counts +1 for a 1, -1
// for a 0, and 0 before the first bit after reset.
// The decimator's documented timing (rtl/sinc3.sv): the word loaded at the falling edge that
// samples bit n = k R - 1 (bits counted from 0 after rst_n rises) is the sum over bits
// n - LAT - (3R-3) .. n - LAT, LAT = 3; valid is high for that one DCLK period and at no other.
//
// Cases, each after an asynchronous reset of the decimator and the model:
//   dc          model at a DC input of +0.15 V (0.3 FS)
//   sine        model at a sine of 0.25 V amplitude (-6 dBFS), 2 kHz
//   full_scale  bench-forced bits: all ones, then all zeros (words of +R^3 and -R^3 exactly)
//   late_dout   bench-driven pseudo-random bits that change 0.1 ns after DCLK rises
// In the model cases DOUT changes 1 ns after DCLK rises (the model's own delay).
//
// A failure is a word that differs from the reference (x or z included), an expected word that
// does not arrive (valid low where a word is due), or a valid pulse where none is due. Each is
// printed as `FAIL case <name> word <k>: expected <e>, got <g>`; the bench ends with
// `tb_sinc3 failures <N> words <M>` and `tb_sinc3 done`. A bench error (its own reference wrong,
// the model's bits not tracking its input, DOUT unknown) stops it with $fatal and no summary.
`timescale 1ns / 1ps

module tb_sinc3;
  localparam int R = 100;
  localparam int W = 22;
  localparam int LAT = 3;              // bits of delay of the decimator (rtl/sinc3.sv)
  localparam int KLEN = 3 * R - 2;     // kernel length
  localparam real TCLK = 250.0;        // DCLK period, ns (4 MHz)
  localparam int MAXBITS = 8000;       // bits recorded per case (the longest case is 6000)

  logic dclk = 1'b0;
  logic rst_n = 1'b0;
  real  u = 0.0;
  logic model_dout;
  real  x1, x2;
  logic bench_bit = 1'b0;
  bit   use_model = 1'b1;
  logic dout;
  logic signed [W-1:0] data;
  logic valid;

  always #(TCLK / 2) dclk = ~dclk;

  sdm_model model (.dclk(dclk), .rst_n(rst_n), .u(u), .dout(model_dout), .x1(x1), .x2(x2));

  assign dout = use_model ? model_dout : bench_bit;

  sinc3 #(.R(R), .W(W)) dut (.dclk(dclk), .rst_n(rst_n), .dout(dout), .data(data), .valid(valid));

  // ---- the reference kernel, in plain integers ------------------------------------------------
  longint h [KLEN];

  task automatic build_kernel();
    longint tri_k [2 * R - 1];
    longint sum;
    // box * box: the triangle 1, 2, .., R, .., 2, 1
    for (int j = 0; j < 2 * R - 1; j++) begin
      tri_k[j] = 0;
      for (int a = 0; a < R; a++) if (j - a >= 0 && j - a < R) tri_k[j] += 1;
    end
    // triangle * box
    sum = 0;
    for (int k = 0; k < KLEN; k++) begin
      h[k] = 0;
      for (int b = 0; b < R; b++) if (k - b >= 0 && k - b < 2 * R - 1) h[k] += tri_k[k - b];
      sum += h[k];
    end
    if (sum != longint'(R) * R * R) $fatal(1, "tb_sinc3: kernel sums to %0d, not R^3", sum);
    for (int k = 0; k < KLEN; k++)
      if (h[k] != h[KLEN - 1 - k] || h[k] < 1) $fatal(1, "tb_sinc3: kernel not symmetric at %0d", k);
  endtask

  // ---- recording the bits and checking the words -----------------------------------------------
  int    bits [MAXBITS];   // +1 / -1, as the decimator sampled them at DCLK's falling edge
  int    nbits;            // bits recorded since the reset was released
  bit    running = 0;      // recording and checking on
  string case_name;
  int    failures = 0;
  int    words_due;        // words due in this case so far
  int    words_checked;    // words compared in this case
  int    total_checked = 0;
  longint refs [100];      // the references of this case's words, by word index

  function automatic longint reference(int n);
    longint s = 0;
    for (int k = 0; k < KLEN; k++) begin
      int m = n - LAT - k;
      if (m >= 0) s += h[k] * bits[m];
    end
    return s;
  endfunction

  always @(negedge dclk) if (running && rst_n) begin
    if (nbits >= MAXBITS) $fatal(1, "tb_sinc3: more than %0d bits in case %s", MAXBITS, case_name);
    if (dout === 1'b1) bits[nbits] = 1;
    else if (dout === 1'b0) bits[nbits] = -1;
    else $fatal(1, "tb_sinc3: DOUT unknown at bit %0d of case %s", nbits, case_name);
    nbits++;
  end

  // Checked at DCLK's rising edge, half a period after the falling edge that loads a word.
  always @(posedge dclk) if (running && rst_n && nbits > 0) begin
    bit due;
    due = (nbits % R == 0);
    if (due) begin
      longint e;
      e = reference(nbits - 1);
      if (words_due < 100) refs[words_due] = e;
      words_due++;
      if (valid !== 1'b1) begin
        failures++;
        $display("FAIL case %s word %0d: expected %0d, got no word (valid %b)", case_name, words_due - 1, e, valid);
      end else begin
        words_checked++;
        total_checked++;
        if ($isunknown(data) || longint'(data) != e) begin
          failures++;
          $display("FAIL case %s word %0d: expected %0d, got %0d (%b)", case_name, words_due - 1, e, data, data);
        end
      end
    end else if (valid !== 1'b0) begin
      failures++;
      $display("FAIL case %s word %0d: expected no word yet (valid low), got valid %b with %0d", case_name, words_due, valid, data);
    end
  end

  // ---- the cases ----------------------------------------------------------------------------------
  task automatic start_case(string name, bit from_model);
    // asynchronous reset, asserted and released between edges
    @(posedge dclk);
    #60;
    rst_n = 1'b0;
    running = 0;
    use_model = from_model;
    case_name = name;
    nbits = 0;
    words_due = 0;
    words_checked = 0;
    repeat (3) @(posedge dclk);
    #30;
    rst_n = 1'b1;
    running = 1;
  endtask

  task automatic end_case(int nwords);
    // run to the check of the last word, then stop recording
    while (words_due < nwords) @(posedge dclk);
    #1;
    running = 0;
    if (words_checked != nwords) $display("tb_sinc3: case %s compared %0d of %0d words", case_name, words_checked, nwords);
    $display("tb_sinc3 case %s: %0d words due, %0d compared", case_name, nwords, words_checked);
  endtask

  // the bench's own bits change 0.1 ns after DCLK rises
  task automatic drive_bit(logic b);
    @(posedge dclk);
    #0.1;
    bench_bit = b;
  endtask

  localparam real PI = 3.14159265358979323846;

  initial begin : main
    int nw;
    real mean_fs;
    longint bit_sum;
    logic [15:0] lfsr;
    build_kernel();
    rst_n = 1'b0;
    repeat (2) @(posedge dclk);

    // dc: the model at +0.15 V (0.3 FS); its words must track it (a check on the bench itself)
    u = 0.15;
    start_case("dc", 1);
    end_case(30);
    // the model's own bits, not the decimator's words: a faulty decimator must not stop the bench
    bit_sum = 0;
    for (int m = R; m < nbits; m++) bit_sum += bits[m];
    mean_fs = real'(bit_sum) / (nbits - R);
    $display("tb_sinc3 case dc: mean of the model's bits %.5f FS (bits %0d..%0d), input 0.3 FS", mean_fs, R, nbits - 1);
    if (mean_fs < 0.28 || mean_fs > 0.32)
      $fatal(1, "tb_sinc3: the model's bits (mean %.4f FS) do not track its input (0.3 FS)", mean_fs);

    // sine: 0.25 V amplitude, 3 periods over the case's 6000 bits (2 kHz); u moves at the
    // falling edge, away from the model's sampling at the rising edge
    u = 0.0;
    start_case("sine", 1);
    fork
      end_case(60);
      begin : sine_drive
        forever begin
          @(negedge dclk);
          u = 0.25 * $sin(2.0 * PI * 2.0e3 * nbits * TCLK * 1e-9);
        end
      end
    join_any
    disable sine_drive;
    u = 0.0;

    // full_scale: 12 words of ones then 12 of zeros, one reset; the integrators wrap many times
    bench_bit = 1'b1;
    start_case("full_scale", 0);
    fork
      end_case(24);
      begin : fs_drive
        while (nbits < 12 * R) drive_bit(1'b1);
        forever drive_bit(1'b0);
      end
    join_any
    disable fs_drive;
    // the bench's own reference must reach full scale exactly: word 11 (bits 901..1196, all
    // ones) and word 23 (bits 2101..2396, all zeros)
    if (refs[11] != longint'(R) * R * R || refs[23] != -longint'(R) * R * R)
      $fatal(1, "tb_sinc3: full_scale references %0d and %0d, not +R^3 and -R^3", refs[11], refs[23]);
    $display("tb_sinc3 case full_scale: words 11 and 23 due at %0d and %0d (+-R^3)", refs[11], refs[23]);

    // late_dout: pseudo-random bits (16-bit LFSR, fixed seed) changing 0.1 ns after DCLK rises
    lfsr = 16'hace1;
    start_case("late_dout", 0);
    fork
      end_case(20);
      begin : late_drive
        forever begin
          lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
          drive_bit(lfsr[0]);
        end
      end
    join_any
    disable late_drive;

    $display("tb_sinc3 failures %0d words %0d", failures, total_checked);
    $display("tb_sinc3 done");
    $finish;
  end

  // watchdog, by simulated time (a count of DCLK periods): the cases take ~15,000 periods
  initial begin
    #(TCLK * 40000);
    $fatal(1, "tb_sinc3: watchdog: the cases did not end within 40000 DCLK periods");
  end
endmodule
