// Latch-based clock gate: the kit's sky130_fd_sc_hd__dlclkp in the cell netlist.

module basq_clkgate (
    input  logic clk,
    input  logic en,
    output logic gclk
);

`ifdef BASQ_STDCELL
  // The gated clock reaches about 70 flip-flops, and the cell netlist of the power and sleep
  // benches has no clock tree. A dlclkp_1 gave a 1.4 ns edge there, on which the wake-up
  // counter's flip-flops raced through, so a strong gate drives a clock buffer.
  logic gclk_gate;

  sky130_fd_sc_hd__dlclkp_4 gate_cell (
      .CLK (clk),
      .GATE(en),
      .GCLK(gclk_gate)
  );

  sky130_fd_sc_hd__clkbuf_16 clock_buffer (
      .A(gclk_gate),
      .X(gclk)
  );
`else
  logic en_latched;

  always_latch begin
    if (!clk) en_latched = en;
  end

  assign gclk = clk & en_latched;
`endif

endmodule
