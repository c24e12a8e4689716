// sslms: sign-sign LMS adaptation of the FFE's side taps, the DFE tap, the data level and the
// slicer offset, one word of 32 decisions and error signs a clk_core cycle.
//
//   a_k = 2 d_k - 1,   s_k = 1 - 2 err_k = sgn(e_k)   (err_k = 1: e_k < 0; e_k = 0 counts +1)
//   g_cm1 = sum_k s_k a_{k+1}      g_cp1 = sum_k s_k a_{k-2}      g_h1 = sum_k s_k a_{k-1}
//   g_level = sum_k s_k a_k        g_offset = sum_k s_k           (each in -32..32)
//   acc_cm1 -= g_cm1 << sh    acc_cp1 -= g_cp1 << sh    acc_h1 += g_h1 << sh
//   acc_level += g_level << sh     acc_offset += g_offset << sh    sh = FRAC - GEAR0 - GEAR_STEP gear
//   tap = floor(acc / 2^FRAC), acc saturated to [min << FRAC, (max << FRAC) + 2^FRAC - 1]
//
// Signs, checked against the data path (ffe.sv, dfe.sv): e_k = z_k - level a_k with
// z_k = 16 x_k + cm1 x_{k+1} + cp1 x_{k-1} - offset - h1 a_{k-1}, so de/dcm1 = x_{k+1},
// de/dcp1 = x_{k-1}, de/dh1 = -a_{k-1}, de/dlevel = -a_k, de/doffset = -1. Descending e^2 with the
// signs of e and of the data (x_j ~ a_j) gives cm1 -= mu s a_{k+1}, cp1 -= mu s a_{k-1},
// h1 += mu s a_{k-1}, level += mu s a_k, offset += mu s, each sign
// checked. c0 never adapts (design review R10): it stays +16 in ffe.sv and this block has no c0.
// cp1's regressor is a_{k-2}, not a_{k-1}: with a_{k-1}, cp1 and h1 read the same correlation
// with opposite signs (acc_cp1 + acc_h1 never changes, so from zero taps cp1 = -h1 and cp1 never
// finds its own value: "Design failures and their fixes", section "Logic"). The DFE tap takes
// the first post-cursor; cp1 is then left the one tap that reaches the second,
// g_2 = 16 p_2 + cp1 p_1, whose slope in cp1 has the sign of p_1 (> 0: the residual first
// post-cursor after the CTLE), so cp1 -= mu s a_{k-2} descends it. This is the usual gradient
// for cp1 with a_{k-2} in place of a_{k-1}.
//
// Word edges: the terms of symbols 0 and 1 that need d_{-1}, d_{-2} take d_31, d_30 of the
// previous word; symbol 31's cm1 term needs d_0 of the next word, so the previous word's err_31
// is kept and that term is summed with the next word. A term whose neighbour is in a word not
// seen since rst_n counts 0. The history (prev d_31, d_30, err_31) follows every in_valid word,
// whatever en, freeze and load.
// Step: a sign moves a tap by 2^-(GEAR0 + GEAR_STEP gear) of its LSB; with the defaults (FRAC 12,
// GEAR0 6, GEAR_STEP 2) gear 0..3 step 2^-6, 2^-8, 2^-10, 2^-12 of an LSB a sign, so at most 1/2,
// 1/8, 1/32, 1/128 LSB a word. Needs GEAR0 + 3 GEAR_STEP <= FRAC.
// Control, by priority: rst_n (asynchronous) clears taps, fractions, history, moved and upd_count;
// load copies the *_init inputs into the taps with zero fractions and clears upd_count (a word
// arriving with load is not adapted on); freeze holds every tap; a tap adapts on a word with
// in_valid & en & en_<tap>. upd_count counts the words adapted on (in_valid & en & ~freeze &
// ~load, whatever the per-tap enables) since load or rst_n, saturating at 65535. moved[i] is 1
// for one cycle, with the new tap value, when an adaptation changed tap i (0 cm1, 1 cp1, 2 h1,
// 3 level, 4 offset); never on load.
// Dither of the error slicer (DITHER = 1): while en & ~freeze the dfe's error slicer takes
//   err_level = clamp(level + u, 0, 1023),  u = lfsr[4:0] - 16 (-16..15, one ADC code),
// lfsr a PRBS15 (x^15 + x^14 + 1, all ones after rst_n) stepped 5 times a valid word; otherwise
// err_level = level. Without it the sign-sign sums on 3-bit codes are staircases in the taps and
// the loop parks on a quantiser edge (20 dB channel, gain 0.8: h1 15 for zero forcing's 7, 3
// errors in 33,056 bits); the dither makes E[sign(e - u)] linear within a code.
// d never sees the dither: the data slicer's thresholds do not use the level.
// Widths: cm1, cp1 6 b signed (-32..31); h1, offset 8 b signed (-128..127); level 10 b unsigned
// (0..1023). Latency: d, err of word n at the edge ending cycle t -> taps from cycle t+1 (one edge);
// err_level follows the taps and en/freeze in the same cycle (combinational from registers and
// those inputs).
module sslms #(
  parameter int FRAC      = 12,  // fractional bits below each tap's LSB
  parameter int GEAR0     = 6,   // gear 0: 2^-GEAR0 of an LSB a sign
  parameter int GEAR_STEP = 2,   // each gear divides the step by 2^GEAR_STEP
  parameter bit DITHER    = 1'b1 // 1: err_level carries the dither while adapting
) (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                load,         // copy the *_init inputs, clear the fractions
  input  logic signed [5:0]   cm1_init,
  input  logic signed [5:0]   cp1_init,
  input  logic signed [7:0]   h1_init,
  input  logic [9:0]          level_init,
  input  logic signed [7:0]   offset_init,
  input  logic                en,           // adapt
  input  logic                freeze,       // hold every tap
  input  logic                en_cm1,       // per-tap enables (with en)
  input  logic                en_cp1,
  input  logic                en_h1,
  input  logic                en_level,
  input  logic                en_offset,
  input  logic [1:0]          gear,         // step 2^-(GEAR0 + GEAR_STEP gear) LSB a sign
  input  logic                in_valid,
  input  logic [31:0]         d,            // decisions, bit k = symbol k, bit 0 the earliest
  input  logic [31:0]         err,          // error signs, 1 = negative
  output logic signed [5:0]   cm1,          // c-1, ffe.sv
  output logic signed [5:0]   cp1,          // c+1, ffe.sv
  output logic signed [7:0]   h1,           // dfe.sv
  output logic [9:0]          level,        // dfe.sv
  output logic signed [7:0]   offset,       // dfe.sv
  output logic [9:0]          err_level,    // dfe.sv's level: level plus the dither (above)
  output logic [4:0]          moved,        // tap i changed this cycle (0 cm1 .. 4 offset)
  output logic [15:0]         upd_count     // words adapted on since load or rst_n
);
  localparam int AW = 11 + FRAC + 2;        // working width: the widest tap, a carry, a sign

  // ---- sums of sign products over a word ----
  logic        prev_valid;                  // a word has been seen since rst_n
  logic [1:0]  pd;                          // d_31, d_30 of the previous word ({d_31, d_30})
  logic        perr;                        // err_31 of the previous word

  // ones in a word, by an adder tree (five levels, not a chain of 32)
  function automatic logic [5:0] pop32(input logic [31:0] b);
    logic [31:0] s1;                        // 16 x 2 b
    logic [23:0] s2;                        // 8 x 3 b
    logic [15:0] s3;                        // 4 x 4 b
    logic [9:0]  s4;                        // 2 x 5 b
    for (int i = 0; i < 16; i++) s1[2*i +: 2] = {1'b0, b[2*i]} + {1'b0, b[2*i+1]};
    for (int i = 0; i < 8; i++)  s2[3*i +: 3] = {1'b0, s1[4*i +: 2]} + {1'b0, s1[4*i+2 +: 2]};
    for (int i = 0; i < 4; i++)  s3[4*i +: 4] = {1'b0, s2[6*i +: 3]} + {1'b0, s2[6*i+3 +: 3]};
    for (int i = 0; i < 2; i++)  s4[5*i +: 5] = {1'b0, s3[8*i +: 4]} + {1'b0, s3[8*i+4 +: 4]};
    return {1'b0, s4[4:0]} + {1'b0, s4[9:5]};
  endfunction

  // sum over the valid terms (v) of +1 where p is 1 and -1 where p is 0: 2 pop(p & v) - pop(v)
  function automatic logic signed [6:0] sgnsum(input logic [31:0] p, input logic [31:0] v);
    logic signed [7:0] t;                   // -32..32 needs 7 b; one more for 2 pop = 64
    t = $signed({1'b0, pop32(p & v), 1'b0}) - $signed({2'b00, pop32(v)});
    return t[6:0];
  endfunction

  // s_k a_j is +1 when err_k != d_j (both signs negative or both positive), -1 when equal.
  logic [33:0] ext;                         // a_{k-2} at ext[k], a_{k-1} at ext[k+1], a_k at ext[k+2]
  logic [31:0] vh1, vcp1, vcm1, pcm1;
  logic signed [6:0] g_cm1, g_cp1, g_h1, g_level, g_offset;
  assign ext  = {d, pd};
  assign vh1  = {31'h7FFF_FFFF, prev_valid};             // symbol 0 needs d_{-1}
  assign vcp1 = {30'h3FFF_FFFF, {2{prev_valid}}};        // symbols 0, 1 need d_{-2}, d_{-1}
  assign vcm1 = {prev_valid, 31'h7FFF_FFFF};             // bit 31: the previous word's symbol 31
  assign pcm1 = {perr ^ d[0], err[30:0] ^ d[31:1]};
  assign g_level  = sgnsum(err ^ d, 32'hFFFF_FFFF);
  assign g_offset = sgnsum(~err, 32'hFFFF_FFFF);
  assign g_h1     = sgnsum(err ^ ext[32:1], vh1);
  assign g_cp1    = sgnsum(err ^ ext[31:0], vcp1);
  assign g_cm1    = sgnsum(pcm1, vcm1);

  // ---- step gear ----
  function automatic logic signed [AW-1:0] step(input logic signed [6:0] g, input logic [1:0] gr);
    logic signed [AW-1:0] w;
    w = AW'(g);                                     // sign-extended
    case (gr)
      2'd0:    return w <<< (FRAC - GEAR0);
      2'd1:    return w <<< (FRAC - GEAR0 - GEAR_STEP);
      2'd2:    return w <<< (FRAC - GEAR0 - 2 * GEAR_STEP);
      default: return w <<< (FRAC - GEAR0 - 3 * GEAR_STEP);
    endcase
  endfunction

  function automatic logic signed [AW-1:0] sat(input logic signed [AW-1:0] v,
                                               input logic signed [AW-1:0] lo,
                                               input logic signed [AW-1:0] hi);
    return (v < lo) ? lo : (v > hi) ? hi : v;
  endfunction

  // ---- accumulators: tap in the top bits, FRAC fractional bits below ----
  logic signed [6+FRAC-1:0]  acc_cm1, acc_cp1;
  logic signed [8+FRAC-1:0]  acc_h1, acc_offset;
  logic        [10+FRAC-1:0] acc_level;

  localparam logic signed [AW-1:0] ONE_M1 = (AW'(1) <<< FRAC) - AW'(1);  // 2^FRAC - 1
  localparam logic signed [AW-1:0] LO6  = -(AW'(32)  <<< FRAC), HI6  = (AW'(31)  <<< FRAC) + ONE_M1;
  localparam logic signed [AW-1:0] LO8  = -(AW'(128) <<< FRAC), HI8  = (AW'(127) <<< FRAC) + ONE_M1;
  localparam logic signed [AW-1:0] LO10 = '0,                   HI10 = (AW'(1023) <<< FRAC) + ONE_M1;

  logic signed [AW-1:0] n_cm1, n_cp1, n_h1, n_level, n_offset;
  always_comb begin
    n_cm1    = sat(AW'(acc_cm1)    - step(g_cm1, gear),    LO6,  HI6);
    n_cp1    = sat(AW'(acc_cp1)    - step(g_cp1, gear),    LO6,  HI6);
    n_h1     = sat(AW'(acc_h1)     + step(g_h1, gear),     LO8,  HI8);
    n_level  = sat($signed({{(AW-10-FRAC){1'b0}}, acc_level}) + step(g_level, gear), LO10, HI10);
    n_offset = sat(AW'(acc_offset) + step(g_offset, gear), LO8,  HI8);
  end

  // ---- dither of the error slicer ----
  logic [14:0] lfsr;                                // PRBS15, x^15 + x^14 + 1

  function automatic logic [14:0] lfsr5(input logic [14:0] s);
    logic [14:0] t;
    t = s;
    for (int i = 0; i < 5; i++) t = {t[13:0], t[14] ^ t[13]};
    return t;
  endfunction

  logic signed [4:0]  dith;                         // u: lfsr[4:0] - 16 (MSB inverted)
  logic signed [11:0] lvl_d;                        // level + u, -16..1038
  assign dith  = (DITHER && en && !freeze) ? $signed({~lfsr[4], lfsr[3:0]}) : 5'sd0;
  assign lvl_d = $signed({2'b00, acc_level[FRAC +: 10]}) + {{7{dith[4]}}, dith};
  assign err_level = (lvl_d < 0) ? 10'd0 : (lvl_d > 12'sd1023) ? 10'd1023 : lvl_d[9:0];

  logic upd;                                        // adapt on this word
  assign upd = in_valid & en & ~freeze & ~load;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      acc_cm1    <= '0;
      acc_cp1    <= '0;
      acc_h1     <= '0;
      acc_level  <= '0;
      acc_offset <= '0;
      moved      <= '0;
      upd_count  <= '0;
      prev_valid <= 1'b0;
      pd         <= '0;
      perr       <= 1'b0;
      lfsr       <= '1;
    end else begin
      moved <= '0;
      if (load) begin
        acc_cm1    <= {cm1_init,    {FRAC{1'b0}}};
        acc_cp1    <= {cp1_init,    {FRAC{1'b0}}};
        acc_h1     <= {h1_init,     {FRAC{1'b0}}};
        acc_level  <= {level_init,  {FRAC{1'b0}}};
        acc_offset <= {offset_init, {FRAC{1'b0}}};
        upd_count  <= '0;
      end else if (upd) begin
        if (en_cm1) begin
          acc_cm1  <= n_cm1[6+FRAC-1:0];
          moved[0] <= n_cm1[FRAC +: 6] != acc_cm1[FRAC +: 6];
        end
        if (en_cp1) begin
          acc_cp1  <= n_cp1[6+FRAC-1:0];
          moved[1] <= n_cp1[FRAC +: 6] != acc_cp1[FRAC +: 6];
        end
        if (en_h1) begin
          acc_h1   <= n_h1[8+FRAC-1:0];
          moved[2] <= n_h1[FRAC +: 8] != acc_h1[FRAC +: 8];
        end
        if (en_level) begin
          acc_level <= n_level[10+FRAC-1:0];
          moved[3]  <= n_level[FRAC +: 10] != acc_level[FRAC +: 10];
        end
        if (en_offset) begin
          acc_offset <= n_offset[8+FRAC-1:0];
          moved[4]   <= n_offset[FRAC +: 8] != acc_offset[FRAC +: 8];
        end
        if (upd_count != 16'hFFFF) upd_count <= upd_count + 16'd1;
      end
      if (in_valid) begin
        prev_valid <= 1'b1;
        pd         <= d[31:30];
        perr       <= err[31];
        lfsr       <= lfsr5(lfsr);
      end
    end

  assign cm1    = acc_cm1[FRAC +: 6];
  assign cp1    = acc_cp1[FRAC +: 6];
  assign h1     = acc_h1[FRAC +: 8];
  assign level  = acc_level[FRAC +: 10];
  assign offset = acc_offset[FRAC +: 8];
endmodule
