// eye_scan: vertical eye scan on the equalised samples. A second decision at an offset
// threshold voff, counted against the main decision d on one rail of the eye (design review
// R13: the scan never moves the main decision; the main decision's own errors against the
// sent bits are prbs_chk's, reported apart).
//
//   s_k  = (z_k >= voff)                               (12 b signed compare)
//   e_k  = mask[k mod 32] & (d_k != side)              symbol k is on the scanned rail:
//                                                      side 0 the ones' (d_k = 1),
//                                                      side 1 the zeros' (d_k = 0)
//   m_k  = e_k & (s_k != d_k)                          a disagreement on that rail
//   bits       = number of symbols with e_k = 1 taken so far        (stops at n_bits)
//   mismatches = number of taken symbols with m_k = 1
//
// Symbols are taken in time order (word bit 0 the earliest, then the next word) until bits
// reaches n_bits exactly: in the last word only the first n_bits - bits eligible symbols count.
// The mismatch ratio mismatches / bits estimates P(z < voff | d = 1) on side 0 (voff above
// zero samples the ones' lower tail) and P(z >= voff | d = 0) on side 1. With d_k = (z_k >= 0)
// (the DFE's decision, no offset), voff = 0 gives 0 mismatches on either side.
//
// Control (clk = clk_core, one word a cycle):
//   start     pulse: clears bits, mismatches and done, loads voff, side, n_bits and mask
//             (they are held for the whole scan; a new point needs a new start), sets busy.
//             The word in the start cycle is not counted, nor a word still in the pipeline.
//             A start while busy restarts. start with n_bits = 0 sets done at once, busy 0.
//   busy      1 from the cycle after start until the cycle in which bits reaches n_bits.
//   done      set in the cycle bits reaches n_bits, sticky until the next start.
//   in_valid  a word (z, d) is taken only while busy and in_valid.
// Ports:
//   z[383:0]   32 x 12 b signed, symbol s at z[12s+11:12s] (dfe's z, aligned with d)
//   d[31:0]    main decisions, bit s = symbol s, bit 0 the earliest
//   voff[11:0] signed threshold in z's units (-2048..2047)
//   side       0 ones' rail, 1 zeros' rail
//   n_bits     count of compared symbols to take (32 b, a count, never a time)
//   mask[31:0] symbol positions counted (1 = counted); symbol s came from slice s mod 4, so
//              32'h1111_1111 scans slice 0 alone; tie to '1 to count every symbol
//   bits[31:0], mismatches[31:0]  counts (never exceed n_bits; no saturation needed)
// Latency: a word presented in cycle t (busy, in_valid) is in bits and mismatches from cycle
// t + 3: stage 1 registers e, m and the ranks; stage 2 takes symbols against left (n_bits
// less the symbols taken, its own register: the only loop); stage 3 adds to the counts. busy
// falls and done rises with the count that reaches n_bits; words offered in the two cycles
// before that enter the pipeline but take nothing (left is 0). The first word counted is the
// one offered in the cycle after start.
// Timing: stage 1 is 32 parallel 12 b compares beside a two-level prefix count of e (each
// eligible symbol's rank: an 8-step chain inside its byte plus the counts of the bytes
// before); stage 2 compares the ranks with min(left, 32), counts the taken disagreements
// (byte-wise popcount) and subtracts at most 32 from left; stage 3 two 32 b adds. Estimate,
// tb/sta_eye_scan.py (placed, no CTS or routing, ideal clock, 500 MHz): worst setup / hold
// slack +883.8 / +57.5 ps at RVT TT, +302.3 / +83.7 ps at RVT SS.
// Parameters: none.
module eye_scan (
  input  logic                clk,
  input  logic                rst_n,
  input  logic                start,
  input  logic signed [11:0]  voff,
  input  logic                side,
  input  logic [31:0]         n_bits,
  input  logic [31:0]         mask,
  input  logic                in_valid,
  input  logic [383:0]        z,
  input  logic [31:0]         d,
  output logic [31:0]         bits,
  output logic [31:0]         mismatches,
  output logic                busy,
  output logic                done
);
  logic signed [11:0] voff_q;           // scan parameters, loaded by start
  logic               side_q;
  logic [31:0]        mask_q;

  // Stage 1: eligibility, disagreement and the rank of each symbol among the word's eligible,
  // rank_k = e_0 + ... + e_k (e needs only d, so the ranks run beside the compares). Two
  // levels: the rank inside its byte (an 8-step chain), plus the count of the bytes before it.
  logic [31:0]  e_c, m_c;
  logic [191:0] rank_c;                 // rank of symbol k at rank_c[6k+5:6k]
  always_comb begin
    logic signed [11:0] zk;
    logic sk;
    for (int k = 0; k < 32; k++) begin
      zk     = z[12*k +: 12];
      sk     = (zk >= voff_q);
      e_c[k] = mask_q[k] & (d[k] != side_q);
      m_c[k] = e_c[k] & (sk != d[k]);
    end
  end
  always_comb begin
    logic [3:0]  loc;                   // rank inside the byte
    logic [5:0]  off;                   // eligible symbols in the bytes before
    logic [15:0] cnt;                   // count of byte b at cnt[4b+3:4b]
    for (int b = 0; b < 4; b++) begin
      loc = 4'd0;
      for (int i = 0; i < 8; i++) begin
        loc = loc + {3'd0, e_c[8*b + i]};
        rank_c[6*(8*b + i) +: 6] = {2'd0, loc};
      end
      cnt[4*b +: 4] = loc;
    end
    off = 6'd0;
    for (int b = 1; b < 4; b++) begin
      off = off + {2'd0, cnt[4*(b-1) +: 4]};
      for (int i = 0; i < 8; i++)
        rank_c[6*(8*b + i) +: 6] = rank_c[6*(8*b + i) +: 6] + off;
    end
  end

  logic [31:0]  e1, m1;                 // stage 1 registers
  logic [191:0] rank1;
  logic         v1;

  // Stage 2: take the eligible symbols whose rank is within the count still to take.
  logic [31:0] left;                    // n_bits - bits, kept as its own register
  logic [5:0]  rem_c;                   // min(left, 32)
  logic [5:0]  n_take, n_mis;
  logic [31:0] take;
  assign rem_c = (left[31:5] != 27'd0) ? 6'd32 : {1'b0, left[4:0]};
  always_comb begin
    logic [3:0] nb;
    for (int k = 0; k < 32; k++) take[k] = e1[k] & (rank1[6*k +: 6] <= rem_c);
    n_mis = 6'd0;                       // popcount of m & take: four bytes, then their sum
    for (int b = 0; b < 4; b++) begin
      nb = 4'd0;
      for (int i = 0; i < 8; i++) nb = nb + {3'd0, m1[8*b + i] & take[8*b + i]};
      n_mis = n_mis + {2'd0, nb};
    end
    n_take = (rank1[191:186] < rem_c) ? rank1[191:186] : rem_c;   // the word's count, capped
  end

  logic last;                           // this word takes the last symbols: left = n_take > 0
  assign last = (left[31:6] == 26'd0) && (left[5:0] == n_take) && (n_take != 6'd0);

  always_ff @(posedge clk) begin       // stage 1 registers: no enable, v1 says if they count
    e1    <= e_c;
    m1    <= m_c;
    rank1 <= rank_c;
  end

  // Stage 3: the counts (n_take, n_mis of a word registered in stage 2; only left loops).
  logic       v2, last2;
  logic [5:0] take2, mis2;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      voff_q <= '0; side_q <= 1'b0; mask_q <= '0;
      v1 <= 1'b0; left <= '0;
      v2 <= 1'b0; last2 <= 1'b0; take2 <= '0; mis2 <= '0;
      bits <= '0; mismatches <= '0; busy <= 1'b0; done <= 1'b0;
    end else if (start) begin
      voff_q <= voff; side_q <= side; mask_q <= mask;
      v1 <= 1'b0; v2 <= 1'b0;
      left <= n_bits;
      bits <= '0; mismatches <= '0;
      busy <= (n_bits != 32'd0);
      done <= (n_bits == 32'd0);
    end else begin
      v1 <= busy & in_valid;
      v2 <= v1;                         // left = 0 takes nothing, so no other gate is needed
      if (v1) begin
        left  <= left - {26'd0, n_take};
        take2 <= n_take;
        mis2  <= n_mis;
        last2 <= last;
      end
      if (v2) begin
        bits       <= bits + {26'd0, take2};
        mismatches <= mismatches + {26'd0, mis2};
        if (last2) begin
          busy <= 1'b0;
          done <= 1'b1;
        end
      end
    end
endmodule
