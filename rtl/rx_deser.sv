// rx_deser: the four 4 GHz comparator slices into one 32-symbol word per clk_core cycle.
//
// Timing (architecture, "Timing of one slice"): ck_ph[k] lags ck_ph[0] by k x 62.5 ps (1 UI).
// Slice k holds symbol 4m+k at the falling edge of ck_ph[k]; its comparators' q is valid from
// about 90 ps to 300 ps after that edge. Each slice is captured on the rising edge of
// ck_ph[(k+1) mod 4], 187.5 ps after its hold edge (97.5 ps after the window opens, 112.5 ps
// before it closes). Slices 0..2 are then moved into the ck_ph[0] domain (187.5, 125 and 62.5 ps
// of flop-to-flop time); slice 3 is already captured on ck_ph[0].
//
// Demux: each ck_ph[0] edge shifts one 4-symbol group into an 8-group shift register; every
// 8th edge (cnt == 7) it is copied into a hold register that stays still for 2 ns. clk_core is
// cnt[2] (ck_ph[0] divided by 8); its rising edge comes 4 ck_ph[0] edges (1 ns) after each hold
// load, so the clk_core capture has 1 ns of setup and 1 ns of hold.
//
// Word format: symbol i of the word (i = 0..31, 0 the earliest) is sym[7i+6:7i]; its bit j-1 is
// comparator j. The word boundary is fixed by reset release: the first group shifted after
// rst_n is synchronised is symbol 0 of a word (see tb/lane_replay for the exact drive timing).
module rx_deser (
  input  logic [3:0]   ck_ph,      // four 4 GHz phases, 50 % duty
  input  logic         rst_n,      // asynchronous assert, released in step with ck_ph[0]
  input  logic [27:0]  q,          // slice k comparator j (1..7) at q[7k+j-1]
  output logic         clk_core,   // ck_ph[0] / 8, 500 MHz
  output logic [223:0] sym,        // 32 symbols x 7 b, synchronous to clk_core
  output logic         sym_valid   // sym holds a complete word taken after reset
);
  // Reset release synchronised to ck_ph[0]: two flops against metastability.
  logic rs1, rs2;
  always_ff @(posedge ck_ph[0] or negedge rst_n)
    if (!rst_n) {rs2, rs1} <= 2'b00;
    else        {rs2, rs1} <= {rs1, 1'b1};

  // Stage A: each slice captured inside its own valid window.
  logic [6:0] qa0, qa1, qa2, qa3;
  always_ff @(posedge ck_ph[1]) qa0 <= q[6:0];
  always_ff @(posedge ck_ph[2]) qa1 <= q[13:7];
  always_ff @(posedge ck_ph[3]) qa2 <= q[20:14];
  always_ff @(posedge ck_ph[0]) qa3 <= q[27:21];

  // Stage B: slices 0..2 into the ck_ph[0] domain; after the same edge qa3 holds the same group.
  logic [6:0] qb0, qb1, qb2;
  always_ff @(posedge ck_ph[0]) begin
    qb0 <= qa0;
    qb1 <= qa1;
    qb2 <= qa2;
  end
  logic [27:0] grp;                // symbols 4m..4m+3, earliest in the low bits
  assign grp = {qa3, qb2, qb1, qb0};

  // 1:8 demux at 4 GHz: the newest group enters at the top, so the oldest ends at bit 0.
  logic [223:0] sh, hold;
  logic [2:0]   cnt;
  logic         filled, hold_valid;
  always_ff @(posedge ck_ph[0]) sh <= {grp, sh[223:28]};

  always_ff @(posedge ck_ph[0] or negedge rst_n)
    if (!rst_n) begin
      cnt        <= 3'd0;
      filled     <= 1'b0;
      hold_valid <= 1'b0;
    end else if (rs2) begin
      cnt <= cnt + 3'd1;
      if (cnt == 3'd7) begin
        filled     <= 1'b1;
        hold_valid <= filled;      // the first 8 groups after reset may be partial
      end
    end

  always_ff @(posedge ck_ph[0])
    if (rs2 && cnt == 3'd7) hold <= sh;

  assign clk_core = cnt[2];

  // Hand-off: hold has been still for 1 ns at each clk_core rising edge.
  always_ff @(posedge clk_core or negedge rst_n)
    if (!rst_n) sym_valid <= 1'b0;
    else        sym_valid <= hold_valid;
  always_ff @(posedge clk_core) sym <= hold;
endmodule
