// d_cosim wrapper of basq_ctrl. ngspice lists a vector's bits MSB first, and the shim
// reads an output bit with a 32-bit shift, so no vector is wider than 32 bits.
`timescale 1ns / 1ps

module basq_ctrl_cosim (
    input  logic [5:0]  din,
    output logic [9:0]  status,
    output logic [26:0] controls
);

  logic [7:0] code;
  logic dvalid, ready, sample, autozero, refsw, strobe, pd_analog;
  logic [7:0] write, source;
  logic [3:0] share;
  logic [1:0] midsel;

  basq_ctrl #(.CYCLES(4)) ctrl (
      .clk      (din[5]),
      .rst_n    (din[4]),
      .pd       (din[3]),
      .c_th1    (din[2]),
      .c_mid    (din[1]),
      .c_th2    (din[0]),
      .dout     (code),
      .dvalid   (dvalid),
      .ready    (ready),
      .sample   (sample),
      .autozero (autozero),
      .refsw    (refsw),
      .strobe   (strobe),
      .write    (write),
      .source   (source),
      .share    (share),
      .midsel   (midsel),
      .pd_analog(pd_analog)
  );

  assign status = {code, dvalid, ready};
  assign controls = {sample, autozero, refsw, strobe, write, source, share, midsel, pd_analog};

endmodule
