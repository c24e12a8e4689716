// rx_deser_slice: one slice of rx_deser (see its header for the timing and the paths).
module rx_deser_slice (
  input  logic        ck,          // the slice's capture clock, ck_ph[(k+1) mod 4]
  input  logic        ld,          // high before the 8th symbol's next edge: load hold
  input  logic [6:0]  q,           // the slice's 7 comparator outputs
  output logic [55:0] hold         // 8 symbols, the earliest at bits 6:0, still for 2 ns
);
  logic [6:0]  qa;                 // stage 1: the symbol captured inside its valid window
  logic [48:0] sh;                 // the 7 symbols before qa, the earliest at bits 6:0
  always_ff @(posedge ck) begin
    qa <= q;
    sh <= {qa, sh[48:7]};
    if (ld) hold <= {qa, sh};
  end
endmodule
