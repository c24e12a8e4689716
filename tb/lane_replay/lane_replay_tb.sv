// lane_replay_tb: replays comparator outputs, one symbol a UI, into rx_core.
//
// Plusargs (tb/lane_replay.py writes them): +qmem=<file of hex 7-bit codes, one a line>
// +nsym=N +cm1=N +cp1=N +h1=N +level=N +check_from=N (a multiple of 32) +sel=N +dfile=<out>.
// Drive timing is that of tb/drive.py with delay_words = DELAY_WORDS: 62.5 ps slots; ck_ph[k]
// high in slots i with (i - k) mod 4 in {0, 1}; symbol s is held at the start of slot
// s + SYM_SLOT0 + 32 DELAY_WORDS and its slice's q changes 90 ps later; por_n rises in slot
// POR_SLOT (it fixes the clock divider's phase and so the word boundaries) and rst_n in slot
// RESET_SLOT + 32 DELAY_WORDS. With these the first valid word of rx_core is symbols 0..31.
// Symbols after the last repeat the last code.
// Bench mode of rx_core (its header): while rst_n is low the APB writes SEQ_CTRL = 0 (seq stays
// in RESET), TAP_INIT0/1 = the taps (offset 0), LMS_CTRL = 0x1F00 (lms_en = 0: no adaptation)
// and PRBS_CTRL (chk_sel; chk_en = 1 at once when check_from = 0); the soft reset's release
// loads the taps. The checker is enabled by a PRBS_CTRL write timed so that the first word it
// sees is the one holding symbol check_from; the counts are read (from rx_core's status ports)
// after it has taken the last complete word of the file.
`timescale 1ps / 1fs
module lane_replay_tb;
  localparam int  MAXSYM     = 1 << 20;
  localparam int  SYM_SLOT0  = 38;
  localparam int  POR_SLOT   = 1;
  localparam int  RESET_SLOT = 9;
  localparam real SLOT       = 62.5;
  localparam real QDLY       = 27.5;
  localparam int  DELAY_WORDS = 16;       // soft reset long enough for the APB writes
  localparam int  SLOT0      = SYM_SLOT0 + 32 * DELAY_WORDS;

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

  localparam logic [7:0] A_SEQ_CTRL = 8'h0C, A_TAP_INIT0 = 8'h1C, A_TAP_INIT1 = 8'h20,
                         A_LMS_CTRL = 8'h24, A_PRBS_CTRL = 8'h28;
  int  nerr_apb = 0;
  bit  apb_done = 1'b0;                   // the bench-mode writes are over
  int  j = 0;                             // index of the word now on rx_data
  int  sym_out = 0;
  bit  lock_ok = 1'b1;
  real t_word0 = 0.0;                    // rising edge of rx_clk that brought word 0
  int  cur;                               // index of the word on rx_data (see below)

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
  int nsym, check_from, nwords, nslots, fd;
  int i_cm1, i_cp1, i_h1, i_level, i_sel;
  bit args_ok = 1'b0;
  string qfile, dfile;

  // Both resets assert with an edge at 1 ps (an initialiser at time 0 gives no negedge event);
  // por_n rises in slot POR_SLOT, rst_n in slot RESET_SLOT.
  initial begin
    por_n = 1'bx;
    rst_n = 1'bx;
    #1 begin por_n = 1'b0; rst_n = 1'b0; end
  end

  // Drive: phases and comparator outputs.
  initial begin
    if (!$value$plusargs("qmem=%s", qfile) || !$value$plusargs("nsym=%d", nsym) ||
        !$value$plusargs("dfile=%s", dfile)) begin
      $display("ERROR: +qmem, +nsym and +dfile are required");
      $fatal(1);
    end
    if (nsym < 64 || nsym > MAXSYM) begin
      $display("ERROR: nsym = %0d out of 64..%0d", nsym, MAXSYM);
      $fatal(1);
    end
    i_cm1 = 0; i_cp1 = 0; i_h1 = 0; i_level = 0; i_sel = 0; check_from = 0;
    void'($value$plusargs("cm1=%d", i_cm1));
    void'($value$plusargs("cp1=%d", i_cp1));
    void'($value$plusargs("h1=%d", i_h1));
    void'($value$plusargs("level=%d", i_level));
    void'($value$plusargs("sel=%d", i_sel));
    void'($value$plusargs("check_from=%d", check_from));
    args_ok = 1'b1;
    $readmemh(qfile, qmem, 0, nsym - 1);
    nwords = nsym / 32;
    nslots = SLOT0 + nsym + 32 * 8;
    fd = $fopen(dfile, "w");
    if (fd == 0) begin
      $display("ERROR: cannot write %s", dfile);
      $fatal(1);
    end
    for (int i = 0; i < nslots; i++) begin
      int s, k;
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
      s = i - 1 - SLOT0;
      k = (i + 1) % 4;                    // (i - 3) mod 4
      q[7*k +: 7] = (s >= 0 && s < nsym) ? qmem[s] : qmem[nsym-1];   // pad: the last code
      #(SLOT - QDLY);
    end
    $display("ERROR: rx_core did not deliver %0d words", nwords + 1);
    $fatal(1);
  end

  // Bench-mode writes while rst_n is low (regs leaves its reset on the second rx_clk edge).
  initial begin
    wait (args_ok);
    @(posedge rx_clk);
    @(posedge rx_clk);
    apb_write(A_SEQ_CTRL, 32'h0);
    apb_write(A_TAP_INIT0, {8'h0, 8'(i_h1), 2'b00, 6'(i_cp1), 2'b00, 6'(i_cm1)});
    apb_write(A_TAP_INIT1, {22'h0, 10'(i_level)});
    apb_write(A_LMS_CTRL, 32'h0000_1F00);
    apb_write(A_PRBS_CTRL, {25'h0, 3'(i_sel), 3'h0, (check_from == 0) ? 1'b1 : 1'b0});
    @(negedge rx_clk);
    psel = 1'b0; penable = 1'b0;
    apb_done = 1'b1;
  end

  // Monitor: words in order, checker enable and the final counts.
  // The checker's enable: PRBS_CTRL written with its access phase in the cycle that has word
  // check_from / 32 - 1 on rx_data (cur = the index of the word on rx_data; -1 in the cycle
  // before word 0, when the DFE's input is first valid), so that chk_en is 1 from the edge
  // after it and the checker's first word is word check_from / 32.
  always @(negedge rx_clk) begin
    cur = rx_valid ? j : (dut.y_valid ? -1 : -2);
    if (check_from > 0 && apb_done) begin
      if (cur == check_from / 32 - 2) begin
        psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = A_PRBS_CTRL;
        pwdata = {25'h0, 3'(i_sel), 4'h1};
      end else if (cur == check_from / 32 - 1 && psel) begin
        penable = 1'b1;
      end else begin
        psel = 1'b0; penable = 1'b0;
      end
    end
    if (rx_valid) begin
      if (j == 0) t_word0 = $realtime - 1000.0;
      for (int b = 0; b < 32; b++)
        if (sym_out < nsym) begin
          $fwrite(fd, "%0d\n", rx_data[b]);
          sym_out++;
        end
      // after the lock word (check_from / 32) every word must find the checker locked
      if (j >= check_from / 32 + 1 && j <= nwords && !chk_locked) lock_ok = 1'b0;
      if (j == nwords) begin
        $fclose(fd);
        $display("errors = %0d", chk_errors);
        $display("bits_checked = %0d", chk_bits);
        $display("locked_throughout = %0d", (lock_ok && chk_locked && chk_relocks == 0 &&
                                              check_from / 32 + 1 < nwords) ? 1 : 0);
        $display("relocks = %0d", chk_relocks);
        $display("latency_symbols = %0d", $rtoi((t_word0 - SLOT0 * SLOT) / SLOT + 0.5));
        if (nerr_apb != 0) begin
          $display("ERROR: %0d APB writes answered pslverr", nerr_apb);
          $fatal(1);
        end
        $display("decisions = %0d", sym_out);
        $display("DONE");
        $finish;
      end
      j++;
    end
  end
endmodule
