// Self-checking bench of basq_ctrl around the real-number model of the analog part.
`timescale 1ns / 1ps

module basq_ctrl_tb;

  localparam real VREFP = 1.35;
  localparam real VREFN = 0.85;
  localparam real LSB = (VREFP - VREFN) / 256.0;
  localparam real PERIOD = 31.25;

  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b0;
  logic c_th1, c_mid, c_th2;
  logic [7:0] dout;
  logic dvalid, ready, sample, autozero, refsw, strobe, pd_analog;
  logic [7:0] write, source;
  logic [3:0] share;
  logic [1:0] midsel;
  real vin = 1.1;
  real vrefp = VREFP;
  real vrefn = VREFN;

  basq_ctrl #(.CYCLES(4)) dut (.*);

  // run_logic.sh gives the model its parameters, no noise and the corner's nominal offsets
  basq_model model (
      .vin, .vrefp, .vrefn, .sample, .autozero, .refsw, .strobe, .write, .source, .share,
      .midsel, .pd_analog, .c_th1, .c_mid, .c_th2
  );

  int failures = 0;
  bit clock_on = 1'b1;

  always #(PERIOD / 2) if (clock_on) clk = ~clk;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0t ns: %s", $time, what);
  endtask

  // node order: left a, left b, right a, right b, up hi, up lo, down hi, down lo
  function automatic bit is_top(input int i);
    return (i % 2) == 0;
  endfunction

  function automatic int ones(input logic [7:0] v);
    int n = 0;
    for (int i = 0; i < 8; i++) n += v[i];
    return n;
  endfunction

  // Bus rules, just after the switches move
  always @(sample, refsw, write, source, share, midsel) begin
    #1;
    if (ones(source & 8'h55) > 1 || ones(source & 8'haa) > 1)
      fail($sformatf("two sources on one bus %b phase %0d q %b", source, dut.phase, dut.q));
    if (refsw && source != 0) fail("reference and a source on a bus");
    if ((write & source) != 0) fail("a node written from its own buffer");
    if (midsel == 2'b11) fail("both MID selects closed");
    for (int i = 0; i < 8; i++)
      if (write[i] && !refsw && !(source & (is_top(i) ? 8'h55 : 8'haa))) fail("write from a floating bus");
  end

  // Decisions against the model's own errors
  // A decision can differ from an ideal comparator's only where the input lies within that
  // decision's error of the ideal threshold, and only on the side the error points to, so the
  // frame's worst error each way bounds how far from a code edge a code may be one off.
  real sampled_vin, top_ideal, bottom_ideal;
  real frame_up = 0.0, frame_down = 0.0, last_up = 0.0, last_down = 0.0, largest_error = 0.0;

  always @(negedge sample) begin
    sampled_vin = vin;
    top_ideal = VREFP;
    bottom_ideal = VREFN;
    frame_up = 0.0;
    frame_down = 0.0;
  end

  always @(posedge dvalid) begin
    last_up = frame_up;
    last_down = frame_down;
    if (frame_up > largest_error) largest_error = frame_up;
    if (frame_down > largest_error) largest_error = frame_down;
  end

  always @(posedge strobe) begin
    real step, ideal[3], level[3], offset[3], shift;
    logic [1:0] q;

    if (!(midsel == 2'b01 && share[0] && !share[1]) && !(midsel == 2'b10 && share[1] && !share[0]))
      fail($sformatf("MID input not on the sharing pair at the strobe: midsel %b share %b", midsel, share));

    #1;
    step = (top_ideal - bottom_ideal) / 4.0;
    ideal = '{bottom_ideal + 3.0 * step, bottom_ideal + 2.0 * step, bottom_ideal + step};
    level = '{model.th1_level, model.mid_level, model.th2_level};
    offset = '{model.comp_offset_th1, model.comp_offset_mid, model.comp_offset_th2};
    for (int k = 0; k < 3; k++) begin
      // positive when the comparator sees the input higher than an ideal one would
      shift = ((model.vs_level - level[k] - offset[k]) - (sampled_vin - ideal[k])) / LSB;
      if (shift > frame_up) frame_up = shift;
      if (-shift > frame_down) frame_down = -shift;
    end

    q = {c_mid, c_mid ? c_th1 : c_th2};
    bottom_ideal = bottom_ideal + q * step;
    top_ideal = bottom_ideal + step;
  end

  // Outputs in sleep
  always @(negedge clk) begin
    if (dut.asleep && (sample | autozero | refsw | strobe | (|write) | (|source) | (|share) | (|midsel)))
      fail("a switch closed in sleep");
    if (dut.asleep && (dvalid || ready)) fail("DVALID or READY high in sleep");
    if (pd && !pd_analog) fail("analog power-down not asserted with PD");
  end

  // The wake-up wait holds the sample phase, so the first frame starts from written
  // nodes and settled buffers
  always @(negedge clk) begin
    if (!dut.asleep && !dut.running && dut.wake_count != 0 &&
        !(sample && autozero && refsw && !strobe && write == 8'hff && source == 8'h00 &&
          share == 4'h0 && midsel == 2'b01))
      fail("the wake-up wait does not hold the sample phase");
  end

  // A bus stays driven while its writes open
  logic [7:0] write_last = '0, source_last = '0;
  logic refsw_last = 1'b0;
  always @(write, source, refsw) begin
    logic [7:0] opened;
    #0.1;
    // power-down opens everything at once, and that frame is lost anyway
    opened = dut.asleep ? 8'h00 : write_last & ~write;
    if (opened != 0 && refsw_last && !refsw) fail("reference released on the edge its writes open");
    for (int i = 0; i < 8; i++)
      if (source_last[i] && !source[i] && (opened & (is_top(i) ? 8'h55 : 8'haa)) != 0)
        fail("source released on the edge its writes open");
    write_last = write;
    source_last = source;
    refsw_last = refsw;
  end

  // Break before make on the MID multiplexer
  logic [1:0] midsel_last = 2'b00;
  always @(midsel) begin
    if ((midsel_last == 2'b01 && midsel == 2'b10) || (midsel_last == 2'b10 && midsel == 2'b01))
      fail("MID multiplexer changed over on one edge");
    midsel_last = midsel;
  end

  // One conversion after the frame counter starts
  function automatic int ideal_code(input real v);
    int c;
    c = $floor((v - VREFN) / LSB);
    if (c < 0) c = 0;
    if (c > 255) c = 255;
    return c;
  endfunction

  int one_off = 0;

  task automatic convert(input int code_in);
    int expected;
    vin = VREFN + (code_in + 0.5) * LSB;
    @(posedge dvalid);
    // the code of the frame that sampled vin comes out with the next DVALID
    @(posedge dvalid);
    #1;
    expected = ideal_code(vin);
    if (int'(dout) == expected) return;

    // one off is accepted only within the frame's own error of the edge between the codes
    if (int'(dout) == expected + 1 && VREFN + (expected + 1) * LSB - vin <= last_up * LSB) one_off++;
    else if (int'(dout) == expected - 1 && vin - (VREFN + expected * LSB) <= last_down * LSB) one_off++;
    else fail($sformatf("code %0d read as %0d, model error %.3f LSB up and %.3f LSB down",
                        code_in, dout, last_up, last_down));
  endtask

  task automatic check_dvalid_width;
    int high = 0;
    @(posedge dvalid);
    repeat (3) begin
      @(negedge clk);
      if (dvalid) high++;
    end
    if (high != 1) fail($sformatf("DVALID high for %0d cycles", high));
  endtask

  // Wake-up: READY after the wait, first DVALID one frame later
  task automatic check_wake(input string label);
    int cycles_ready = 0, cycles_valid = 0;
    while (!ready) begin
      @(posedge clk);
      cycles_ready++;
      if (cycles_ready > 200) begin
        fail({label, ": READY never rose"});
        return;
      end
    end
    cycles_valid = cycles_ready;
    while (!dvalid) begin
      @(posedge clk);
      cycles_valid++;
    end
    if (cycles_ready < 64) fail($sformatf("%s: READY after %0d cycles", label, cycles_ready));
    if (cycles_valid < 128) fail($sformatf("%s: first DVALID after %0d cycles", label, cycles_valid));
  endtask

  int bench_codes[10] = '{2, 27, 62, 65, 108, 177, 190, 193, 198, 253};

  initial begin
    // reset and wake
    #100 rst_n = 1'b1;
    check_wake("reset release");
    check_dvalid_width();

    // every quadrant sequence of the converter benches, then a sweep
    foreach (bench_codes[i]) convert(bench_codes[i]);
    for (int c = 0; c < 256; c += 7) convert(c);
    convert(255);
    convert(0);

    // PD raised in each cycle of a frame
    for (int edge_index = 0; edge_index < 64; edge_index++) begin
      @(posedge dvalid);
      repeat (edge_index) @(posedge clk);
      #3 pd = 1'b1;
      #1;
      if (dvalid || ready) fail($sformatf("PD at edge %0d left DVALID or READY high", edge_index));
      repeat (5) @(posedge clk);
      if (dvalid || ready) fail($sformatf("PD at edge %0d: DVALID or READY high in sleep", edge_index));
      pd = 1'b0;
      check_wake($sformatf("PD at edge %0d", edge_index));
      if (edge_index % 16 == 0) convert(edge_index * 3);
    end

    // a 20 ns PD pulse between two edges
    @(posedge dvalid);
    @(posedge clk);
    #5 pd = 1'b1;
    #20 pd = 1'b0;
    if (ready) fail("short PD pulse did not drop READY");
    check_wake("short PD pulse");
    convert(100);

    // PD pulse with CLK stopped
    @(posedge dvalid);
    @(negedge clk);
    clock_on = 1'b0;
    #200 pd = 1'b1;
    #300 pd = 1'b0;
    #200 clock_on = 1'b1;
    if (ready) fail("PD pulse with CLK stopped did not drop READY");
    check_wake("PD with CLK stopped");
    convert(200);

    $display("ctrl_tb: %0d codes one off within the model's error, largest error at a decision %.3f LSB",
             one_off, largest_error);
    $display("ctrl_tb: %0d failures", failures);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5ms;
    $fatal(1, "ctrl_tb: time-out before the last case");
  end

endmodule
