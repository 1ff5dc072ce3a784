// Converter on the real-number model: the controller RTL around basq_model, fed a coherent
// sine, a slow ramp or the decisions of given codes.
`timescale 1ns / 1ps

module basq_model_top;

  localparam real VREFP = 1.35;
  localparam real VREFN = 0.85;
  localparam real LSB = (VREFP - VREFN) / 256.0;
  localparam real MIDDLE = 0.5 * (VREFP + VREFN);
  localparam real PI = 3.14159265358979323846;

  // Same clock and reset as the transistor benches, so frame k starts at the same edge in both.
  localparam real PERIOD = 31.25;
  localparam real FIRST_EDGE = 20.25;
  localparam real RESET_RELEASE = 100.0;
  localparam real FRAME = 64 * PERIOD;
  localparam real FIRST_FRAME = FIRST_EDGE + 68 * PERIOD;

  // A full-scale sine reaches the middles of codes 0 and 255, half a LSB inside the span.
  // The phase keeps the record off the code edge at the centre of the span.
  localparam real AMPLITUDE = 127.5 * LSB;
  localparam real PHASE = 0.3;

  // The ramp starts and ends 2 LSB beyond the span, so codes 0 and 255 both get hits.
  localparam real RAMP_START = VREFN - 2.0 * LSB;
  localparam real RAMP_SPAN = VREFP - VREFN + 4.0 * LSB;

  logic clk = 1'b0, rst_n = 1'b0, pd = 1'b0;
  logic c_th1, c_mid, c_th2;
  logic model_th1, model_mid, model_th2;
  logic given_th1 = 1'b0, given_mid = 1'b0, given_th2 = 1'b0;
  logic [7:0] dout;
  logic dvalid, ready, sample, autozero, refsw, strobe, pd_analog;
  logic [7:0] write, source;
  logic [3:0] share;
  logic [1:0] midsel;
  real vin = MIDDLE;
  real vrefp = VREFP;
  real vrefn = VREFN;

  basq_ctrl #(.CYCLES(4)) controller (
      .clk, .rst_n, .pd, .c_th1, .c_mid, .c_th2, .dout, .dvalid, .ready,
      .sample, .autozero, .refsw, .strobe, .write, .source, .share, .midsel, .pd_analog
  );

  basq_model model (
      .vin, .vrefp, .vrefn, .sample, .autozero, .refsw, .strobe, .write, .source, .share,
      .midsel, .pd_analog, .c_th1(model_th1), .c_mid(model_mid), .c_th2(model_th2)
  );

  // Settings
  string mode, codes_path, levels_path, codes_text;
  int points, cycles, skip;
  int given[$];
  bit given_decisions, sine;
  int codes_file, levels_file;

  assign c_th1 = given_decisions ? given_th1 : model_th1;
  assign c_mid = given_decisions ? given_mid : model_mid;
  assign c_th2 = given_decisions ? given_th2 : model_th2;

  function automatic void parse_codes(input string text);
    int value, digits;
    value = 0;
    digits = 0;
    for (int i = 0; i <= text.len(); i++) begin
      if (i < text.len() && text[i] >= "0" && text[i] <= "9") begin
        value = 10 * value + (text[i] - "0");
        digits++;
      end else if (i == text.len() || text[i] == ",") begin
        if (digits == 0 || digits > 3 || value > 255) $fatal(1, "basq_model_top: bad code list %s", text);
        given.push_back(value);
        value = 0;
        digits = 0;
      end else $fatal(1, "basq_model_top: bad code list %s", text);
    end
  endfunction

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "basq_model_top: +mode=sine|ramp|sequence is required");
    if (!$value$plusargs("skip=%d", skip)) skip = 1;
    given_decisions = mode == "sequence";
    sine = mode == "sine";
    if (sine || mode == "ramp") begin
      if (!$value$plusargs("points=%d", points) || points < 2) $fatal(1, "basq_model_top: +points=N is required");
      if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "basq_model_top: +codes=PATH is required");
      if (sine && (!$value$plusargs("cycles=%d", cycles) || cycles < 1 || 2 * cycles >= points))
        $fatal(1, "basq_model_top: +cycles=C below half the points is required");
      if (skip < 1) $fatal(1, "basq_model_top: +skip must drop at least the first frame");
      codes_file = $fopen(codes_path, "w");
      if (codes_file == 0) $fatal(1, "basq_model_top: cannot write %s", codes_path);
    end else if (given_decisions) begin
      if (!$value$plusargs("codes_in=%s", codes_text)) $fatal(1, "basq_model_top: +codes_in=LIST is required");
      if (!$value$plusargs("levels=%s", levels_path)) $fatal(1, "basq_model_top: +levels=PATH is required");
      parse_codes(codes_text);
      levels_file = $fopen(levels_path, "w");
      if (levels_file == 0) $fatal(1, "basq_model_top: cannot write %s", levels_path);
      $fwrite(levels_file, "frame cycle th1 mid th2 vs\n");
    end else $fatal(1, "basq_model_top: unknown mode %s", mode);
    vin = input_level(0);
  end

  // Clock and reset
  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2);
      clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  initial #(RESET_RELEASE) rst_n = 1'b1;

  // Input at each sampling instant
  function automatic real input_level(input int instant);
    real place;
    if (given_decisions) return VREFN + (given[0] + 0.5) * LSB;
    place = (instant - skip) / real'(points);
    if (sine) return MIDDLE + AMPLITUDE * $sin(2.0 * PI * cycles * place + PHASE);
    if (place < 0.0) place = 0.0;
    return RAMP_START + RAMP_SPAN * place;
  endfunction

  int instant = 0;

  always @(negedge sample)
    if (!given_decisions && ready === 1'b1) begin
      #1;
      instant++;
      vin = input_level(instant);
    end

  // Codes, one per frame
  int frame = 0, recorded = 0;

  always @(posedge dvalid) begin
    #1;
    if (!given_decisions && frame >= skip && recorded < points) begin
      $fwrite(codes_file, "%0d\n", dout);
      recorded++;
      if (recorded == points) begin
        $fclose(codes_file);
        $display("basq_model_top: %0d codes of %s", recorded, mode);
        $finish;
      end
    end
    if (given_decisions) begin
      if (dout != given[frame]) $fatal(1, "basq_model_top: frame %0d gave code %0d for %0d", frame, dout, given[frame]);
      if (frame == given.size() - 1) begin
        $fclose(levels_file);
        $display("basq_model_top: %0d frames of sequence", given.size());
        $finish;
      end
    end
    frame++;
  end

  // Given decisions, input changes and levels, timed as in the transistor bench refgen_mc
  function automatic real frame_start(input int index);
    return FIRST_FRAME + index * FRAME;
  endfunction

  function automatic real strobe_time(input int index, input int cycle);
    return frame_start(index) + (20 + 14 * cycle) * PERIOD;
  endfunction

  task automatic wait_until(input real when);
    if (when < $realtime) $fatal(1, "basq_model_top: event at %.3f ns already passed", when);
    #(when - $realtime);
  endtask

  initial begin
    #0;
    if (given_decisions)
      for (int f = 1; f < given.size(); f++) begin
        wait_until(frame_start(f) - FRAME / 2);
        vin = VREFN + (given[f] + 0.5) * LSB;
      end
  end

  initial begin
    logic [1:0] quadrant;
    #0;
    if (given_decisions)
      foreach (given[f])
        for (int cycle = 0; cycle < 4; cycle++) begin
          quadrant = 2'(given[f] >> (2 * (3 - cycle)));
          wait_until(strobe_time(f, cycle) + 5.0);
          given_th1 = quadrant == 2'd3;
          given_mid = quadrant >= 2'd2;
          given_th2 = quadrant >= 2'd1;
        end
  end

  int strobes = 0;

  always @(posedge strobe) begin
    int index, cycle;
    index = strobes / 4;
    cycle = strobes % 4;
    strobes++;
    if (given_decisions) begin
      if ($realtime - strobe_time(index, cycle) > 0.001 || strobe_time(index, cycle) - $realtime > 0.001)
        $fatal(1, "basq_model_top: strobe %0d of frame %0d at %.3f ns, expected %.3f ns", cycle + 1, index,
               $realtime, strobe_time(index, cycle));
      #1;
      $fwrite(levels_file, "%0d %0d %.9g %.9g %.9g %.9g\n", index, cycle + 1, model.th1_level, model.mid_level,
              model.th2_level, model.vs_level);
    end
  end

  // A run that stops converting fails rather than hangs.
  initial begin
    #1;
    #(frame_start((given_decisions ? given.size() : skip + points) + 2) - $realtime);
    $fatal(1, "basq_model_top: time-out after %0d frames", frame);
  end

endmodule
