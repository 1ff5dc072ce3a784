// Real-number model of the BASQ analog part, driven by the controller's own switch lines.
//
// The sampler, the three comparators and the eight charge-sharing nodes of the reference
// generator are plain equations on reals. Every error and noise figure comes from the block
// simulations of one corner, read from +params at time zero, and is interpolated linearly
// against the level between the five points of the span. Each switch event applies its own
// terms in the order of the transistors: couplings of held nodes to their bus and mate, the
// level of a share while closed and after it opens, and the write and source errors. Noise
// and mismatch offsets come from $dist_normal with fixed seeds, so a run repeats exactly, and
// their figures are only read when they are drawn.
`timescale 1ns / 1ps

module basq_model (
    input real vin,
    input real vrefp,
    input real vrefn,
    input logic sample,
    input logic autozero,
    input logic refsw,
    input logic strobe,
    input logic [7:0] write,
    input logic [7:0] source,
    input logic [3:0] share,
    input logic [1:0] midsel,
    input logic pd_analog,
    output logic c_th1,
    output logic c_mid,
    output logic c_th2
);

  // node order of the write and source lines
  localparam int LEFT_A = 0, RIGHT_A = 2, UP_HI = 4, DOWN_LO = 7;

  // comparator order
  localparam int TH1 = 0, MID = 1, TH2 = 2;

  // error tables against a level (volts in, volts out)
  localparam int PEDESTAL = 0, COMP_OFFSET = 1, COMP_STEP = 2, COMP_FIRST_STEP = 3;
  localparam int BUFFER_ERROR = 4;  // top and bottom of the pair's, the 3-Cu and the 1-Cu buffers
  localparam int WRITE_ERROR = 10;  // pair, big, small
  localparam int SOURCE_ERROR = 13;  // pair, big, small
  localparam int SOURCE_HOLD = 16;  // pair, big, small
  localparam int SHARE_ERROR = 19;  // one per node
  localparam int SHARE_CLOSED = 27;  // one per node
  localparam int TABLES = 35;

  // switch units on each write line
  localparam int COMMON_UNITS = 5;

  real table_x[TABLES][5];
  real table_y[TABLES][5];
  int table_points[TABLES];

  // Corner figures
  real sampler_noise, comp_noise, comp_offset_sigma;
  real buf_offset_sigma, buf3_offset_sigma;
  real write_noise[3];
  real share_noise[4];
  real node_cap[8];
  real bus_coupling[8], mate_coupling[8];
  real write_unit[3];
  real write_sample_error[8];
  real share_diff[8], share_closed_diff[8];
  real share_first_error[8], share_first_closed_error[8];
  bit has_first_share[8];

  // State
  real node[8];
  real bus_top, bus_bottom;
  real vs, vs_level, th1_level, mid_level, th2_level;
  real comp_offset[3];
  real buffer_offset[8];
  real share_average[4];
  real share_difference[8];
  bit [3:0] first_share;
  bit first_strobe;

  // offsets that the comparators applied at the last strobe, noise aside
  real comp_offset_th1, comp_offset_mid, comp_offset_th2;

  logic sampling, reference, strobed;
  logic [7:0] writing, sourcing;
  logic [3:0] sharing;

  int noise_on, noise_seed, noise_state, mismatch_seed, mismatch_state;
  bit loaded = 1'b0;

  // Parameter file
  string names[$];
  real values[$];

  // Icarus reads "\r" as a plain r, so white space goes by its codes.
  function automatic bit is_space(input byte character);
    return character == 8'd32 || character == 8'd9 || character == 8'd10 || character == 8'd13;
  endfunction

  function automatic string trim(input string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (last < first) return "";
    return text.substr(first, last);
  endfunction

  task automatic read_parameters(input string path);
    int file, equals, count, number;
    string line, name, rest, tail;
    real value;

    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "basq_model: cannot open %s", path);
    number = 0;
    while ($fgets(line, file) != 0) begin
      number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end
      line = trim(line);
      if (line.len() == 0) continue;

      equals = -1;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "=") begin
          equals = i;
          break;
        end
      if (equals < 1 || equals == line.len() - 1) $fatal(1, "basq_model: %s:%0d: not a name = value line", path, number);
      name = trim(line.substr(0, equals - 1));
      rest = trim(line.substr(equals + 1, line.len() - 1));
      tail = "";
      count = $sscanf(rest, "%f%s", value, tail);
      if (count != 1 || value != value) $fatal(1, "basq_model: %s:%0d: %s is not a number", path, number, name);
      foreach (names[i])
        if (names[i] == name) $fatal(1, "basq_model: %s:%0d: %s given twice", path, number, name);
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(file);
  endtask

  function automatic real value_of(input string name);
    foreach (names[i]) if (names[i] == name) return values[i];
    $fatal(1, "basq_model: no parameter %s", name);
    return 0.0;
  endfunction

  function automatic real positive(input string name);
    real value;
    value = value_of(name);
    if (!(value > 0.0)) $fatal(1, "basq_model: %s is %g, not positive", name, value);
    return value;
  endfunction

  // Level tables
  function automatic real level(input int index);
    return 0.85 + 0.125 * index;
  endfunction

  task automatic load_levels(input int id, input string prefix, input int step = 1);
    table_points[id] = 0;
    for (int l = 0; l < 5; l += step) begin
      table_x[id][table_points[id]] = level(l);
      table_y[id][table_points[id]] = 1e-3 * value_of($sformatf("%s_l%0d", prefix, l));
      table_points[id]++;
    end
  endtask

  // VS step against VS minus the reference: -q/C_hold
  task automatic load_steps(input int id, input string prefix);
    real difference_mv[5] = '{-100.0, -10.0, 0.0, 10.0, 100.0};
    table_points[id] = 5;
    for (int i = 0; i < 5; i++) begin
      table_x[id][i] = 1e-3 * difference_mv[i];
      table_y[id][i] = -value_of($sformatf("%s_d%0d", prefix, i)) / positive("hold_cap_ff");
    end
  endtask

  function automatic real lookup(input int id, input real x);
    int last;
    last = table_points[id] - 1;
    if (x <= table_x[id][0]) return table_y[id][0];
    for (int i = 1; i <= last; i++)
      if (x <= table_x[id][i])
        return table_y[id][i-1] + (table_y[id][i] - table_y[id][i-1]) * (x - table_x[id][i-1])
            / (table_x[id][i] - table_x[id][i-1]);
    return table_y[id][last];
  endfunction

  function automatic real abs(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // Nodes
  function automatic string node_name(input int n);
    case (n)
      0: return "la";
      1: return "lb";
      2: return "ra";
      3: return "rb";
      4: return "uphi";
      5: return "uplo";
      6: return "dnhi";
      default: return "dnlo";
    endcase
  endfunction

  function automatic string kind_name(input int kind);
    case (kind)
      0: return "pair";
      1: return "big";
      default: return "small";
    endcase
  endfunction

  function automatic string buffer_name(input int kind);
    case (kind)
      0: return "buf";
      1: return "buf3";
      default: return "bufq";
    endcase
  endfunction

  function automatic bit is_top(input int n);
    return n % 2 == 0;
  endfunction

  function automatic bit is_big(input int n);
    return n == UP_HI || n == DOWN_LO;
  endfunction

  // 0 a node of the pair, 1 the 3-Cu node of a quarter, 2 its 1-Cu node
  function automatic int kind(input int n);
    if (n < 4) return 0;
    if (is_big(n)) return 1;
    return 2;
  endfunction

  function automatic int buffer_table(input int n);
    return BUFFER_ERROR + 2 * kind(n) + (is_top(n) ? 0 : 1);
  endfunction

  function automatic int units(input int n);
    return is_big(n) ? 3 : 1;
  endfunction

  function automatic int mate(input int n);
    return n ^ 1;
  endfunction

  // Random draws
  // $dist_normal steps a plain linear congruential state, and neighbouring seeds gave
  // sequences correlated by up to 0.3, so every seed is hashed first.
  function automatic int scramble(input int seed);
    int unsigned mixed;
    mixed = seed;
    mixed ^= mixed >> 16;
    mixed *= 32'h85ebca6b;
    mixed ^= mixed >> 13;
    mixed *= 32'hc2b2ae35;
    mixed ^= mixed >> 16;
    return int'(mixed);
  endfunction

  function automatic real gaussian();
    return $dist_normal(noise_state, 0, 1000000) / 1.0e6;
  endfunction

  function automatic real noise(input real rms);
    if (noise_on == 0) return 0.0;
    return rms * gaussian();
  endfunction

  function automatic real spread(input real sigma);
    if (mismatch_seed <= 0) return 0.0;
    return sigma * ($dist_normal(mismatch_state, 0, 1000000) / 1.0e6);
  endfunction

  // Set-up
  initial begin
    string path;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "basq_model: +params=PATH is required");
    if (!$value$plusargs("noise=%d", noise_on)) noise_on = 1;
    if (!$value$plusargs("noise_seed=%d", noise_seed)) noise_seed = 11;
    if (!$value$plusargs("mismatch_seed=%d", mismatch_seed)) mismatch_seed = 0;
    noise_state = scramble(noise_seed);
    mismatch_state = scramble(mismatch_seed);
    read_parameters(path);

    // sampler and comparators
    load_levels(PEDESTAL, "sampler_pedestal_mv");
    load_levels(COMP_OFFSET, "comp_offset_mv", 2);
    load_steps(COMP_STEP, "comp_charge_fc");
    load_steps(COMP_FIRST_STEP, "comp_charge_first_fc");

    // buffers
    for (int k = 0; k < 3; k++) begin
      load_levels(BUFFER_ERROR + 2 * k, {buffer_name(k), "_err_mv_top"});
      load_levels(BUFFER_ERROR + 2 * k + 1, {buffer_name(k), "_err_mv_bot"});
    end

    // writes and sources
    // A 3-Cu node's own writes always open with 5 units, so it has no unit term.
    for (int k = 0; k < 3; k++) begin
      load_levels(WRITE_ERROR + k, {"write_err_mv_", kind_name(k)});
      load_levels(SOURCE_ERROR + k, {"src_err_mv_", kind_name(k)});
      load_levels(SOURCE_HOLD + k, {"src_hold_err_mv_", kind_name(k)});
      write_unit[k] = k == 1 ? 0.0 : 1e-3 * value_of({"write_unit_mv_", kind_name(k)});
    end

    // nodes and shares
    for (int n = 0; n < 8; n++) begin
      node_cap[n] = positive({"node_cap_ff_", node_name(n)});
      bus_coupling[n] = 1e-6 * value_of({"bus_coupling_ppm_", node_name(n)});
      mate_coupling[n] = 1e-6 * value_of({"mate_coupling_ppm_", node_name(n)});
      write_sample_error[n] = 1e-3 * value_of({"write_sample_err_mv_", node_name(n)});
      load_levels(SHARE_ERROR + n, {"share_err_mv_", node_name(n)});
      load_levels(SHARE_CLOSED + n, {"share_closed_err_mv_", node_name(n)});
      share_diff[n] = kind(n) == 0 ? 0.0 : 1e-3 * value_of({"share_diff_mv_per_v_", node_name(n)});
      share_closed_diff[n] = kind(n) == 0 ? 0.0 : 1e-3 * value_of({"share_closed_diff_mv_per_v_", node_name(n)});

      // Cycle 1 always shares the left pair, so the right pair has no first share.
      has_first_share[n] = n != RIGHT_A && n != RIGHT_A + 1;
      share_first_error[n] = has_first_share[n] ? 1e-3 * value_of({"share_first_err_mv_", node_name(n)}) : 0.0;
      share_first_closed_error[n] = has_first_share[n]
          ? 1e-3 * value_of({"share_first_closed_err_mv_", node_name(n)}) : 0.0;
    end

    // noise, only read when drawn
    sampler_noise = 0.0;
    comp_noise = 0.0;
    foreach (write_noise[k]) write_noise[k] = 0.0;
    foreach (share_noise[g]) share_noise[g] = 0.0;
    if (noise_on != 0) begin
      sampler_noise = 1e-3 * value_of("sampler_noise_mv");
      comp_noise = 1e-3 * value_of("comp_noise_mv");
      for (int k = 0; k < 3; k++) write_noise[k] = 1e-3 * value_of({"write_noise_mv_", kind_name(k)});
      share_noise[0] = 1e-3 * value_of("share_noise_mv_pair");
      share_noise[1] = share_noise[0];
      share_noise[2] = 1e-3 * value_of("share_noise_mv_up");
      share_noise[3] = 1e-3 * value_of("share_noise_mv_down");
    end

    // mismatch spread, only read with a seed
    comp_offset_sigma = 0.0;
    buf_offset_sigma = 0.0;
    buf3_offset_sigma = 0.0;
    if (mismatch_seed > 0) begin
      comp_offset_sigma = 1e-3 * value_of("comp_offset_sigma_mv");
      buf_offset_sigma = 1e-3 * value_of("buf_offset_sigma_mv");
      buf3_offset_sigma = 1e-3 * value_of("buf3_offset_sigma_mv");
    end

    // mismatch draws: comparators TH1, MID, TH2, then the buffers in node order
    foreach (comp_offset[c]) comp_offset[c] = spread(comp_offset_sigma);
    foreach (buffer_offset[n]) buffer_offset[n] = spread(is_big(n) ? buf3_offset_sigma : buf_offset_sigma);

    foreach (node[n]) node[n] = 0.0;
    foreach (share_average[g]) share_average[g] = 0.0;
    foreach (share_difference[n]) share_difference[n] = 0.0;
    first_share = '0;
    first_strobe = 1'b0;
    comp_offset_th1 = 0.0;
    comp_offset_mid = 0.0;
    comp_offset_th2 = 0.0;
    bus_top = 0.0;
    bus_bottom = 0.0;
    vs = 0.0;
    vs_level = 0.0;
    th1_level = 0.0;
    mid_level = 0.0;
    th2_level = 0.0;
    {sampling, reference, strobed, writing, sourcing, sharing} = '0;
    {c_th1, c_mid, c_th2} = 3'b000;

    // the tables hold at the bench reference only, so the model must run on the same
    #0.001;
    if (abs(vrefp - value_of("vrefp_v")) > 1e-3 || abs(vrefn - value_of("vrefn_v")) > 1e-3)
      $fatal(1, "basq_model: reference %g/%g V, parameters taken at %g/%g V", vrefp, vrefn,
             value_of("vrefp_v"), value_of("vrefn_v"));
    loaded = 1'b1;
  end

  // Buffers and buses
  function automatic real buffer_output(input int n);
    return node[n] + lookup(buffer_table(n), node[n]) + buffer_offset[n];
  endfunction

  // A bus with no driver keeps its last level.
  task automatic drive_buses();
    if (reference) begin
      bus_top = vrefp;
      bus_bottom = vrefn;
    end
    for (int n = 0; n < 8; n++)
      if (sourcing[n]) begin
        if (is_top(n)) bus_top = buffer_output(n);
        else bus_bottom = buffer_output(n);
      end
  endtask

  // Comparators
  function automatic real comp_offset_at(input int c, input real reference_level);
    return lookup(COMP_OFFSET, reference_level) + comp_offset[c];
  endfunction

  function automatic bit decide(input int c, input real reference_level);
    return vs > reference_level + comp_offset_at(c, reference_level) + noise(comp_noise);
  endfunction

  // The charge that the comparators draw from the sampling instant to the first strobe moves
  // VS before that strobe decides; every strobe then draws its own cycle's charge.
  task automatic strobe_comparators();
    th1_level = buffer_output(UP_HI);
    th2_level = buffer_output(DOWN_LO);
    if (midsel[0] === 1'b1) mid_level = buffer_output(LEFT_A);
    else if (midsel[1] === 1'b1) mid_level = buffer_output(RIGHT_A);

    if (first_strobe)
      vs += lookup(COMP_FIRST_STEP, vs - th1_level) + lookup(COMP_FIRST_STEP, vs - mid_level)
          + lookup(COMP_FIRST_STEP, vs - th2_level);
    first_strobe = 1'b0;
    vs_level = vs;

    comp_offset_th1 = comp_offset_at(TH1, th1_level);
    comp_offset_mid = comp_offset_at(MID, mid_level);
    comp_offset_th2 = comp_offset_at(TH2, th2_level);
    c_th1 = decide(TH1, th1_level);
    c_mid = decide(MID, mid_level);
    c_th2 = decide(TH2, th2_level);

    vs += lookup(COMP_STEP, vs_level - th1_level) + lookup(COMP_STEP, vs_level - mid_level)
        + lookup(COMP_STEP, vs_level - th2_level);
  endtask

  // Shares
  function automatic real share_closed_error(input int group, input int n);
    if (first_share[group]) return share_first_closed_error[n];
    return lookup(SHARE_CLOSED + n, share_average[group]) + share_closed_diff[n] * share_difference[n];
  endfunction

  function automatic real share_open_error(input int group, input int n);
    if (first_share[group]) return share_first_error[n];
    return lookup(SHARE_ERROR + n, share_average[group]) + share_diff[n] * share_difference[n];
  endfunction

  // The comparators read the level while the share is still closed, which is not the level
  // that the nodes keep once it opens. Both are taken against the charge-weighted average.
  task automatic share_close(input int group);
    int a, b;
    a = 2 * group;
    b = a + 1;
    if (first_share[group] && !(has_first_share[a] && has_first_share[b]))
      $fatal(1, "basq_model: no first-share figures for %s and %s", node_name(a), node_name(b));
    share_average[group] = (node_cap[a] * node[a] + node_cap[b] * node[b]) / (node_cap[a] + node_cap[b]);
    share_difference[a] = node[a] - node[b];
    share_difference[b] = node[b] - node[a];
    node[a] = share_average[group] + share_closed_error(group, a);
    node[b] = share_average[group] + share_closed_error(group, b);
  endtask

  // The two nodes float together while they share, so their total charge is kept and only
  // their difference carries kT/C noise. The shared level's rms from the file is that of the
  // larger node, and the smaller node moves the other way by the ratio of the capacitances.
  task automatic share_open(input int group);
    int a, b, larger, smaller;
    real step;
    a = 2 * group;
    b = a + 1;
    larger = node_cap[b] > node_cap[a] ? b : a;
    smaller = larger == a ? b : a;
    step = noise(share_noise[group]);
    node[a] = share_average[group] + share_open_error(group, a);
    node[b] = share_average[group] + share_open_error(group, b);
    node[larger] += step;
    node[smaller] -= step * node_cap[larger] / node_cap[smaller];
    first_share[group] = 1'b0;
  endtask

  // Writes opening
  // The sample-phase writes open with the reference on the buses and leave each node at its
  // own error from the reference. A recycling write's error grows with the switch units that
  // open with it on the same bus.
  task automatic write_open(input int n, input logic [7:0] opening);
    int count;
    if (reference) begin
      node[n] = (is_top(n) ? vrefp : vrefn) + write_sample_error[n] + noise(write_noise[kind(n)]);
      first_share[n / 2] = 1'b1;
      return;
    end
    count = 0;
    for (int m = 0; m < 8; m++) if (opening[m] && is_top(m) == is_top(n)) count += units(m);
    node[n] += lookup(WRITE_ERROR + kind(n), node[n]) + write_unit[kind(n)] * (count - COMMON_UNITS)
        + noise(write_noise[kind(n)]);
    first_share[n / 2] = 1'b0;
  endtask

  // Source closing
  // Every node on the bus whose write is open follows the bus's step through its switch.
  task automatic source_close(input int n, input logic [7:0] next_writing);
    real step;
    step = buffer_output(n) - (is_top(n) ? bus_top : bus_bottom);
    for (int m = 0; m < 8; m++)
      if (!next_writing[m] && is_top(m) == is_top(n)) node[m] += bus_coupling[m] * step;
    if (is_top(n)) bus_top = buffer_output(n);
    else bus_bottom = buffer_output(n);
  endtask

  // Writes closing
  // A held node follows its mate's step as the mate is written, and a source node drifts
  // while its buffer drives the bus. The buses follow in drive_buses.
  task automatic writes_close(input logic [7:0] closing, input logic [7:0] next_writing,
                              input logic [7:0] next_sourcing);
    for (int n = 0; n < 8; n++)
      if (closing[n] && !next_writing[mate(n)])
        node[mate(n)] += mate_coupling[mate(n)] * ((is_top(n) ? bus_top : bus_bottom) - node[n]);
    for (int n = 0; n < 8; n++)
      if (next_sourcing[n]) node[n] += lookup(SOURCE_HOLD + kind(n), node[n]);
  endtask

  // Every line of one clock edge changes in the same time step, so the model waits 10 ps and
  // then takes all of them at once: openings first, then closings, then the strobe. A source
  // that releases on the edge of the next share so releases before it.
  task automatic update();
    logic next_sampling, next_reference, next_strobed;
    logic [7:0] next_writing, next_sourcing, opening, closing;
    logic [3:0] next_sharing;
    bit awake;

    awake = pd_analog !== 1'b1;
    next_sampling = awake && sample === 1'b1;
    next_reference = awake && refsw === 1'b1;
    next_strobed = awake && strobe === 1'b1;
    for (int n = 0; n < 8; n++) begin
      next_writing[n] = awake && write[n] === 1'b1;
      next_sourcing[n] = awake && source[n] === 1'b1;
    end
    for (int g = 0; g < 4; g++) next_sharing[g] = awake && share[g] === 1'b1;
    opening = writing & ~next_writing;
    closing = ~writing & next_writing;

    // openings
    if (sampling && !next_sampling) begin
      vs = vin + lookup(PEDESTAL, vin) + noise(sampler_noise);
      first_strobe = 1'b1;
    end
    for (int n = 0; n < 8; n++) if (opening[n]) write_open(n, opening);
    for (int n = 0; n < 8; n++)
      if (sourcing[n] && !next_sourcing[n]) node[n] += lookup(SOURCE_ERROR + kind(n), node[n]);
    for (int g = 0; g < 4; g++) if (sharing[g] && !next_sharing[g]) share_open(g);

    // closings
    for (int g = 0; g < 4; g++) if (!sharing[g] && next_sharing[g]) share_close(g);
    for (int n = 0; n < 8; n++) if (!sourcing[n] && next_sourcing[n]) source_close(n, next_writing);
    if (closing != 0) writes_close(closing, next_writing, next_sourcing);

    sampling = next_sampling;
    reference = next_reference;
    writing = next_writing;
    sourcing = next_sourcing;
    sharing = next_sharing;

    if (sampling) vs = vin;
    drive_buses();
    for (int n = 0; n < 8; n++) if (writing[n]) node[n] = is_top(n) ? bus_top : bus_bottom;

    if (!strobed && next_strobed) strobe_comparators();
    strobed = next_strobed;
    if (!awake) {c_th1, c_mid, c_th2} = 3'b000;
  endtask

  always @(sample, refsw, strobe, write, source, share, midsel, pd_analog) begin
    #0.01;
    wait (loaded);
    update();
  end

endmodule
