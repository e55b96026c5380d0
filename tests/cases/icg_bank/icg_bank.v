// Clock-gated flop bank
module icg_bank (clk, idle, scan_enable, data, data_inverted);
  input clk, idle, scan_enable;
  input [3:0] data;
  output [3:0] data_inverted;
  wire enable, gated_clock;

  // Register the enable on the ungated clock
  DFFHQNx1_ASAP7_75t_R enable_flop (.CLK(clk), .D(idle), .QN(enable));

  // Gate the clock
  ICGx1_ASAP7_75t_R clock_gate (.CLK(clk), .ENA(enable), .SE(scan_enable), .GCLK(gated_clock));

  // Store the bank on the gated clock
  DFFHQNx1_ASAP7_75t_R bank_0 (.CLK(gated_clock), .D(data[0]), .QN(data_inverted[0]));
  DFFHQNx1_ASAP7_75t_R bank_1 (.CLK(gated_clock), .D(data[1]), .QN(data_inverted[1]));
  DFFHQNx1_ASAP7_75t_R bank_2 (.CLK(gated_clock), .D(data[2]), .QN(data_inverted[2]));
  DFFHQNx1_ASAP7_75t_R bank_3 (.CLK(gated_clock), .D(data[3]), .QN(data_inverted[3]));
endmodule
