// CI correlation design
module design_ci (clk, data_in, chain_out, hold_out, logic_out);
  input clk;
  input [7:0] data_in;
  output [6:0] chain_out;
  output hold_out;
  output [1:0] logic_out;

  reg [6:0] launch;
  reg [6:0] capture;
  reg hold_launch, hold_capture;
  reg [1:0] logic_capture;
  wire [6:0] start, finish;
  wire hold_start, hold_finish;

  // Launch from the ports
  always @(posedge clk) begin
    launch <= data_in[6:0];
    hold_launch <= data_in[7];
  end

  // Chain the launch registers to the capture registers
  // A chain starts at its launch register's inverted output, which Yosys maps to DFFHQNx1's QN.
  assign start = ~launch;
  design_ci_chain #(.DEPTH(2)) chain_2 (.start(start[0]), .finish(finish[0]));
  design_ci_chain #(.DEPTH(3)) chain_3 (.start(start[1]), .finish(finish[1]));
  design_ci_chain #(.DEPTH(4)) chain_4 (.start(start[2]), .finish(finish[2]));
  design_ci_chain #(.DEPTH(6)) chain_6 (.start(start[3]), .finish(finish[3]));
  design_ci_chain #(.DEPTH(8)) chain_8 (.start(start[4]), .finish(finish[4]));
  design_ci_chain #(.DEPTH(10)) chain_10 (.start(start[5]), .finish(finish[5]));
  design_ci_chain #(.DEPTH(12)) chain_12 (.start(start[6]), .finish(finish[6]));
  always @(posedge clk) capture <= finish;
  assign chain_out = ~capture;

  // Set the worst hold through one inverter
  assign hold_start = ~hold_launch;
  (* keep *) INVx1_ASAP7_75t_R hold_inverter (.A(hold_start), .Y(hold_finish));
  (* keep *) INVx1_ASAP7_75t_R hold_start_load (.A(hold_start), .Y());
  (* keep *) INVx1_ASAP7_75t_R hold_finish_load (.A(hold_finish), .Y());
  always @(posedge clk) hold_capture <= hold_finish;
  assign hold_out = ~hold_capture;

  // Leave some logic to abc
  // Each QN takes one input of it: a second would take the QN's slew past 80 ps at dv50_vw500.
  always @(posedge clk) begin
    logic_capture[0] <= (start[0] & start[1]) | (start[2] & start[3]);
    logic_capture[1] <= (start[4] | start[5]) & start[6];
  end
  assign logic_out = ~logic_capture;
endmodule

// NAND2xp5/INVx1 chain of kept cells
module design_ci_chain #(parameter DEPTH = 2) (start, finish);
  input start;
  output finish;
  wire [DEPTH:0] node;
  genvar k;

  assign node[0] = start;
  assign finish = node[DEPTH];

  // Alternate NAND2xp5 and INVx1; hold the NAND2 side input high
  generate
    for (k = 0; k < DEPTH; k = k + 1) begin : stage
      if (k % 2 == 0) begin : nand2
        (* keep *) NAND2xp5_ASAP7_75t_R gate (.A(node[k]), .B(1'b1), .Y(node[k + 1]));
      end else begin : inverter
        (* keep *) INVx1_ASAP7_75t_R gate (.A(node[k]), .Y(node[k + 1]));
      end
    end
  endgenerate

  // Load every node after the first with a second input
  // One input is below the 0.72 fF at which the derates' stated range begins. The first node, a launch
  // register's QN, also drives abc's logic.
  generate
    for (k = 1; k <= DEPTH; k = k + 1) begin : node_load
      (* keep *) INVx1_ASAP7_75t_R load (.A(node[k]), .Y());
    end
  endgenerate
endmodule
