// BASQ conversion controller.
//
// A frame of 14*CYCLES+8 clock edges samples the input, then runs CYCLES cycles of two
// bits each: the reference blocks share, the three comparators strobe, their decisions
// are registered, and two of the five levels are copied onto the buses for the next
// cycle. PD acts without the clock: it sets the sleep synchronizer, which holds every
// other register in reset and gates their clock, and a 64-cycle wait follows its release,
// in which the switches hold the sample phase.

module basq_ctrl #(
    parameter int CYCLES = 4,  // 2 to 4
    parameter int WAKE_CYCLES = 64
) (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  pd,
    input  logic                  c_th1,
    input  logic                  c_mid,
    input  logic                  c_th2,

    output logic [2*CYCLES-1:0]   dout,
    output logic                  dvalid,
    output logic                  ready,

    output logic                  sample,
    output logic                  autozero,
    output logic                  refsw,
    output logic                  strobe,
    output logic [7:0]            write,
    output logic [7:0]            source,
    output logic [3:0]            share,
    output logic [1:0]            midsel,
    output logic                  pd_analog
);

  localparam int FRAME = 14 * CYCLES + 8;
  localparam int PW = $clog2(FRAME);
  localparam int WW = $clog2(WAKE_CYCLES + 1);

  // node order on write and source
  localparam logic [2:0] LEFT_A = 3'd0, LEFT_B = 3'd1, RIGHT_A = 3'd2, RIGHT_B = 3'd3;
  localparam logic [2:0] UP_HI = 3'd4, UP_LO = 3'd5, DOWN_HI = 3'd6, DOWN_LO = 3'd7;
  // share order
  localparam int SH_LEFT = 0, SH_RIGHT = 1, SH_UP = 2, SH_DOWN = 3;

  // Sleep synchronizer
  // PD and reset set both stages at once, so a pulse is caught with CLK stopped,
  // and the release reaches the rest of the logic two edges later.
  logic hold;
  logic [1:0] sleep_sync;
  logic asleep;

  assign hold = pd | ~rst_n;

  always_ff @(posedge clk or posedge hold) begin
    if (hold) sleep_sync <= 2'b11;
    else sleep_sync <= {sleep_sync[0], 1'b0};
  end

  assign asleep = sleep_sync[1];
  assign pd_analog = pd;

  // Clock gate
  logic gclk;

  basq_clkgate clock_gate (
      .clk (clk),
      .en  (~asleep),
      .gclk(gclk)
  );

  // Wake-up wait and frame counter
  logic running;
  logic [WW-1:0] wake_count;
  logic [PW-1:0] phase, phase_next;
  logic running_next;

  always_comb begin
    running_next = running;
    phase_next = phase;
    if (!running) begin
      if (wake_count == WW'(WAKE_CYCLES - 1)) begin
        running_next = 1'b1;
        phase_next = '0;
      end
    end else if (phase == PW'(FRAME - 1)) begin
      phase_next = '0;
    end else begin
      phase_next = phase + 1'b1;
    end
  end

  always_ff @(posedge gclk or posedge asleep) begin
    if (asleep) begin
      running <= 1'b0;
      wake_count <= '0;
      phase <= '0;
    end else begin
      running <= running_next;
      phase <= phase_next;
      if (!running) wake_count <= wake_count + 1'b1;
    end
  end

  // Decisions
  // Each comparator is registered once at the read edge, and q comes only from the
  // registers, so a late latch can never be read as two different values.
  logic th1_q, mid_q, th2_q;
  logic [1:0] q;
  logic [2*CYCLES-3:0] code;

  assign q = {mid_q, mid_q ? th1_q : th2_q};

  function automatic int cycle_base(input int k);
    return 15 + 14 * (k - 1);
  endfunction

  // Switch pattern for the edge that is about to happen
  typedef struct packed {
    logic       sample;
    logic       autozero;
    logic       refsw;
    logic       strobe;
    logic [7:0] write;
    logic [7:0] source;
    logic [3:0] share;
    logic [1:0] midsel;
  } controls_t;

  function automatic controls_t decode(input int n, input logic [1:0] qd);
    controls_t c;
    logic [7:0] wr, src, src_q;
    logic [3:0] sh;
    logic [1:0] mid;
    logic st;
    int b;
    logic left_generates;
    logic [2:0] gen_a, gen_b, hold_a, hold_b;

    wr = '0;
    src = '0;
    sh = '0;
    mid = '0;
    st = 1'b0;

    // sample phase
    if (n <= 12) wr = 8'hff;
    if (n <= 27 && n <= FRAME - 2) mid[0] = 1'b1;

    for (int k = 1; k <= CYCLES; k++) begin
      b = cycle_base(k);
      left_generates = (k % 2 == 1);
      gen_a = left_generates ? LEFT_A : RIGHT_A;
      gen_b = left_generates ? LEFT_B : RIGHT_B;
      hold_a = left_generates ? RIGHT_A : LEFT_A;
      hold_b = left_generates ? RIGHT_B : LEFT_B;

      if (n >= b && n <= b + 5) begin
        sh[left_generates ? SH_LEFT : SH_RIGHT] = 1'b1;
        sh[SH_UP] = 1'b1;
        sh[SH_DOWN] = 1'b1;
      end
      if (n == b + 5) st = 1'b1;

      // the multiplexer breaks at +13 and makes at the next cycle's share edge
      if (k > 1 && n >= b && n <= b + 12 && n <= FRAME - 2) mid[left_generates ? 0 : 1] = 1'b1;

      // recycling onto the buses
      src_q = '0;
      case (qd)
        2'd3: begin src_q[hold_a] = 1'b1; src_q[UP_LO] = 1'b1; end
        2'd2: begin src_q[UP_HI] = 1'b1; src_q[gen_b] = 1'b1; end
        2'd1: begin src_q[gen_a] = 1'b1; src_q[DOWN_LO] = 1'b1; end
        default: begin src_q[DOWN_HI] = 1'b1; src_q[hold_b] = 1'b1; end
      endcase
      // a bus stays driven one edge past its writes, so the source switch's own charge
      // lands on a bus that no node sees
      if (n >= b + 7 && n <= b + 13) src = src_q;
      if (n >= b + 8 && n <= b + 12) wr = ~src_q;
    end

    c.sample = (n <= 13);
    c.autozero = (n <= 11);
    c.refsw = (n <= 13);
    c.strobe = st;
    c.write = wr;
    c.source = src;
    c.share = sh;
    c.midsel = mid;
    return c;
  endfunction

  controls_t controls, controls_next;

  // During the wake-up wait the switches hold the pattern of edge 0: the buses carry VREFP
  // and VREFN into every node, the buffers store their offsets and the comparators
  // auto-zero, so the first frame starts from written nodes and settled buffers.
  always_comb begin
    if (running_next) controls_next = decode(int'(phase_next), q);
    else controls_next = decode(0, q);
  end

  always_ff @(posedge gclk or posedge asleep) begin
    if (asleep) controls <= '0;
    else controls <= controls_next;
  end

  assign sample = controls.sample;
  assign autozero = controls.autozero;
  assign refsw = controls.refsw;
  assign strobe = controls.strobe;
  assign write = controls.write;
  assign source = controls.source;
  assign share = controls.share;
  assign midsel = controls.midsel;

  // Read, collect and publish the code
  logic read_edge;

  always_comb begin
    read_edge = 1'b0;
    for (int k = 1; k <= CYCLES; k++)
      if (running && running_next && int'(phase_next) == cycle_base(k) + 6) read_edge = 1'b1;
  end

  logic [$clog2(CYCLES+1)-1:0] decided;
  logic frame_end;

  assign frame_end = running && phase == PW'(FRAME - 1);

  always_ff @(posedge gclk or posedge asleep) begin
    if (asleep) begin
      th1_q <= 1'b0;
      mid_q <= 1'b0;
      th2_q <= 1'b0;
      decided <= '0;
      code <= '0;
      dout <= '0;
      dvalid <= 1'b0;
      ready <= 1'b0;
    end else begin
      ready <= running_next;
      dvalid <= 1'b0;

      if (read_edge) begin
        th1_q <= c_th1;
        mid_q <= c_mid;
        th2_q <= c_th2;
        decided <= decided + 1'b1;
      end

      // the previous cycle's q is stored one edge after its read
      if (decided != '0 && int'(decided) < CYCLES && int'(phase) == cycle_base(int'(decided)) + 6)
        code[2*(CYCLES-1-int'(decided)) +: 2] <= q;

      if (frame_end) begin
        dout <= {code, q};
        dvalid <= 1'b1;
        decided <= '0;
      end
    end
  end

endmodule
