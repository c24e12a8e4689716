// ----------------------------------------------------------------------------
// lane_replay_tb.sv  rx_core's bring-up on the lane's codes
// ----------------------------------------------------------------------------
// Plusargs (tb/lane_replay.py writes them):
//   +qmem=<file>     hex 7-bit codes, one a line: PRE symbols before the stream's symbol 0,
//                    then symbols 0 .. nsym-1
//   +nsym=N          stream symbols in qmem after the PRE lines
//   +handover=H      the stream symbol (a word start) from which the transistors' codes run;
//                    -1: run until seq leaves TRAIN, print handover_symbol and stop
//   +calmem=<file>   the calibration record as a table: entry 63 i + v + 31 (comparator i =
//                    7k + j - 1, signed trim v = -31..31) is the decision there: 0, 1, or 2
//                    (the record cannot answer)
//   +to_train=N +lms_ctrl=N +sel=N  TO_TRAIN, LMS_CTRL and chk_sel written through the APB
//   +pre_words=N     words after the soft reset within which cal must rise;  +dfile=<out>
//
// Drive timing is that of tb/drive.py with delay_words = DELAY_WORDS: 62.5 ps slots; ck_ph[k]
// high in slots i with (i - k) mod 4 in {0, 1}; drive symbol t (slice t mod 4) is held at the
// start of slot t + SLOT0 and its slice's q changes 90 ps later, so rx_data word n is drive
// symbols 32n .. 32n+31.
//
// Phases of the comparator outputs:
//   PRE     before cal first rises (seq's start-up wait at TO_WAIT's reset value included):
//           q = 0.
//   CAL     while cal = 1, as the front end saw it ANALOG_UI UI earlier: comparator j of slice k
//           puts out the record's decision at its present trim when j = cal_thr, else the ideal
//           comparator at that level (1 for j < cal_thr, 0 for j > cal_thr).
//   GAP     from cal's fall to the next word start: the PRE symbols.
//   STREAM  stream symbols 0, 1, ... in time; the first word start after seq leaves TRAIN is
//           the hand-over, which must be symbol H; the last code repeats after nsym.
// PRBS_CTRL chk_en is written so that the checker's first word is the hand-over's (its lock
// word); seq's own chk_en (from LOCK) gates it too.
`timescale 1ps / 1fs
module lane_replay_tb;
  localparam int  MAXSYM      = 1 << 20;
  localparam int  SYM_SLOT0   = 38;
  localparam int  POR_SLOT    = 1;
  localparam int  RESET_SLOT  = 9;
  localparam real SLOT        = 62.5;
  localparam real QDLY        = 27.5;
  localparam int  DELAY_WORDS = 16;       // soft reset long enough for the APB writes
  localparam int  SLOT0       = SYM_SLOT0 + 32 * DELAY_WORDS;
  localparam int  ANALOG_UI   = 8;        // the front end follows trim, cal, cal_thr 8 UI late
                                          // (500 ps; offset_cal's SETTLE = 2 leaves 875 ps)
  localparam int  PRE         = 32;       // qmem lines before stream symbol 0
  localparam int  CAL_WORDS   = 4096;     // cal must fall within these words of its rise
  localparam int  TAIL_WORDS  = 12;       // pipeline flush after the last symbol
  localparam int  S_TRAIN = 2, S_FAIL = 5, S_WAIT = 6;
  localparam int  PH_PRE = 0, PH_CAL = 1, PH_GAP = 2, PH_STREAM = 3;

  logic [3:0]  ck_ph = 4'b0000;
  logic        por_n, rst_n;
  logic [27:0] q = 28'd0;
  logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0]  paddr = 8'h00;
  logic [31:0] pwdata = 32'h0, prdata;
  logic        pready, pslverr;
  logic        rx_clk, rx_valid, chk_locked, cal;
  logic [31:0] rx_data, rx_err, chk_errors, chk_bits;
  logic [15:0] chk_relocks;
  logic [167:0] trim;
  logic [2:0]  cal_thr;

  rx_core dut (
    .ck_ph(ck_ph), .por_n(por_n), .rst_n(rst_n), .q(q),
    .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
    .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .rx_clk(rx_clk), .rx_data(rx_data), .rx_valid(rx_valid), .rx_err(rx_err),
    .trim(trim), .cal(cal), .cal_thr(cal_thr),
    .chk_locked(chk_locked), .chk_errors(chk_errors), .chk_bits(chk_bits),
    .chk_relocks(chk_relocks)
  );

  localparam logic [7:0] A_SEQ_CTRL = 8'h0C, A_TO_TRAIN = 8'h14, A_LMS_CTRL = 8'h24,
                         A_PRBS_CTRL = 8'h28;
  int  nerr_apb = 0;
  bit  apb_done = 1'b0;                   // the power-on writes are over

  // One APB3 write, driven on falling edges of rx_clk (setup phase, access phase); the bus is
  // left in its access phase: the caller idles it.
  task automatic apb_write(input logic [7:0] a, input logic [31:0] d);
    @(negedge rx_clk);
    psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = d;
    @(negedge rx_clk);
    penable = 1'b1;
    #1 if (pslverr) nerr_apb++;
  endtask

  logic [6:0] qmem [0:MAXSYM-1];
  logic [1:0] calmem [0:28*63-1];
  int nsym, handover, to_train, lms_ctrl, i_sel, pre_words, fd;
  bit args_ok = 1'b0;
  string qfile, cfile, dfile;

  // shared between the drive and the monitor
  int  phase = PH_PRE;
  int  m = 0;                             // next stream symbol
  int  t_check = -1;                      // drive symbol of the hand-over (a word start)
  int  w_check = -1000, w_end = -1000;    // its word; the first word past the stream
  bit  left_train = 1'b0;                 // seq has left TRAIN
  bit  handed = 1'b0;
  int  cal_symbols = 0;

  // The record's answer for comparator i at trim code c ({ts, mag}); stops on a blank.
  function automatic logic rec_decision(input int i, input logic [5:0] c);
    int v;
    v = c[5] ? int'(c[4:0]) : -int'(c[4:0]);
    if (calmem[63 * i + v + 31] > 2'd1) begin
      $display({"ERROR: calibration record: comparator %0d (slice %0d, comparator %0d) queried ",
                "at trim %0d, which the record cannot answer"}, i, i / 7, i % 7 + 1, v);
      $fatal(1);
    end
    return calmem[63 * i + v + 31][0];
  endfunction

  // Both resets assert with an edge at 1 ps (an initialiser at time 0 gives no negedge event).
  initial begin
    por_n = 1'bx;
    rst_n = 1'bx;
    #1 begin por_n = 1'b0; rst_n = 1'b0; end
  end

  // Drive: phases and comparator outputs.
  initial begin
    int nslots, m;
    logic          hcal [0:ANALOG_UI];
    logic [2:0]    hthr [0:ANALOG_UI];
    logic [167:0]  htrim [0:ANALOG_UI];
    int            hn;                     // ring index of the newest entry
    int            ho;                     // of the oldest: ANALOG_UI slots back
    if (!$value$plusargs("qmem=%s", qfile) || !$value$plusargs("nsym=%d", nsym) ||
        !$value$plusargs("handover=%d", handover) || !$value$plusargs("calmem=%s", cfile) ||
        !$value$plusargs("dfile=%s", dfile) || !$value$plusargs("to_train=%d", to_train) ||
        !$value$plusargs("lms_ctrl=%d", lms_ctrl) ||
        !$value$plusargs("pre_words=%d", pre_words)) begin
      $display({"ERROR: +qmem, +nsym, +handover, +calmem, +dfile, +to_train, +lms_ctrl and ",
                "+pre_words are required"});
      $fatal(1);
    end
    if (nsym < 1 || PRE + nsym > MAXSYM || (handover >= 0 &&
        (handover % 32 != 0 || (nsym - handover) < 64 || (nsym - handover) % 32 != 0))) begin
      $display({"ERROR: handover = %0d, nsym = %0d: the hand-over a word start, followed by ",
                "a whole number of words, at least 2"}, handover, nsym);
      $fatal(1);
    end
    i_sel = 0;
    void'($value$plusargs("sel=%d", i_sel));
    $readmemh(qfile, qmem, 0, PRE + nsym - 1);
    $readmemh(cfile, calmem, 0, 28 * 63 - 1);
    fd = $fopen(dfile, "w");
    if (fd == 0) begin
      $display("ERROR: cannot write %s", dfile);
      $fatal(1);
    end
    args_ok = 1'b1;
    nslots = SLOT0 + 32 * (pre_words + CAL_WORDS + 1) + nsym + 32 * TAIL_WORDS;
    for (int h = 0; h <= ANALOG_UI; h++) begin
      hcal[h] = 1'b0; hthr[h] = 3'd0; htrim[h] = '0;
    hn = 0;
    end
    for (int i = 0; i < nslots; i++) begin
      int t, k;
      logic [6:0] code;
      ck_ph = (i % 4 == 0) ? 4'b1001 : (i % 4 == 1) ? 4'b0011 : (i % 4 == 2) ? 4'b0110 : 4'b1100;
      #(QDLY);
      if (i == POR_SLOT)   por_n = 1'b1;
      if (i == RESET_SLOT + 32 * DELAY_WORDS) begin
        if (!apb_done) begin
          $display("ERROR: the APB writes did not end inside the soft reset");
          $fatal(1);
        end
        rst_n = 1'b1;
      end
      // what the front end follows now: trim, cal and cal_thr ANALOG_UI UI ago (a ring of
      // ANALOG_UI + 1 entries: the oldest is the one after the newest)
      hn = (hn + 1) % (ANALOG_UI + 1);
      ho = (hn + 1) % (ANALOG_UI + 1);
      hcal[hn] = (cal === 1'b1);
      if (hcal[hn]) begin                 // read only where hcal is 1 (PH_CAL)
        hthr[hn] = cal_thr; htrim[hn] = trim;
      end
      t = i - 1 - SLOT0;                  // the stream symbol whose hold edge began the last slot
      k = (i + 1) % 4;                    // its slice, t mod 4
      code = 7'd0;
      if (t >= 0) begin
        if (phase == PH_PRE) begin
          if (hcal[ho]) phase = PH_CAL;
          else if (t >= 32 * pre_words) begin
            $display("ERROR: cal did not rise within %0d words of the soft reset's release",
                     pre_words);
            $fatal(1);
          end
        end
        if (phase == PH_CAL) begin
          if (!hcal[ho]) phase = PH_GAP;
          else if (cal_symbols >= 32 * CAL_WORDS) begin
            $display("ERROR: cal did not fall within %0d words of its rise", CAL_WORDS);
            $fatal(1);
          end else begin
            for (int j = 1; j <= 7; j++)
              code[j-1] = (j == int'(hthr[ho])) ?
                          rec_decision(7 * k + j - 1, htrim[ho][6 * (7 * k + j - 1) +: 6]) :
                          (j < int'(hthr[ho]));
            cal_symbols++;
          end
        end
        if (phase == PH_GAP) begin
          if (t % 32 == 0) phase = PH_STREAM;
          else code = qmem[t % 32];
        end
        if (phase == PH_STREAM) begin
          if (m % 32 == 0 && !handed && left_train) begin
            handed = 1'b1;
            if (handover < 0) begin
              $display("handover_symbol = %0d", m);
              $display("DONE");
              $finish;
            end
            if (m != handover) begin
              $display("ERROR: seq left TRAIN before stream symbol %0d, the hand-over is %0d",
                       m, handover);
              $fatal(1);
            end
            t_check = t;
            w_check = t / 32;
            w_end = w_check + (nsym - handover) / 32;
          end
          if (!handed && (m >= nsym || (handover >= 0 && m >= handover))) begin
            $display("ERROR: seq still in TRAIN at stream symbol %0d", m);
            $fatal(1);
          end
          code = qmem[PRE + ((m < nsym) ? m : nsym - 1)];
          m++;
        end
      end
      q[7*k +: 7] = code;
      #(SLOT - QDLY);
    end
    $display("ERROR: rx_core did not deliver the stream's last word (phase %0d, symbol %0d)",
             phase, m);
    $fatal(1);
  end

  // Power-on writes while rst_n is low (regs leaves its reset on the second rx_clk edge).
  initial begin
    wait (args_ok);
    @(posedge rx_clk);
    @(posedge rx_clk);
    apb_write(A_TO_TRAIN, 32'(to_train));
    apb_write(A_LMS_CTRL, 32'(lms_ctrl));
    apb_write(A_PRBS_CTRL, {25'h0, 3'(i_sel), 4'h0});
    apb_write(A_SEQ_CTRL, 32'h1);
    @(negedge rx_clk);
    psel = 1'b0; penable = 1'b0;
    apb_done = 1'b1;
  end

  // rx_clk edges since power-on
  int cycle = 0;
  always @(posedge rx_clk) cycle++;

  // Monitor: seq's states, the taps, the checker's enable, the words in order and the counts.
  int  j = 0;                             // index of the word now on rx_data
  int  cur;
  bit  lock_ok = 1'b1;
  real t_word0 = 0.0;                     // rising edge of rx_clk that brought word 0
  int  st_prev = 0, st_from = 0;
  string trace = "";
  bit  ended [0:7];
  int  tr_cm1, tr_cp1, tr_h1, tr_level, tr_offset;   // taps in the last cycle of TRAIN
  int  hf_cm1, hf_cp1, hf_h1, hf_level, hf_offset;   // and in its cycle floor(to_train / 2)
  bit  trims_done = 1'b0;
  logic [167:0] trim_cal;                 // the trims at cal_done (the codes were made with them)
  string names [0:7] = '{"reset", "cal", "train", "lock", "mission", "fail", "s6", "s7"};

  task automatic print_taps(input string when, input int cm1, cp1, h1, level, offset);
    $display("tap_cm1_%s = %0d", when, cm1);
    $display("tap_cp1_%s = %0d", when, cp1);
    $display("tap_h1_%s = %0d", when, h1);
    $display("tap_level_%s = %0d", when, level);
    $display("tap_offset_%s = %0d", when, offset);
  endtask

  initial for (int s = 0; s < 8; s++) ended[s] = 1'b0;

  int  wait_from = -1, wait_to = -1;      // seq's WAIT: first and last cycle
  always @(negedge rx_clk) begin
    int st;
    st = int'(dut.u_seq.state);
    // WAIT counts as reset in seq_trace and seq_reset_end_cycle (the verdict knows five
    // states); seq_wait_first_cycle and seq_wait_end_cycle give its own span
    if (st == S_WAIT) begin
      if (wait_from < 0) wait_from = cycle;
      wait_to = cycle;
      st = 0;
    end
    if (st != st_prev) begin
      trace = {trace, $sformatf("%s%s:%0d-%0d", (trace.len() > 0) ? "," : "", names[st_prev],
                                st_from, cycle - 1)};
      if (!ended[st_prev]) $display("seq_%s_end_cycle = %0d", names[st_prev], cycle - 1);
      if (st_prev == 0 && !ended[0] && wait_from >= 0) begin
        $display("seq_wait_first_cycle = %0d", wait_from);
        $display("seq_wait_end_cycle = %0d", wait_to);
      end
      ended[st_prev] = 1'b1;
      if (st_prev == S_TRAIN) begin
        left_train = 1'b1;
        print_taps("half", hf_cm1, hf_cp1, hf_h1, hf_level, hf_offset);
        print_taps("train", tr_cm1, tr_cp1, tr_h1, tr_level, tr_offset);
      end
      if (st == S_FAIL) begin
        $display("seq_trace = %s,fail:%0d-", trace, cycle);
        $display("ERROR: seq went to FAIL (SEQ_STATUS flags: to_cal %0b to_lock %0b)",
                 dut.u_seq.flag_to_cal, dut.u_seq.flag_to_lock);
        $fatal(1);
      end
      st_prev = st;
      st_from = cycle;
    end
    if (st == S_TRAIN) begin
      tr_cm1 = int'(dut.u_lms.cm1); tr_cp1 = int'(dut.u_lms.cp1); tr_h1 = int'(dut.u_lms.h1);
      tr_level = int'(dut.u_lms.level); tr_offset = int'(dut.u_lms.offset);
      if (cycle - st_from == to_train / 2) begin
        hf_cm1 = tr_cm1; hf_cp1 = tr_cp1; hf_h1 = tr_h1; hf_level = tr_level; hf_offset = tr_offset;
      end
    end
    if (!trims_done && dut.u_cal.cal_done) begin     // the calibration's result
      string s = "";
      for (int i = 0; i < 28; i++) begin
        logic [5:0] c;
        c = trim[6*i +: 6];
        s = {s, $sformatf("%s%0d", (i > 0) ? "," : "", c[5] ? int'(c[4:0]) : -int'(c[4:0]))};
      end
      $display("cal_trims = %s", s);
      $display("cal_oor = %0d", dut.u_cal.cal_oor);
      $display("cal_symbols = %0d", cal_symbols);
      trims_done = 1'b1;
      trim_cal = trim;
    end

    // The checker's enable: PRBS_CTRL written with its access phase in the cycle that has word
    // w_check - 1 on rx_data, so that chk_en is 1 from the edge after it and the checker's
    // first word is w_check.
    cur = rx_valid ? j : (dut.y_valid ? -1 : -2);
    if (apb_done) begin
      if (cur == w_check - 2) begin
        psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = A_PRBS_CTRL;
        pwdata = {25'h0, 3'(i_sel), 4'h1};
      end else if (cur == w_check - 1 && psel) begin
        penable = 1'b1;
      end else begin
        psel = 1'b0; penable = 1'b0;
      end
    end
    if (rx_valid) begin
      if (j == 0) t_word0 = $realtime - 1000.0;
      if (t_check >= 0 && j >= w_check && j < w_end)
        for (int b = 0; b < 32; b++)
          $fwrite(fd, "%0d %0d\n", 32 * (j - w_check) + b, rx_data[b]);
      // after the lock word (w_check) every word must find the checker locked
      if (t_check >= 0 && j >= w_check + 1 && j <= w_end && !chk_locked) lock_ok = 1'b0;
      if (t_check >= 0 && j == w_end) begin
        $fclose(fd);
        trace = {trace, $sformatf("%s%s:%0d-", (trace.len() > 0) ? "," : "", names[st_prev],
                                  st_from)};
        $display("seq_trace = %s", trace);
        $display("seq_final_state = %0d", st_prev);
        $display("cal_trims_held = %0d", (trims_done && trim === trim_cal) ? 1 : 0);
        print_taps("end", int'(dut.u_lms.cm1), int'(dut.u_lms.cp1), int'(dut.u_lms.h1),
                   int'(dut.u_lms.level), int'(dut.u_lms.offset));
        $display("train_symbols = %0d", handover);
        $display("errors = %0d", chk_errors);
        $display("bits_checked = %0d", chk_bits);
        $display("locked_throughout = %0d", (lock_ok && chk_locked && chk_relocks == 0) ? 1 : 0);
        $display("relocks = %0d", chk_relocks);
        $display("latency_symbols = %0d", $rtoi((t_word0 - SLOT0 * SLOT) / SLOT + 0.5));
        if (nerr_apb != 0) begin
          $display("ERROR: %0d APB writes answered pslverr", nerr_apb);
          $fatal(1);
        end
        $display("decisions = %0d", 32 * (w_end - w_check));
        $display("DONE");
        $finish;
      end
      j++;
    end
  end
endmodule
