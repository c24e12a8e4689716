# Topvane

Topvane is the quarter-rate receive half of one 16 GBd NRZ lane for a network switch or retimer
port, on the ASAP7 predictive 7 nm FinFET PDK at 0.7 V +-5 % over -40 to 105 C. A two-stage
CTLE drives a four-way interleaved 3-bit flash ADC whose 28 comparators the on-chip logic
calibrates at their own thresholds, and a 3-tap FFE and 1-tap DFE trained by sign-sign LMS
deliver a 32-symbol word at 500 MHz. It is a pre-layout design, with the front end in SPICE, the
logic in SystemVerilog and a link model in Python.

```
 bench TX PRBS7 ----+                                              4 x 4 GHz phases (bench)
 aggressor PRBS11 --+-- coupled channel, 16 dB at 8 GHz --+               |
 aggressor PRBS15 --+                                      |        clkbuf x 4 (track 45 %)
                                          pad + ESD 150 fF a side          |
              rx_term 2 x 50 ohm --> ctle (2 stages) --+--> th x 4 --> 7 comparators a slice --> q[27:0]
                                                       |    ^ cal: hold cal_ref's level    ^ 6-bit trim each
                          bias (bench current)         |    ladder on vcm_lad, 30 mV steps
   q[27:0] --> rx_deser (4 GHz to 500 MHz) --> thermo_decode --> ffe (3 tap) --> dfe (1 tap) --> rx_data[31:0]
               offset_cal (trims, cal_thr)   sslms (taps)   seq   regs (APB)   eye_scan   prbs_gen, prbs_chk
```

## 1 Results

The figures below come from `signoff run signoff/topvane.toml` as .ci/run made it on a clean clone
at commit 0913272 (82 minutes on 8 cores, verdict SIGNOFF OPEN). "Schematic" is pre-layout
transistor simulation in ngspice, "model" is the link model on that run's block figures, and
"RTL" is the logic's simulation in Icarus. The lane and the offset bench ran at tt and ss, not at
ff: the lane for its cost, the offset bench for the wall time of its time-step retries. A row that
also names ff reads "not measured". Every open row stands in signoff/pending with its
reason, and doc/datasheet.md gives the full tables. The AMI and routed-logic rows come from the
later CI run at 9ad48c7 (89 minutes on 8 cores, SIGNOFF OPEN with spec 11 of 18 items passed, the
four planted faults caught, `make pytest` 148 passed). In that run the lane's errors and bits,
eye_width, offset_residual, energy and the model's agreement equal the figures below, while CPU
figures differ (lane_cpu_per_ui 1.415 at tt).

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| prbs7_errors, every corner | 0 errors | 0 in 2048 bits at tt and ss | tt, ss | schematic | not measured at ff |
| prbs7_errors_typical | 0 errors | 0 in 2048 bits | tt | schematic | met |
| prbs7_bits | 2032 bits or more | 2048 at tt and ss | tt, ss | schematic | not measured at ff |
| ctle_peaking | 6 dB or more | 10.79 dB | ss | schematic | met |
| comparator_resolve | 60 ps or less | 47.41 ps | ss | schematic | met |
| adc_thresholds | 6 mV or less | 4.25 mV | ff | schematic | met |
| offset_residual | 12 mV or less | 11.75 mV | ss | schematic | met at tt and ss, not measured at ff in CI (5.25 mV standalone) |
| return_loss | 10 dB or more | 12.13 dB | ss | schematic | met |
| energy | 1.3 pJ/b or less | 0.647 pJ/b | tt | schematic | met |
| eye_width | 0.30 UI or more | 0.261 UI | ss | model | missed |
| model_eye_agreement | 20 % or less | 4.68 % | ss | model and schematic | not measured at ff |
| ami_eye_agreement | 20 % or less | 4.70 % (CI run at 9ad48c7) | ss | AMI model and schematic | not measured at ff |
| logic_failures | 0 tests | 0 | | RTL | met |
| logic_tests | 8 tests or more | 114 | | RTL | met |
| flow_setup_slack | 0 ns or more | +0.0195 ns (CI run at 9ad48c7) | flow's slow corner | routed logic | met |
| flow_hold_slack | 0 ns or more | +0.0076 ns (CI run at 9ad48c7) | flow's fast corner | routed logic | met |
| flow_violations | 0 | router 0, final DRC not run | | routed logic | open (the final DRC) |
| lane_cpu_per_ui (project gate) | 3 CPU s/UI or less | 2.459 | tt | schematic | met |

