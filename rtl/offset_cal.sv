// offset_cal: per-comparator offset calibration at each comparator's own threshold (design
// review G3, F6).
//
// In calibration (cal = 1) the front end ties every T&H input to a calibration level at
// threshold j's voltage, chosen by cal_thr = j. Comparator j of each slice then decides 1 half
// the time when its trim cancels its offset. For j = j_first..j_last in turn (the range that
// thr_first, thr_last give at start; 1..7 by default), the four comparators j of slices 0..3
// are searched at once, each by its own binary search on its signed trim.
//
// Trim codes. Comparator j (1..7) of slice k (0..3) is index i = 7k + j - 1; its trim is
// trim[TRIM_W*i + TRIM_W-1 : TRIM_W*i] = {ts, magnitude} (TRIM_W = 6: {ts, t4, t3, t2, t1, t0},
// the order of the front end's trim ports). ts = 1 raises the comparator's trip point in
// inp - inn. The search works on the signed value v = (ts ? +mag : -mag), |v| <= M = 2^(TRIM_W-1)-1;
// v is written back as ts = (v > 0), mag = |v|, so v = 0 is code 0 (the reset code).
//
// One trial (per slice k, all four at once):
//   mid_k  = floor((lo_k + hi_k) / 2)                     (the trial value, applied as its code)
//   discard the next SETTLE valid words (analog trim settling and rx_deser's latency), then
//   ones_k = sum over the next N_AVG valid words of sym[7s + j - 1], s = k, k+4, .., k+28
//            (slice k's 8 decisions of comparator j a word: NDEC = 8 N_AVG decisions)
//   ones_k > NDEC/2 (more ones than zeros: the trip point is below the calibration level,
//            raise it):  lo_k = mid_k, ones_lo_k = ones_k
//   otherwise (tie included: a tie counts as "not more ones"):  hi_k = mid_k, ones_hi_k = ones_k
// The search starts at lo = -(M+1), hi = M+1 (neither tested; the first trial is v = 0) and
// stops after TRIM_W trials, when hi = lo + 1: lo is the largest value whose majority was ones,
// hi the smallest whose majority was not. Final value (the closer of the two last candidates):
//   lo = -(M+1) (no trial had ones: even v = -M trips too high):  v = -M, cal_oor[i] = 1
//   hi =  M+1   (every trial had ones: even v = +M trips too low): v = +M, cal_oor[i] = 1
//   otherwise  v = (ones_lo + ones_hi <= NDEC) ? lo : hi, cal_oor[i] = 0
// (lo's fraction of ones is nearer one half than hi's is: ones_lo - NDEC/2 <= NDEC/2 - ones_hi;
// a tie keeps lo, the last code whose majority was ones). cal_oor flags a comparator whose
// search ended at the largest magnitude with the crossing still beyond it (the trim saturated).
//
// Input stage: every edge registers, for each slice, comparator j's ones among its 8 symbols of
// the word on sym (pc_q, 0..8) and sym_valid (v_q); the search takes them at the next edge.
// Range. start samples thr_first and thr_last: (j_first, j_last) = (thr_first, thr_last) when
// 1 <= thr_first <= thr_last <= 7, else (1, 7) (0/0 or a reversed range: the whole range). The
// run calibrates thresholds j_first..j_last in turn; the comparators of every other threshold
// keep their trims and cal_oor bits. A product register (regs CAL_CTRL) sets the range so that
// firmware recalibrates some thresholds without touching the others.
// Sequence. start = 1 in any cycle (pulse; also while calibrating: a restart) sets j = j_first,
// clears cal_done and the cal_oor bits of the comparators of thresholds j_first..j_last (the
// others keep theirs), and applies v = 0 to comparators j_first. Every valid word of the input
// stage (v_q = 1) counts: words 1..SETTLE+1 of a trial are discarded (the one that the input
// stage took at the edge that changed the trim, then SETTLE more), words SETTLE+2 ..
// SETTLE+N_AVG+1 are summed, and the edge that takes the last one decides, then applies the
// next trial's code (or, after trial TRIM_W, writes the final codes and cal_oor bits of
// threshold j and starts j + 1 at v = 0). The edge that ends j = j_last drops cal and cal_busy
// and raises cal_done (sticky until the next start or rst_n). Comparators other than the four
// under search keep their codes (those of thresholds outside the range throughout: a restart
// with a range that leaves out the threshold it interrupted leaves those four at their last
// trial codes, until a run that includes it); after cal_done every trim holds its value
// (mission) until the next start or rst_n.
// Latency: trim and cal_thr change on a clk_core edge t. With sym_valid always 1 the first word
// summed is the one rx_deser puts on sym at edge t + SETTLE (the input stage takes it at
// t + SETTLE + 1, the search adds it at t + SETTLE + 2). rx_deser puts a word's symbol 0 on sym
// 50 UI after its hold edge, so with SETTLE = 2 symbol 0 of the first word summed was held 14 UI
// (875 ps) after the trim changed; each extra settle word adds 32 UI (2 ns). SETTLE >= 2 is
// required (test_offset_cal checks every summed word against that latency; SETTLE = 1 fails).
// Duration with sym_valid always 1: TRIM_W (SETTLE + 1 + N_AVG) clk_core cycles a threshold,
// (j_last - j_first + 1) TRIM_W (SETTLE + 1 + N_AVG) from the start edge to the cal_done edge
// (42 cycles a threshold at the defaults: 294 cycles, 588 ns, for the whole range 1..7).
// Timing estimate (tb/sta_logic.py offset_cal --in-delay 100 --rst-false-path --no-output-delay:
// asap7 RVT, placed and buffered, no routing, 2 ns clock), with the range ports: worst setup
// slack +998.4 ps TT, +529.9 ps SS; hold +57.0 / +81.1 ps (without them: +897.7, +336.1).
//
// Ports: clk (clk_core), rst_n (asynchronous clear: trims to code 0, idle, cal_done and cal_oor
// 0), start, thr_first[2:0], thr_last[2:0] (the range, sampled at start only), sym[223:0]
// (rx_deser's word: symbol s at sym[7s+6:7s], comparator j at bit 7s + j - 1, symbol s from
// slice s % 4), sym_valid -> cal (the front end's cal input), cal_thr
// (1..7 while calibrating, 0 when idle), trim[28 TRIM_W - 1:0], cal_busy (= cal), cal_done,
// cal_oor[27:0] (bit i = comparator index i). All outputs are flop outputs (cal_busy and cal are
// the same flop).
// Parameters: TRIM_W (sign + TRIM_W-1 magnitude bits, >= 2; 6 today), SETTLE (>= 2), N_AVG (>= 1).
module offset_cal #(
  parameter int TRIM_W = 6,
  parameter int SETTLE = 2,
  parameter int N_AVG  = 4
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [2:0]             thr_first,          // range: sampled at start
  input  logic [2:0]             thr_last,
  input  logic [223:0]           sym,
  input  logic                   sym_valid,
  output logic                   cal,
  output logic [2:0]             cal_thr,
  output logic [28*TRIM_W-1:0]   trim,
  output logic                   cal_busy,
  output logic                   cal_done,
  output logic [27:0]            cal_oor
);
  localparam int M    = (1 << (TRIM_W - 1)) - 1;       // largest magnitude
  localparam int NDEC = 8 * N_AVG;                     // decisions a slice a trial
  localparam int CW   = $clog2(NDEC + 1);              // width of a count of ones
  localparam int PW   = 4;                             // width of one word's count (0..8)
  localparam int WW   = $clog2(SETTLE + N_AVG + 2);    // word counter
  localparam int SW   = $clog2(TRIM_W + 1);            // trial counter
  localparam int VW   = TRIM_W + 1;                    // signed search value: -(M+1)..M+1

  localparam logic signed [VW-1:0] LO0 = VW'(-(M + 1));
  localparam logic signed [VW-1:0] HI0 = VW'(M + 1);

  // signed value -> sign-magnitude code {ts, mag}; v = 0 gives code 0
  function automatic logic [TRIM_W-1:0] to_code(input logic signed [VW-1:0] v);
    logic [TRIM_W-2:0] a;                               // |v| (|v| <= M here)
    a = v[VW-1] ? (TRIM_W-1)'(-v) : (TRIM_W-1)'(v);
    return {~v[VW-1] && (v != 0), a};
  endfunction

  logic            busy;
  logic [2:0]      j;                                  // threshold under search, 0 when idle
  logic [2:0]      jl;                                 // j_last of the run (held from start)
  logic [WW-1:0]   wcnt;                               // valid words taken in this trial
  logic [SW-1:0]   step;                               // trials decided for this threshold
  logic [VW-1:0]   half;                               // 2^(TRIM_W-2-step): the next move of mid
  logic [4*VW-1:0] lo, hi, mid;                        // slice k at [VW*k +: VW]; mid = (lo+hi)/2
  logic [4*CW-1:0] acc, olo, ohi;                      // slice k at [CW*k +: CW]
  logic [4*PW-1:0] pc_q;                               // input stage: last word's counts
  logic            v_q;                                //   and its sym_valid

  // Input stage: comparator j's ones in slice k's 8 symbols of the word on sym, registered
  // every cycle (the search below takes them one cycle later).
  logic [4*PW-1:0] pc;
  always_comb begin
    logic [2:0]    jb;                                 // comparator j's bit in a symbol
    logic [PW-1:0] n;
    jb = (j == 3'd0) ? 3'd0 : j - 3'd1;
    for (int k = 0; k < 4; k++) begin
      n = '0;
      for (int r = 0; r < 8; r++)
        n = n + PW'(sym[7 * (4 * r + k) + 32'(jb)]);
      pc[PW*k +: PW] = n;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pc_q <= '0;
      v_q  <= 1'b0;
    end else begin
      pc_q <= pc;
      v_q  <= sym_valid;
    end

  // Per slice: this word's ones of comparator j, the trial's majority, and every candidate
  // worked out from registers in parallel with the count, so that the count only selects:
  // next trial mid +- half; final code mid, hi or lo (see the header's rules).
  logic [4*CW-1:0]     ones;
  logic [3:0]          maj, oor1, oor0, fsel1, fsel0;
  logic [4*TRIM_W-1:0] c_up, c_dn, c_mid, c_lo, c_hi;
  always_comb begin
    logic [CW-1:0]        o;
    logic [CW:0]          lim1, lim0;
    logic signed [VW-1:0] l, h, m;
    for (int k = 0; k < 4; k++) begin
      o  = acc[CW*k +: CW] + CW'(pc_q[PW*k +: PW]);
      l  = lo[VW*k +: VW];
      h  = hi[VW*k +: VW];
      m  = mid[VW*k +: VW];
      lim1 = (CW+1)'(NDEC) - (CW+1)'(ohi[CW*k +: CW]);   // ones + ones_hi <= NDEC
      lim0 = (CW+1)'(NDEC) - (CW+1)'(olo[CW*k +: CW]);   // ones_lo + ones <= NDEC
      ones[CW*k +: CW] = o;
      maj[k]   = 32'(o) > NDEC / 2;
      oor1[k]  = (h == HI0);                           // ones at the last trial, none had zeros
      oor0[k]  = (l == LO0);                           // zeros at the last trial, none had ones
      fsel1[k] = oor1[k] || ((CW+1)'(o) <= lim1);      // ones: final mid (else hi)
      fsel0[k] = !oor0[k] && ((CW+1)'(o) <= lim0);     // zeros: final lo (else mid)
      c_up[TRIM_W*k +: TRIM_W]  = to_code(m + half);
      c_dn[TRIM_W*k +: TRIM_W]  = to_code(m - half);
      c_mid[TRIM_W*k +: TRIM_W] = to_code(m);
      c_lo[TRIM_W*k +: TRIM_W]  = to_code(l);
      c_hi[TRIM_W*k +: TRIM_W]  = to_code(h);
    end
  end

  assign cal      = busy;
  assign cal_busy = busy;
  assign cal_thr  = j;

  localparam logic [VW-1:0] HALF0 = VW'(1) << (TRIM_W - 2);

  // The range a start takes: (thr_first, thr_last) if 1 <= thr_first <= thr_last <= 7, else
  // (1, 7); oor_keep: the cal_oor bits that a start leaves alone (thresholds outside it).
  logic [2:0]  jf_s, jl_s;
  logic [27:0] oor_keep;
  always_comb begin
    logic ok;
    ok   = (thr_first != 3'd0) && (thr_first <= thr_last);
    jf_s = ok ? thr_first : 3'd1;
    jl_s = ok ? thr_last  : 3'd7;
    for (int i = 0; i < 28; i++)
      oor_keep[i] = (3'(i % 7 + 1) < jf_s) || (3'(i % 7 + 1) > jl_s);
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy     <= 1'b0;
      j        <= 3'd0;
      jl       <= 3'd7;
      wcnt     <= '0;
      step     <= '0;
      half     <= HALF0;
      lo       <= {4{LO0}};
      hi       <= {4{HI0}};
      mid      <= '0;
      acc      <= '0;
      olo      <= '0;
      ohi      <= '0;
      trim     <= '0;
      cal_done <= 1'b0;
      cal_oor  <= '0;
    end else if (start) begin
      busy     <= 1'b1;
      j        <= jf_s;
      jl       <= jl_s;
      wcnt     <= '0;
      step     <= '0;
      half     <= HALF0;
      lo       <= {4{LO0}};
      hi       <= {4{HI0}};
      mid      <= '0;
      acc      <= '0;
      olo      <= '0;
      ohi      <= '0;
      cal_done <= 1'b0;
      cal_oor  <= cal_oor & oor_keep;                  // the range's bits cleared
      for (int k = 0; k < 4; k++)
        trim[TRIM_W * (7 * k + 32'(jf_s) - 1) +: TRIM_W] <= '0;   // comparator j_first: v = 0
    end else if (busy && v_q) begin
      if (32'(wcnt) < SETTLE + 1) begin                // + 1: the input stage
        wcnt <= wcnt + 1'b1;
      end else if (32'(wcnt) < SETTLE + N_AVG) begin
        wcnt <= wcnt + 1'b1;
        acc  <= ones;
      end else begin                                   // the trial's last word: decide
        wcnt <= '0;
        acc  <= '0;
        if (32'(step) == TRIM_W - 1) begin             // search over: final codes of j
          for (int k = 0; k < 4; k++) begin
            trim[TRIM_W * (7 * k + 32'(j) - 1) +: TRIM_W] <=
              maj[k] ? (fsel1[k] ? c_mid[TRIM_W*k +: TRIM_W] : c_hi[TRIM_W*k +: TRIM_W])
                     : (fsel0[k] ? c_lo[TRIM_W*k +: TRIM_W]  : c_mid[TRIM_W*k +: TRIM_W]);
            cal_oor[7 * k + 32'(j) - 1] <= maj[k] ? oor1[k] : oor0[k];
          end
          step <= '0;
          half <= HALF0;
          lo   <= {4{LO0}};
          hi   <= {4{HI0}};
          mid  <= '0;
          olo  <= '0;
          ohi  <= '0;
          if (j == jl) begin
            busy     <= 1'b0;
            j        <= 3'd0;
            cal_done <= 1'b1;
          end else begin
            j <= j + 3'd1;
            for (int k = 0; k < 4; k++)
              trim[TRIM_W * (7 * k + 32'(j)) +: TRIM_W] <= '0;   // comparator j+1: v = 0
          end
        end else begin
          step <= step + 1'b1;
          half <= half >> 1;
          for (int k = 0; k < 4; k++) begin
            if (maj[k]) begin
              lo[VW*k +: VW]  <= mid[VW*k +: VW];
              olo[CW*k +: CW] <= ones[CW*k +: CW];
              mid[VW*k +: VW] <= mid[VW*k +: VW] + half;
              trim[TRIM_W * (7 * k + 32'(j) - 1) +: TRIM_W] <= c_up[TRIM_W*k +: TRIM_W];
            end else begin
              hi[VW*k +: VW]  <= mid[VW*k +: VW];
              ohi[CW*k +: CW] <= ones[CW*k +: CW];
              mid[VW*k +: VW] <= mid[VW*k +: VW] - half;
              trim[TRIM_W * (7 * k + 32'(j) - 1) +: TRIM_W] <= c_dn[TRIM_W*k +: TRIM_W];
            end
          end
        end
      end
    end
endmodule
