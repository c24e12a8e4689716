// seq: bring-up sequencer on clk_core. RESET -> WAIT -> CAL -> TRAIN -> LOCK -> MISSION, every
// step bounded by a count of clk_core cycles (never a time in seconds); a time-out lands in FAIL.
//
// state[2:0]  0 RESET    idle after rst_n; leaves on start, or by itself when auto = 1
//             6 WAIT     start-up wait: the CTLE's offset loop settles before calibration
//             1 CAL      cal_start in its first cycle; waits for cal_done
//             2 TRAIN    sslms adapts (fast gear, then slow gear); fixed length
//             3 LOCK     checker enabled; waits for LOCK_HOLD cycles of chk_locked in a row
//             4 MISSION  mission = 1; adaptation continues at GEAR_MISSION
//             5 FAIL     after a time-out; quiet until the next start (auto does not restart)
//             (7 is never reached; the next-state logic sends it to FAIL)
//
// Counts. n is the number of cycles already spent in the current step (0 in its first cycle);
// a step entered at cycle t occupies cycles t, t+1, ...; to_x = 0 acts as to_x = 1, but for
// to_wait.
//   WAIT     exactly to_wait cycles, then CAL; to_wait = 0: no WAIT (RESET -> CAL). to_wait is
//            read every cycle, so a write that lowers it below n ends the wait next cycle.
//            Why: at power-up the CTLE's offset-loop filter cap (Cx) is empty and the loop
//            settles in tens of microseconds (benches/decks/ctle_startup.sp: 1 % at 157 us at
//            ss on a die with 3 sigma of open-loop offset); a calibration or a training run
//            before that would trim and train against an offset that then moves. regs's reset
//            value of to_wait (100,000 cycles, 200 us) covers ss.
//   CAL      cal_done is accepted for n >= 1 (in n = 0, the cal_start cycle, a cal_done still
//            high from an earlier calibration is ignored). cal_done at n -> TRAIN from n + 1.
//            No cal_done by n = to_cal - 1 -> FAIL from n = to_cal (CAL lasts to_cal cycles),
//            flag_to_cal. cal_done in the last cycle wins over the time-out. cal_oor_any, read
//            in the cycle cal_done is accepted, sets flag_cal_oor and training goes on (an
//            out-of-range comparator keeps its end-of-range trim; the checker's lock judges
//            the lane; the host sees the flag).
//   TRAIN    exactly to_train cycles: load_taps in n = 0 (with adapt_en already 1: sslms's load
//            copies the initial taps, adaptation starts from them), gear = GEAR_FAST for
//            n < floor(to_train / 2), GEAR_SLOW for the rest; then LOCK. TRAIN cannot time out
//            (sslms has no convergence handshake): flag_to_train is always 0.
//   LOCK     r = consecutive cycles of chk_locked = 1 up to and including this one. r =
//            LOCK_HOLD -> MISSION next cycle (prbs_chk sets locked on the first non-zero word it
//            copies, so one locked cycle proves nothing; LOCK_HOLD words in a row without a
//            relock do). Else at n = to_lock - 1 -> FAIL from n = to_lock, flag_to_lock.
//   MISSION  chk_locked = 0 in any cycle -> flag_lol and back to LOCK next cycle (a new to_lock
//            window, chk_en stays 1 so the checker relocks by itself and keeps its counts).
//   hold     in TRAIN, LOCK and MISSION: the cycle does not count. state, n, r and every output
//            stay as they are (no time-out, no step, no loss of lock). rx_core raises it while a
//            calibration that the host started (CMD cal_start) runs, and for the pipeline's
//            latency after it (its words are not data). Ignored in RESET, WAIT, CAL and FAIL.
//   start    (re)starts the sequence, with chk_en = 0 and every flag cleared; priority over
//            every other input. From RESET or WAIT -> WAIT (n = 0; to_wait = 0: CAL); from any
//            other state -> CAL next cycle (the front end has settled: WAIT came first). It is
//            a pulse: a start held high restarts every cycle.
//   auto     read in RESET only: auto = 1 there -> WAIT next cycle (as a start).
//
// Outputs, all registered (each moves with state on the same clk_core edge):
//   state          RESET  WAIT  CAL  TRAIN            LOCK          MISSION       FAIL
//   adapt_en       0      0     0    1                1             1             0
//   freeze         1      1     1    0                0             0             1
//   gear           FAST   FAST  FAST FAST, then SLOW  GEAR_MISSION  GEAR_MISSION  FAST
//   mission        0      0     0    0                0             1             0
//   chk_en         0      0     0    0                1             1             held (1 after LOCK)
//   cal_start      pulse in the first cycle of CAL;  load_taps: pulse in the first cycle of TRAIN
//   chk_en is 0 from the first cycle of WAIT or CAL after a start and 1 from the first cycle of
//   LOCK until the next start or rst_n, so the checker starts clean at LOCK and, in FAIL after a
//   lock time-out, keeps counting for the host.
// Flags (sticky; cleared by rst_n and by every start), each 1 from the first cycle of the state
// the event leads to: flag_to_cal (CAL time-out), flag_cal_oor (cal_done with cal_oor_any),
// flag_to_train (always 0), flag_to_lock (LOCK time-out, first entry or after a loss of lock),
// flag_lol (loss of lock in MISSION), flag_done (MISSION reached in this run; stays set after a
// later loss of lock or lock time-out, which have their own flags).
//
// Parameters: GEAR_FAST (default 0), GEAR_SLOW (2), GEAR_MISSION (3: the finest gear, design
// review R3); sslms's gear g steps 2^-(6+2g) of a tap LSB a sign. LOCK_HOLD (1..255, default 8).
// Latency: an input in cycle t moves state and outputs at the clk_core edge ending cycle t.
// Reset: rst_n clears asynchronously (as the other clk_core blocks; rx_core synchronises it).
module seq #(
  parameter logic [1:0] GEAR_FAST    = 2'd0,
  parameter logic [1:0] GEAR_SLOW    = 2'd2,
  parameter logic [1:0] GEAR_MISSION = 2'd3,
  parameter int         LOCK_HOLD    = 8
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,          // pulse: (re)start the sequence from CAL
  /* verilator lint_off SYMRSVDWORD */ // the port name auto is fixed; C++'s keyword, not SV's
  input  logic        auto,           // 1: leave RESET by itself
  /* verilator lint_on SYMRSVDWORD */
  input  logic [23:0] to_wait,        // start-up wait, cycles (0: none)
  input  logic [23:0] to_cal,         // CAL time-out, cycles
  input  logic [23:0] to_train,       // TRAIN length, cycles
  input  logic [23:0] to_lock,        // LOCK time-out, cycles
  input  logic        cal_done,       // offset_cal finished (level or pulse)
  input  logic        cal_oor_any,    // some comparator's trim ran out of range
  input  logic        chk_locked,     // prbs_chk locked
  input  logic        hold,           // TRAIN, LOCK, MISSION: this cycle does not count
  output logic        cal_start,      // pulse to offset_cal
  output logic        adapt_en,       // sslms en
  output logic [1:0]  gear,           // sslms gear
  output logic        freeze,         // sslms freeze (holds every tap)
  output logic        load_taps,      // sslms load (pulse at TRAIN entry)
  output logic        chk_en,         // prbs_chk en
  output logic        mission,
  output logic [2:0]  state,
  output logic        flag_to_cal,
  output logic        flag_cal_oor,
  output logic        flag_to_train,
  output logic        flag_to_lock,
  output logic        flag_lol,
  output logic        flag_done
);
  localparam logic [2:0] S_RESET = 3'd0, S_CAL = 3'd1, S_TRAIN = 3'd2, S_LOCK = 3'd3,
                         S_MISSION = 3'd4, S_FAIL = 3'd5, S_WAIT = 3'd6;
  localparam logic [7:0] HOLD = 8'(LOCK_HOLD);

  logic [23:0] n;                     // cycles already spent in the step
  logic [7:0]  r;                     // LOCK: consecutive locked cycles before this one

  logic [2:0]  ns;                    // next state
  logic        enter;                 // the next cycle is the first of a step
  logic [23:0] nn;
  logic [7:0]  nr;

  // last cycle of a step of length to (to = 0 acts as 1): n + 1 >= to
  function automatic logic last(input logic [23:0] cnt, input logic [23:0] to);
    return ({1'b0, cnt} + 25'd1) >= {1'b0, to};
  endfunction

  always_comb begin
    logic locked_run, counted, held;
    locked_run = chk_locked && ((r + 8'd1) >= HOLD);
    held = hold && (state == S_TRAIN || state == S_LOCK || state == S_MISSION);
    ns = state;
    case (state)
      S_RESET:   if (auto) ns = (to_wait == 24'd0) ? S_CAL : S_WAIT;
      S_WAIT:    if (({1'b0, n} + 25'd1) >= {1'b0, to_wait}) ns = S_CAL;
      S_CAL:     if (cal_done && n != 24'd0) ns = S_TRAIN;
                 else if (last(n, to_cal))   ns = S_FAIL;
      S_TRAIN:   if (last(n, to_train))      ns = S_LOCK;
      S_LOCK:    if (locked_run)             ns = S_MISSION;
                 else if (last(n, to_lock))  ns = S_FAIL;
      S_MISSION: if (!chk_locked)            ns = S_LOCK;
      S_FAIL:    ns = S_FAIL;
      default:   ns = S_FAIL;
    endcase
    if (held) ns = state;
    // start: from RESET or WAIT through the wait (to_wait = 0: none), else straight to CAL
    if (start)
      ns = ((state == S_RESET || state == S_WAIT) && to_wait != 24'd0) ? S_WAIT : S_CAL;
    enter = start || (ns != state);
    counted = ns == S_WAIT || ns == S_CAL || ns == S_TRAIN || ns == S_LOCK;
    if (held && !start) begin
      nn = n;
      nr = r;
    end else begin
      nn = (enter || !counted) ? 24'd0 : n + 24'd1;
      nr = (!enter && ns == S_LOCK && chk_locked && r != 8'hFF) ? r + 8'd1 : 8'd0;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state         <= S_RESET;
      n             <= 24'd0;
      r             <= 8'd0;
      cal_start     <= 1'b0;
      load_taps     <= 1'b0;
      adapt_en      <= 1'b0;
      freeze        <= 1'b1;
      gear          <= GEAR_FAST;
      mission       <= 1'b0;
      chk_en        <= 1'b0;
      flag_to_cal   <= 1'b0;
      flag_cal_oor  <= 1'b0;
      flag_to_lock  <= 1'b0;
      flag_lol      <= 1'b0;
      flag_done     <= 1'b0;
    end else begin
      state     <= ns;
      n         <= nn;
      r         <= nr;
      cal_start <= enter && ns == S_CAL;
      load_taps <= enter && ns == S_TRAIN;
      adapt_en  <= ns == S_TRAIN || ns == S_LOCK || ns == S_MISSION;
      freeze    <= !(ns == S_TRAIN || ns == S_LOCK || ns == S_MISSION);
      if (ns == S_TRAIN)
        gear <= (nn < {1'b0, to_train[23:1]}) ? GEAR_FAST : GEAR_SLOW;
      else if (ns == S_LOCK || ns == S_MISSION)
        gear <= GEAR_MISSION;
      else
        gear <= GEAR_FAST;
      mission <= ns == S_MISSION;
      if (enter && (ns == S_WAIT || ns == S_CAL)) begin   // a start lands in one of these
        chk_en       <= 1'b0;
        flag_to_cal  <= 1'b0;
        flag_cal_oor <= 1'b0;
        flag_to_lock <= 1'b0;
        flag_lol     <= 1'b0;
        flag_done    <= 1'b0;
      end else begin
        if (ns == S_LOCK) chk_en <= 1'b1;
        if (state == S_CAL && ns == S_FAIL) flag_to_cal <= 1'b1;
        if (state == S_CAL && ns == S_TRAIN && cal_oor_any) flag_cal_oor <= 1'b1;
        if (state == S_LOCK && ns == S_FAIL) flag_to_lock <= 1'b1;
        if (state == S_MISSION && ns == S_LOCK) flag_lol <= 1'b1;
        if (ns == S_MISSION) flag_done <= 1'b1;
      end
    end

  assign flag_to_train = 1'b0;        // TRAIN is a fixed length: it cannot time out
endmodule
