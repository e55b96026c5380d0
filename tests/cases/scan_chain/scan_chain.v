// Three-flop scan chain
module scan_chain (clk, scan_enable, scan_in, data, data_inverted);
  input clk, scan_enable, scan_in;
  input [2:0] data;
  output [2:0] data_inverted;
  wire data_1_inverted;

  // Invert the checked flop's data
  INVx1_ASAP7_75t_R data_inverter (.A(data[1]), .Y(data_1_inverted));

  // Chain the flops through SI
  SDFHx1_ASAP7_75t_R chain_0 (.CLK(clk), .D(data[0]), .SE(scan_enable), .SI(scan_in), .QN(data_inverted[0]));
  SDFHx1_ASAP7_75t_R chain_1 (.CLK(clk), .D(data_1_inverted), .SE(scan_enable), .SI(data_inverted[0]),
                              .QN(data_inverted[1]));
  SDFHx1_ASAP7_75t_R chain_2 (.CLK(clk), .D(data[2]), .SE(scan_enable), .SI(data_inverted[1]), .QN(data_inverted[2]));
endmodule
