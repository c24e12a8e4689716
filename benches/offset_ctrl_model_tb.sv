// offset_ctrl_model_tb: benches/offset_ctrl.sv against a behavioural model of the four slices
// (bench code; tests/test_offset_bench.py runs it in Icarus, no SPICE).
//
// Model of comparator i = 7k + j - 1 (slice k, threshold j): its trip point, in mV of the
// differential level at the T&H inputs,
//     mission:  trip_i = (j - 4) x 30 + off_i + v_i x STEP_MV
//     cal:      the T&H inputs tied, the ladder collapsed: it decides 0 > off_i + v_i x STEP_MV
// with v_i the signed trim (ts ? +mag : -mag; ts = 1 raises the trip point) and off_i read from
// OFFSETS (one value in mV a line, i = 0..27). Slice k holds at FALL0_PS + 62.5 k + HOLD_PS
// (+ n x 250 ps) and its q changes DEC_PS after its hold edge. A decision is poisoned (the
// opposite of the model's answer) when its slice's level changed less than LEVEL_SETTLE_PS
// before the hold edge, or its comparator's trim or cal changed less than TRIM_SETTLE_PS before
// the comparator's clock (HOLD_PS + CMP_PS after the hold): the controller must never use such
// a decision, which the test sees as a wrong trip point or trim.
`timescale 1ps/1fs
module offset_ctrl_model_tb;
  parameter string OFFSETS    = "offsets.txt";
  parameter real   LSB_MV     = 0.25;
  parameter real   STEP_MV    = 2.3;
  parameter real   FALL0_PS   = 125.0;
  parameter real   HOLD_PS    = 22.0;
  parameter real   CMP_PS     = 22.0;
  parameter real   DEC_PS     = 60.0;
  parameter real   LEVEL_SETTLE_PS = 60.0;
  parameter real   TRIM_SETTLE_PS  = 5.0;
  // the controller's parameters (benches/offset_bench.py passes the bench's)
  parameter int T0_PS = 667, LW = 13, THR_LSB = 120, N_INIT = 8, STEP_CYC = 2, B_HALF = 512,
                B_STEPS = 8, R_HALF = 128, R_STEPS = 7, CAL_ENTRY = 40, CAL_SETTLE = 0,
                CAL_EXIT = 8, DO_RANGE = 1, F_SPAN = 1536, F_STEPS = 7, F_BACK = 16,
                TRIM_W = 6, SETTLE = 1, N_AVG = 1, DO_BEFORE = 1, DO_CAL = 1, DO_AFTER = 1,
                J_LO = 1, J_HI = 7;
  parameter logic [28*TRIM_W-1:0] TRIM_FIX = '0;

  logic [27:0]   q = '0;
  wire           cal;
  wire  [2:0]    cal_thr;
  wire  [27:0]   t0, t1, t2, t3, t4, t5;
  wire  [LW-1:0] l0, l1, l2, l3;

  offset_ctrl #(.T0_PS(T0_PS), .LW(LW), .THR_LSB(THR_LSB), .N_INIT(N_INIT),
    .STEP_CYC(STEP_CYC), .B_HALF(B_HALF), .B_STEPS(B_STEPS), .R_HALF(R_HALF),
    .R_STEPS(R_STEPS), .CAL_ENTRY(CAL_ENTRY), .CAL_SETTLE(CAL_SETTLE), .CAL_EXIT(CAL_EXIT),
    .DO_RANGE(DO_RANGE), .F_SPAN(F_SPAN), .F_STEPS(F_STEPS), .F_BACK(F_BACK),
    .TRIM_W(TRIM_W), .SETTLE(SETTLE), .N_AVG(N_AVG), .DO_BEFORE(DO_BEFORE), .DO_CAL(DO_CAL),
    .DO_AFTER(DO_AFTER), .J_LO(J_LO), .J_HI(J_HI), .TRIM_FIX(TRIM_FIX)) dut (
    .q(q), .cal(cal), .cal_thr(cal_thr), .trim0(t0), .trim1(t1), .trim2(t2), .trim3(t3),
    .trim4(t4), .trim5(t5), .lev0(l0), .lev1(l1), .lev2(l2), .lev3(l3));

  wire [28*TRIM_W-1:0] trim = {t5, t4, t3, t2, t1, t0};
  real off [28];
  realtime t_lev [4], t_trim [28];
  logic [LW-1:0]     lev_q [4];
  logic [TRIM_W-1:0] trim_q [28];
  logic              cal_q = 1'b0;

  initial begin
    int fd, n;
    fd = $fopen(OFFSETS, "r");
    if (fd == 0) begin
      $display("MODEL no offsets file %s", OFFSETS);
      $finish;
    end
    for (int i = 0; i < 28; i++) begin
      n = $fscanf(fd, "%f", off[i]);
      if (n != 1) begin
        $display("MODEL short offsets file");
        $finish;
      end
    end
    $fclose(fd);
    for (int k = 0; k < 4; k++) t_lev[k] = -1.0e6;
    for (int i = 0; i < 28; i++) t_trim[i] = -1.0e6;
  end

  // change times of the levels, trims and cal
  always @(l0 or l1 or l2 or l3) begin
    logic [LW-1:0] l [4];
    l = '{l0, l1, l2, l3};
    for (int k = 0; k < 4; k++)
      if (l[k] !== lev_q[k]) begin
        t_lev[k] = $realtime;
        lev_q[k] = l[k];
      end
  end
  always @(trim or cal) begin
    for (int i = 0; i < 28; i++)
      if (trim[TRIM_W * i +: TRIM_W] !== trim_q[i] || cal !== cal_q) begin
        t_trim[i] = $realtime;
        trim_q[i] = trim[TRIM_W * i +: TRIM_W];
      end
    cal_q = cal;
  end

  function automatic real signed_trim(input logic [TRIM_W-1:0] c);
    int mag;
    mag = c[TRIM_W-2:0];
    return c[TRIM_W-1] ? mag : -mag;
  endfunction

  // one slice: hold, clock the comparators, decide
  task automatic slice(input int k);
    real lev_mv, trip;
    logic bad_lev;
    logic d [7];
    int   i;
    #(FALL0_PS + 62.5 * k + HOLD_PS);
    forever begin
      lev_mv = $signed(lev_q[k]) * LSB_MV;                     // held at the hold edge
      bad_lev = $realtime - t_lev[k] < LEVEL_SETTLE_PS;
      #(CMP_PS);                                                 // the comparators' clock
      for (int j = 1; j <= 7; j++) begin
        i = 7 * k + j - 1;
        trip = off[i] + signed_trim(trim_q[i]) * STEP_MV;
        if (cal_q) d[j - 1] = 0.0 > trip;
        else d[j - 1] = lev_mv > (j - 4) * 30.0 + trip;
        if ((bad_lev && !cal_q) || ($realtime - t_trim[i] < TRIM_SETTLE_PS)) d[j - 1] = !d[j - 1];
      end
      #(DEC_PS - CMP_PS);
      for (int j = 1; j <= 7; j++) q[7 * k + j - 1] = d[j - 1];
      #(250.0 - DEC_PS);
    end
  endtask

  initial fork
    slice(0);
    slice(1);
    slice(2);
    slice(3);
  join_none

  // the controller prints "OFS end" last; stop a little after it
  initial begin
    #1;
    wait (dut.state == dut.ST_END);
    #500;
    $display("MODEL done");
    $finish;
  end
endmodule
