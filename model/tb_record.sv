// tb_record: drives sdm_model with a record's input and writes its decisions, one per line.
//
// Plusargs: +params=FILE (the model's), +seed=N, +out=FILE (decisions, 1 or 0, one a line, after the
// run-in), +n=N samples kept, +settle=S samples of run-in first, and the input: +dc=V (volts
// differential) or +amp=V with +bin=K (a sine of amplitude V on bin K of the N kept samples:
// u = V sin(2 pi K t / N), t counting from the first sample of the run-in). Prints x1_peak_v and
// x2_peak_v, the largest |X1| and |X2| over the kept samples, and quantizer_gain, the gain of the
// one-bit quantizer that fits best in the least-squares sense: sum |X2| / sum X2^2 (Y = sign X2).
`timescale 1ns / 1ps

module tb_record;
  logic dclk = 0, rst_n = 0;
  real u = 0.0;
  wire dout;
  real x1, x2;
  sdm_model dut (.dclk(dclk), .rst_n(rst_n), .u(u), .dout(dout), .x1(x1), .x2(x2));

  always #125 dclk = ~dclk;   // 4 MHz: one sample per rising edge

  initial begin : run
    string out;
    integer n, settle, bin, fd;
    real dc, amp, pk1, pk2, pi, sabs, ssq;
    bit sine;
    pi = 3.14159265358979323846;
    if (!$value$plusargs("out=%s", out)) $fatal(1, "tb_record: no +out=FILE");
    if (!$value$plusargs("n=%d", n) || n < 1) $fatal(1, "tb_record: no +n=N");
    if (!$value$plusargs("settle=%d", settle)) settle = 0;
    sine = $value$plusargs("amp=%f", amp);
    if (sine) begin
      if (!$value$plusargs("bin=%d", bin)) $fatal(1, "tb_record: +amp needs +bin=K");
    end else if (!$value$plusargs("dc=%f", dc)) $fatal(1, "tb_record: give +dc=V or +amp=V +bin=K");
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "tb_record: can't write %s", out);
    pk1 = 0.0; pk2 = 0.0; sabs = 0.0; ssq = 0.0;
    #10 rst_n = 1;
    for (int t = 0; t < settle + n; t++) begin
      u = sine ? amp * $sin(2.0 * pi * bin * t / n) : dc;
      @(posedge dclk);
      #2;
      if (t >= settle) begin
        $fdisplay(fd, "%0d", dout);
        if ((x1 < 0 ? -x1 : x1) > pk1) pk1 = x1 < 0 ? -x1 : x1;
        if ((x2 < 0 ? -x2 : x2) > pk2) pk2 = x2 < 0 ? -x2 : x2;
        sabs += x2 < 0 ? -x2 : x2;
        ssq += x2 * x2;
      end
    end
    $fclose(fd);
    $display("x1_peak_v = %.6g", pk1);
    $display("x2_peak_v = %.6g", pk2);
    if (ssq > 0) $display("quantizer_gain = %.6g", sabs / ssq);
    else $fatal(1, "tb_record: X2 stayed at 0");
    $finish;
  end
endmodule
