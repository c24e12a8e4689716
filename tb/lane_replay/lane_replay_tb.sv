// lane_replay_tb: replays comparator outputs, one symbol a UI, into rx_core.
//
// Plusargs (tb/lane_replay.py writes them): +qmem=<file of hex 7-bit codes, one a line>
// +nsym=N +cm1=N +cp1=N +h1=N +level=N +check_from=N (a multiple of 32) +sel=N +dfile=<out>.
// Drive timing is that of tb/drive.py: 62.5 ps slots; ck_ph[k] high in slots i with
// (i - k) mod 4 in {0, 1}; symbol s is held at the start of slot s + SYM_SLOT0 and its slice's
// q changes 90 ps later; por_n rises in slot POR_SLOT (it fixes the clock divider's phase and
// so the word boundaries) and rst_n in slot RESET_SLOT. With these the first valid word of
// rx_core is symbols 0..31. Symbols after the last repeat the last code.
// The checker is enabled so that the first word it sees is the one holding symbol check_from;
// the counts are read after it has taken the last complete word of the file.
`timescale 1ps / 1fs
module lane_replay_tb;
  localparam int  MAXSYM     = 1 << 20;
  localparam int  SYM_SLOT0  = 38;
  localparam int  POR_SLOT   = 1;
  localparam int  RESET_SLOT = 9;
  localparam real SLOT       = 62.5;
  localparam real QDLY       = 27.5;

  logic [3:0]  ck_ph = 4'b0000;
  logic        por_n, rst_n;
  logic [27:0] q = 28'd0;
  logic signed [5:0] cm1, cp1;
  logic signed [7:0] h1;
  logic [9:0]  level;
  logic        chk_en = 1'b0;
  logic [2:0]  chk_sel;
  logic        rx_clk, rx_valid, chk_locked;
  logic [31:0] rx_data, rx_err, chk_errors, chk_bits;
  logic [15:0] chk_relocks;

  rx_core dut (
    .ck_ph(ck_ph), .por_n(por_n), .rst_n(rst_n), .q(q), .cm1(cm1), .cp1(cp1), .h1(h1), .level(level),
    .chk_en(chk_en), .chk_sel(chk_sel), .rx_clk(rx_clk), .rx_data(rx_data),
    .rx_valid(rx_valid), .rx_err(rx_err), .chk_locked(chk_locked), .chk_errors(chk_errors),
    .chk_bits(chk_bits), .chk_relocks(chk_relocks)
  );

  logic [6:0] qmem [0:MAXSYM-1];
  int nsym, check_from, nwords, nslots, fd;
  int i_cm1, i_cp1, i_h1, i_level, i_sel;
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
    cm1 = i_cm1; cp1 = i_cp1; h1 = i_h1; level = i_level; chk_sel = i_sel;
    $readmemh(qfile, qmem, 0, nsym - 1);
    nwords = nsym / 32;
    nslots = SYM_SLOT0 + nsym + 32 * 8;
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
      if (i == RESET_SLOT) rst_n = 1'b1;
      s = i - 1 - SYM_SLOT0;
      k = (i + 1) % 4;                    // (i - 3) mod 4
      q[7*k +: 7] = (s >= 0 && s < nsym) ? qmem[s] : qmem[nsym-1];   // pad: the last code
      #(SLOT - QDLY);
    end
    $display("ERROR: rx_core did not deliver %0d words", nwords + 1);
    $fatal(1);
  end

  // Monitor: words in order, checker enable and the final counts.
  int  j = 0;                             // index of the word now on rx_data
  int  sym_out = 0;
  bit  lock_ok = 1'b1;
  real t_word0 = 0.0;                    // rising edge of rx_clk that brought word 0

  always @(negedge rx_clk) begin
    if (rx_valid) begin
      if (j == 0) t_word0 = $realtime - 1000.0;
      for (int b = 0; b < 32; b++)
        if (sym_out < nsym) begin
          $fwrite(fd, "%0d\n", rx_data[b]);
          sym_out++;
        end
      // Checker: word j is taken at the next rising edge while chk_en is high.
      if (j == check_from / 32) chk_en <= 1'b1;
      // after the lock word (check_from / 32) every word must find the checker locked
      if (j >= check_from / 32 + 1 && j <= nwords && !chk_locked) lock_ok = 1'b0;
      if (j == nwords) begin
        $fclose(fd);
        $display("errors = %0d", chk_errors);
        $display("bits_checked = %0d", chk_bits);
        $display("locked_throughout = %0d", (lock_ok && chk_locked && chk_relocks == 0 &&
                                              check_from / 32 + 1 < nwords) ? 1 : 0);
        $display("relocks = %0d", chk_relocks);
        $display("latency_symbols = %0d", $rtoi((t_word0 - SYM_SLOT0 * SLOT) / SLOT + 0.5));
        $display("decisions = %0d", sym_out);
        $display("DONE");
        $finish;
      end
      j++;
    end
  end
endmodule
