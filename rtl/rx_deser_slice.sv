// rx_deser_slice: one slice of rx_deser (see its header for the timing and the paths).
module rx_deser_slice (
  input  logic        ck,          // the slice's capture clock, ck_ph[(k+1) mod 4]
  input  logic [1:0]  ld,          // high before the 8th symbol's next edge: load hold
                                   // symbols 0..3 ([0]) and 4..7 ([1])
  input  logic [6:0]  q,           // the slice's 7 comparator outputs
  output logic [55:0] hold         // 8 symbols, the earliest at bits 6:0, still for 2 ns
);
  logic [6:0]  qa;                 // stage 1: the symbol captured inside its valid window
  logic [48:0] sh;                 // the 7 symbols before qa, the earliest at bits 6:0
  always_ff @(posedge ck) begin
    qa <= q;
    sh <= {qa, sh[48:7]};
    if (ld[0]) hold[27:0]  <= sh[27:0];
    if (ld[1]) hold[55:28] <= {qa, sh[48:28]};
  end
endmodule