The stretch rows are printed and gate nothing.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| offset_before_trim | none | 89.5 mV | ss | schematic | not measured at ff |
| xtalk_eye_loss | 25 % or less | 63.63 % | ss | model | missed |
| reach_20db | 0.30 UI or more | 0 UI | all | model | missed |
| afe_area | none | not built | | | not measured |
| logic_area | none | 9,990.8 um2 core (CI run at 9ad48c7) | | routed logic | printed |
| ctle_peaking_wire2 | 6 dB or more | 10.60 dB | ss | schematic | met |
| comparator_resolve_wire2 | 60 ps or less | 58.29 ps | ss | schematic | met |
| adc_thresholds_wire2 | 6 mV or less | 4.75 mV | ss | schematic | met |
| return_loss_wire2 | 10 dB or more | 11.48 dB | ss | schematic | met |
| eye_width_wire2 | 0.30 UI or more | 0.245 UI | ss | model | missed |
| prbs7_errors_wire2, energy_wire2 | 0 errors, 1.3 pJ/b | 0 in 2048 bits, 0.615 pJ/b | tt | schematic | met outside CI (`make lane-wire2` at b44fd6d) |

The eye at the ADC input of that run's tt lane is doc/plots/eye_tt.png. In each lane rx_core
trained on the link model's codes of the corner and the transistors carried the 2,080 checked
symbols. The full lane at ff, outside CI for its cost, checked 2048 bits with 0 errors standalone
at 02e86e9 (doc/datasheet.md, section 3.3). In reference seconds the lane cost 6,114 at tt and
4,679 at ss against 6,000, and the offset bench 3,334 and 3,097 a die at tt and ss against 3,000
(signoff/pending, cpu_budgets and offset_cpu).

## 2 Running it

Every make target sets up a Python venv (.venv, from requirements.txt) on first use.

| Command | What it runs |
|---|---|
| `make lane` | the lane at tt, transistor front end and logic, in build/lane_tt/ with its eye plot |
| `make test` | `make pytest` and `make signoff` side by side, each one's output printed when it ends |
| `make pytest` | the checks of tests/ (channel, model, lane rules, logic runner, mismatch, offset bench, ngspice slots, review runs R4 and R7) |
| `make signoff` | `signoff run signoff/topvane.toml`, whose bench `logic` runs the cocotb benches |
| `make logic` | the cocotb benches alone, through tb/run_logic.py |

`signoff` is the sign-off tool that the project needs. Its last line is the verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
signoff/pending. signoff/topvane.toml holds the cells and benches and includes
signoff/topvane.limits.toml, the locked copy of the specification's rows and corners.

A bench also runs alone, for example `.venv/bin/python benches/topvane_bench.py lane --corner ss
--wire 2 --stream check`, where `--stream` is full (2,080 transistor symbols, the default) or
check (384, while designing) and `--jobs N` caps the parallel ngspice runs. Outside the sign-off
run, `make lane-ff` runs the lane at ff, `make lane-wire2` the lane with doubled wire loads at tt,
`make offset-dies` the offset bench on eight dies at tt, and `make lane-split` compares the
lane's two-transient split with one transient at each corner. Every ngspice run takes one of the machine's slots first (one a core,
benches/spice.py), and a waiting lane or offset run goes before the blocks and the tests.

CI runs .ci/run on a clean clone. It installs what is missing, checks the PDK and the simulators,
runs `make test`, prints signoff/pending and fails on a verdict of SIGNOFF FAIL or ERROR.

The project needs these tools:
- `signoff` on the PATH
- ngspice 45 or newer with OSDI
- the ASAP7 PDK under $PDK_ROOT (asap7/models/ngspice and asap7/models/osdi/bsimcmg.osdi)
- Icarus Verilog 13 or newer
- Python 3.11 with the packages of requirements.txt (numpy, scipy, scikit-rf, matplotlib,
  pytest, cocotb)

## 3 The tree

| Folder | Contents |
|---|---|
| analog/ | one transistor block a file (rx_term, ctle, th, ladder, comparator, clkbuf, bias, cal_ref), the levels adc_slice and rx_afe, and behavioural/ models on the same ports |
| channel/ | the coupled RLGC channel (rlgc.py) and its generated SPICE ladders for 16 and 20 dB |
| benches/ | topvane_bench.py (benches blocks, offset and lane), decks/ (plain ngspice decks), spice.py, stimulus.py, offset_bench.py, mismatch.py |
| rtl/ | the logic, one module a file |
| tb/ | the cocotb benches of the logic and the lane's replay into rx_core |
| model/ | the link model, model/topvane/ |
| tests/ | the pytest checks |
| signoff/ | topvane.toml, the locked limits and pending |
| doc/ | the datasheet, the review table, design failures, conventions, tables.py and plots/ |

## 4 Documents

| Document | Contents |
|---|---|
| doc/datasheet.md | the design, interface, results and verification |
| doc/design_review.rst | every review finding with its severity, fix, test and state |
| doc/failures.md | each design failure with its cause and fix |
| doc/conventions.md | supplies, parameters, bias, clocks and bench rules that every block keeps to |
| rtl/README.md, model/README.md, channel/README.md | the logic, the link model and the channel |
