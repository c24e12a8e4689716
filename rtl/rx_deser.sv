// rx_deser: the four 4 GHz comparator slices into one 32-symbol word per clk_core cycle.
//
// Time below is counted in slots of 62.5 ps (1 UI). ck_ph[k] lags ck_ph[0] by k slots; a
// 4 GHz period is 4 slots. Slice k holds symbol 4m+k at the falling edge of ck_ph[k] (its hold
// edge); its comparators' q is valid from about 90 ps to 300 ps after that edge (architecture,
// "Timing of one slice").
//
// Structure (design review F7: no 4 GHz flop-to-flop hop under 125 ps):
//   1. Capture. Slice k is captured in qa_k on the rising edge of its own capture clock
//      c_k = ck_ph[(k+1) mod 4], 3 slots (187.5 ps) after its hold edge: 97.5 ps after the
//      valid window opens, 112.5 ps before it closes.
//   2. Per-slice 1:8 demux, on c_k alone. sh_k shifts qa_k in at every c_k edge (7 symbols);
//      every 8th c_k edge hold_k <= {qa_k, sh_k}: slice k's 8 symbols of one word, still for
//      2 ns. Two strobe flops load it, ld_k[0] symbols 0..3 and ld_k[1] symbols 4..7, so each
//      drives 28 enables. Every data hop of stages 1 and 2 is c_k to c_k: 250 ps.
//   3. Hand-off. clk_core (ck_ph[0] / 8) captures the four hold_k in sym. hold_k is loaded
//      15 - k slots before that clk_core edge and next changes 17 + k slots after it.
//   Strobes. The divider cnt (ck_ph[0]) is the one time reference. Each ld_k half is a flop of
//   c_k fed from a flop that changed at least 125 ps earlier. The two halves of a slice come
//   from different flops, so synthesis cannot merge them back into one:
//      s6 (ck_ph[0], "cnt was 5") -> a2 (ck_ph[2], 125 ps)   -> ld_0[0] (ck_ph[1], 187.5 ps)
//                                                             -> ld_1[0] (ck_ph[2], 250 ps)
//      s6 -> b3 (ck_ph[3], 187.5 ps)                          -> ld_0[1] (ck_ph[1], 125 ps)
//      s6 -> s7 (ck_ph[0], 250 ps)                            -> ld_2[0] (ck_ph[3], 187.5 ps)
//                                                             -> ld_3[0] (ck_ph[0], 250 ps)
//      t7 (ck_ph[0], "cnt was 6", high with s7)               -> ld_1[1] (ck_ph[2], 125 ps)
//                                                             -> ld_2[1] (ck_ph[3], 187.5 ps)
//                                                             -> ld_3[1] (ck_ph[0], 250 ps)
//
// Every flop-to-flop path and its hop (launch edge to the capture edge that uses the data),
// for the flow's SDC (four 4 GHz clocks ck_ph[k] with k x 62.5 ps of latency; clk_core a
// generated clock, -divide_by 8 from ck_ph[0], at the driver of cnt[2]):
//   q -> qa_k                  input, sampled 187.5 ps after slice k's hold edge
//   qa_k -> sh_k, qa_k -> hold_k, sh_k -> sh_k, sh_k -> hold_k, hold_k -> hold_k (enabled)
//                              c_k to c_k, 250 ps (single cycle)
//   cnt -> cnt, cnt -> s6, cnt -> t7, s6 -> s7, s7 -> ld_3[0], t7 -> ld_3[1],
//   pr1 -> pr2 -> cnt          ck_ph[0], 250 ps
//   s6 -> a2, t7 -> ld_1[1]    ck_ph[0] -> ck_ph[2], 125 ps (single cycle)
//   s6 -> b3, s7 -> ld_2[0], t7 -> ld_2[1]
//                              ck_ph[0] -> ck_ph[3], 187.5 ps (single cycle)
//   a2 -> ld_0[0]              ck_ph[2] -> ck_ph[1], 187.5 ps (single cycle)
//   b3 -> ld_0[1]              ck_ph[3] -> ck_ph[1], 125 ps (single cycle)
//   a2 -> ld_1[0]              ck_ph[2], 250 ps
//   hold_k -> sym              MULTICYCLE: hold_k changes once every 8 c_k cycles. Setup hop
//                              (15 - k) slots: 937.5 / 875 / 812.5 / 750 ps for k = 0..3; the next
//                              change lands (17 + k) slots after the capture (>= 1062.5 ps), the
//                              5th c_k edge after it for k = 0..2 and the 6th for k = 3.
//                              SDC, from hold_k to sym: k = 0..2  -setup -start 4, -hold -start 7;
//                              k = 3 (launch on ck_ph[0])  -setup -start 3, -hold -start 7. The
//                              hold check thus sits on the edge that really changes hold_k, so a
//                              clk_core tree up to about 1 ns later than the phases needs no
//                              hold buffers at the hand-off.
//   clk_core domain (sym, sym_valid, vs0, vs1)  2 ns.
// No other path crosses between the 4 GHz phases. The shortest 4 GHz hop is 125 ps (s6 -> a2).
// Flops: SLVT in every 4 GHz stage (design review F7). Each ld_k half drives 28 of its own
// slice's hold enables and nothing else; its buffer tree inside the 250 ps of its phase is the
// flow's to watch (tb/sta_rx_deser.py gives its pre-route slack).
//
// clk_core leaves the divider through the gate after cnt[2]'s register (rx_clk's driver), which
// the flow sizes up as the clock tree's root and where the SDC creates the generated clock.
//
// Clock and resets (design review F8): the divider runs free of the soft reset rst_n. It is
// cleared only by por_n (power-on, asynchronous assert, released through two ck_ph[0] flops),
// so clk_core starts from a known value in simulation and keeps running while rst_n is low.
// rst_n only clears sym_valid, which falls and rises on clk_core edges (rst_n caught
// asynchronously, then synchronised). The capture, demux and hold flops have no reset: they
// carry comparator samples, which are never wrong, only old; sym_valid covers the words
// before a reset release.
//
// Word format: symbol i of the word (i = 0..31, 0 the earliest) is sym[7i+6:7i]; its bit j-1
// is comparator j. Symbol i = 4r + k sits in hold_k[7r+6:7r]. Word boundaries are fixed by
// the divider, so by por_n release, never moved by rst_n (see tb/drive.py for the drive timing
// that makes the first valid word symbols 0..31). Latency: the hold edge of a word's symbol 0
// comes 50 slots (3.125 ns) before the clk_core edge that puts the word on sym.
module rx_deser (
  input  logic [3:0]   ck_ph,      // four 4 GHz phases, 50 % duty
  input  logic         por_n,      // power-on reset: clears the divider (asynchronous assert)
  input  logic         rst_n,      // soft reset: clears sym_valid only (on clk_core edges)
  input  logic [27:0]  q,          // slice k comparator j (1..7) at q[7k+j-1]
  output logic         clk_core,   // ck_ph[0] / 8, 500 MHz, running whenever por_n is high
  output logic [223:0] sym,        // 32 symbols x 7 b, synchronous to clk_core
  output logic         sym_valid   // sym holds a word taken after rst_n was released
);
  // Divider, free of rst_n: por_n release synchronised to ck_ph[0], then cnt counts.
  logic       pr1, pr2;
  logic [2:0] cnt;
  always_ff @(posedge ck_ph[0] or negedge por_n)
    if (!por_n) {pr2, pr1} <= 2'b00;
    else        {pr2, pr1} <= {pr1, 1'b1};
  always_ff @(posedge ck_ph[0] or negedge por_n)
    if (!por_n)   cnt <= 3'd0;
    else if (pr2) cnt <= cnt + 3'd1;
  assign clk_core = cnt[2];        // rises as cnt goes 3 -> 4

  // Strobes: ld_k is high for the one c_k edge that loads hold_k. With P the ck_ph[0] edge
  // at which cnt becomes 4 (a clk_core rising edge), hold_k loads at slot P + 17 + k.
  logic s6, s7, t7, a2, b3;        // s6 [P+8, P+12), s7 and t7 [P+12, P+16), a2 [P+10, P+14),
                                   // b3 [P+11, P+15)
  logic [1:0] ld0, ld1, ld2, ld3;  // ld_k high in [P+13+k, P+17+k)
  always_ff @(posedge ck_ph[0]) begin
    s6  <= (cnt == 3'd5);
    s7  <= s6;
    t7  <= (cnt == 3'd6);
    ld3 <= {t7, s7};
  end
  always_ff @(posedge ck_ph[2]) begin
    a2  <= s6;
    ld1 <= {t7, a2};
  end
  always_ff @(posedge ck_ph[3]) begin
    b3  <= s6;
    ld2 <= {t7, s7};
  end
  always_ff @(posedge ck_ph[1]) ld0 <= {b3, a2};

  // Stages 1 and 2, one slice at a time on its own capture clock.
  logic [55:0] hold0, hold1, hold2, hold3;
  rx_deser_slice u_s0 (.ck(ck_ph[1]), .ld(ld0), .q(q[6:0]),   .hold(hold0));
  rx_deser_slice u_s1 (.ck(ck_ph[2]), .ld(ld1), .q(q[13:7]),  .hold(hold1));
  rx_deser_slice u_s2 (.ck(ck_ph[3]), .ld(ld2), .q(q[20:14]), .hold(hold2));
  rx_deser_slice u_s3 (.ck(ck_ph[0]), .ld(ld3), .q(q[27:21]), .hold(hold3));

  // Stage 3: hand-off to clk_core (multicycle, see above).
  logic [223:0] word;
  always_comb
    for (int r = 0; r < 8; r++)
      word[28*r +: 28] = {hold3[7*r +: 7], hold2[7*r +: 7], hold1[7*r +: 7], hold0[7*r +: 7]};

  // sym_valid: rst_n is caught by vs0 (asynchronous clear, so a pulse of any length counts)
  // and passed through vs1, so sym_valid rises and falls only on clk_core edges. The first
  // valid word is the one taken at the third clk_core edge after rst_n rises.
  logic vs0, vs1;
  always_ff @(posedge clk_core or negedge rst_n)
    if (!rst_n) vs0 <= 1'b0;
    else        vs0 <= 1'b1;
  always_ff @(posedge clk_core or negedge por_n)
    if (!por_n) {sym_valid, vs1} <= 2'b00;
    else        {sym_valid, vs1} <= {vs1, vs0};
  always_ff @(posedge clk_core) sym <= word;
endmodule
