// prbs_gen: 32 b words of PRBS7/9/11/15/23/31, the Nyquist clock and 64 ones + 64 zeros.
//
// Polynomials (ITU-T O.150): PRBS7 x^7+x^6+1, PRBS9 x^9+x^5+1, PRBS11 x^11+x^9+1,
// PRBS15 x^15+x^14+1, PRBS23 x^23+x^18+1, PRBS31 x^31+x^28+1, all sent non-inverted.
// Convention (shared with benches/stimulus.py and tb/models.py): a Fibonacci LFSR s[n-1:0] seeded
// with all ones; the stream bit is s[n-1]; one shift makes s = {s[n-2:0], s[n-1] ^ s[m-1]}; bit
// t+1 of the stream is the LFSR output after one more shift, so b[t] = b[t-n] ^ b[t-m] and the
// first n bits are the seed (n ones). The earliest bit of a word is word bit 0: word w holds
// stream bits 32w .. 32w+31 at bits 0 .. 31.
// sel: 0 PRBS7, 1 PRBS9, 2 PRBS11, 3 PRBS15, 4 PRBS23, 5 PRBS31, 6 Nyquist clock (stream
// 1,0,1,0,...: word 32'h5555_5555), 7 64 ones then 64 zeros (two words of ones, two of zeros).
// load (or reset) reseeds; a register that reads all zero (after a change of sel) reseeds too.
// inj_err flips word bit 0 of the word made in that cycle (error injection for the checker).
module prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        en,        // make one word a cycle
  input  logic        load,      // reseed to all ones, restart the 64/64 pattern
  input  logic [2:0]  sel,
  input  logic        inj_err,
  output logic [31:0] word,
  output logic        word_valid
);
  function automatic int pn(input int p);
    case (p) 0: return 7; 1: return 9; 2: return 11; 3: return 15; 4: return 23; default: return 31; endcase
  endfunction
  function automatic int pm(input int p);
    case (p) 0: return 6; 1: return 5; 2: return 9; 3: return 14; 4: return 18; default: return 28; endcase
  endfunction

  logic [30:0] st;                        // LFSR state, the low n bits used
  logic [1:0]  ph;                        // 64/64 word phase
  logic [191:0] pw;                      // word of polynomial p at pw[32p+31:32p]
  logic [185:0] pnx;                     // its state after 32 shifts at pnx[31p+30:31p]
  logic [5:0]   pz;                      // its state reads all zero

  for (genvar p = 0; p < 6; p++) begin : g_poly
    localparam int N = pn(p);
    localparam int M = pm(p);
    logic [31:0] w;
    logic [30:0] nx;
    always_comb begin
      logic [62:0] s;                    // stream bits 0..62 from the current state
      for (int j = 0; j < 63; j++)
        if (j < N) s[j] = st[N-1-j];
        else       s[j] = s[j-N] ^ s[j-M];
      nx = '0;
      for (int i = 0; i < N; i++) nx[N-1-i] = s[32+i];
      w = s[31:0];
    end
    assign pw[32*p +: 32]  = w;
    assign pnx[31*p +: 31] = nx;
    assign pz[p]           = (st[N-1:0] == '0);
  end

  logic [31:0] w_next;
  logic        stuck;
  always_comb begin
    stuck = 1'b0;
    case (sel)
      3'd6:    w_next = 32'h5555_5555;
      3'd7:    w_next = ph[1] ? 32'h0000_0000 : 32'hffff_ffff;
      default: begin
        w_next = pw[32*sel +: 32];
        stuck  = pz[sel];
      end
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      st         <= '1;
      ph         <= 2'd0;
      word       <= 32'd0;
      word_valid <= 1'b0;
    end else begin
      word_valid <= en & ~load & ~stuck;
      if (load || stuck) begin
        st <= '1;
        ph <= 2'd0;
      end else if (en) begin
        word <= w_next ^ {31'd0, inj_err};
        ph   <= ph + 2'd1;
        if (sel <= 3'd5) st <= pnx[31*sel +: 31];
      end
    end
endmodule
