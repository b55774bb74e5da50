// sinc3: third-order CIC decimator for sdm's bitstream (sinc^3, decimation R).
// DOUT changes just after DCLK rises, so every register here clocks on DCLK's falling edge
// (design review R8: launch and capture on the same edge would be a hold race).
// Bit mapping: dout = 1 is +1, dout = 0 is -1. Full scale of a word: +-R^3.
// Structure (Hogenauer): three integrators at the bit rate, a decimation counter, three combs
// evaluated once every R bits; the integrators wrap in two's complement, which the combs undo
// exactly as long as W carries the largest word, R^3, plus a sign. Default W = 22: Hogenauer's
// bound 3 log2(R) + 2 = 21.9 bits for R = 100 (+-R^3 = +-1,000,000 itself fits in 21).
`timescale 1ns / 1ps  // for simulation only (the RTL has no delays); as the benches and the model

module sinc3 #(parameter int R = 100, parameter int W = 22) (
  input  logic dclk,                 // DCLK; every register clocks on its falling edge
  input  logic rst_n,                // asynchronous active-low reset of every register
  input  logic dout,                 // the modulator's bit: 1 = +1, 0 = -1
  output logic signed [W-1:0] data,  // one word every R bits: the sinc3 sum, full scale +-R^3
  output logic valid                 // high for one DCLK period when data takes a new word
);
  // Width of the decimation counter: counts 0 .. R-1 (7 bits for R = 100).
  localparam int CW = (R > 1) ? $clog2(R) : 1;

  // Latency: the word loaded at the falling edge that samples bit n (n = k*R - 1, k = 1, 2, ...,
  // counting from 0 at the first falling edge after rst_n rises) is the sinc3 sum of bits
  // n-3-(3R-3) .. n-3: three bits, one each in the second and third integrators and in the comb,
  // which takes int3's registered value; valid is high from that edge to the next.

  logic signed [W-1:0] x;            // W bits: the bit as +1 / -1, sign-extended to the datapath
  logic signed [W-1:0] int1;         // W bits: first integrator, running sum of x (wraps mod 2^W)
  logic signed [W-1:0] int2;         // W bits: second integrator, running sum of int1 (wraps)
  logic signed [W-1:0] int3;         // W bits: third integrator, running sum of int2 (wraps)
  logic        [CW-1:0] count;       // CW bits: decimation counter, 0 .. R-1
  logic signed [W-1:0] int3_d;       // W bits: int3 at the previous decimation (first comb delay)
  logic signed [W-1:0] comb1_d;      // W bits: first comb's output at the previous decimation
  logic signed [W-1:0] comb2_d;      // W bits: second comb's output at the previous decimation
  logic signed [W-1:0] comb1;        // W bits: first comb, int3 - int3_d (exact mod 2^W)
  logic signed [W-1:0] comb2;        // W bits: second comb, comb1 - comb1_d
  logic signed [W-1:0] comb3;        // W bits: third comb, comb2 - comb2_d: the word, |.| <= R^3
  logic                last;         // 1 bit: this falling edge samples the R-th bit of a word

  assign x     = dout ? W'(1) : -W'(1);
  assign last  = (count == CW'(R - 1));
  assign comb1 = int3 - int3_d;
  assign comb2 = comb1 - comb1_d;
  assign comb3 = comb2 - comb2_d;

  // Integrators at the bit rate; each adds the previous value of the stage before it.
  always_ff @(negedge dclk or negedge rst_n) begin
    if (!rst_n) begin
      int1 <= '0;
      int2 <= '0;
      int3 <= '0;
    end else begin
      int1 <= int1 + x;
      int2 <= int2 + int1;
      int3 <= int3 + int2;
    end
  end

  // Decimation counter and the combs at the word rate (one word every R bits).
  always_ff @(negedge dclk or negedge rst_n) begin
    if (!rst_n) begin
      count   <= '0;
      int3_d  <= '0;
      comb1_d <= '0;
      comb2_d <= '0;
      data    <= '0;
      valid   <= 1'b0;
    end else begin
      count <= last ? '0 : count + 1'b1;
      valid <= last;
      if (last) begin
        int3_d  <= int3;
        comb1_d <= comb1;
        comb2_d <= comb2;
        data    <= comb3;
      end
    end
  end
endmodule
