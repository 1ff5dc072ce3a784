// Reset test of basq_ctrl: every output known from the first reset edge on.
`timescale 1ns / 1ps

module basq_ctrl_reset_tb;

  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b0;
  logic c_th1 = 1'b0, c_mid = 1'b0, c_th2 = 1'b0;
  logic [7:0] dout;
  logic dvalid, ready, sample, autozero, refsw, strobe, pd_analog;
  logic [7:0] write, source;
  logic [3:0] share;
  logic [1:0] midsel;

  basq_ctrl #(.CYCLES(4)) dut (.*);

  always #15.625 clk = ~clk;

  logic [36:0] outputs;
  logic [36:0] unknown = '0;

  assign outputs = {dout, dvalid, ready, sample, autozero, refsw, strobe, write, source, share, midsel, pd_analog};

  // sample every output on both clock edges once reset has been seen
  bit checking = 1'b0;
  always @(clk) if (checking) for (int i = 0; i < 37; i++) if ($isunknown(outputs[i])) unknown[i] = 1'b1;

  // comparators toggle like a converter's
  always @(negedge strobe) {c_th1, c_mid, c_th2} = $urandom;

  initial begin
    @(posedge clk);
    #1 checking = 1'b1;
    repeat (5) @(posedge clk);
    #7 rst_n = 1'b1;
    repeat (3 * 64 + 100) @(posedge clk);

    // reset again in the middle of a frame
    #5 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #5 rst_n = 1'b1;
    repeat (2 * 64 + 80) @(posedge clk);

    $display("ctrl_reset: outputs ever unknown %b", unknown);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
