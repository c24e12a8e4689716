# Topvane

Topvane is the receive half of one 16 GBd NRZ lane for a network switch or retimer port, on the
ASAP7 predictive 7 nm FinFET kit at 0.7 V (+-5 %, -40 to 105 C). It is a quarter-rate,
ADC-based receiver: a 50 ohm termination, a source-degenerated CTLE, four track-and-holds and a
resistor ladder feeding 28 StrongARM comparators (a four-way interleaved 3-bit flash ADC), then
SystemVerilog logic (deserialiser, thermometer decode, 3-tap FFE, 1-tap DFE, PRBS generator and
checker) that delivers a 32-symbol word at 500 MHz with its clock, rx_clk.

```
 bench TX (PRBS7) --+                                            4 x 4 GHz phases (bench)
 aggressor PRBS11 --+-- coupled channel, 16 dB @ 8 GHz --+             |
 aggressor PRBS15 --+                                    |         clkbuf x4 (track ~45 %)
                                          pad + ESD 150 fF/side        |
                         rx_term 2 x 50 ohm --> ctle (1 stage) ----+--> th[0..3] --> 7 x comparator --> q[0..27]
                                                                   |  (cal: in = vcm_in)   ^  ^ trim 6 b each
                                  bias (bench I) --> all           |  ladder on vcm_lad (cal: taps = vcm_lad)
   q[0..27] --> rx_deser (4 GHz -> 500 MHz) --> thermo_decode --> ffe (3 tap) --> dfe (1 tap) --> 32 sym @ 500 MHz
                                                                              prbs_chk (errors, bits)
```

## State

This is the first whole lane, closed at the typical corner: every data-path block is a
transistor circuit (analog/), PRBS7 runs through the coupled channel with both aggressors
switching, and the logic's PRBS checker counts the errors on the comparators' outputs. What is
not built or not met yet is listed, with its reason, in signoff/pending (CI prints it). In
particular: this lane has no mismatch and runs every comparator trim at code 0 (offset
calibration comes with the offset bench); its FFE and DFE taps are a least-squares fit to the
training window's ADC codes, made by the bench (sign-sign LMS comes next); the corners ss and ff,
the link model, the IBIS-AMI model and the logic's layout flow are not closed yet.

The lane bench runs the full stream (1024 symbols of training, then 2112 checked bits) at the
typical corner with the stated wire loads. A whole lane costs about 5 CPU seconds a UI, so CI
(120 minutes on 8 cores) holds one full stream: at ss, ff and with doubled wire loads the lane
runs a short stream (512 symbols of training, 224 checked bits), whose bit count is under the
prbs7_bits row, which therefore stays pending at those corners.

## Results

RESULTS_TABLE

## Commands

Two commands do all the set-up they need on a fresh machine (a Python venv with the packages of
requirements.txt):

- `make lane`: the lane at the typical corner (the whole transistor deck, the logic on its
  comparator outputs) in build/lane_tt/, with its eye plot at build/lane_tt/eye.png.
- `make test`: every test (pytest: the channel against its analytic S-parameters, the lane
  bench's own rules, the design-review runs R4 and R7 at tt; the logic's cocotb benches), then the
  sign-off run `signoff run signoff/topvane.toml`.

.ci/run installs what the project uses, runs `make test`, prints signoff/pending and fails on a
sign-off verdict of FAIL or ERROR.

## Tools the project needs

- `signoff`, the sign-off command of this machine. It is the project's sign-off: only a last
  line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed stands on the
  pending list. signoff/topvane.toml holds the cells and benches; it includes
  signoff/topvane.limits.toml, the locked copy of the specification's rows and corners.
- ngspice 45 with OSDI, the ASAP7 kit under $PDK_ROOT (models/ngspice and the BSIM-CMG OSDI
  file), Icarus Verilog 13, Python 3.11 (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb).

## The tree

| Folder | What |
|---|---|
| analog/ | one transistor block a file: rx_term, ctle, th, ladder, comparator, clkbuf, bias (the sign-off cells); the levels adc_slice and rx_afe; behavioural/ the same ports as ideal models |
| channel/ | the coupled RLGC description (rlgc.py), its generated SPICE ladders (16 dB, 20 dB) and their generator |
| benches/ | topvane_bench.py (the one bench script: blocks, lane), decks/ (plain ngspice decks), spice.py (runs a deck at a corner), stimulus.py (PRBS, transmitters, phases, bias) |
| rtl/ | the logic, one module a file |
| tb/ | cocotb benches of the logic, and the lane's replay of comparator outputs into rx_core |
| tests/ | pytest: channel, lane rules, review runs |
| signoff/ | topvane.toml, the locked limits copy, pending |
| docs/ | conventions.md, review.md (the review table), failures.md (design failures, cause and fix), plots/ |
