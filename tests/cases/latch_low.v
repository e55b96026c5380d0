// A latch open while en is low: Yosys infers $_DLATCH_N_
module latch_low (en, d, q);
  input en, d;
  output reg q;
  always @* if (!en) q = d;
endmodule
