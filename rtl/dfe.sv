// dfe: 1-tap decision-feedback equaliser, loop unrolled over the 32 symbols of a word.
//
//   z_k = y_k - offset - h1 (2 d_{k-1} - 1)            (12 b signed)
//   d_k = (z_k >= 0)
//   e_k = sign of ( z_k - level (2 d_k - 1) )          (e_k < 0: y_k < offset + h1 (2 d_{k-1} - 1)
//                                                       + level (2 d_k - 1), 13 b signed)
//
// Both hypotheses of d_{k-1} are worked out in parallel for every symbol (z, d and e for
// d_{k-1} = 0 and 1), each symbol comparing y_k with thresholds shared by the word; the loop
// through the 32 decisions, seeded by the last decision of the previous word, is then a prefix
// scan of two-way selects in 5 levels (see below), not one add or one select a symbol.
// offset is the slicer-input offset that calibration leaves (second review, case 1), adapted by
// sslms; it moves the decision threshold and the error slicer together. offset = 0 gives the
// decisions and error signs of the dfe without it, bit for bit; left unconnected (rx_core before
// the integration) offset is 0, its default value.
// Error sign convention: err[k] = 1 when the error is negative (two's-complement sign bit),
// 0 when it is zero or positive; the sign-sign LMS reads it as sgn = 1 - 2 err.
// z[12k+11:12k] is z_k, the equalised sample decision d_k was taken on (for eye_scan), in the
// same register stage as d and err.
// Widths: y 11 b signed (ffe), offset 8 b signed (-128..127), h1 8 b signed (-128..127), level
// 10 b unsigned (0..1023); z spans -1024 - 127 - 128 = -1279 .. 1023 + 128 + 128 = 1279, 12 b
// signed, no overflow; |z -+ level| <= 2302 < 4096, 13 b signed.
// Latency: y of word n in cycle t -> d, err, z of word n in cycle t+1 (one clk_core cycle); h1,
// level and offset in cycle t apply to the word at y in cycle t+1 (registered thresholds).
// d, err and z load on in_valid only (they hold the last valid word); rst_n clears d and err.
module dfe (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                in_valid,
  input  logic [351:0]        y,        // symbol k at y[11k+10:11k], 11 b signed
  input  logic signed [7:0]   h1,       // first post-cursor tap
  input  logic [9:0]          level,    // data level for the error slicer, >= 0
  input  logic signed [7:0]   offset = 8'sd0,  // slicer-input offset, subtracted from every y_k
  output logic [31:0]         d,        // decisions, bit k = symbol k, bit 0 the earliest
  output logic [31:0]         err,      // error signs, 1 = negative
  output logic [383:0]        z,        // symbol k at z[12k+11:12k], 12 b signed
  output logic                out_valid
);
  logic        d_last;                  // d_31 of the previous word
  logic [31:0] d0, d1, e0, e1;          // decision and error sign if d_{k-1} = 0 / 1
  logic [383:0] zz0, zz1;               // z_k if d_{k-1} = 0 / 1

  // Per-word thresholds, shared by the 32 symbols, so that each symbol only compares y_k:
  // z_k = y_k - t_p with t_p = offset + h1 (2p - 1) for d_{k-1} = p; d_k = (y_k >= t_p);
  // e_k < 0 when y_k < t_p + level (2 d_k - 1). They are registered from the tap ports (the
  // taps' adders stay out of the decision loop's cycle), so a tap change applies to the words
  // one cycle later.
  logic signed [12:0] t0, t1, t0m, t0p, t1m, t1p;
  always_ff @(posedge clk) begin
    logic signed [12:0] hk, ok, lv;
    hk  = {{5{h1[7]}}, h1};
    ok  = {{5{offset[7]}}, offset};
    lv  = {3'b000, level};
    t0  <= ok - hk;                     // d_{k-1} = 0: feedback -h1 * (-1)
    t1  <= ok + hk;                     // d_{k-1} = 1: feedback -h1 * (+1)
    t0m <= ok - hk - lv;                // d_k = 0: error = z + level
    t0p <= ok - hk + lv;                // d_k = 1: error = z - level
    t1m <= ok + hk - lv;
    t1p <= ok + hk + lv;
  end

  always_comb begin
    logic signed [12:0] yk;
    logic signed [11:0] z0, z1;
    for (int k = 0; k < 32; k++) begin
      yk = {{2{y[11*k+10]}}, y[11*k +: 11]};
      z0 = 12'(yk - t0);                // |z| <= 1279: 12 b holds it
      z1 = 12'(yk - t1);
      zz0[12*k +: 12] = z0;
      zz1[12*k +: 12] = z1;
      d0[k] = yk >= t0;
      d1[k] = yk >= t1;
      e0[k] = d0[k] ? (yk < t0p) : (yk < t0m);
      e1[k] = d1[k] ? (yk < t1p) : (yk < t1m);
    end
  end

  // The loop: d_k = f_k(d_{k-1}) with f_k(p) = p ? d1[k] : d0[k]. A map of {0,1} onto itself is
  // the pair (f(0), f(1)), and maps compose associatively, so the prefix f_k o ... o f_0 of every
  // symbol comes from a Kogge-Stone scan in 5 levels (not a chain of 32 selects); d_k is that
  // prefix applied to d_last. e_k and z_k then take d_{k-1} as their select.
  logic [31:0]  d_next, e_next;
  logic [383:0] z_next;
  always_comb begin
    logic [31:0] g0, g1, n0, n1;        // prefix maps: value for d_last = 0 / 1
    g0 = d0;
    g1 = d1;
    for (int l = 1; l < 32; l = 2 * l) begin
      n0 = g0;
      n1 = g1;
      for (int i = l; i < 32; i++) begin   // map i after map i-l
        n0[i] = g0[i-l] ? g1[i] : g0[i];
        n1[i] = g1[i-l] ? g1[i] : g0[i];
      end
      g0 = n0;
      g1 = n1;
    end
    d_next = d_last ? g1 : g0;
  end

  always_comb begin
    logic p;
    for (int k = 0; k < 32; k++) begin
      p = (k == 0) ? d_last : d_next[(k + 31) % 32];   // d_{k-1}
      e_next[k] = p ? e1[k] : e0[k];
      z_next[12*k +: 12] = p ? zz1[12*k +: 12] : zz0[12*k +: 12];
    end
  end

  always_ff @(posedge clk)
    if (in_valid) z <= z_next;

  // d and err are rx_core's rx_data and rx_err: cleared by rst_n and loaded on valid words
  // only, so they are never unknown (the data path ahead has no reset: y is unknown until the
  // first word has passed the ffe) and hold the last word while in_valid is low.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      d_last    <= 1'b0;
      out_valid <= 1'b0;
      d         <= '0;
      err       <= '0;
    end else begin
      if (in_valid) begin
        d_last <= d_next[31];
        d      <= d_next;
        err    <= e_next;
      end
      out_valid <= in_valid;
    end
endmodule
