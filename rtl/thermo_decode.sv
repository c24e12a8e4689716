// thermo_decode: 32 thermometer words of 7 comparators into 32 counts of 3 b.
//
// The count c is the number of ones among the 7 comparators, not the position of the top one,
// so a bubble (a comparator that misfires out of order, e.g. 1101000) moves c by at most the
// number of misfired comparators and never by a full scale. ADC level x = 2c - 7 (odd -7..7);
// the FFE makes x from c. Purely combinational: it sits in front of the FFE's input register.
module thermo_decode (
  input  logic [223:0] therm,   // symbol i at therm[7i+6:7i], bit j-1 = comparator j
  output logic [95:0]  cnt      // symbol i count c at cnt[3i+2:3i], 0..7
);
  function automatic logic [2:0] ones7(input logic [6:0] t);
    logic [2:0] c;
    c = 3'd0;
    for (int j = 0; j < 7; j++) c = c + {2'b00, t[j]};
    return c;
  endfunction

  always_comb
    for (int i = 0; i < 32; i++) cnt[3*i +: 3] = ones7(therm[7*i +: 7]);
endmodule
