// prbs_chk: free-running PRBS checker on 32 b words ("Write a PRBS Checker", Full
// specification, widened to 32-bit words and to each polynomial).
//
// Stream convention as prbs_gen: word bit 0 is the earliest bit; b[t] = b[t-n] ^ b[t-m].
// sel: 0 PRBS7, 1 PRBS9, 2 PRBS11, 3 PRBS15, 4 PRBS23, 5 PRBS31 (6 and 7 never lock).
// Rules, one word a cycle while en and in_valid:
//   Lock     unlocked, the checker copies the word's n latest bits (bits 32-n..31) into its
//            register and sets locked; that word is not checked. It never locks when those n
//            bits are all zero (the LFSR's stuck state, R5): a dead receiver reads as unlocked.
//   Predict  locked, the next 32 bits are predicted from its own register, which then steps
//            32 times; a received bit is never shifted in (each wire error counts once).
//   Error    a locked bit that differs from its prediction is one error.
//   Window   windows of 64 locked bits (two words), the first starting with the word after lock.
//   Relock   when a window's errors reach 8, locked clears and the next word locks again; the
//            errors counted in that window stop at 7 (the 8th and later start the relock), and
//            relock_count counts each loss of lock.
//   Counts   bit_count adds 32 for every locked (checked) word; all counts saturate.
//            The word's error count is registered (add_q) and added to the total (err_acc)
//            one cycle later; err_count is that sum, so it still shows the word one cycle
//            after it, and the population count and the 32-bit add sit in separate stages.
//   en = 0   clears lock, window and all counts.
//   sel      a change of sel while en is high clears lock and window in the cycle that sees it
//            (sel differs from its value one cycle earlier); that cycle's word is neither
//            checked nor used to lock, no error is counted and relock_count does not move
//            (a chosen change, not a loss of lock). The next word locks on the new polynomial.
//   hold     a valid word with hold = 1 (en high, sel unchanged) is neither checked nor used to
//            lock: a locked checker steps its register over it (32 bits, as for a checked word),
//            so that it stays in phase with a stream that goes on under it; lock, window and
//            counts stay. rx_core holds it while offset_cal runs (the words are calibration
//            levels, not data) and for the pipeline's latency after.
module prbs_chk (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,
  input  logic [2:0]  sel,
  input  logic        in_valid,
  input  logic        hold,              // skip this word (locked: step over it)
  input  logic [31:0] din,
  output logic        locked,
  output logic [31:0] err_count,        // err_acc + add_q, saturated
  output logic [31:0] bit_count,
  output logic [15:0] relock_count
);
  function automatic int pn(input int p);
    case (p) 0: return 7; 1: return 9; 2: return 11; 3: return 15; 4: return 23; default: return 31; endcase
  endfunction
  function automatic int pm(input int p);
    case (p) 0: return 6; 1: return 5; 2: return 9; 3: return 14; 4: return 18; default: return 28; endcase
  endfunction

  logic [31:0] hist;                     // the last 32 expected bits, hist[31] the latest
  logic        win_half;                 // 0: first word of the window, 1: second
  logic [2:0]  win_err;                  // errors so far in the window (0..7)
  logic [2:0]  sel_q;                    // sel one cycle earlier: a difference is a change

  logic [191:0] pexp;                    // prediction of polynomial p at pexp[32p+31:32p]
  logic [5:0]   pnz;                     // din's n latest bits are not all zero
  for (genvar p = 0; p < 6; p++) begin : g_poly
    localparam int N = pn(p);
    localparam int M = pm(p);
    logic [31:0] pr;
    always_comb begin
      logic [63:0] s;                    // bits 0..31: history, 32..63: prediction
      s[31:0] = hist;
      /* verilator lint_off ALWCOMBORDER */  // reads only bits written earlier in the loop
      for (int j = 32; j < 64; j++) s[j] = s[j-N] ^ s[j-M];
      /* verilator lint_on ALWCOMBORDER */
      pr = s[63:32];
    end
    assign pexp[32*p +: 32] = pr;
    assign pnz[p]           = (din[31 -: N] != '0);
  end

  logic [31:0] expect_w, diff;
  logic        can_lock;
  logic [5:0]  nerr;
  always_comb begin
    expect_w = (sel <= 3'd5) ? pexp[32*sel +: 32] : 32'd0;
    can_lock = (sel <= 3'd5) ? pnz[sel] : 1'b0;
    diff     = expect_w ^ din;
  end

  // Population count as a tree
  logic [2:0] ones4  [8];
  logic [3:0] ones8  [4];
  logic [4:0] ones16 [2];
  always_comb begin
    for (int i = 0; i < 8; i++)
      ones4[i] = {2'd0, diff[4*i]} + {2'd0, diff[4*i+1]} + {2'd0, diff[4*i+2]} + {2'd0, diff[4*i+3]};
    for (int i = 0; i < 4; i++) ones8[i]  = {1'b0, ones4[2*i]} + {1'b0, ones4[2*i+1]};
    for (int i = 0; i < 2; i++) ones16[i] = {1'b0, ones8[2*i]} + {1'b0, ones8[2*i+1]};
    nerr = {1'b0, ones16[0]} + {1'b0, ones16[1]};
  end

  logic [6:0]  tot;
  logic        lose;
  logic [5:0]  add_err;
  logic [32:0] err_sum, bit_sum;
  logic [16:0] rel_sum;
  logic [31:0] err_acc;                  // errors of every word before the one in add_q
  logic [5:0]  add_q;                    // errors of the last checked word
  always_comb begin
    tot     = {4'd0, win_err} + {1'b0, nerr};
    lose    = (tot >= 7'd8);
    add_err = lose ? (6'd7 - {3'd0, win_err}) : nerr;
    err_sum = {1'b0, err_acc} + {27'd0, add_q};
    bit_sum = {1'b0, bit_count} + 33'd32;
    rel_sum = {1'b0, relock_count} + 17'd1;
  end
  assign err_count = err_sum[32] ? 32'hffff_ffff : err_sum[31:0];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) sel_q <= 3'd0;
    else        sel_q <= sel;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      locked <= 1'b0; win_half <= 1'b0; win_err <= 3'd0; hist <= 32'd0;
      bit_count <= 32'd0; relock_count <= 16'd0;
    end else if (!en) begin
      locked <= 1'b0; win_half <= 1'b0; win_err <= 3'd0;
      bit_count <= 32'd0; relock_count <= 16'd0;
    end else if (sel != sel_q) begin
      locked <= 1'b0; win_half <= 1'b0; win_err <= 3'd0;
    end else if (in_valid && hold) begin
      if (locked) hist <= expect_w;
    end else if (in_valid) begin
      if (!locked) begin
        if (can_lock) begin
          hist     <= din;
          locked   <= 1'b1;
          win_half <= 1'b0;
          win_err  <= 3'd0;
        end
      end else begin
        hist      <= expect_w;
        bit_count <= bit_sum[32] ? 32'hffff_ffff : bit_sum[31:0];
        if (lose) begin
          locked       <= 1'b0;
          relock_count <= rel_sum[16] ? 16'hffff : rel_sum[15:0];
        end else begin
          win_err  <= win_half ? 3'd0 : tot[2:0];
          win_half <= ~win_half;
        end
      end
    end

  // Error count, second stage
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      err_acc <= 32'd0; add_q <= 6'd0;
    end else if (!en) begin
      err_acc <= 32'd0; add_q <= 6'd0;
    end else begin
      err_acc <= err_count;
      add_q   <= (in_valid && !hold && locked && sel == sel_q) ? add_err : 6'd0;
    end
endmodule
