// rx_core: first cut of the logic top. Comparator outputs -> deserialiser -> thermometer
// decode -> 3-tap FFE -> 1-tap DFE -> 32 decisions a clk_core cycle, with the PRBS checker on
// the decisions. Taps are ports in this cut (the lane sets them from a least-squares fit to its
// training window); the register block and sign-sign LMS come next.
//
// Clocks: ck_ph[3:0] at 4 GHz drive rx_deser only; everything else runs on clk_core =
// ck_ph[0] / 8, brought out as rx_clk. rx_data, rx_valid and the checker's outputs are
// synchronous to rx_clk; the taps, chk_en and chk_sel are sampled on it (quasi-static).
// Resets (design review F8): por_n (power-on) alone clears the clock divider, so rx_clk runs
// whenever por_n is high, through a soft reset. rst_n is the soft reset: it clears the data
// path and the checker (asynchronous assert, released after two rx_clk edges) and never
// stops rx_clk, so a register block on pclk = rx_clk stays reachable while it is low. por_n
// low also holds the soft reset.
// Latency on clk_core: deserialiser word register -> FFE input register (1) -> FFE output (2)
// -> DFE decision (3): FFE input to decision is 3 cycles, 96 symbols.
// rx_data bit i is symbol 32n+i, bit 0 the earliest.
module rx_core (
  input  logic [3:0]          ck_ph,
  input  logic                por_n,        // power-on reset: clock divider and all
  input  logic                rst_n,        // soft reset: everything but the clock divider
  input  logic [27:0]         q,            // slice k comparator j at q[7k+j-1]
  input  logic signed [5:0]   cm1,          // FFE pre-cursor tap c-1
  input  logic signed [5:0]   cp1,          // FFE post-cursor tap c+1
  input  logic signed [7:0]   h1,           // DFE tap
  input  logic [9:0]          level,        // DFE data level (error slicer)
  input  logic                chk_en,       // 0 holds the checker clear
  input  logic [2:0]          chk_sel,      // checker polynomial (prbs_chk), 0 = PRBS7
  output logic                rx_clk,       // clk_core
  output logic [31:0]         rx_data,
  output logic                rx_valid,
  output logic [31:0]         rx_err,       // DFE error signs of rx_data (1 = negative)
  output logic                chk_locked,
  output logic [31:0]         chk_errors,
  output logic [31:0]         chk_bits,
  output logic [15:0]         chk_relocks
);
  logic         clk_core;
  logic [223:0] sym;
  logic         sym_valid;

  logic rst_any_n;                          // soft reset, also held by the power-on reset
  assign rst_any_n = rst_n & por_n;

  rx_deser u_deser (
    .ck_ph(ck_ph), .por_n(por_n), .rst_n(rst_any_n), .q(q),
    .clk_core(clk_core), .sym(sym), .sym_valid(sym_valid)
  );
  assign rx_clk = clk_core;

  // clk_core-domain reset. rst_n is caught by rc0 (asynchronous clear: a pulse of any length
  // counts) and synchronised by rst_core_n, so the soft reset asserts and releases on rx_clk
  // edges and rx_data, rx_valid and the checker's outputs move only on rx_clk's rising edge.
  // Only por_n clears them asynchronously (at power-on, when rx_clk is not yet running).
  logic rc0, rst_core_n;
  always_ff @(posedge clk_core or negedge rst_any_n)
    if (!rst_any_n) rc0 <= 1'b0;
    else            rc0 <= 1'b1;
  always_ff @(posedge clk_core or negedge por_n)
    if (!por_n) rst_core_n <= 1'b0;
    else        rst_core_n <= rc0;

  logic [95:0] cnt;
  thermo_decode u_dec (.therm(sym), .cnt(cnt));

  logic [351:0] y;
  logic         y_valid;
  ffe u_ffe (
    .clk(clk_core), .rst_n(rst_core_n), .in_valid(sym_valid & rst_core_n), .c_in(cnt),
    .cm1(cm1), .cp1(cp1), .y(y), .y_valid(y_valid)
  );

  dfe u_dfe (
    .clk(clk_core), .rst_n(rst_core_n), .in_valid(y_valid), .y(y), .h1(h1), .level(level),
    .d(rx_data), .err(rx_err), .out_valid(rx_valid)
  );

  prbs_chk u_chk (
    .clk(clk_core), .rst_n(rst_core_n), .en(chk_en), .sel(chk_sel),
    .in_valid(rx_valid), .din(rx_data),
    .locked(chk_locked), .err_count(chk_errors), .bit_count(chk_bits),
    .relock_count(chk_relocks)
  );
endmodule
