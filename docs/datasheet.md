# Topvane datasheet (first lane, typical corner)

Receive half of one 16 GBd NRZ lane, ASAP7 predictive 7 nm FinFET, 0.7 V. Pre-layout: every
figure comes from SPICE (ngspice 45, BSIM-CMG through OSDI) on the schematics with their stated
wire loads, or from the logic's RTL simulation. FIGURE_SOURCE

## Interface

| Port | Dir | What |
|---|---|---|
| padp, padn | in | line input, 2 x 50 ohm to vtt (5/7 vdd), 150 fF pad + ESD a side; the far end's common mode is vtt |
| ck0, ck90, ck180, ck270 | in | the four bench sampling phases, 4 GHz, 0..vdd, 50 %; ck(90k) lags ck0 by 1 UI |
| ibias | in | 50 uA DC from vdd (bench) |
| cal | in | 1: the T&Hs tie their hold capacitors to vcm_in and the ladder collapses onto vcm_lad |
| trim (168) | in | 6 b a comparator: sign and 5-bit magnitude (code 0 in this lane) |
| q0..q27 | out | comparator decisions, slice k comparator j at q(7k+j-1), valid 90..300 ps after the slice's hold edge |
| rx_clk | out | clk_core = ck0 / 8, 500 MHz: rx_data, rx_valid and the checker's counts are synchronous to it |
| rx_data[31:0], rx_valid | out | 32 decisions a word, bit 0 the earliest |

## Blocks

BLOCK_TABLE

## Lane

LANE_TABLE

## Doubled wire loads

WIRE2_TABLE

## Not yet measured or met

See signoff/pending (printed by CI) for every row and part not yet built or met, with its reason.
