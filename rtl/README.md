# Topvane logic

Synthesisable SystemVerilog, one module a file (no initial blocks, delays or system calls;
Yosys's built-in read_slang reads it as is). Vectors are flat; symbol i of a word sits in slice i of its
vector, and symbol 0 is the earliest in time (word bit i = symbol 32n+i).

## 1 Modules

Every module below is built, wired into rx_core and tested.

| Module | Ports | Latency |
|---|---|---|
| rx_deser (+ rx_deser_slice x 4) | ck_ph[3:0], por_n, rst_n, q[27:0] -> clk_core, sym[223:0] (32 x 7 b, comparator j at bit j-1), sym_valid | bit 0 of a word: 50 UI from its hold edge to sym |
| thermo_decode | therm[223:0] -> cnt[95:0] (32 x 3 b count of ones) | combinational |
| ffe | clk, rst_n, in_valid, c_in[95:0], cm1[5:0] s, cp1[5:0] s -> y[351:0] (32 x 11 b signed), y_valid | 2 clk_core cycles (one waits for the next word) |
| dfe | clk, rst_n, in_valid, y[351:0], h1[7:0] s, level[9:0] u, offset[7:0] s (0 if unconnected) -> d[31:0], err[31:0] (1 = negative), z[383:0] (32 x 12 b signed), out_valid | 1 clk_core cycle; h1, level, offset apply one cycle after they change |
| sslms | clk, rst_n, load, cm1_init, cp1_init, h1_init, level_init, offset_init, en, freeze, en_cm1, en_cp1, en_h1, en_level, en_offset, gear[1:0], in_valid, d[31:0], err[31:0] -> cm1[5:0] s, cp1[5:0] s, h1[7:0] s, level[9:0] u, offset[7:0] s, err_level[9:0] u (the dfe's level: level + dither while adapting), moved[4:0], upd_count[15:0] | taps change at the edge that takes the word; err_level combinational from them, en and freeze |
| prbs_gen | clk, rst_n, en, load, sel[2:0], inj_err -> word[31:0], word_valid | 1 cycle |
| prbs_chk | clk, rst_n, en (0 clears), sel[2:0] (a change while en clears the lock, no error counted), in_valid, hold (the word is skipped; locked, the register steps over it), din[31:0] -> locked, err_count[31:0], bit_count[31:0], relock_count[15:0] | counts 1 cycle after the word; err_count is the sum of two registers (the total so far and the last word's errors), so the population count and the 32-bit add are in separate stages |
| regs | APB3 slave pclk (= rx_clk), presetn, psel, penable, pwrite, paddr[7:0], pwdata[31:0] -> prdata[31:0], pready (= 1), pslverr; controls out, status in (map below) | zero wait states; a write acts on its access edge (a pulse is high the next cycle); prdata sampled on the setup edge |
| seq | clk, rst_n, start, auto, to_wait[23:0], to_cal[23:0], to_train[23:0], to_lock[23:0], cal_done, cal_oor_any, chk_locked, hold -> cal_start, adapt_en, gear[1:0], freeze, load_taps, chk_en, mission, state[2:0], flag_to_cal, flag_cal_oor, flag_to_train (always 0), flag_to_lock, flag_lol, flag_done | outputs registered: an input in cycle t acts at the edge ending t |
| offset_cal | clk, rst_n, start, thr_first[2:0], thr_last[2:0], sym[223:0], sym_valid -> cal, cal_thr[2:0], trim[167:0], cal_busy, cal_done, cal_oor[27:0] | TRIM_W (SETTLE + 1 + N_AVG) = 42 cycles a threshold from start to cal_done (sym_valid always 1): 294 for the whole range 1..7 |
| eye_scan | clk, rst_n, start, voff[11:0] s, side, n_bits[31:0], mask[31:0], in_valid, z[383:0] (32 x 12 b signed), d[31:0] -> bits[31:0], mismatches[31:0], busy, done | a word is in the counts 3 clk_core cycles after it is presented |
| rx_core | ck_ph[3:0], por_n, rst_n, q[27:0], APB3 slave (psel, penable, pwrite, paddr[7:0], pwdata[31:0] -> prdata[31:0], pready, pslverr) -> rx_clk, rx_data[31:0], rx_valid, rx_err[31:0], trim[167:0], cal, cal_thr[2:0], chk_locked, chk_errors, chk_bits, chk_relocks | FFE input to decision 3 clk_core cycles (96 UI); hold edge to rx_data 146 UI for word bit 0 |

## 2 Data, clocks and resets

The modules share these conventions.

- sel / chk_sel: 0 PRBS7, 1 PRBS9, 2 PRBS11, 3 PRBS15, 4 PRBS23, 5 PRBS31, 6 Nyquist clock,
  7 64 ones + 64 zeros (the checker locks on 0..5 only).
- Equations: x = 2c - 7; y_k = 16 x_k + cm1 x_{k+1} + cp1 x_{k-1} (|y| <= 560, 11 b);
  z_k = y_k - offset - h1 (2 d_{k-1} - 1), d_k = (z_k >= 0); err_k = sign bit of
  z_k - level (2 d_k - 1).
- Clocks (design review F7): rx_deser captures slice k on the rising edge of its own clock
  ck_ph[(k+1) mod 4] (187.5 ps after its hold edge, inside the 90..300 ps valid window) and
  demultiplexes it 1:8 on that same clock into a hold register still for 2 ns; clk_core =
  ck_ph[0] / 8 (a flop output, cnt[2]) takes the four hold registers 750..937.5 ps after they
  load (a multicycle path), and they next change 1062.5 ps or more after it. The load strobes
  pass between phases with hops of 125 ps or more; every other 4 GHz hop is 250 ps, inside one
  phase. rx_deser's header lists every path with its hop and the SDC multicycle settings.
- Resets (design review F8): por_n (power-on) alone clears the clock divider, so rx_clk runs
  whenever por_n is high. rst_n is the soft reset: caught asynchronously, synchronised to
  clk_core, it clears the data path and the checker within 2 rx_clk cycles and releases them
  on rx_clk edges; rx_data and rx_valid change only on rx_clk's rising edge (por_n excepted).
- Word alignment: word boundaries follow the divider, so por_n's release against ck_ph[0];
  a soft reset never moves them (see tb/drive.py for the drive timing that makes the first
  valid word symbols 0..31).
- Known outputs: every output port of rx_core is resolvable (no X or Z) from the first
  instant of reset on. The unit rx_core_reset (tb/test_rx_core_reset.py) checks every port
  after every edge of the four phases, clk_core, por_n and rst_n for 3000 clk_core cycles of
  reset, bring-up and mission, with the comparator inputs unknown outside their valid window.

## 3 seq: the bring-up sequencer

RESET (0) -> WAIT (6) -> CAL (1) -> TRAIN (2) -> LOCK (3) -> MISSION (4); FAIL (5) after a
time-out, held until the next start. Every length is a count of clk_core cycles (to_x = 0 acts
as 1, but to_wait = 0 skips WAIT); rtl/seq.sv's header gives each rule, models.Seq follows it
cycle by cycle.

| Step | Leaves when | Length | On time-out |
|---|---|---|---|
| RESET | start, or auto = 1 (read in RESET only) | - | - |
| WAIT | after exactly to_wait cycles (the CTLE's offset loop settles; design review H3) | to_wait (TO_WAIT, reset 100,000 = 200 us) | - |
| CAL | cal_done in cycle n >= 1 (n = 0 is the cal_start cycle: a stale cal_done is ignored) | done at n -> n + 1 cycles; at most to_cal | FAIL, flag_to_cal |
| TRAIN | after exactly to_train cycles | gear GEAR_FAST for floor(to_train / 2) cycles, then GEAR_SLOW | cannot time out: flag_to_train = 0 |
| LOCK | LOCK_HOLD (8) cycles of chk_locked in a row | at most to_lock | FAIL, flag_to_lock |
| MISSION | chk_locked = 0 in any cycle -> LOCK, flag_lol | - | - |

- start (a one-cycle pulse) restarts the sequence: from RESET or WAIT through WAIT (n = 0),
  from any other state at CAL (WAIT came first since rst_n), with chk_en = 0 and all flags
  cleared.
- hold (rx_core: a calibration that CMD cal_start began, and 16 cycles after it): in TRAIN,
  LOCK and MISSION the cycle does not count (state, n, r, outputs kept: no time-out, no step,
  no loss of lock); ignored in RESET, WAIT, CAL and FAIL (design review H2). Flags are sticky until then (or rst_n); flag_done means MISSION was reached in this
  run and stays set beside a later flag_lol or flag_to_lock.
- cal_oor_any is read with the accepted cal_done: it sets flag_cal_oor and training goes on (the
  checker's lock judges the lane; the host sees the flag). It does not send seq to FAIL.
- sslms: adapt_en -> en, freeze -> freeze, gear -> gear, load_taps -> load. adapt_en = 1 and
  freeze = 0 in TRAIN, LOCK and MISSION (adapt_en is already 1 in the load_taps cycle: sslms's
  load must take priority over adaptation, as its load is defined); adaptation goes on in LOCK
  and MISSION at GEAR_MISSION (3, the finest of sslms's 2^-(6+2g) gears, design review R3).
  Parameters GEAR_FAST 0, GEAR_SLOW 2, GEAR_MISSION 3, LOCK_HOLD 8 (1..255).
- prbs_chk: chk_en is 0 from CAL's first cycle and 1 from LOCK's first cycle until the next
  start or rst_n (so the checker starts clean, relocks by itself after a loss of lock, and keeps
  its counts readable in FAIL after a lock time-out). One locked cycle is not a lock: prbs_chk
  locks on the first non-zero word it copies, so LOCK waits for LOCK_HOLD words without a relock.
- Outputs a state: adapt_en 0/0/0/1/1/1/0, freeze 1/1/1/0/0/0/1, mission only in MISSION, gear
  GEAR_FAST in RESET, WAIT, CAL and FAIL (RESET, WAIT, CAL, TRAIN, LOCK, MISSION, FAIL).
- WAIT's length: benches/decks/ctle_startup.sp (the loop's start-up from an empty Cx, the
  lane's CTLE draw and one with stage 1's tails 3 sigma apart): at ss the 3-sigma die is within
  10 % of its settled offset at 81 us and 1 % at 157 us (tau 37 us); 200 us leaves 0.03 mV.
- Not built: a gain code set from the adapted level (architecture, vertical budget, G4).
- Lint: `verilator --lint-only -Wall rtl/seq.sv` clean (the port name auto, a C++ keyword, under a
  lint pragma); `yosys -p "read_slang rtl/seq.sv; hierarchy -top seq; synth -top seq"` passes.

## 4 offset_cal: per-comparator offset calibration

Design review G3, F6; the header of rtl/offset_cal.sv gives the equations.
- Calibrates comparator j of the four slices at once, j = j_first..j_last in order, at cal_thr =
  j: the front end must put every T&H input at threshold j's level while cal = 1 (cal_busy is the
  same flop, for seq and regs). start samples the range thr_first, thr_last: (j_first, j_last) =
  (thr_first, thr_last) when 1 <= thr_first <= thr_last <= 7, else (1, 7) (0/0 or a reversed
  range: the whole range); rx_core gives seq's calibration 1..7 and CMD cal_start's CAL_CTRL
  (reset 1/7). The comparators of the
  thresholds outside the range keep their codes and cal_oor bits. Each comparator gets a binary
  search on its signed trim v (ts ? +mag : -mag), TRIM_W trials of SETTLE + 1 discarded and
  N_AVG summed valid words; more ones than zeros raises v, a tie lowers it. The final code is
  the closer of the last two candidates (by their counts of ones); cal_oor[i] when the crossing
  lies beyond +-M (v ends at +-M).
- Trim bus: comparator j of slice k is i = 7k + j - 1 at trim[6i+5:6i] = {ts, t4..t0}, as
  analog/rx_afe.sp's ports. rst_n sets every code to 0 (ts = 0, magnitude 0); codes hold after
  cal_done; a start (also a restart while calibrating) clears cal_done and the cal_oor bits of
  the range's thresholds and starts again at j = j_first (codes of thresholds not yet searched
  keep their old values until searched; a restart whose range leaves out the threshold it
  interrupted leaves those four comparators at their last trial code).
- A dead front end (q stuck at 0 or 1) ends with cal_done and all 28 cal_oor bits set, codes at
  -M or +M: seq and regs must read cal_oor, not cal_done alone, as the calibration's verdict.
- It reads sym straight from rx_deser (bit 7s + j - 1, symbol s from slice s % 4). While cal = 1
  the words are calibration levels, so seq must keep the FFE/DFE adaptation and the checker off
  (rx_core's cal hold does it for a calibration started from the register).
- SETTLE covers the trim's analog settling, cal_thr's replica-ladder settling at each new
  threshold and rx_deser's latency: SETTLE = 2 leaves 875 ps from a trim edge to the first summed
  symbol. A slower replica ladder needs a larger SETTLE.
- Tests (`.venv/bin/python tb/run_logic.py offset_cal`, 12 cases) drive a seeded model of the 28
  comparators (offset sigma 20 mV, step 2.3 mV, noise sigma 1 mV) through rx_deser's latency, and
  check the RTL against models.OffsetCal at every edge. Residual off - v x 2.3 mV over 224
  comparators (8 seeds): mean -0.01 mV, rms 0.73 mV, largest 1.55 mV (0.67 step), 91.5 % within
  half a step, none past 0.75 step; bar one step. With code-by-code steps of 1.6..3.5 mV (112
  comparators, 4 seeds): rms 0.88 mV, largest 1.96 mV, each within its own step. Ranges
  (test_range_*, from a bank calibrated over 1..7 whose range's offsets are then redrawn):
  3..3, 7..7, 1..1 and 2..5 (also with thr_first/thr_last scrambled after the start edge, and
  with sym_valid gaps) take 42 cycles a threshold to cal_done, cal_thr j_first..j_last in order,
  clear the range's cal_oor bits at the start edge and leave every trim and cal_oor bit outside
  the range as it was; 0/0, 5/2, 0/4 and 3/0 calibrate 1..7 (294 cycles, all 28 flags cleared);
  a restart with range 6..7 in threshold 4 of a full run leaves threshold 4 at its trial codes.
  Every comparator meets the one-step bar after each of them.
  `tb/offset_cal_params.py` runs the same tests at TRIM_W 5 and 7, SETTLE 3, N_AVG 1 and 2;
  `tb/sta_logic.py offset_cal --in-delay 100 --rst-false-path --no-output-delay` gives +998.4 ps
  (TT) and +529.9 ps (SS) of setup slack and +57.0 / +81.1 ps of hold slack at 2 ns (RVT, placed
  and buffered, no routing) with the range ports thr_first/thr_last; before them the same
  script gave +897.7 / +336.1 ps setup, +56.8 / +81.1 ps hold (a different worst path).

## 5 sslms (sign-sign LMS) and the dfe's offset and z

rtl/sslms.sv adapts cm1, cp1 (ffe), h1, level and offset (dfe) from the dfe's d and err, one
word a cycle. With a_k = 2 d_k - 1 and s_k = 1 - 2 err_k (the sign of e_k = z_k - level a_k):

    cm1 -= mu sum s_k a_{k+1}    cp1 -= mu sum s_k a_{k-2}    h1 += mu sum s_k a_{k-1}
    level += mu sum s_k a_k      offset += mu sum s_k         (sums over a word's 32 symbols)

c0 never adapts (design review R10): ffe.sv holds it at +16 and sslms has no c0. cp1 reads
a_{k-2}, not a_{k-1}: with a_{k-1} its update is h1's with the opposite sign, so cp1 + h1 never
moves ("Design failures and their fixes", section "Logic"); with the DFE taking the first
post-cursor, cp1 is adapted on the second, 16 p_2 + cp1 p_1, which assumes p_1 > 0 (a residual
first post-cursor of the usual sign after the CTLE; with p_1 < 0 cp1 would run to a rail).
Each tap is an accumulator with FRAC = 12 bits below its LSB (tap = floor); gear g steps
2^-(6+2g) LSB a sign (at most 1/2, 1/8, 1/32, 1/128 LSB a word); taps saturate at their port
ranges. Word edges: symbols 0 and 1 take d_31, d_30 of the previous word, symbol 31's cm1 term
is summed with the next word (its d_0); the first word after rst_n drops the terms it cannot
form.

The offset is digital: its LSB is 1/32 of a code in z (z = 16 x, x steps 2 a code), and it moves
the decisions only where the FFE's mix of neighbouring codes puts z within reach; it does not move
a comparator's trip point, so the analog half of the second review's case 1 and of G3 (the
CTLE's offset inside calibration, or an offset DAC) stays open.

Control (priority): rst_n clears taps, fractions, history, moved, upd_count; load copies the
*_init inputs with zero fractions and clears upd_count; freeze holds every tap; a tap adapts on
a word with in_valid & en & en_<tap>. Sequencer view: moved[i] pulses for one cycle, with the new
value, when adaptation changed tap i (0 cm1, 1 cp1, 2 h1, 3 level, 4 offset; never on load);
upd_count counts the words adapted on (in_valid & en & ~freeze & ~load) since load or rst_n,
saturating at 65535. Parameters FRAC, GEAR0 (6), GEAR_STEP (2); GEAR0 + 3 GEAR_STEP <= FRAC;
DITHER (1).

Dither. The dfe's error slicer takes err_level = clamp(level + u, 0, 1023), u = lfsr[4:0] - 16
(-16..15 in z units: one ADC code) while en & ~freeze, else err_level = level (bench mode, CAL
and freeze give the error signs of the level itself; TAPS1 reads the level). lfsr is a PRBS15
(x^15 + x^14 + 1, all ones after rst_n) stepped 5 times on every in_valid word, so successive
u are disjoint 5-bit runs of the sequence (period 32767 words, mean -0.5; the first 1024 words
from the seed average -1.3). The data slicer never sees it (its thresholds do not use the level).
Why: with small side taps z moves in steps of one code (32), so e_k = z_k - level a_k takes a few
values and every sign-sign sum is a staircase in the taps, flat between the points where a class
of codes changes its error sign; the loop runs until such a point and stays on it. On the
logic bench's 20 dB case at gain 0.8 (h0 62 mV, h1 6.6 mV, CTLE offset +4.3 mV) it stopped at
h1 14-15, offset 2-3, level 64-65 with cm1 0 / -1 (zero forcing: h1 7, level 66, cm1 -1), a point
where mission adaptation moves the decisions of counts 3 and 4 between the comparator at 0 mV
and those at -+30 mV: 3 errors in 33,056 bits. A uniform dither of one code under the error
slicer makes E[sign(e - u)] linear in e within a code, so the sums are smooth in the taps and
the loop settles at the linear taps (doc/failures.md, "Training on the 20 dB channel at gain
-20 %").

Integration: sslms.d, .err, .in_valid from dfe.d, .err,
.out_valid; sslms.cm1, .cp1 to ffe; .h1, .offset and .err_level (to dfe.level) to dfe, .level to
regs (TAPS1); dfe.z (symbol k at
z[12k+11:12k], 12 b signed, the sample d_k was decided on, registered with d and err) to eye_scan.
Loop latency: a tap change at the edge that takes word n's d, err reaches the ffe's y register
and the dfe's threshold register at the next edge, and the decisions at the edge after that
(cm1, cp1 and h1, level, offset alike). The dfe's offset defaults to 0 when
unconnected. model/topvane/dsp.py's dfe has no offset term, while models.dfe in tb/models.py has
one (offset=, with_z=). models.SsLms is the bit-exact model of sslms.

dfe structure: each symbol compares y_k with six thresholds shared by the word (offset -+ h1,
with -+ level for the error), registered from the tap ports, and the decision loop is a
Kogge-Stone prefix scan of two-way selects (5 levels) instead of a chain of 32. Pre-route
estimate `.venv/bin/python tb/sta_logic.py dfe` (and `sslms`): Yosys onto ORFS asap7 RVT,
OpenROAD placement and repair_design, no repair_timing, ideal 2000 ps clock, inputs at the
edge; worst setup arrival in ps:

| Module | RVT TT | RVT SS |
|---|---|---|
| dfe | 1174 | 1792 |
| sslms | 1214 | 1830 |

Tests (`.venv/bin/python tb/run_logic.py sslms`, 8 testcases; `dfe`, 4): sslms bit-exact with
models.SsLms every cycle (taps, moved, upd_count, err_level) on random streams in each gear, the
word edges, saturation at both ends of every tap, freeze / en / per-tap enables / load (zero
fraction, priority) / rst_n, the dither (u of each word against models.prbs_stream(15, 14),
all of -16..15 in 1024 words, held without in_valid, off with en = 0 or freeze, saturation at 0
and 1023), no c0 port, and two closed loops with the DUT in rx_core's loop, the dfe's level its
err_level (models.ffe, models.dfe; PRBS7 through h = (0.1, 1, 0.35, h2) x 2 LSB with 0.3 LSB DC and
0.25 LSB rms noise, h2 = 0.1 and 0; zero taps; gears 0..3 over 512/256/256/512 words): from word
1024 every word's cm1, cp1, h1, offset within 1, 1.5, 3, 2 of zero forcing, the level within 3
of the mean |z|, and no decision error in words 1024..1535.

## 6 eye_scan: the vertical eye scan

rtl/eye_scan.sv is a vertical scan on the DFE's equalised samples z (the dfe's z output, aligned
with d), wired into rx_core behind the registers SCAN_CTRL, SCAN_NBITS and SCAN_STATUS.
A second decision s_k = (z_k >= voff) is
compared with the main decision d_k on one rail: side 0 takes the symbols with d_k = 1, side 1
those with d_k = 0, and mask[k mod 32] must be 1 (symbol s came from slice s mod 4:
32'h1111_1111 is slice 0; tie mask to all ones for every symbol). bits counts the taken symbols,
mismatches those with s_k != d_k; the scan never moves d (design review R13), and the main
decision's own errors stay prbs_chk's. start (one cycle) loads voff, side, n_bits and mask, clears
the counts and done and sets busy; the word in the start cycle and any word in the pipeline are not
counted. Symbols are taken in time order until bits = n_bits exactly (in the last word only the
first eligible ones), then busy falls and done rises (sticky until the next start); n_bits = 0 is
done at once. With d = (z >= 0), voff = 0 gives 0 mismatches on both rails. The mismatch ratio
estimates P(z < voff | d = 1) (side 0, voff >= 0) or P(z >= voff | d = 0) (side 1, voff <= 0);
a scan steps voff and restarts at each point. A register block reads bits and mismatches only
when done (they move while busy). Model: models.eye_scan (z, d streams from the start).
Tests: `.venv/bin/python tb/run_logic.py eye_scan` (7 testcases, one a seeded Gaussian eye,
mu 120, sigma 40, 4096 bits a point, against its tail within 4 binomial sigmas + 0.002).
Yosys (read_slang, synth -top eye_scan): 356 flops, 3654 generic cells; Verilator --lint-only -Wall
is clean. Latency 3 cycles (compares and ranks; the take against what is left, the only loop;
the counts). Timing estimate, `.venv/bin/python tb/sta_logic.py eye_scan --in-delay 100
--rst-false-path` (Yosys onto the ORFS asap7 RVT cells, OpenROAD placement and repair_design,
placement parasitics, ideal clock, 500 MHz, inputs 100 ps after the clock): worst setup / hold
slack +883.8 / +57.5 ps (RVT TT), +302.3 / +83.7 ps (RVT SS).

## 7 Register block (rtl/regs.sv)

APB3 on pclk = rx_clk, zero wait states (pready = 1), byte addresses, one register a word
(paddr[1:0] = 0). pslverr = 1 in the access phase of a read or a write of an unmapped address
(every address not listed below, paddr[1:0] != 0 included) and of a write to a read-only (RO)
register; an errored write changes nothing (no field, no pulse). Unused bits read 0 and ignore
writes; reads of CMD return 0. prdata is loaded on the edge that ends the setup phase (the
status as sampled there) and returns to 0 after the access. presetn clears the block
asynchronously to the reset values (its release must be synchronous to pclk); the soft reset it requests does not clear it, so tie
presetn to the power-on reset (settings survive a soft reset). s = signed (two's complement in
the field, not sign-extended on a read). Access: RW read/write, RO read-only, WP write pulse
(each bit written 1 makes its port high for exactly one pclk cycle, the one after the access edge).

| Addr | Name | Access | Reset | Bits: field (meaning) |
|---|---|---|---|---|
| 0x00 | ID | RO | 0x54560102 | [31:0] "TV" (0x5456), map version 1.2 (1.1 had no TO_WAIT, 1.0 no CAL_CTRL) |
| 0x04 | SCRATCH | RW | 0x00000000 | [31:0] scratch (no port) |
| 0x08 | CMD | WP | 0x00000000 | [0] soft_rst (soft reset request), [1] tap_load (sslms load of the *_init values), [2] cal_start (offset_cal on CAL_CTRL's range; dropped in seq's WAIT and CAL), [3] scan_start (eye_scan), [4] gen_inj_err (prbs_gen flips a bit), [5] seq_start (seq restarts: from RESET or WAIT through WAIT, else from CAL) |
| 0x0C | SEQ_CTRL | RW | 0x00000001 | [0] seq_auto (run the sequence after reset) |
| 0x10 | TO_CAL | RW | 0x00001000 | [23:0] to_cal (cal time-out, clk_core cycles) |
| 0x14 | TO_TRAIN | RW | 0x00000800 | [23:0] to_train (training length, clk_core cycles) |
| 0x18 | TO_LOCK | RW | 0x00000100 | [23:0] to_lock (lock time-out, clk_core cycles) |
| 0x1C | TAP_INIT0 | RW | 0x00000000 | [5:0] cm1_init s, [13:8] cp1_init s, [23:16] h1_init s |
| 0x20 | TAP_INIT1 | RW | 0x00000040 | [9:0] level_init (unsigned, reset 64), [23:16] offset_init s |
| 0x24 | LMS_CTRL | RW | 0x00001D01 | [0] lms_en (adaptation allowed), [1] lms_freeze (hold every tap), [5:4] lms_gear, [8] en_cm1, [9] en_cp1 (resets to 0: c+1 held at cp1_init), [10] en_h1, [11] en_level, [12] en_offset |
| 0x28 | PRBS_CTRL | RW | 0x00000001 | [0] chk_en, [6:4] chk_sel, [8] gen_en, [14:12] gen_sel, [16] lpbk_en (near-end loopback: prbs_gen into the decoder input) |
| 0x2C | SCAN_CTRL | RW | 0x00000000 | [11:0] scan_voff s (threshold offset, z units), [16] scan_side (0 ones' rail, 1 zeros' rail) |
| 0x30 | SCAN_NBITS | RW | 0x00100000 | [31:0] scan_n_bits (symbols to compare) |
| 0x34 | CAL_CTRL | RW | 0x00000701 | [2:0] thr_first, [10:8] thr_last (the range of a calibration that CMD cal_start begins, taken at its start: 1 <= thr_first <= thr_last <= 7 calibrates those thresholds alone, 42 cycles each; any other pair the whole range 1..7; reset 1, 7; seq's own calibration is always 1..7) |
| 0x38 | TO_WAIT | RW | 0x000186A0 | [23:0] to_wait (seq's start-up wait before calibration, clk_core cycles; reset 100,000 = 200 us, the CTLE offset loop's start-up at ss; 0 skips it) |
| 0x40 | TAPS0 | RO | inputs | [5:0] cm1 s, [13:8] cp1 s, [23:16] h1 s (current taps) |
| 0x44 | TAPS1 | RO | inputs | [9:0] level, [23:16] offset s |
| 0x48 | CAL_STATUS | RO | inputs | [0] cal_busy, [1] cal_done |
| 0x4C | CAL_OOR | RO | inputs | [27:0] cal_oor (comparator i's trim saturated) |
| 0x50 | SCAN_STATUS | RO | inputs | [0] scan_busy, [1] scan_done |
| 0x54 | SCAN_BITS | RO | inputs | [31:0] scan_bits (symbols compared so far) |
| 0x58 | SCAN_MISM | RO | inputs | [31:0] scan_mismatches |
| 0x5C | CHK_STATUS | RO | inputs | [0] chk_locked |
| 0x60 | CHK_ERRORS | RO | inputs | [31:0] chk_errors |
| 0x64 | CHK_BITS | RO | inputs | [31:0] chk_bits |
| 0x68 | CHK_RELOCKS | RO | inputs | [15:0] chk_relocks |
| 0x6C | SEQ_STATUS | RO | inputs | [2:0] seq_state (encoding: seq.sv), [8] flag_to_cal, [9] flag_to_train, [10] flag_to_lock, [11] flag_cal_oor, [12] flag_done |
| 0x80..0x94 | TRIM0..TRIM5 | RO | inputs | trim readback, TRIMw = trim[32w+31:32w]; TRIM5 [7:0] = trim[167:160] (comparator i = 7k+j-1 at trim[6i+5:6i] = {ts, t4..t0}) |

Ports are named as the fields (controls out, status in); the pulses are soft_rst, tap_load,
cal_start, scan_start, gen_inj_err, seq_start. In rx_core soft_rst ORs
into the soft reset (rst_n) path, which it reaches through rst_n's asynchronous catch, so a
one-cycle pulse suffices; seq's own outputs (cal_start, adapt_en, gear, freeze, load_taps,
chk_en) meet the register fields there: the reset values (lms_en, the per-tap enables and
chk_en at 1, seq_auto at 1) are chosen so that ANDing the level fields with seq's outputs and
ORing the pulses leaves seq in charge after reset. The map is models.RegsMap (tb/models.py, a
dict of the fields); test_regs checks this table and the module header against it.

## 8 rx_core: every block wired (rtl/rx_core.sv)

rx_deser -> (near-end loopback mux) -> thermo_decode -> ffe -> dfe -> rx_data, with regs (APB3),
seq, offset_cal, sslms, eye_scan, prbs_gen and prbs_chk around it; its header gives every rule.

- Ports: ck_ph[3:0], por_n, rst_n, q[27:0]; the APB3 slave psel, penable, pwrite, paddr[7:0],
  pwdata[31:0] -> prdata[31:0], pready (= 1), pslverr (pclk = rx_clk; presetn = por_n, released
  on the second rx_clk edge); rx_clk, rx_data[31:0], rx_valid, rx_err[31:0]; to the front end
  trim[167:0] (comparator i = 7k + j - 1 at trim[6i+5:6i] = {ts, t4..t0}), cal, cal_thr[2:0].
  Status ports kept for a bench that does not poll the APB every word: chk_locked,
  chk_errors[31:0], chk_bits[31:0], chk_relocks[15:0] (the same values as CHK_STATUS ..
  CHK_RELOCKS). The taps, chk_en and chk_sel are no longer ports: they are registers.
- Who drives what (manual = seq_auto = 0 and seq in RESET):

| Input | Driven by |
|---|---|
| sslms en | lms_en & (manual \| seq adapt_en) |
| sslms freeze | lms_freeze \| (~manual & seq freeze) \| cal hold (offset_cal busy and 16 cycles after) |
| sslms gear | manual ? lms_gear : max(seq gear, lms_gear) |
| dfe level | sslms err_level (the level, dithered while sslms adapts: rx_err is its error sign) |
| sslms load | seq load_taps \| CMD tap_load \| the first cycle after a soft reset's release |
| sslms en_cm1 .. en_offset, *_init | LMS_CTRL, TAP_INIT0/1 |
| offset_cal start | seq cal_start \| (CMD cal_start outside seq's WAIT and CAL) (it reads rx_deser's sym, never the loopback); range 1..7 for seq's, CAL_CTRL for CMD cal_start's |
| prbs_chk en | chk_en & (manual \| seq chk_en); sel = chk_sel; din = rx_data; hold = cal hold |
| seq | start = CMD seq_start, auto = seq_auto, to_* registers (TO_WAIT included), cal_done, cal_oor_any = \|cal_oor, chk_locked, hold = cal hold of a CMD cal_start calibration |
| eye_scan | start = CMD scan_start, voff, side, n_bits from SCAN_CTRL / SCAN_NBITS, mask all ones, z, d, in_valid = rx_valid |
| prbs_gen | en = gen_en, sel = gen_sel, inj_err = CMD gen_inj_err, load 0 |
| decoder input | lpbk_en ? symbol s = 7 x gen word bit s (count 7 or 0), valid = gen word_valid : sym, sym_valid |
| soft reset | rst_n low or CMD soft_rst (caught asynchronously, released on the second rx_clk edge); clears every clk_core block but regs |

  With the registers' reset values seq is in charge after every reset (it calibrates, trains for
  TO_TRAIN cycles, locks, holds mission); the registers override it (lms_en = 0, lms_freeze, the
  per-tap enables, chk_en = 0, a coarsest gear). A soft reset keeps the registers, so with
  seq_auto = 1 it reruns the whole bring-up with them.
- Bench mode: hold rst_n low, write SEQ_CTRL = 0, TAP_INIT0 / TAP_INIT1 (the taps), LMS_CTRL =
  0x1F00 (lms_en = 0), PRBS_CTRL (chk_sel, chk_en); release rst_n. The taps load on the release,
  seq stays in RESET, sslms holds the taps, the checker follows chk_en alone (tb/test_rx_core.py
  uses it). The lane no longer does: tb/lane_replay.py brings rx_core up from power-on with seq in
  charge, offset_cal replaying the lane's calibration record and sslms training on the replayed
  training window (its docstring and tb/lane_replay/lane_replay_tb.sv give every rule).
- Host notes. An APB master must leave the access phase after one cycle: psel & penable held
  high repeat the write, and a CMD write then repeats its pulse (a soft reset held for ever).
  A SCAN_STATUS read whose setup phase is the cycle of scan_start's pulse still returns the
  previous scan's done: idle two cycles after the CMD write before polling. SEQ_STATUS has no
  flag_lol or mission bit (seq has both): a loss of lock in mission shows as seq_state LOCK and
  CHK_RELOCKS; sslms's moved and upd_count are not readable either (map version 1.1).
- Synthesis and lint: `yosys -p "read_slang rtl/{rx_deser_slice,rx_deser,thermo_decode,ffe,dfe,
  sslms,prbs_gen,prbs_chk,regs,seq,offset_cal,eye_scan,rx_core}.sv; hierarchy -top rx_core;
  synth -top rx_core; stat"` passes: 33,492 generic cells, 2,925 flops (33,241 and 2,891 before
  seq's WAIT and hold, TO_WAIT, the cal hold and the dfe's output reset; 32,584 and 2,876
  before sslms's dither; 31,963 and 2,867 before offset_cal's range and CAL_CTRL, same command). `verilator
  --lint-only -Wall -Wno-DECLFILENAME` over the same files: rx_core.sv clean (its unused seq
  and sslms outputs and rst_q under lint pragmas); the 7 warnings left are sslms.sv's unused
  bits. The routed core's timing is in the datasheet, section "Routed logic".
- Tests (`.venv/bin/python tb/run_logic.py rx_core lane_replay`: 14 + 8 testcases):
  test_reset_outputs_resolvable (first in the module, so from an all-unknown simulator: por_n and
  rst_n low at time 0, phases running, q X outside its valid windows; every output port 0 or 1
  in every bit at every half cycle for 440 cycles, through RESET, 200 cycles of WAIT at TO_WAIT's
  reset value and 200 of CAL; it found rx_data and rx_err unknown for the first cycles after
  power-on, fixed in dfe.sv); bench mode bit-exact with models.chain (PRBS7 through an ISI
  channel with taps written through the APB and read back from TAPS0/1; random codes with
  bubbles and random taps; a dead receiver never locks; rx_clk runs through a soft reset and the
  taps come back); test_bringup; test_loss_of_lock; test_loopback;
  test_apb_errors_and_soft_reset; test_seq_timeouts; test_cal_range (q stuck at 0: CAL_CTRL
  3..5 written at power-on, seq's calibration still runs cal_thr 1..7, 42 cycles each; in bench
  mode CMD cal_start runs 3, 4, 5, CAL_OOR and the trims of thresholds 3..5 alone; CAL_CTRL 7/2
  and CMD cal_start: 1..7, all 28 bits; CAL_CTRL 1..1 and a CMD soft reset: seq calibrates 1..7,
  and CMD cal_start in its WAIT and CAL is dropped); test_control_combination (the table
  above, every cycle after each of 6 LMS_CTRL / PRBS_CTRL settings in bench mode, with seq in
  WAIT, CAL and TRAIN; CMD tap_load); test_soft_reset_after_partial_cal (design review H1:
  CAL_CTRL 0x0707 at power-on, a CMD cal_start of threshold 7 in TRAIN, a CMD soft reset, then
  the bring-up calibrates 1..7 with every residual within a step, no cal_oor, and reaches
  MISSION); test_cal_in_mission (H2: CMD cal_start 1..7 in MISSION: seq in MISSION and the
  checker locked every cycle, no error or relock counted, sslms's taps held through the hold;
  the words unlike the sent PRBS7 lie inside the 310 held words, 4 words after the hold's start
  and 11 before its end; with the hold tied off the same case counted 595 errors and 85 relocks
  and left MISSION); the lane replay's eight (tb/test_lane_replay.py: the bring-up on the link
  model's lane and its failure cases).
  The tests but test_reset_outputs_resolvable write TO_WAIT = 32 in the soft reset (their
  front-end models have no offset loop); tb/test_seq.py's test_wait_reset_value times the reset
  value (CAL from the 100,001st cycle after rst_n) and the lane replay runs it.
- test_bringup (seed 11 draws the offsets, 12 the decision noise, 13 the channel noise): 28
  comparators with offsets of sigma 20 mV, trim steps of 2.3 mV and 1 mV of decision noise,
  in front of tb/drive.py's ck_ph drive, seeing the DUT's trim, cal and cal_thr 8 UI late; while cal = 1 every T&H holds threshold cal_thr's
  level, else the channel of tb/test_sslms.py's closed loop (PRBS7 through h = (0.1, 1, 0.35,
  0.1) x 2 LSB, 0.3 LSB DC outside the calibration, 0.25 LSB rms noise). TO_TRAIN = 1024, all
  else at reset values but TO_WAIT (32). Run (`run_logic.py rx_core`, test_bringup): calibration
  residual rms 0.70 mV, largest 1.31 mV (bar: one step), no cal_oor; seq WAIT from cycle 10,
  CAL 42, TRAIN 338, LOCK 1362, MISSION 1371; 256 mission words (8192 bits) equal to the sent
  PRBS7 with the checker locked in each, 0 errors, 0 relocks; taps cm1 -1, cp1 -5, h1 3, offset
  6, level 61 against zero forcing -1.60, -4.57, 3.47, 5.90, 59.93 (bars 1.5, 2, 4, 3); all 33
  registers read through the core equal to models.RegsMap with the blocks' own outputs as
  status; eye scan through the APB, 2048 bits a point: 0 mismatches at voff 0, 1102 at voff =
  level (61).
  test_loss_of_lock (seeds 31..33, h = (0.1, 1, 0.35, 0) x 2 LSB): residual rms 0.69 mV, largest
  1.29 mV; the same state cycles; 128 mission words error-free; taps cm1 -1, cp1 0, h1 23,
  offset 8, level 62 (zero forcing -1.60, 0, 22.40, 8.64, 61.76); then q stuck at 0 for 16
  words: seq MISSION -> LOCK 9 cycles later (flag_lol, flag_done kept), the checker 7 errors and
  1 relock, MISSION again 23 cycles after that, then 64 words equal to the sent PRBS7 with no
  new error.
  test_loopback: PRBS31 from prbs_gen through the path with q stuck at 0, checker locked, 0
  errors, rx_data the PRBS31 stream, one injected error counted once, unlocked again with
  lpbk_en = 0. test_seq_timeouts (q stuck at 0): TO_CAL 200 < 294 -> FAIL 200 cycles after CAL
  began, flag_to_cal, offset_cal still busy; restarted by CMD seq_start: cal_done with CAL_OOR
  0xFFFFFFF, TRAIN 64 cycles, LOCK 64 cycles without a lock -> FAIL, SEQ_STATUS 0xC05
  (flag_cal_oor, flag_to_lock), 0 bits checked.

## 9 Benches

`make logic` runs `tb/run_logic.py` (cocotb on Icarus, plus the lane replay tests
through pytest), building under build/logic/<unit>/ (or $TOPVANE_BUILD). It counts the testcases
of each results.xml, fails a skip, checks its totals against the runner's own summary and ends
with the line `N passed, N failed` (design review F9). `python3 tb/lane_replay.py --help`
replays comparator outputs through rx_core.

The bench `logic` of the sign-off run at c0d6418 ran 104 tests with 0 failures and no listed
miss. Its unit rx_core_train (tb/test_rx_core_train.py) brings rx_core up from power-on on the
link model's stated cases (model/topvane/bench.py, case_samples, with comparator offsets of
sigma 20 mV, a trim step of 2.3 mV and 1.5 mV of decision noise) with TO_CAL 4096, TO_TRAIN
2048 and TO_LOCK 256. Every case calibrated and reached MISSION, and its mission bits were
compared with the sent PRBS7. doc/training_trace.png shows the taps of the 16 dB, gain 1.0 and
20 dB, gain 0.8 cases from that run's traces. The six cases ended as follows.

| Case | taps at TRAIN's end cm1 cp1 h1 level offset | within SPAN from TRAIN cycle | mission (32768 bits; checker 33056) |
|---|---|---|---|
| 16 dB, gain 1.0 | 0 0 0 105 3 | 133 | 0 errors; checker 0 |
| 16 dB, gain 1.2 | 0 0 0 110 1 | 123 | 0 errors; checker 0 |
| 16 dB, gain 0.8 | -1 0 0 88 5 | 101 | 0 errors; checker 0 |
| 20 dB, gain 1.0 | -1 0 9 82 6 | 96 | 0 errors; checker 0 |
| 20 dB, gain 1.2 | 0 0 22 86 5 | 106 | 0 errors; checker 0 |
| 20 dB, gain 0.8 | -1 0 8 66 5 | 23 | 0 errors; checker 0 |

## 10 rx_deser's timing estimate

Timing estimate of rx_deser (design review F7, K5), `.venv/bin/python tb/sta_rx_deser.py`: Yosys
onto the ORFS asap7 cells, OpenROAD global and detailed placement, fanout buffering
(repair_design, fanout 16) and repair_timing, placement-estimated parasitics, ideal clocks, no
CTS or routing, with flow/constraint.sdc's multicycle paths and its 5 % derate (early and late).
Worst slack in ps:

| Run | ck_ph[0] -> ck_ph[2] (125 ps hops) | hand-off to clk_core (setup / hold) | worst setup | worst hold |
|---|---|---|---|---|
| RVT TT | +37.9 | +666.4 / +1105.7 | +30.7 | +44.1 |
| RVT SS | -2.8 | +624.6 / +1125.9 | -19.4 (ck_ph[0] to ck_ph[0]) | +64.7 |
| SLVT TT | +67.8 | +701.3 / +1087.8 | +67.8 | +18.0 |
| SLVT SS | +46.9 | +676.1 / +1099.4 | +46.9 (ck_ph[0] to ck_ph[2]) | +32.9 |

Each slice's hold register is loaded by two strobe flops of 28 enables each. With one strobe of
56 enables the same script gave +3.5 ps at SLVT SS (ld_1 through a three-buffer chain) and
-28.0 ps at RVT SS. The hand-off's hold check sits on the edge that next changes hold_k (rx_deser's
header), so its hold slack is about 1.1 ns and a late clk_core tree costs no hold buffers there.
The 4 GHz stages take SLVT cells (flow/config.mk sets ASAP7_USE_VT).
