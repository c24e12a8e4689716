// regs: APB3 register block of the receiver's logic, on pclk = rx_clk (clk_core, 500 MHz).
//
// Controls are plain output ports, status plain input ports; no parameters.
// APB3 (AMBA 3 APB): zero wait states (pready = 1). paddr is a byte address; registers sit at
// word addresses (paddr[1:0] = 0); any other address is unmapped.
//   Write  a write takes effect on the rising edge that ends its access phase (psel & penable
//          & pwrite) when pslverr is 0; a pulse field is then high for exactly the next pclk
//          cycle (one cycle, then it clears by itself).
//   Read   prdata is registered: it is loaded on the rising edge that ends the setup phase
//          (psel & ~penable), so a read returns the status as sampled on that edge, and it
//          holds through the access phase; it returns to 0 on the edge that ends the access.
//          Reads of CMD (pulse fields) and of unmapped addresses return 0; unused bits read 0.
//   Error  pslverr = 1 in the access phase (combinational from paddr, pwrite) of
//          - a read or a write of an unmapped address (every address not in the table,
//            including those with paddr[1:0] != 0),
//          - a write to a read-only register (ID and every status register).
//          An errored write changes nothing: no field, no pulse.
//   Reset  presetn (asynchronous assert; its release must be synchronous to pclk, e.g. through a
//          two-flop synchroniser like rx_core's) loads the reset values below. The block is not cleared
//          by the soft reset it requests (soft_rst): tie presetn to the power-on reset so that
//          the settings survive a soft reset, and seq_auto reruns the sequence with them.
// Signed fields (s) are two's complement in their bits, not sign-extended on a read.
// Latency: a control field changes on the rising edge that ends its write's access phase (a
//          pulse is high for the cycle after it); a status input is sampled into prdata on the
//          edge that ends a read's setup phase; no other delay.
//
// Register map (A = access: RW read/write, RO read-only (a write is pslverr), WP write pulse
// (reads 0); reset value of the whole word):
//
// | Addr | Name        | A  | Bits    | Field (port)                          | Reset      |
// |------|-------------|----|---------|---------------------------------------|------------|
// | 0x00 | ID          | RO | [31:0]  | 0x5456_0102: "TV", map version 1.2     | 0x54560102 |
// | 0x04 | SCRATCH     | RW | [31:0]  | scratch (no port)                     | 0x00000000 |
// | 0x08 | CMD         | WP | [0]     | soft_rst: soft reset request          | 0x00000000 |
// |      |             |    | [1]     | tap_load: copy *_init into the taps   |            |
// |      |             |    | [2]     | cal_start: start offset_cal (CAL_CTRL |            |
// |      |             |    |         | range; ignored in seq's WAIT, CAL)    |            |
// |      |             |    | [3]     | scan_start: start eye_scan            |            |
// |      |             |    | [4]     | gen_inj_err: prbs_gen flips one bit   |            |
// |      |             |    | [5]     | seq_start: (re)start the sequence     |            |
// | 0x0C | SEQ_CTRL    | RW | [0]     | seq_auto: run the sequence after reset| 0x00000001 |
// | 0x10 | TO_CAL      | RW | [23:0]  | to_cal: cal time-out, clk_core cycles | 0x00001000 |
// | 0x14 | TO_TRAIN    | RW | [23:0]  | to_train: training length, cycles     | 0x00000800 |
// | 0x18 | TO_LOCK     | RW | [23:0]  | to_lock: lock time-out, cycles        | 0x00000100 |
// | 0x1C | TAP_INIT0   | RW | [5:0]   | cm1_init s                            | 0x00000000 |
// |      |             |    | [13:8]  | cp1_init s                            |            |
// |      |             |    | [23:16] | h1_init s                             |            |
// | 0x20 | TAP_INIT1   | RW | [9:0]   | level_init (unsigned), reset 64       | 0x00000040 |
// |      |             |    | [23:16] | offset_init s                         |            |
// | 0x24 | LMS_CTRL    | RW | [0]     | lms_en: adaptation allowed, reset 1   | 0x00001D01 |
// |      |             |    | [1]     | lms_freeze: hold every tap            |            |
// |      |             |    | [5:4]   | lms_gear: step gear                   |            |
// |      |             |    | [8]     | en_cm1, reset 1                       |            |
// |      |             |    | [9]     | en_cp1, reset 0 (see below)           |            |
// |      |             |    | [10]    | en_h1, reset 1                        |            |
// |      |             |    | [11]    | en_level, reset 1                     |            |
// |      |             |    | [12]    | en_offset, reset 1                    |            |
// | 0x28 | PRBS_CTRL   | RW | [0]     | chk_en: checker on, reset 1           | 0x00000001 |
// |      |             |    | [6:4]   | chk_sel: checker polynomial (0 PRBS7) |            |
// |      |             |    | [8]     | gen_en: prbs_gen on                   |            |
// |      |             |    | [14:12] | gen_sel: generator pattern            |            |
// |      |             |    | [16]    | lpbk_en: near-end loopback (prbs_gen  |            |
// |      |             |    |         | into the decoder input)               |            |
// | 0x2C | SCAN_CTRL   | RW | [11:0]  | scan_voff s: threshold offset, z units| 0x00000000 |
// |      |             |    | [16]    | scan_side: 0 ones' rail, 1 zeros'     |            |
// | 0x30 | SCAN_NBITS  | RW | [31:0]  | scan_n_bits: symbols to compare       | 0x00100000 |
// | 0x34 | CAL_CTRL    | RW | [2:0]   | thr_first: cal_start's first threshold| 0x00000701 |
// |      |             |    | [10:8]  | thr_last: cal_start's last threshold  |            |
// | 0x38 | TO_WAIT     | RW | [23:0]  | to_wait: start-up wait, cycles        | 0x000186A0 |
// | 0x40 | TAPS0       | RO | [5:0]   | cm1 s (current taps, from sslms)      | -          |
// |      |             |    | [13:8]  | cp1 s                                 |            |
// |      |             |    | [23:16] | h1 s                                  |            |
// | 0x44 | TAPS1       | RO | [9:0]   | level                                 | -          |
// |      |             |    | [23:16] | offset s                              |            |
// | 0x48 | CAL_STATUS  | RO | [0]     | cal_busy                              | -          |
// |      |             |    | [1]     | cal_done                              |            |
// | 0x4C | CAL_OOR     | RO | [27:0]  | cal_oor: comparator i's trim saturated| -          |
// | 0x50 | SCAN_STATUS | RO | [0]     | scan_busy                             | -          |
// |      |             |    | [1]     | scan_done                             |            |
// | 0x54 | SCAN_BITS   | RO | [31:0]  | scan_bits: symbols compared so far    | -          |
// | 0x58 | SCAN_MISM   | RO | [31:0]  | scan_mismatches                       | -          |
// | 0x5C | CHK_STATUS  | RO | [0]     | chk_locked                            | -          |
// | 0x60 | CHK_ERRORS  | RO | [31:0]  | chk_errors                            | -          |
// | 0x64 | CHK_BITS    | RO | [31:0]  | chk_bits                              | -          |
// | 0x68 | CHK_RELOCKS | RO | [15:0]  | chk_relocks                           | -          |
// | 0x6C | SEQ_STATUS  | RO | [2:0]   | seq_state (encoding: seq.sv)          | -          |
// |      |             |    | [8]     | flag_to_cal: cal time-out             |            |
// |      |             |    | [9]     | flag_to_train: train time-out         |            |
// |      |             |    | [10]    | flag_to_lock: lock time-out           |            |
// |      |             |    | [11]    | flag_cal_oor: cal out of range        |            |
// |      |             |    | [12]    | flag_done: sequence done              |            |
// | 0x80 | TRIM0       | RO | [31:0]  | trim[31:0] (offset_cal trim readback) | -          |
// | 0x84 | TRIM1       | RO | [31:0]  | trim[63:32]                           | -          |
// | 0x88 | TRIM2       | RO | [31:0]  | trim[95:64]                           | -          |
// | 0x8C | TRIM3       | RO | [31:0]  | trim[127:96]                          | -          |
// | 0x90 | TRIM4       | RO | [31:0]  | trim[159:128]                         | -          |
// | 0x94 | TRIM5       | RO | [7:0]   | trim[167:160]                         | -          |
// Every other address (0x3C, 0x70..0x7C, 0x98..0xFF and paddr[1:0] != 0) is unmapped.
// trim: comparator i = 7k + j - 1 (slice k, comparator j) at trim[6i+5:6i] = {ts, t4..t0}.
// Reset values: seq_auto 1 (the lane calibrates and trains itself after reset), chk_en 1 with
// chk_sel 0 (PRBS7), lms_en and the per-tap enables 1 but en_cp1 0 (seq gates the
// adaptation), level_init 64 = 16 x 4 (c0 = 16 times the mean |x| = 4 of codes spread over 0..7),
// time-outs as the architecture budgets them: 4096 cycles for cal (offset_cal takes 294 over the
// whole range), 2048 words (65,536 UI) of training, 256 cycles to lock; scan_n_bits 2^20.
// CAL_CTRL: the thresholds that a calibration started by CMD cal_start searches, offset_cal's
// thr_first..thr_last, taken at its start: 1 <= thr_first <= thr_last <= 7 calibrates those
// (42 cycles each), leaving every other comparator's trim and cal_oor bit as it is; any other
// pair (0/0, a reversed range) calibrates the whole range 1..7. Reset 1/7: the whole range.
// seq's own calibration (bring-up, seq_start) always covers 1..7, whatever CAL_CTRL holds: a
// soft reset clears every trim, so a narrower range there would leave comparators untrimmed
// (design review H1).
// CMD cal_start (rx_core): taken in any seq state but WAIT and CAL (seq's calibration owns
// offset_cal there; the pulse is dropped). While that calibration runs, and for 16 cycles after
// (the words still in the pipeline), sslms is frozen, prbs_chk skips the words (a locked checker
// steps over them and stays in phase), and seq's counts hold (TRAIN, LOCK, MISSION): a
// recalibration in MISSION counts no error and no relock, and seq stays in MISSION (H2). The
// data words of that time are lost to the host: calibration levels, not data.
// TO_WAIT: seq's start-up wait after reset, before calibration (rtl/seq.sv WAIT): the CTLE's
// offset loop starts from an empty filter cap at power-up. Reset 100,000 cycles (200 us): at ss
// a die with 3 sigma of open-loop offset is within 1 % of its settled offset at 157 us, 10 % at
// 81 us (benches/decks/ctle_startup.sp), so 200 us leaves 0.03 mV. 0 skips the wait.
// Map version 1.2 (ID) adds TO_WAIT to version 1.1 (1.1 added CAL_CTRL to 1.0).
// en_cp1 resets to 0: with the DFE's h1 on the first post-cursor, the FFE's c+1 is redundant
// (on d(k-1) the two take equal and opposite steps; on d(k-2), sslms's regressor, c+1 runs away
// when the first post-cursor after the CTLE is negative: h1 and c+1 went to their rails on the
// link model's 16 dB codes and on the lane's, doc/failures.md "Training runs away on c+1").
// c+1 stays at cp1_init unless the host enables it.
module regs (
  // APB3 slave
  input  logic                pclk,         // = rx_clk (clk_core)
  input  logic                presetn,      // power-on reset, asynchronous assert
  input  logic                psel,
  input  logic                penable,
  input  logic                pwrite,
  input  logic [7:0]          paddr,
  input  logic [31:0]         pwdata,
  output logic [31:0]         prdata,
  output logic                pready,       // always 1 (no wait states)
  output logic                pslverr,
  // controls: pulses (one pclk cycle)
  output logic                soft_rst,     // soft reset request
  output logic                tap_load,     // sslms load: *_init -> taps
  output logic                cal_start,    // offset_cal start
  output logic                scan_start,   // eye_scan start
  output logic                gen_inj_err,  // prbs_gen inj_err
  output logic                seq_start,    // seq start
  // controls: levels
  output logic                seq_auto,
  output logic [23:0]         to_cal,
  output logic [23:0]         to_train,
  output logic [23:0]         to_lock,
  output logic signed [5:0]   cm1_init,
  output logic signed [5:0]   cp1_init,
  output logic signed [7:0]   h1_init,
  output logic [9:0]          level_init,
  output logic signed [7:0]   offset_init,
  output logic                lms_en,
  output logic                lms_freeze,
  output logic [1:0]          lms_gear,
  output logic                en_cm1,
  output logic                en_cp1,
  output logic                en_h1,
  output logic                en_level,
  output logic                en_offset,
  output logic                chk_en,
  output logic [2:0]          chk_sel,
  output logic                gen_en,
  output logic [2:0]          gen_sel,
  output logic                lpbk_en,
  output logic signed [11:0]  scan_voff,
  output logic                scan_side,
  output logic [31:0]         scan_n_bits,
  output logic [2:0]          thr_first,    // offset_cal range (CAL_CTRL)
  output logic [2:0]          thr_last,
  output logic [23:0]         to_wait,      // seq's start-up wait (TO_WAIT)
  // status
  input  logic signed [5:0]   cm1,
  input  logic signed [5:0]   cp1,
  input  logic signed [7:0]   h1,
  input  logic [9:0]          level,
  input  logic signed [7:0]   offset,
  input  logic                cal_busy,
  input  logic                cal_done,
  input  logic [27:0]         cal_oor,
  input  logic [167:0]        trim,
  input  logic                scan_busy,
  input  logic                scan_done,
  input  logic [31:0]         scan_bits,
  input  logic [31:0]         scan_mismatches,
  input  logic                chk_locked,
  input  logic [31:0]         chk_errors,
  input  logic [31:0]         chk_bits,
  input  logic [15:0]         chk_relocks,
  input  logic [2:0]          seq_state,
  input  logic                flag_to_cal,
  input  logic                flag_to_train,
  input  logic                flag_to_lock,
  input  logic                flag_cal_oor,
  input  logic                flag_done
);
  localparam logic [31:0] ID_WORD = 32'h5456_0102;

  localparam logic [7:0] A_ID = 8'h00, A_SCRATCH = 8'h04, A_CMD = 8'h08, A_SEQ_CTRL = 8'h0C,
    A_TO_CAL = 8'h10, A_TO_TRAIN = 8'h14, A_TO_LOCK = 8'h18, A_TAP_INIT0 = 8'h1C,
    A_TAP_INIT1 = 8'h20, A_LMS_CTRL = 8'h24, A_PRBS_CTRL = 8'h28, A_SCAN_CTRL = 8'h2C,
    A_SCAN_NBITS = 8'h30, A_CAL_CTRL = 8'h34, A_TO_WAIT = 8'h38, A_TAPS0 = 8'h40, A_TAPS1 = 8'h44,
    A_CAL_STATUS = 8'h48, A_CAL_OOR = 8'h4C, A_SCAN_STATUS = 8'h50, A_SCAN_BITS = 8'h54,
    A_SCAN_MISM = 8'h58, A_CHK_STATUS = 8'h5C, A_CHK_ERRORS = 8'h60, A_CHK_BITS = 8'h64,
    A_CHK_RELOCKS = 8'h68, A_SEQ_STATUS = 8'h6C, A_TRIM0 = 8'h80, A_TRIM1 = 8'h84, A_TRIM2 = 8'h88,
    A_TRIM3 = 8'h8C, A_TRIM4 = 8'h90, A_TRIM5 = 8'h94;

  logic [31:0] scratch;

  // Address decode: read data, mapped, read-only.
  logic [31:0] rdata;
  logic        mapped, ro;
  always_comb begin
    rdata  = 32'h0;
    mapped = 1'b1;
    ro     = 1'b0;
    case (paddr)
      A_ID:          begin ro = 1'b1; rdata = ID_WORD; end
      A_SCRATCH:     rdata = scratch;
      A_CMD:         rdata = 32'h0;                        // pulses read 0
      A_SEQ_CTRL:    rdata = {31'h0, seq_auto};
      A_TO_CAL:      rdata = {8'h0, to_cal};
      A_TO_TRAIN:    rdata = {8'h0, to_train};
      A_TO_LOCK:     rdata = {8'h0, to_lock};
      A_TAP_INIT0:   rdata = {8'h0, h1_init, 2'b00, cp1_init, 2'b00, cm1_init};
      A_TAP_INIT1:   rdata = {8'h0, offset_init, 6'h0, level_init};
      A_LMS_CTRL:    rdata = {19'h0, en_offset, en_level, en_h1, en_cp1, en_cm1,
                              2'b00, lms_gear, 2'b00, lms_freeze, lms_en};
      A_PRBS_CTRL:   rdata = {15'h0, lpbk_en, 1'b0, gen_sel, 3'h0, gen_en,
                              1'b0, chk_sel, 3'h0, chk_en};
      A_SCAN_CTRL:   rdata = {15'h0, scan_side, 4'h0, scan_voff};
      A_SCAN_NBITS:  rdata = scan_n_bits;
      A_CAL_CTRL:    rdata = {21'h0, thr_last, 5'h0, thr_first};
      A_TO_WAIT:     rdata = {8'h0, to_wait};
      A_TAPS0:       begin ro = 1'b1; rdata = {8'h0, h1, 2'b00, cp1, 2'b00, cm1}; end
      A_TAPS1:       begin ro = 1'b1; rdata = {8'h0, offset, 6'h0, level}; end
      A_CAL_STATUS:  begin ro = 1'b1; rdata = {30'h0, cal_done, cal_busy}; end
      A_CAL_OOR:     begin ro = 1'b1; rdata = {4'h0, cal_oor}; end
      A_SCAN_STATUS: begin ro = 1'b1; rdata = {30'h0, scan_done, scan_busy}; end
      A_SCAN_BITS:   begin ro = 1'b1; rdata = scan_bits; end
      A_SCAN_MISM:   begin ro = 1'b1; rdata = scan_mismatches; end
      A_CHK_STATUS:  begin ro = 1'b1; rdata = {31'h0, chk_locked}; end
      A_CHK_ERRORS:  begin ro = 1'b1; rdata = chk_errors; end
      A_CHK_BITS:    begin ro = 1'b1; rdata = chk_bits; end
      A_CHK_RELOCKS: begin ro = 1'b1; rdata = {16'h0, chk_relocks}; end
      A_SEQ_STATUS:  begin ro = 1'b1; rdata = {19'h0, flag_done, flag_cal_oor, flag_to_lock,
                                               flag_to_train, flag_to_cal, 5'h0, seq_state}; end
      A_TRIM0:       begin ro = 1'b1; rdata = trim[31:0]; end
      A_TRIM1:       begin ro = 1'b1; rdata = trim[63:32]; end
      A_TRIM2:       begin ro = 1'b1; rdata = trim[95:64]; end
      A_TRIM3:       begin ro = 1'b1; rdata = trim[127:96]; end
      A_TRIM4:       begin ro = 1'b1; rdata = trim[159:128]; end
      A_TRIM5:       begin ro = 1'b1; rdata = {24'h0, trim[167:160]}; end
      default:       mapped = 1'b0;
    endcase
  end

  logic err, access, wr;
  assign err     = ~mapped | (pwrite & ro);
  assign access  = psel & penable;
  assign wr      = access & pwrite & ~err;
  assign pready  = 1'b1;
  assign pslverr = access & err;

  always_ff @(posedge pclk or negedge presetn)
    if (!presetn) begin
      prdata      <= 32'h0;
      scratch     <= 32'h0;
      soft_rst    <= 1'b0;
      tap_load    <= 1'b0;
      cal_start   <= 1'b0;
      scan_start  <= 1'b0;
      gen_inj_err <= 1'b0;
      seq_start   <= 1'b0;
      seq_auto    <= 1'b1;
      to_cal      <= 24'h00_1000;   // 4096: offset_cal takes 294
      to_train    <= 24'h00_0800;   // 2048 (architecture's training budget)
      to_lock     <= 24'h00_0100;   // 256
      cm1_init    <= 6'sd0;
      cp1_init    <= 6'sd0;
      h1_init     <= 8'sd0;
      level_init  <= 10'd64;
      offset_init <= 8'sd0;
      lms_en      <= 1'b1;
      lms_freeze  <= 1'b0;
      lms_gear    <= 2'd0;
      en_cm1      <= 1'b1;
      en_cp1      <= 1'b0;          // c+1 held: h1 takes the first post-cursor
      en_h1       <= 1'b1;
      en_level    <= 1'b1;
      en_offset   <= 1'b1;
      chk_en      <= 1'b1;
      chk_sel     <= 3'd0;
      gen_en      <= 1'b0;
      gen_sel     <= 3'd0;
      lpbk_en     <= 1'b0;
      scan_voff   <= 12'sd0;
      scan_side   <= 1'b0;
      scan_n_bits <= 32'h0010_0000;
      thr_first   <= 3'd1;          // 1..7: the whole range
      thr_last    <= 3'd7;
      to_wait     <= 24'd100_000;   // 200 us: the CTLE's offset loop settled at ss
    end else begin
      // read data: loaded in the setup phase, cleared after the access phase
      if (psel & ~penable)  prdata <= (pwrite | err) ? 32'h0 : rdata;
      else if (access)      prdata <= 32'h0;

      // pulses: high for the one cycle after their write
      soft_rst    <= 1'b0;
      tap_load    <= 1'b0;
      cal_start   <= 1'b0;
      scan_start  <= 1'b0;
      gen_inj_err <= 1'b0;
      seq_start   <= 1'b0;

      if (wr)
        case (paddr)
          A_SCRATCH:    scratch <= pwdata;
          A_CMD: begin
            soft_rst    <= pwdata[0];
            tap_load    <= pwdata[1];
            cal_start   <= pwdata[2];
            scan_start  <= pwdata[3];
            gen_inj_err <= pwdata[4];
            seq_start   <= pwdata[5];
          end
          A_SEQ_CTRL:   seq_auto <= pwdata[0];
          A_TO_CAL:     to_cal   <= pwdata[23:0];
          A_TO_TRAIN:   to_train <= pwdata[23:0];
          A_TO_LOCK:    to_lock  <= pwdata[23:0];
          A_TAP_INIT0: begin
            cm1_init <= pwdata[5:0];
            cp1_init <= pwdata[13:8];
            h1_init  <= pwdata[23:16];
          end
          A_TAP_INIT1: begin
            level_init  <= pwdata[9:0];
            offset_init <= pwdata[23:16];
          end
          A_LMS_CTRL: begin
            lms_en     <= pwdata[0];
            lms_freeze <= pwdata[1];
            lms_gear   <= pwdata[5:4];
            en_cm1     <= pwdata[8];
            en_cp1     <= pwdata[9];
            en_h1      <= pwdata[10];
            en_level   <= pwdata[11];
            en_offset  <= pwdata[12];
          end
          A_PRBS_CTRL: begin
            chk_en  <= pwdata[0];
            chk_sel <= pwdata[6:4];
            gen_en  <= pwdata[8];
            gen_sel <= pwdata[14:12];
            lpbk_en <= pwdata[16];
          end
          A_SCAN_CTRL: begin
            scan_voff <= pwdata[11:0];
            scan_side <= pwdata[16];
          end
          A_SCAN_NBITS: scan_n_bits <= pwdata;
          A_CAL_CTRL: begin
            thr_first <= pwdata[2:0];
            thr_last  <= pwdata[10:8];
          end
          A_TO_WAIT:    to_wait <= pwdata[23:0];
          default: ;
        endcase
    end
endmodule
