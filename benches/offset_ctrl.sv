// offset_ctrl: the offset bench's controller (bench code, not synthesised), run by Icarus
// inside the offset deck's one transient through ngspice's d_cosim (benches/offset_bench.py).
//
// It steps the bench levels at the four T&H inputs, reads the 28 comparator outputs, and runs
// the product's rtl/offset_cal.sv, unchanged, on those decisions. Phases, in one transient
// (DO_BEFORE, DO_CAL, DO_AFTER and J_LO..J_HI choose which this transient runs: the bench runs
// a seed as two transients of BEFORE and CAL of thresholds 1-4 and 5-7 (J_LO..J_HI, which
// offset_cal takes as its thr_first..thr_last), then AFTER of the same groups with both
// calibrations' trims as TRIM_FIX; the lane runs CAL alone in the same two groups):
//   INIT    N_INIT cycles: mission, trims 0 (TRIM_FIX without BEFORE), the deck leaves its
//           operating point
//   BEFORE  mission (cal = 0, trims 0): for j = 1..7, comparator j of all four slices bisected
//           at once over nom_j +- B_HALF (B_STEPS steps: resolution 2 B_HALF / 2^B_STEPS)
//   CAL     offset_cal over thresholds J_LO..J_HI: cal and cal_thr from offset_cal drive the
//           front end's cal inputs, its trims drive the comparators (the other thresholds' at
//           code 0); sym_valid low while the calibration level settles
//   EXIT    CAL_EXIT cycles in mission with the new trims (the front end leaves cal)
//   AFTER   mission with offset_cal's trims: the same bisection over nom_j +- R_HALF
//   RANGE   (DO_RANGE) comparators 1 and 7 (those within J_LO..J_HI) of all four slices at trim
//           +M, then -M (every other trim 0, as in BEFORE), bisected over F_SPAN from 4 mV
//           behind their BEFORE trip point: the trim range at thresholds 1 and 7 (design
//           review F6)
//
// Levels. lev_k (LW bits, two's complement) is slice k's differential level in LSB steps
// (the deck: d_k = lev_k x LSB); nominal threshold j sits at nom_j = (j - 4) x THR_LSB.
// Bisection over (lo, hi]: each step applies mid = floor((lo + hi) / 2) to all four slices,
// waits STEP_CYC cycles, and reads comparator j of slice k, q[7k + j - 1] (1: the level is above
// its trip point): q = 1 -> hi = mid, else lo = mid. After n steps hi - lo = (hi0 - lo0) / 2^n,
// and the trip point lies in (lo, hi]. A comparator that never answered 0 (lo = lo0) or never 1
// (hi = hi0) tripped on the window's edge: the line carries edge=1 and the bench fails.
//
// Clock. One posedge every 250 ps from T0_PS on, placed by the bench where all four slices'
// latest decisions are valid: after slice 3's and before slice 0's next (at tt slice 0 holds
// ~21 ps before the posedge and its comparators are clocked at about the posedge; slice 1 holds
// ~42 ps after it). A level set at a posedge reaches every slice's hold edge after it; the read
// two posedges later (STEP_CYC = 2) then sees, in every slice, a decision from a hold edge at
// least ~130 ps after the change, whether or not that slice's newest decision has resolved by
// then (a comparator still resolving shows its previous decision, also taken at the new
// level). One posedge is not enough: slice 0's next hold edge comes ~230 ps after the change
// and decides after the following posedge, and slice 1's comes ~40 ps after the change.
//
// offset_cal's inputs. sym = 8 copies of q: symbol s = 4r + k of rx_deser's word is slice k, so
// sym[7s + j - 1] = q[7k + j - 1] (each slice's decision in all 8 of its symbol slots). The
// input is not delayed (no rx_deser), so SETTLE = 1 suffices: a trial's summed word is the one
// read two posedges after the trim changed, as in the bisection (SETTLE = 0 would sum the word
// read one posedge after, in which slice 0's comparators were clocked as their trims moved).
// sym_valid is low for CAL_ENTRY cycles after cal rises and for CAL_SETTLE cycles after each
// later cal_thr change (the calibration level settles); offset_cal counts only valid words.
//
// Ports: q in; cal, cal_thr, the 168 trim bits as six 28-bit ports and the four levels out.
// Every port is at most 32 bits wide: ngspice's Icarus shim keeps a port's value in 32 bits.
//
// Output: $display lines "OFS <tag> ..." that benches/offset_bench.py parses (one a trip, a
// trim, a phase, a calibration window); "OFS end" last. calwin: the first posedge of each
// threshold's valid words and the posedge that sees its cal_thr go. qphase: per slice, the
// earliest and latest time (ps after the posedge before it) at which one of its q changed,
// after INIT. Times are printed in ps as integers.
`timescale 1ps/1ps
module offset_ctrl #(
  parameter int T0_PS      = 667,   // first posedge (ps)
  parameter int LW         = 13,    // level code width (two's complement)
  parameter int THR_LSB    = 120,   // 30 mV in LSB
  parameter int N_INIT     = 8,
  parameter int STEP_CYC   = 2,
  parameter int B_HALF     = 512,   // BEFORE window half width (LSB)
  parameter int B_STEPS    = 8,
  parameter int R_HALF     = 128,   // AFTER window half width (LSB)
  parameter int R_STEPS    = 7,
  parameter int CAL_ENTRY  = 40,
  parameter int CAL_SETTLE = 0,
  parameter int CAL_EXIT   = 8,
  parameter int DO_RANGE   = 1,
  parameter int F_SPAN     = 1536,  // RANGE window width (LSB)
  parameter int F_STEPS    = 7,
  parameter int F_BACK     = 16,    // RANGE window start behind the BEFORE trip (LSB)
  parameter int TRIM_W     = 6,
  parameter int SETTLE     = 1,
  parameter int N_AVG      = 1,
  // the phases this transient runs (the bench splits a seed into parallel transients: BEFORE
  // and CAL of a group of thresholds, then AFTER with CAL's trims fixed), and the thresholds
  parameter int DO_BEFORE  = 1,
  parameter int DO_CAL     = 1,
  parameter int DO_AFTER   = 1,
  parameter int J_LO       = 1,
  parameter int J_HI       = 7,
  // the trims outside CAL when this transient does not calibrate (AFTER with CAL's trims)
  parameter logic [28*TRIM_W-1:0] TRIM_FIX = '0
) (
  input  logic [27:0]   q,
  output logic          cal,
  output logic [2:0]    cal_thr,
  output logic [27:0]   trim0, trim1, trim2, trim3, trim4, trim5,
  output logic [LW-1:0] lev0, lev1, lev2, lev3
);
  localparam int M = (1 << (TRIM_W - 1)) - 1;
  localparam logic [TRIM_W-1:0] CODE_PM = {1'b1, (TRIM_W-1)'(M)};   // +M: ts = 1 raises the trip
  localparam logic [TRIM_W-1:0] CODE_MM = {1'b0, (TRIM_W-1)'(M)};   // -M

  // ---- clock ----
  logic clk = 1'b0;
  initial begin
    #(T0_PS);
    forever begin
      clk = 1'b1;
      #125;
      clk = 1'b0;
      #125;
    end
  end

  // ---- offset_cal, unchanged ----
  localparam int ST_INIT = 0, ST_BEFORE = 1, ST_CAL = 2, ST_EXIT = 3, ST_AFTER = 4, ST_RANGE = 5,
                 ST_END = 6;
  int            state = ST_INIT;
  logic          rst_n = 1'b0, start = 1'b0, sym_valid;
  logic [2:0]    oc_thr;
  logic          oc_cal, oc_busy, oc_done;
  logic [28*TRIM_W-1:0] oc_trim, forced;
  logic [27:0]   oc_oor;

  offset_cal #(.TRIM_W(TRIM_W), .SETTLE(SETTLE), .N_AVG(N_AVG)) u_cal (
    .clk(clk), .rst_n(rst_n), .start(start), .thr_first(3'(J_LO)), .thr_last(3'(J_HI)),
    .sym({8{q}}), .sym_valid(sym_valid),
    .cal(oc_cal), .cal_thr(oc_thr), .trim(oc_trim), .cal_busy(oc_busy), .cal_done(oc_done),
    .cal_oor(oc_oor));

  // sym_valid: low for CAL_ENTRY cycles after cal rises, CAL_SETTLE after each later cal_thr
  // change (counted from the first posedge that sees the change)
  // (calwin lines: the first posedge of each threshold's valid words, and the posedge that
  // sees its cal_thr go)
  logic [2:0] thr_q = 3'd0;
  int         hold = 0;
  logic       valid_q = 1'b0;
  always @(posedge clk) begin
    thr_q   <= oc_thr;
    valid_q <= sym_valid;
    if (sym_valid && !valid_q)
      $display("OFS calwin from j=%0d t=%0d", oc_thr, $time);
    if (oc_thr != thr_q && thr_q != 3'd0)
      $display("OFS calwin to j=%0d t=%0d", thr_q, $time);
    if (oc_thr != thr_q)
      hold <= (thr_q == 3'd0) ? CAL_ENTRY : CAL_SETTLE;
    else if (hold > 0)
      hold <= hold - 1;
  end
  assign sym_valid = oc_busy && (oc_thr == thr_q) && (hold == 0);

  // ---- outputs ----
  logic [28*TRIM_W-1:0] trim;
  assign trim = (state == ST_CAL) ? oc_trim :
                (state == ST_EXIT || state == ST_AFTER) ? (DO_CAL ? oc_trim : TRIM_FIX) :
                (state == ST_RANGE) ? forced : (DO_BEFORE ? '0 : TRIM_FIX);
  assign {trim5, trim4, trim3, trim2, trim1, trim0} = trim;
  assign cal     = oc_cal;
  assign cal_thr = oc_thr;
  int lev [4];
  assign lev0 = LW'(lev[0]);
  assign lev1 = LW'(lev[1]);
  assign lev2 = LW'(lev[2]);
  assign lev3 = LW'(lev[3]);

  // ---- q timing against the clock: per slice, the earliest and latest phase (ps after the
  // last posedge, 0..249) at which any of its comparators' outputs changed, after INIT ----
  time t_clk = 0;
  int  ph_min [4], ph_max [4];
  logic [27:0] q_prev = '0;
  initial for (int k = 0; k < 4; k++) begin
    ph_min[k] = 1000;
    ph_max[k] = -1;
  end
  always @(posedge clk) t_clk = $time;
  always @(q) begin
    if (state != ST_INIT)
      for (int k = 0; k < 4; k++)
        if (((q ^ q_prev) >> (7 * k)) & 28'h7f) begin
          if (int'($time - t_clk) < ph_min[k]) ph_min[k] = int'($time - t_clk);
          if (int'($time - t_clk) > ph_max[k]) ph_max[k] = int'($time - t_clk);
        end
    q_prev = q;
  end

  // ---- bisection of comparator j in all four slices ----
  int lo [4], hi [4], lo0 [4], hi0 [4], b_lo [4][8], b_hi [4][8];
  int lim;
  initial lim = (1 << (LW - 1)) - 1;

  task automatic bisect(input int j, input int nsteps, input string tag);
    int mid [4];
    for (int k = 0; k < 4; k++) begin
      lo[k] = lo0[k];
      hi[k] = hi0[k];
    end
    repeat (nsteps) begin
      for (int k = 0; k < 4; k++) begin
        mid[k] = (lo[k] + hi[k]) >>> 1;
        if (mid[k] > lim || mid[k] < -lim - 1)
          $display("OFS clip %s k=%0d j=%0d level=%0d", tag, k, j, mid[k]);
        lev[k] = mid[k];
      end
      repeat (STEP_CYC) @(posedge clk);
      for (int k = 0; k < 4; k++)
        if (q[7 * k + j - 1]) hi[k] = mid[k];
        else lo[k] = mid[k];
    end
    for (int k = 0; k < 4; k++)
      $display("OFS trip %s k=%0d j=%0d lo=%0d hi=%0d lo0=%0d hi0=%0d edge=%0d", tag, k, j,
               lo[k], hi[k], lo0[k], hi0[k], (lo[k] == lo0[k]) || (hi[k] == hi0[k]));
  endtask

  // comparator j of all four slices over its nominal threshold +- half (LSB)
  task automatic bisect_around(input int j, input int half, input int nsteps, input string tag);
    for (int k = 0; k < 4; k++) begin
      lo0[k] = (j - 4) * THR_LSB - half;
      hi0[k] = (j - 4) * THR_LSB + half;
    end
    bisect(j, nsteps, tag);
  endtask

  task automatic phase(input int s, input string name);
    state = s;
    $display("OFS phase %s t=%0d", name, $time);
  endtask

  // ---- the sequence ----
  initial begin
    $display("OFS start T0_PS=%0d LW=%0d STEP_CYC=%0d SETTLE=%0d N_AVG=%0d TRIM_W=%0d",
             T0_PS, LW, STEP_CYC, SETTLE, N_AVG, TRIM_W);
    for (int k = 0; k < 4; k++) lev[k] = 0;
    forced = '0;
    repeat (N_INIT) @(posedge clk);

    if (DO_BEFORE) phase(ST_BEFORE, "before");
    for (int j = J_LO; j <= J_HI && DO_BEFORE; j++) begin
      bisect_around(j, B_HALF, B_STEPS, "before");
      for (int k = 0; k < 4; k++) begin
        b_lo[k][j] = lo[k];
        b_hi[k][j] = hi[k];
      end
    end

    if (DO_CAL) begin
      phase(ST_CAL, "cal");
      rst_n = 1'b1;
      @(negedge clk) start = 1'b1;
      @(negedge clk) start = 1'b0;
      while (!oc_done) @(posedge clk);
      for (int i = 0; i < 28; i++)
        $display("OFS trim i=%0d code=%0d oor=%0d", i, oc_trim[TRIM_W * i +: TRIM_W], oc_oor[i]);
      phase(ST_EXIT, "exit");
      repeat (CAL_EXIT) @(posedge clk);
    end

    if (DO_AFTER) phase(ST_AFTER, "after");
    for (int j = J_LO; j <= J_HI && DO_AFTER; j++) begin
      bisect_around(j, R_HALF, R_STEPS, "after");
    end

    if (DO_RANGE) begin
      phase(ST_RANGE, "range");
      for (int j = 1; j <= 7; j += 6)
        for (int sgn = 1; sgn >= -1 && j >= J_LO && j <= J_HI; sgn -= 2) begin
          forced = '0;
          for (int k = 0; k < 4; k++) begin
            forced[TRIM_W * (7 * k + j - 1) +: TRIM_W] = (sgn > 0) ? CODE_PM : CODE_MM;
            if (sgn > 0) begin
              lo0[k] = b_lo[k][j] - F_BACK;
              hi0[k] = lo0[k] + F_SPAN;
            end else begin
              hi0[k] = b_hi[k][j] + F_BACK;
              lo0[k] = hi0[k] - F_SPAN;
            end
          end
          bisect(j, F_STEPS, (sgn > 0) ? "plusm" : "minusm");
        end
      forced = '0;
    end

    phase(ST_END, "end");
    for (int k = 0; k < 4; k++)
      $display("OFS qphase k=%0d min=%0d max=%0d", k, ph_min[k], ph_max[k]);
    $display("OFS end t=%0d", $time);
  end
endmodule
