// ffe: 3-tap feed-forward equaliser on 32 ADC symbols a clk_core cycle, full precision (R10).
//
//   x_k = 2 c_k - 7                                    (4 b signed, odd -7..7)
//   y_k = 16 x_k + cm1 x_{k+1} + cp1 x_{k-1}           (11 b signed)
//
// c0 is fixed at +16; cm1 (c-1, pre-cursor) multiplies the next symbol, cp1 (c+1, post-cursor)
// the previous one; both 6 b signed (-32..31). |y| <= 16*7 + 32*7 + 32*7 = 560 < 1024: 11 b
// signed holds every result, nothing is truncated. Symbol k = 31 takes x_{k+1} from symbol 0 of
// the next word and symbol 0 takes x_{k-1} from symbol 31 of the previous word, so the word is
// held one cycle until its successor arrives.
// Latency: word n at c_in in cycle t -> y for word n in cycle t+2 (two clk_core cycles).
module ffe (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                in_valid,
  input  logic [95:0]         c_in,     // symbol i count at c_in[3i+2:3i], bit 0 the earliest
  input  logic signed [5:0]   cm1,      // c-1, pre-cursor tap
  input  logic signed [5:0]   cp1,      // c+1, post-cursor tap
  output logic [351:0]        y,        // symbol i at y[11i+10:11i], 11 b signed
  output logic                y_valid
);
  logic [95:0] cur;          // word n, waiting for word n+1
  logic [2:0]  prev_last;    // symbol 31 of word n-1
  logic        cur_valid;

  // x = 2c - 7 in two's complement is {~c[2], c[1], c[0], 1}; 16 x is that shifted by 4.
  function automatic logic signed [10:0] lvl16(input logic [2:0] c);
    return {~c[2], ~c[2], ~c[2], ~c[2], c[1], c[0], 1'b1, 4'b0000};
  endfunction

  // ext: symbol 31 of word n-1, word n, symbol 0 of word n+1; symbol k of word n sits at
  // ext[3k+5:3k+3], its predecessor just below and its successor just above.
  logic [101:0] ext;
  assign ext = {c_in[2:0], cur, prev_last};

  // A tap times x takes 8 values, +-t, +-3t, +-5t, +-7t (|t x| <= 224): made once a word from
  // shifts and adds into a table indexed by the count c (x = 2c - 7), which each symbol reads
  // through an 8-way select; no multiplier.
  logic signed [10:0] m1, m3, m5, m7, p1, p3, p5, p7;   // odd multiples of cm1 and cp1
  logic [87:0] tm, tp;                                  // entry c at [11c+10:11c] = tap x (2c-7)
  always_comb begin
    m1 = {{5{cm1[5]}}, cm1};
    m3 = (m1 <<< 1) + m1;
    m5 = (m1 <<< 2) + m1;
    m7 = (m1 <<< 3) - m1;
    p1 = {{5{cp1[5]}}, cp1};
    p3 = (p1 <<< 1) + p1;
    p5 = (p1 <<< 2) + p1;
    p7 = (p1 <<< 3) - p1;
    tm = {m7, m5, m3, m1, -m1, -m3, -m5, -m7};
    tp = {p7, p5, p3, p1, -p1, -p3, -p5, -p7};
  end

  logic [351:0] y_next;
  always_comb
    for (int k = 0; k < 32; k++)
      y_next[11*k +: 11] = lvl16(ext[3*k+3 +: 3])
                         + tm[11*ext[3*k+6 +: 3] +: 11]            // cm1 x_{k+1}
                         + tp[11*ext[3*k +: 3] +: 11];             // cp1 x_{k-1}

  always_ff @(posedge clk) begin
    if (in_valid) begin
      cur       <= c_in;
      prev_last <= cur_valid ? cur[95:93] : 3'd3;   // first word: predecessor x = -1
    end
    y <= y_next;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cur_valid <= 1'b0;
      y_valid   <= 1'b0;
    end else begin
      if (in_valid) cur_valid <= 1'b1;
      y_valid <= in_valid & cur_valid;
    end
endmodule
