// A latch open while en is high: Yosys infers $_DLATCH_P_
module latch_high (en, d, q);
  input en, d;
  output reg q;
  always @* if (en) q = d;
endmodule
