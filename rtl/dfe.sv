// dfe: 1-tap decision-feedback equaliser, loop unrolled over the 32 symbols of a word.
//
//   z_k = y_k - offset - h1 (2 d_{k-1} - 1)            (12 b signed)
//   d_k = (z_k >= 0)
//   e_k = sign of ( z_k - level (2 d_k - 1) )          (13 b signed before the sign)
//
// Both hypotheses of d_{k-1} are worked out in parallel for every symbol (z, d and e for
// d_{k-1} = 0 and 1); the loop is then a chain of 32 two-way selects seeded by the last
// decision of the previous word, so the feedback costs one mux a symbol, not one add a symbol.
// offset is the slicer-input offset that calibration leaves (second review, case 1), adapted by
// sslms; it moves the decision threshold and the error slicer together. offset = 0 gives the
// decisions and error signs of the dfe without it, bit for bit.
// Error sign convention: err[k] = 1 when the error is negative (two's-complement sign bit),
// 0 when it is zero or positive; the sign-sign LMS reads it as sgn = 1 - 2 err.
// z[12k+11:12k] is z_k, the equalised sample decision d_k was taken on (for eye_scan), in the
// same register stage as d and err.
// Widths: y 11 b signed (ffe), offset 8 b signed (-128..127), h1 8 b signed (-128..127), level
// 10 b unsigned (0..1023); z spans -1024 - 127 - 128 = -1279 .. 1023 + 128 + 128 = 1279, 12 b
// signed, no overflow; |z -+ level| <= 2302 < 4096, 13 b signed.
// Latency: y of word n in cycle t -> d, err, z of word n in cycle t+1 (one clk_core cycle).
module dfe (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                in_valid,
  input  logic [351:0]        y,        // symbol k at y[11k+10:11k], 11 b signed
  input  logic signed [7:0]   h1,       // first post-cursor tap
  input  logic [9:0]          level,    // data level for the error slicer, >= 0
  input  logic signed [7:0]   offset,   // slicer-input offset, subtracted from every y_k
  output logic [31:0]         d,        // decisions, bit k = symbol k, bit 0 the earliest
  output logic [31:0]         err,      // error signs, 1 = negative
  output logic [383:0]        z,        // symbol k at z[12k+11:12k], 12 b signed
  output logic                out_valid
);
  logic        d_last;                  // d_31 of the previous word
  logic [31:0] d0, d1, e0, e1;          // decision and error sign if d_{k-1} = 0 / 1
  logic [383:0] zz0, zz1;               // z_k if d_{k-1} = 0 / 1

  always_comb begin
    logic signed [11:0] yk, hk, ok, bk, z0, z1;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [12:0] lv, r00, r01, r10, r11;   // only the sign bits are used
    /* verilator lint_on UNUSEDSIGNAL */
    hk = {{4{h1[7]}}, h1};
    ok = {{4{offset[7]}}, offset};
    lv = {3'b000, level};
    for (int k = 0; k < 32; k++) begin
      yk = {y[11*k+10], y[11*k +: 11]};
      bk = yk - ok;                     // y_k - offset
      z0 = bk + hk;                     // d_{k-1} = 0: feedback -h1 * (-1)
      z1 = bk - hk;                     // d_{k-1} = 1: feedback -h1 * (+1)
      zz0[12*k +: 12] = z0;
      zz1[12*k +: 12] = z1;
      d0[k] = ~z0[11];
      d1[k] = ~z1[11];
      r00 = {z0[11], z0} + lv;          // d_k = 0: error = z + level
      r01 = {z0[11], z0} - lv;          // d_k = 1: error = z - level
      r10 = {z1[11], z1} + lv;
      r11 = {z1[11], z1} - lv;
      e0[k] = d0[k] ? r01[12] : r00[12];
      e1[k] = d1[k] ? r11[12] : r10[12];
    end
  end

  logic [31:0]  d_next, e_next;
  logic [383:0] z_next;
  always_comb begin
    logic p;
    p = d_last;
    for (int k = 0; k < 32; k++) begin
      d_next[k] = p ? d1[k] : d0[k];
      e_next[k] = p ? e1[k] : e0[k];
      z_next[12*k +: 12] = p ? zz1[12*k +: 12] : zz0[12*k +: 12];
      p = d_next[k];
    end
  end

  always_ff @(posedge clk) begin
    d   <= d_next;
    err <= e_next;
    z   <= z_next;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      d_last    <= 1'b0;
      out_valid <= 1'b0;
    end else begin
      if (in_valid) d_last <= d_next[31];
      out_valid <= in_valid;
    end
endmodule
