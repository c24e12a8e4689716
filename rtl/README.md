# Topvane logic, first cut

Synthesisable SystemVerilog, one module a file (no initial blocks, delays or system calls;
Yosys's built-in read_slang reads it as is). Vectors are flat; symbol i of a word sits in slice i of its
vector, and symbol 0 is the earliest in time (word bit i = symbol 32n+i).

| Module | Ports | Latency |
|---|---|---|
| rx_deser (+ rx_deser_slice x 4) | ck_ph[3:0], por_n, rst_n, q[27:0] -> clk_core, sym[223:0] (32 x 7 b, comparator j at bit j-1), sym_valid | bit 0 of a word: 50 UI from its hold edge to sym |
| thermo_decode | therm[223:0] -> cnt[95:0] (32 x 3 b count of ones) | combinational |
| ffe | clk, rst_n, in_valid, c_in[95:0], cm1[5:0] s, cp1[5:0] s -> y[351:0] (32 x 11 b signed), y_valid | 2 clk_core cycles (one waits for the next word) |
| dfe | clk, rst_n, in_valid, y[351:0], h1[7:0] s, level[9:0] u, offset[7:0] s (0 if unconnected) -> d[31:0], err[31:0] (1 = negative), z[383:0] (32 x 12 b signed), out_valid | 1 clk_core cycle; h1, level, offset apply one cycle after they change |
| sslms | clk, rst_n, load, cm1_init, cp1_init, h1_init, level_init, offset_init, en, freeze, en_cm1, en_cp1, en_h1, en_level, en_offset, gear[1:0], in_valid, d[31:0], err[31:0] -> cm1[5:0] s, cp1[5:0] s, h1[7:0] s, level[9:0] u, offset[7:0] s, moved[4:0], upd_count[15:0] | taps change at the edge that takes the word |
| prbs_gen | clk, rst_n, en, load, sel[2:0], inj_err -> word[31:0], word_valid | 1 cycle |
| prbs_chk | clk, rst_n, en (0 clears), sel[2:0] (a change while en clears the lock, no error counted), in_valid, din[31:0] -> locked, err_count[31:0], bit_count[31:0], relock_count[15:0] | counts 1 cycle after the word |
| rx_core | ck_ph[3:0], por_n, rst_n, q[27:0], cm1, cp1, h1, level, chk_en, chk_sel[2:0] -> rx_clk, rx_data[31:0], rx_valid, rx_err[31:0], chk_locked, chk_errors, chk_bits, chk_relocks | FFE input to decision 3 clk_core cycles (96 UI); hold edge to rx_data 146 UI for word bit 0 |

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

Timing estimate of rx_deser (design review F7), `.venv/bin/python tb/sta_rx_deser.py`: Yosys
onto the ORFS asap7 cells, OpenROAD global and detailed placement, fanout buffering
(repair_design, fanout 16) and repair_timing, placement-estimated parasitics, ideal clocks, no
CTS or routing; worst slack in ps:

| Run | shortest hop (s6 -> a2, 125 ps) | hand-off to clk_core (setup / hold) | worst setup | worst hold |
|---|---|---|---|---|
| RVT TT | +45.8 | +669.6 / +46.2 | +5.9 | +46.2 |
| RVT SS | +6.1 | +629.6 / +67.9 | -15.5 (ck_ph[2] to ck_ph[2]: ld_1's 112 loads through a 3-buffer chain) | +67.9 |
| SLVT TT | +78.9 | +703.4 / +27.3 | +65.8 | +18.8 |
| SLVT SS | +54.7 | +679.0 / +39.6 | +3.5 (same path) | +34.3 |

The same script on the first cut's rx_deser (`--rtl` pointed at it) gives its 62.5 ps hop
(ck_ph[3] to ck_ph[0]) -12.4 ps (RVT TT), -50.8 ps (RVT SS), -3.6 ps (SLVT SS), near the review's
figures. The remaining RVT SS failure is a same-phase 250 ps path (each strobe enables 56 hold
flops): the 4 GHz stages take SLVT flops, and the flow's buffer tree on ld_k decides the margin.

Benches: `make logic` runs `tb/run_logic.py` (cocotb on Icarus, plus the lane replay tests
through pytest), building under build/logic/<unit>/ (or $TOPVANE_BUILD). It counts the testcases
of each results.xml, fails a skip, checks its totals against the runner's own summary and ends
with the line `N passed, N failed` (design review F9). `python3 tb/lane_replay.py --help`
replays comparator outputs through rx_core.

## sslms (sign-sign LMS) and the dfe's offset and z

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
saturating at 65535. Parameters FRAC, GEAR0 (6), GEAR_STEP (2); GEAR0 + 3 GEAR_STEP <= FRAC.

Integration (rx_core is not changed on this branch): sslms.d, .err, .in_valid from dfe.d, .err,
.out_valid; sslms.cm1, .cp1 to ffe; .h1, .level, .offset to dfe; dfe.z (symbol k at
z[12k+11:12k], 12 b signed, the sample d_k was decided on, registered with d and err) to eye_scan.
Loop latency: a tap change at the edge that takes word n's d, err reaches the ffe's y register
and the dfe's threshold register at the next edge, and the decisions at the edge after that
(cm1, cp1 and h1, level, offset alike). The dfe's offset defaults to 0 when
unconnected, so rx_core as it stands gives the same decisions as before. model/topvane/dsp.py's
dfe has no offset yet (models.dfe does: offset=, with_z=). models.SsLms is the bit-exact model.

dfe structure: each symbol compares y_k with six thresholds shared by the word (offset -+ h1,
with -+ level for the error), registered from the tap ports, and the decision loop is a
Kogge-Stone prefix scan of two-way selects (5 levels) instead of a chain of 32. Pre-route
estimate `.venv/bin/python tb/sta_logic.py dfe` (and `sslms`): Yosys onto ORFS asap7 RVT,
OpenROAD placement and repair_design, no repair_timing, ideal 2000 ps clock, inputs at the
edge; worst setup arrival in ps:

| Run | RVT TT | RVT SS |
|---|---|---|
| dfe before this branch (`--rtl` at its copy) | 1888 | 2866 (slack -900) |
| dfe with z selected on the 32-select chain (first cut) | 2719 | 4150 |
| dfe now | 1174 | 1792 |
| sslms | 1214 | 1830 |

Tests (`.venv/bin/python tb/run_logic.py sslms`, 7 testcases; `dfe`, 4): sslms bit-exact with
models.SsLms every cycle (taps, moved, upd_count) on random streams in each gear, the word
edges, saturation at both ends of every tap, freeze / en / per-tap enables / load (zero
fraction, priority) / rst_n, no c0 port, and two closed loops with the DUT in rx_core's loop
(models.ffe, models.dfe; PRBS7 through h = (0.1, 1, 0.35, h2) x 2 LSB with 0.3 LSB DC and
0.25 LSB rms noise, h2 = 0.1 and 0; zero taps; gears 0..3 over 512/256/256/512 words): from word
1024 every word's cm1, cp1, h1, offset within 1, 1.5, 3, 2 of zero forcing, the level within 3
of the mean |z|, and no decision error in words 1024..1535. The noise dithers the 3-bit
quantiser: without it the codes' linear first post-cursor is 1.13 instead of 1.4 (x units) and
the loop settles at the codes' least mean |e| (cp1 about -2.5, h1 about 6), not at the stated
channel's zero forcing (exploration with models.SsLms, not a committed run).
