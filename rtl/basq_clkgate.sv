// Latch-based clock gate: the kit's sky130_fd_sc_hd__dlclkp in the cell netlist.

module basq_clkgate (
    input  logic clk,
    input  logic en,
    output logic gclk
);

`ifdef BASQ_STDCELL
  sky130_fd_sc_hd__dlclkp_1 gate_cell (
      .CLK (clk),
      .GATE(en),
      .GCLK(gclk)
  );
`else
  logic en_latched;

  always_latch begin
    if (!clk) en_latched = en;
  end

  assign gclk = clk & en_latched;
`endif

endmodule
