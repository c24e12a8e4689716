# Topvane logic, first cut

Synthesisable SystemVerilog, one module a file (no initial blocks, delays or system calls;
Yosys's built-in read_slang reads it as is). Vectors are flat; symbol i of a word sits in slice i of its
vector, and symbol 0 is the earliest in time (word bit i = symbol 32n+i).

| Module | Ports | Latency |
|---|---|---|
| rx_deser (+ rx_deser_slice x 4) | ck_ph[3:0], por_n, rst_n, q[27:0] -> clk_core, sym[223:0] (32 x 7 b, comparator j at bit j-1), sym_valid | bit 0 of a word: 50 UI from its hold edge to sym |
| thermo_decode | therm[223:0] -> cnt[95:0] (32 x 3 b count of ones) | combinational |
| ffe | clk, rst_n, in_valid, c_in[95:0], cm1[5:0] s, cp1[5:0] s -> y[351:0] (32 x 11 b signed), y_valid | 2 clk_core cycles (one waits for the next word) |
| dfe | clk, rst_n, in_valid, y[351:0], h1[7:0] s, level[9:0] u -> d[31:0], err[31:0] (1 = negative), out_valid | 1 clk_core cycle |
| prbs_gen | clk, rst_n, en, load, sel[2:0], inj_err -> word[31:0], word_valid | 1 cycle |
| prbs_chk | clk, rst_n, en (0 clears), sel[2:0] (a change while en clears the lock, no error counted), in_valid, din[31:0] -> locked, err_count[31:0], bit_count[31:0], relock_count[15:0] | counts 1 cycle after the word |
| eye_scan | clk, rst_n, start, voff[11:0] s, side, n_bits[31:0], mask[31:0], in_valid, z[383:0] (32 x 12 b signed), d[31:0] -> bits[31:0], mismatches[31:0], busy, done | a word is in the counts 3 clk_core cycles after it is presented |
| rx_core | ck_ph[3:0], por_n, rst_n, q[27:0], cm1, cp1, h1, level, chk_en, chk_sel[2:0] -> rx_clk, rx_data[31:0], rx_valid, rx_err[31:0], chk_locked, chk_errors, chk_bits, chk_relocks | FFE input to decision 3 clk_core cycles (96 UI); hold edge to rx_data 146 UI for word bit 0 |

- sel / chk_sel: 0 PRBS7, 1 PRBS9, 2 PRBS11, 3 PRBS15, 4 PRBS23, 5 PRBS31, 6 Nyquist clock,
  7 64 ones + 64 zeros (the checker locks on 0..5 only).
- Equations: x = 2c - 7; y_k = 16 x_k + cm1 x_{k+1} + cp1 x_{k-1} (|y| <= 560, 11 b);
  z_k = y_k - h1 (2 d_{k-1} - 1), d_k = (z_k >= 0); err_k = sign bit of z_k - level (2 d_k - 1).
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

Eye scan (rtl/eye_scan.sv, not yet in rx_core): a vertical scan on the DFE's equalised samples z
(dfe's z output, another branch, aligned with d). A second decision s_k = (z_k >= voff) is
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
the counts). Timing estimate, `.venv/bin/python tb/sta_eye_scan.py` (Yosys onto the ORFS asap7
RVT cells, OpenROAD placement and repair_design, placement parasitics, ideal clock, 500 MHz,
inputs 100 ps after the clock): worst setup / hold slack +883.8 / +57.5 ps (RVT TT), +302.3 /
+83.7 ps (RVT SS).

Benches: `make logic` runs `tb/run_logic.py` (cocotb on Icarus, plus the lane replay tests
through pytest), building under build/logic/<unit>/ (or $TOPVANE_BUILD). It counts the testcases
of each results.xml, fails a skip, checks its totals against the runner's own summary and ends
with the line `N passed, N failed` (design review F9). `python3 tb/lane_replay.py --help`
replays comparator outputs through rx_core.
