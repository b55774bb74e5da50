// tb_reset: reset test of the sinc3 decimator (rtl/sinc3.sv) in Icarus.
//
// rst_n is low from time 0 for four DCLK periods; DOUT is x for the first two of them, then
// pseudo-random bits (16-bit LFSR, fixed seed) that change 1 ns after DCLK rises, as the
// modulator's do. rst_n rises between edges (30 ns after a rising edge) and the decimator runs
// 8 words (800 DCLK periods). At every DCLK edge after the release, rising and falling, each
// output bit (22 of data, 1 of valid) that is x or z counts as one unknown; an edge that shows
// any is printed as `UNKNOWN at <time> ns: data <bits> valid <bit>` (the first 20 of them).
// The bench ends with `tb_reset unknowns <N> edges <E> words <K>` and `tb_reset done`; it stops
// with $fatal if the count of edges or of valid pulses is not the one scheduled (a bench
// that did not run as planned must not read as a clean reset).
`timescale 1ns / 1ps

module tb_reset;
  localparam int R = 100;
  localparam int W = 22;
  localparam real TCLK = 250.0;        // DCLK period, ns (4 MHz)
  localparam int NWORDS = 8;           // words run after the release

  logic dclk = 1'b0;
  logic rst_n;
  logic dout = 1'bx;
  logic signed [W-1:0] data;
  logic valid;
  logic [15:0] lfsr = 16'h1d0b;

  always #(TCLK / 2) dclk = ~dclk;

  sinc3 #(.R(R), .W(W)) dut (.dclk(dclk), .rst_n(rst_n), .dout(dout), .data(data), .valid(valid));

  int  unknowns = 0;
  int  edges = 0;
  int  words = 0;
  int  printed = 0;
  bit  released = 0;

  // each DCLK edge after the release: the outputs as they stand when the edge arrives
  always @(dclk) if (released) begin
    int n;
    n = $countbits(data, 1'bx, 1'bz) + $countbits(valid, 1'bx, 1'bz);
    edges++;
    if (n > 0) begin
      unknowns += n;
      if (printed < 20) begin
        $display("UNKNOWN at %0t: data %b valid %b", $realtime, data, valid);
        printed++;
      end
    end
    if (dclk === 1'b1 && valid === 1'b1) words++;
  end

  initial begin
    rst_n = 1'b0;
    repeat (2) @(posedge dclk);
    // DOUT known from here on, still in reset
    forever begin
      #1;
      lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
      dout = lfsr[0];
      @(posedge dclk);
    end
  end

  initial begin
    $timeformat(-9, 1, " ns", 0);
    repeat (4) @(posedge dclk);
    #30;
    rst_n = 1'b1;
    released = 1;
    repeat (NWORDS * R) @(posedge dclk);
    #1;
    released = 0;
    if (edges != 2 * NWORDS * R) $fatal(1, "tb_reset: %0d edges checked, not %0d", edges, 2 * NWORDS * R);
    // the word due at the last falling edge is still high at the last rising edge: NWORDS words
    if (words != NWORDS) $fatal(1, "tb_reset: %0d valid pulses, not %0d", words, NWORDS);
    $display("tb_reset unknowns %0d edges %0d words %0d", unknowns, edges, words);
    $display("tb_reset done");
    $finish;
  end
endmodule
