// rx_core: the logic top. Comparator outputs -> rx_deser -> thermo_decode -> ffe -> dfe -> 32
// decisions a clk_core cycle, with every logic block wired around the data path:
//   regs        APB3 slave on pclk = rx_clk; its controls and the status of every block
//   seq         bring-up: RESET -> WAIT -> CAL -> TRAIN -> LOCK -> MISSION (time-outs, flags)
//   offset_cal  per-comparator trims from rx_deser's sym while cal = 1 (trim, cal, cal_thr out)
//   sslms       adapts ffe's cm1, cp1 and dfe's h1, level, offset from dfe's d and err; the dfe's
//               error slicer takes sslms's err_level (the level with sslms's dither while it
//               adapts, the level itself otherwise; TAPS1 reads the level)
//   prbs_chk    checks rx_data;  prbs_gen  self-test words (near-end loopback)
//   eye_scan    second decision on dfe's z against d
//
// Ports:
//   ck_ph[3:0]  four 4 GHz phases (rx_deser only);  por_n  power-on reset;  rst_n  soft reset
//   q[27:0]     slice k comparator j (1..7) at q[7k+j-1]
//   APB3 slave  psel, penable, pwrite, paddr[7:0], pwdata[31:0] -> prdata[31:0], pready (= 1),
//               pslverr; pclk = rx_clk, presetn = por_n synchronised to rx_clk (regs.sv's map)
//   rx_clk      clk_core = ck_ph[0] / 8;  rx_data[31:0], rx_valid, rx_err[31:0] (dfe's d, err;
//               err against err_level, so dithered while sslms adapts)
//   trim[167:0] comparator i = 7k + j - 1 at trim[6i+5:6i] = {ts, t4..t0};  cal, cal_thr[2:0]
//               (offset_cal: the front end puts every T&H input at threshold cal_thr's level
//               while cal = 1)
//   status kept as ports for a bench that does not poll the APB every word (also in regs):
//               chk_locked, chk_errors[31:0], chk_bits[31:0], chk_relocks[15:0] (prbs_chk)
//
// Control, seq against the registers (regs.sv's fields; seq.sv's outputs):
//   manual      = ~seq_auto & (seq state == RESET): seq idle after a reset with seq_auto = 0
//   sslms en    = lms_en & (manual | adapt_en)
//   sslms freeze= lms_freeze | (~manual & freeze) | cal hold
//   sslms gear  = manual ? lms_gear : max(gear, lms_gear)   (lms_gear: the coarsest step allowed)
//   sslms load  = load_taps | tap_load | the first cycle after the soft reset's release
//   per-tap en  = en_cm1 .. en_offset (regs)
//   cal start   = seq cal_start | (regs cal_start & seq state not WAIT or CAL). Range: seq's
//               calibration 1..7 always (design review H1: a soft reset clears every trim, so
//               a CAL_CTRL range there would leave comparators untrimmed); CMD cal_start's is
//               CAL_CTRL (a narrower range leaves the other comparators' trims and cal_oor
//               bits). In WAIT and CAL the register's pulse is dropped: seq's calibration owns
//               offset_cal there.
//   cal hold    = offset_cal busy, and CAL_HOLD_TAIL cycles after it (the words still in the
//               pipeline: analog delay, rx_deser, ffe, dfe, its history): sslms frozen,
//               prbs_chk's hold (locked, it steps over the words and stays in phase); for a
//               calibration that CMD cal_start began, seq's hold too (its counts stop in
//               TRAIN, LOCK, MISSION). So a recalibration in MISSION counts no error or relock
//               and seq stays in MISSION (H2). seq's own calibration ends in CAL, so its tail
//               freezes sslms for TRAIN's first cycles without stopping TRAIN's count.
//               eye_scan is not held: a scan across a calibration counts its words.
//   prbs_chk en = chk_en & (manual | seq chk_en);  sel = chk_sel;  hold = cal hold
//   seq         start = seq_start, auto = seq_auto, to_* (to_wait included) from regs,
//               cal_done, cal_oor_any = |cal_oor, chk_locked, hold = cal hold of a
//               calibration that CMD cal_start began
// With the registers' reset values (seq_auto, lms_en, the per-tap enables, chk_en all 1) seq is
// in charge after every reset: it waits TO_WAIT cycles (the CTLE's offset loop settles, H3),
// calibrates, trains, locks and holds mission by itself. The
// registers override it: lms_en = 0, lms_freeze, the per-tap enables and chk_en = 0 turn its
// adaptation or checker off, lms_gear bounds its step. Bench mode (manual): write seq_auto = 0
// (SEQ_CTRL) while rst_n is low, with TAP_INIT0/1 and LMS_CTRL; on the soft reset's release the
// taps load their *_init values and seq stays in RESET, so sslms follows lms_en / lms_freeze /
// lms_gear and the checker follows chk_en alone. A seq_start (CMD) hands control back to seq.
//   Taps after any soft reset: sslms's reset clears them, then the load in the first cycle
//   after the release puts the TAP_INIT values in (they reach the FFE before word 0 does).
//
// Near-end loopback (lpbk_en): prbs_gen's word replaces the decoder's input, symbol s as the
// full-scale code (count 7 for a 1, 0 for a 0), and its word_valid replaces sym_valid; the rest
// of the path (ffe, dfe, sslms, prbs_chk, eye_scan) runs unchanged, without the ADC. prbs_gen
// runs with gen_en, gen_sel; gen_inj_err flips one bit. offset_cal always reads rx_deser's sym.
// eye_scan: voff = scan_voff, side = scan_side, n_bits = scan_n_bits, mask all ones (no field).
//
// Clocks: ck_ph[3:0] at 4 GHz drive rx_deser only; everything else runs on clk_core, brought
// out as rx_clk; rx_data, rx_valid, the checker's outputs, trim, cal, cal_thr and the APB are
// synchronous to it.
// Resets (design review F8): por_n (power-on) alone clears the clock divider, so rx_clk runs
// whenever por_n is high, through a soft reset. presetn = por_n, asserted asynchronously and
// released on the second rx_clk edge (regs and this block's reset flops only): the registers
// survive a soft reset. The soft reset is rst_n low or regs's soft_rst pulse (one rx_clk cycle):
// caught asynchronously by rc0 and released on the second rx_clk edge (rst_core_n), it clears
// every clk_core block but regs (data path, checker, sslms, seq, offset_cal with its trims,
// eye_scan, prbs_gen) and rx_deser's sym_valid, and never stops rx_clk, so the APB stays
// reachable while rst_n is low. rx_data and rx_valid move only on rx_clk's rising edge (por_n
// excepted). Every output is 0 or 1 from the first instant of por_n low on (rx_data and
// rx_err: 0 after a reset, then the last valid word while rx_valid is 0).
// Latency on clk_core: deserialiser word register -> FFE input register (1) -> FFE output (2)
// -> DFE decision (3): FFE input to decision is 3 cycles, 96 symbols; hold edge of a word's
// symbol 0 to rx_data 146 UI. rx_data bit i is symbol 32n+i, bit 0 the earliest.
// Parameters: none (the blocks' defaults).
module rx_core (
  input  logic [3:0]          ck_ph,
  input  logic                por_n,        // power-on reset: clock divider and all
  input  logic                rst_n,        // soft reset: everything but the divider and regs
  input  logic [27:0]         q,            // slice k comparator j at q[7k+j-1]
  // APB3 slave, pclk = rx_clk
  input  logic                psel,
  input  logic                penable,
  input  logic                pwrite,
  input  logic [7:0]          paddr,
  input  logic [31:0]         pwdata,
  output logic [31:0]         prdata,
  output logic                pready,
  output logic                pslverr,
  // data
  output logic                rx_clk,       // clk_core
  output logic [31:0]         rx_data,
  output logic                rx_valid,
  output logic [31:0]         rx_err,       // DFE error signs of rx_data (1 = negative)
  // front end
  output logic [167:0]        trim,         // comparator i = 7k+j-1 at trim[6i+5:6i]
  output logic                cal,
  output logic [2:0]          cal_thr,
  // status (also readable through regs)
  output logic                chk_locked,
  output logic [31:0]         chk_errors,
  output logic [31:0]         chk_bits,
  output logic [15:0]         chk_relocks
);
  localparam logic [2:0] S_RESET = 3'd0, S_CAL = 3'd1, S_WAIT = 3'd6;
  localparam int CAL_HOLD_TAIL = 16;        // cycles of hold after offset_cal's busy falls

  logic         clk_core;
  logic [223:0] sym;
  logic         sym_valid;

  // ---- register controls ----
  logic         soft_rst, tap_load, cal_start_r, scan_start, gen_inj_err, seq_start;
  logic         seq_auto;
  logic [23:0]  to_cal, to_train, to_lock, to_wait;
  logic signed [5:0] cm1_init, cp1_init;
  logic signed [7:0] h1_init, offset_init;
  logic [9:0]   level_init;
  logic         lms_en, lms_freeze, en_cm1, en_cp1, en_h1, en_level, en_offset;
  logic [1:0]   lms_gear;
  logic         chk_en, gen_en, lpbk_en;
  logic [2:0]   chk_sel, gen_sel;
  logic signed [11:0] scan_voff;
  logic         scan_side;
  logic [31:0]  scan_n_bits;
  logic [2:0]   thr_first, thr_last;        // offset_cal's range (CAL_CTRL)

  // ---- resets ----
  logic rst_any_n;                          // soft reset: pin, register pulse, power-on
  assign rst_any_n = rst_n & por_n & ~soft_rst;

  rx_deser u_deser (
    .ck_ph(ck_ph), .por_n(por_n), .rst_n(rst_any_n), .q(q),
    .clk_core(clk_core), .sym(sym), .sym_valid(sym_valid)
  );
  assign rx_clk = clk_core;

  // presetn: por_n, released on the second clk_core edge (regs needs a synchronous release).
  logic pr0, presetn;
  always_ff @(posedge clk_core or negedge por_n)
    if (!por_n) {presetn, pr0} <= 2'b00;
    else        {presetn, pr0} <= {pr0, 1'b1};

  // clk_core-domain soft reset. rc0 catches it asynchronously (a pulse of any length counts),
  // rst_core_n releases it on a clk_core edge; only por_n clears rst_core_n asynchronously.
  logic rc0, rst_core_n;
  always_ff @(posedge clk_core or negedge rst_any_n)
    if (!rst_any_n) rc0 <= 1'b0;
    else            rc0 <= 1'b1;
  always_ff @(posedge clk_core or negedge por_n)
    if (!por_n) rst_core_n <= 1'b0;
    else        rst_core_n <= rc0;

  // rst_load: high in the first cycle after the soft reset's release (loads the TAP_INIT taps).
  // rst_core_n is released on a clk_core edge, so sampling it as data is a plain same-clock
  // path (verilator's SYNCASYNCNET warns on any async reset also used as data).
  logic rst_q, rst_load;
  /* verilator lint_off SYNCASYNCNET */
  always_ff @(posedge clk_core or negedge por_n)
    if (!por_n) rst_q <= 1'b0;
    else        rst_q <= rst_core_n;
  /* verilator lint_on SYNCASYNCNET */
  assign rst_load = rst_core_n & ~rst_q;

  // ---- decoder input: the comparators' words, or prbs_gen's in near-end loopback ----
  logic [31:0]  gen_word;
  logic         gen_valid;
  prbs_gen u_gen (
    .clk(clk_core), .rst_n(rst_core_n), .en(gen_en), .load(1'b0), .sel(gen_sel),
    .inj_err(gen_inj_err), .word(gen_word), .word_valid(gen_valid)
  );

  logic [223:0] therm;
  logic         therm_valid;
  always_comb
    for (int s = 0; s < 32; s++)
      therm[7*s +: 7] = lpbk_en ? {7{gen_word[s]}} : sym[7*s +: 7];
  assign therm_valid = lpbk_en ? gen_valid : sym_valid;

  logic [95:0] cnt;
  thermo_decode u_dec (.therm(therm), .cnt(cnt));

  // ---- equaliser and its adaptation ----
  logic signed [5:0] cm1, cp1;
  logic signed [7:0] h1, offset;
  logic [9:0]   level, err_level;           // sslms's level (TAPS1) and the error slicer's
  logic [351:0] y;
  logic         y_valid;
  ffe u_ffe (
    .clk(clk_core), .rst_n(rst_core_n), .in_valid(therm_valid & rst_core_n), .c_in(cnt),
    .cm1(cm1), .cp1(cp1), .y(y), .y_valid(y_valid)
  );

  logic [383:0] z;
  dfe u_dfe (
    .clk(clk_core), .rst_n(rst_core_n), .in_valid(y_valid), .y(y), .h1(h1), .level(err_level),
    .offset(offset), .d(rx_data), .err(rx_err), .z(z), .out_valid(rx_valid)
  );

  // seq's outputs (mission and flag_lol have no field in regs's map, version 1.2)
  logic        seq_cal_start, seq_adapt_en, seq_freeze, seq_load, seq_chk_en;
  logic [1:0]  seq_gear;
  logic [2:0]  seq_state;
  logic        flag_to_cal, flag_cal_oor, flag_to_train, flag_to_lock, flag_done;
  /* verilator lint_off UNUSEDSIGNAL */
  logic        seq_mission, flag_lol;
  /* verilator lint_on UNUSEDSIGNAL */

  logic        manual;                      // seq idle: the registers drive sslms and prbs_chk
  assign manual = ~seq_auto & (seq_state == S_RESET);

  logic        lms_en_c, lms_freeze_c, lms_load_c;
  logic [1:0]  lms_gear_c;
  assign lms_en_c     = lms_en & (manual | seq_adapt_en);
  logic        cal_hold;                    // calibration words in the pipeline
  assign lms_freeze_c = lms_freeze | (~manual & seq_freeze) | cal_hold;
  assign lms_gear_c   = (manual || lms_gear > seq_gear) ? lms_gear : seq_gear;
  assign lms_load_c   = seq_load | tap_load | rst_load;

  /* verilator lint_off UNUSEDSIGNAL */
  logic [4:0]  lms_moved;                   // no field in regs's map
  logic [15:0] lms_upd_count;
  /* verilator lint_on UNUSEDSIGNAL */
  sslms u_lms (
    .clk(clk_core), .rst_n(rst_core_n), .load(lms_load_c),
    .cm1_init(cm1_init), .cp1_init(cp1_init), .h1_init(h1_init), .level_init(level_init),
    .offset_init(offset_init), .en(lms_en_c), .freeze(lms_freeze_c),
    .en_cm1(en_cm1), .en_cp1(en_cp1), .en_h1(en_h1), .en_level(en_level),
    .en_offset(en_offset), .gear(lms_gear_c), .in_valid(rx_valid), .d(rx_data), .err(rx_err),
    .cm1(cm1), .cp1(cp1), .h1(h1), .level(level), .offset(offset), .err_level(err_level),
    .moved(lms_moved), .upd_count(lms_upd_count)
  );

  // ---- calibration ----
  logic        cal_busy, cal_done;
  logic [27:0] cal_oor;
  logic        reg_cal;                     // CMD cal_start taken this cycle
  logic        cal_by_reg;                  // the last calibration was the register's
  logic [4:0]  hold_n;                      // hold cycles left after busy fell
  logic [2:0]  cal_first, cal_last;         // the range offset_cal takes at its start
  assign reg_cal   = cal_start_r & ~seq_cal_start & (seq_state != S_WAIT) &
                     (seq_state != S_CAL);
  assign cal_first = reg_cal ? thr_first : 3'd1;
  assign cal_last  = reg_cal ? thr_last  : 3'd7;
  always_ff @(posedge clk_core or negedge rst_core_n)
    if (!rst_core_n) begin
      cal_by_reg <= 1'b0;
      hold_n     <= 5'd0;
    end else begin
      if (seq_cal_start)  cal_by_reg <= 1'b0;
      else if (reg_cal)   cal_by_reg <= 1'b1;
      if (cal_busy)            hold_n <= 5'(CAL_HOLD_TAIL);
      else if (hold_n != 5'd0) hold_n <= hold_n - 5'd1;
    end
  assign cal_hold = cal_busy | (hold_n != 5'd0);

  offset_cal u_cal (
    .clk(clk_core), .rst_n(rst_core_n), .start(seq_cal_start | reg_cal),
    .thr_first(cal_first), .thr_last(cal_last), .sym(sym), .sym_valid(sym_valid),
    .cal(cal), .cal_thr(cal_thr), .trim(trim), .cal_busy(cal_busy), .cal_done(cal_done),
    .cal_oor(cal_oor)
  );

  // ---- checker ----
  prbs_chk u_chk (
    .clk(clk_core), .rst_n(rst_core_n), .en(chk_en & (manual | seq_chk_en)), .sel(chk_sel),
    .in_valid(rx_valid), .hold(cal_hold), .din(rx_data),
    .locked(chk_locked), .err_count(chk_errors), .bit_count(chk_bits),
    .relock_count(chk_relocks)
  );

  // ---- sequencer ----
  seq u_seq (
    .clk(clk_core), .rst_n(rst_core_n), .start(seq_start), .auto(seq_auto),
    .to_wait(to_wait), .to_cal(to_cal), .to_train(to_train), .to_lock(to_lock),
    .cal_done(cal_done), .cal_oor_any(|cal_oor), .chk_locked(chk_locked),
    .hold(cal_hold & cal_by_reg),
    .cal_start(seq_cal_start), .adapt_en(seq_adapt_en), .gear(seq_gear), .freeze(seq_freeze),
    .load_taps(seq_load), .chk_en(seq_chk_en), .mission(seq_mission), .state(seq_state),
    .flag_to_cal(flag_to_cal), .flag_cal_oor(flag_cal_oor), .flag_to_train(flag_to_train),
    .flag_to_lock(flag_to_lock), .flag_lol(flag_lol), .flag_done(flag_done)
  );

  // ---- eye scan ----
  logic        scan_busy, scan_done;
  logic [31:0] scan_bits, scan_mismatches;
  eye_scan u_scan (
    .clk(clk_core), .rst_n(rst_core_n), .start(scan_start), .voff(scan_voff),
    .side(scan_side), .n_bits(scan_n_bits), .mask(32'hFFFF_FFFF), .in_valid(rx_valid),
    .z(z), .d(rx_data), .bits(scan_bits), .mismatches(scan_mismatches), .busy(scan_busy),
    .done(scan_done)
  );

  // ---- registers ----
  regs u_regs (
    .pclk(clk_core), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .soft_rst(soft_rst), .tap_load(tap_load), .cal_start(cal_start_r), .scan_start(scan_start),
    .gen_inj_err(gen_inj_err), .seq_start(seq_start),
    .seq_auto(seq_auto), .to_cal(to_cal), .to_train(to_train), .to_lock(to_lock),
    .cm1_init(cm1_init), .cp1_init(cp1_init), .h1_init(h1_init), .level_init(level_init),
    .offset_init(offset_init), .lms_en(lms_en), .lms_freeze(lms_freeze), .lms_gear(lms_gear),
    .en_cm1(en_cm1), .en_cp1(en_cp1), .en_h1(en_h1), .en_level(en_level),
    .en_offset(en_offset), .chk_en(chk_en), .chk_sel(chk_sel), .gen_en(gen_en),
    .gen_sel(gen_sel), .lpbk_en(lpbk_en), .scan_voff(scan_voff), .scan_side(scan_side),
    .scan_n_bits(scan_n_bits), .thr_first(thr_first), .thr_last(thr_last), .to_wait(to_wait),
    .cm1(cm1), .cp1(cp1), .h1(h1), .level(level), .offset(offset),
    .cal_busy(cal_busy), .cal_done(cal_done), .cal_oor(cal_oor), .trim(trim),
    .scan_busy(scan_busy), .scan_done(scan_done), .scan_bits(scan_bits),
    .scan_mismatches(scan_mismatches), .chk_locked(chk_locked), .chk_errors(chk_errors),
    .chk_bits(chk_bits), .chk_relocks(chk_relocks), .seq_state(seq_state),
    .flag_to_cal(flag_to_cal), .flag_to_train(flag_to_train), .flag_to_lock(flag_to_lock),
    .flag_cal_oor(flag_cal_oor), .flag_done(flag_done)
  );
endmodule
