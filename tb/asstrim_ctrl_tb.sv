`timescale 1ns / 1ps

// Self-checking testbench of asstrim_ctrl against a behavioural latch
module asstrim_ctrl_tb;

  localparam time PERIOD       = 200ns;
  localparam time SAMPLE_DELAY = 50ns;
  localparam time LATCH_DELAY  = 20ns;
  localparam int  MAX_MESSAGES = 20;
  // The DAC unit that half switches in moves each decision down by half a code
  localparam real HALF_STEP    = 0.5;

  // Planned sequence, as rising edges counted from the release of the pins.
  // Two edges go to the synchroniser and one to the RESET state. Each trial
  // is 16 cycles: two at the previous code while its decision comes through
  // the synchroniser, ten closed at its own code, and four open with the
  // strobe in the last.
  localparam int PD_FALL_EDGE = 2;
  localparam int SETTLE_EDGE  = 3;
  localparam int SEARCH_EDGE  = SETTLE_EDGE + 64;
  localparam int BIT_CYCLES   = 16;
  localparam int APPLY_PHASE  = 2;
  localparam int OPEN_PHASE   = 12;
  localparam int STROBE_PHASE = 15;
  localparam int RELEASE_EDGE = SEARCH_EDGE + 5 * BIT_CYCLES;
  localparam int READY_EDGE   = RELEASE_EDGE + APPLY_PHASE + 32;
  localparam int RUN_LIMIT    = READY_EDGE + 20;

  logic       clk = 1'b0;
  logic       clock_on;
  logic       rst_n;
  logic       en;
  logic       cmp = 1'b0;
  wire        pd;
  wire        cal;
  wire        srch;
  wire        half;
  wire        lclk;
  wire        ready;
  wire  [4:0] trim;

  // Icarus gives a false $isunknown on a concatenation of nets, so the outputs
  // are gathered in one vector first.
  wire [10:0] outputs = {pd, cal, srch, half, lclk, ready, trim};

  real        balance = 0.25;
  int         edges = 0;
  int         failures = 0;
  int         messages = 0;
  string      case_name = "start";

  asstrim_ctrl dut (
    .clk(clk), .rst_n(rst_n), .en(en), .cmp(cmp),
    .pd(pd), .cal(cal), .srch(srch), .half(half), .lclk(lclk), .ready(ready),
    .trim(trim)
  );

  // A second instance is held in reset from time 0 by a variable initialised
  // in its declaration, which gives no reset edge, and it never gets a clock.
  // Its outputs must still be those of reset.
  logic       held_low = 1'b0;
  wire [10:0] tied_outputs;

  asstrim_ctrl tied (
    .clk(held_low), .rst_n(held_low), .en(held_low), .cmp(held_low),
    .pd(tied_outputs[10]), .cal(tied_outputs[9]), .srch(tied_outputs[8]),
    .half(tied_outputs[7]), .lclk(tied_outputs[6]), .ready(tied_outputs[5]),
    .trim(tied_outputs[4:0])
  );

  // Clock, stopped only while low
  always #(PERIOD / 2)
    if (clock_on || clk)
      clk = ~clk;

  // Latch model
  // The decision is taken at the strobe and lands a little later, as in the
  // StrongARM latch, and a power-down in between discards it. The half unit
  // counts only while half is high, so a missing or late half shows up as a
  // wrong final code.
  logic decision;

  always @(posedge lclk) begin
    decision = trim - (half === 1'b1 ? HALF_STEP : 0.0) > balance;
    #LATCH_DELAY;
    if (!pd)
      cmp = decision;
  end

  always @(posedge pd)
    cmp = 1'b0;

  // Failure count
  function automatic void fail(string what);
    failures++;
    if (messages < MAX_MESSAGES)
      $display("FAIL %s at %0t: %s", case_name, $realtime, what);
    messages++;
  endfunction

  function automatic void expect_bit(string name, logic value, logic wanted);
    if (value !== wanted)
      fail($sformatf("%s is %b, expected %b", name, value, wanted));
  endfunction

  function automatic void expect_reset();
    expect_bit("pd", pd, 1'b1);
    expect_bit("cal", cal, 1'b0);
    expect_bit("srch", srch, 1'b0);
    expect_bit("half", half, 1'b0);
    expect_bit("lclk", lclk, 1'b0);
    expect_bit("ready", ready, 1'b0);
    if (trim !== 5'd16)
      fail($sformatf("trim is %b in reset, expected 10000", trim));
  endfunction

  // Reference search, which ends on the code nearest the balance point
  function automatic int final_code(real p);
    if (p < 0.0)
      return 0;
    if (p > 31.0)
      return 31;
    return $rtoi($floor(p + HALF_STEP));
  endfunction

  // Each bit is set at its trial's apply phase and cleared one trial later,
  // at the next apply phase, if the code less the half step was above the
  // balance point.
  function automatic int planned_trim(int edge_count, real p);
    int code = 16;
    for (int i = 0; i < 5; i++) begin
      int trial_edge = SEARCH_EDGE + i * BIT_CYCLES + APPLY_PHASE;
      int weight = 16 >> i;
      if (edge_count < trial_edge)
        break;
      code |= weight;
      if (edge_count >= trial_edge + BIT_CYCLES && code - HALF_STEP > p)
        code &= ~weight;
    end
    return code;
  endfunction

  function automatic int trial_phase(int edge_count);
    if (edge_count < SEARCH_EDGE || edge_count >= RELEASE_EDGE)
      return -1;
    return (edge_count - SEARCH_EDGE) % BIT_CYCLES;
  endfunction

  function automatic logic planned_open(int edge_count);
    return trial_phase(edge_count) >= OPEN_PHASE;
  endfunction

  function automatic logic planned_lclk(int edge_count);
    return trial_phase(edge_count) == STROBE_PHASE;
  endfunction

  // Edge counter of the planned sequence
  always @(posedge clk or negedge rst_n or negedge en)
    if (!rst_n || !en)
      edges <= 0;
    else
      edges <= edges + 1;

  // Unknown outputs, sampled every 10 ns
  initial begin
    #1ns;
    forever begin
      if ($isunknown(outputs))
        fail($sformatf("unknown output pd %b cal %b srch %b half %b lclk %b ready %b trim %b",
                       pd, cal, srch, half, lclk, ready, trim));
      if (tied_outputs !== 11'b1_00000_10000)
        fail($sformatf("tied instance outputs %b, expected 10000010000", tied_outputs));
      #10ns;
    end
  end

  // Outputs against the plan, once a cycle
  always @(posedge clk) begin
    #SAMPLE_DELAY;
    if (!rst_n || !en || edges == 0)
      expect_reset();
    else begin
      expect_bit("pd", pd, edges < PD_FALL_EDGE);
      expect_bit("cal", cal, planned_open(edges));
      expect_bit("srch", srch, planned_open(edges));
      expect_bit("half", half, planned_open(edges));
      expect_bit("lclk", lclk, planned_lclk(edges));
      expect_bit("ready", ready, edges >= READY_EDGE);
      if (trim !== planned_trim(edges, balance))
        fail($sformatf("trim is %0d after edge %0d, expected %0d",
                       trim, edges, planned_trim(edges, balance)));
    end
  end

  // Stimulus helpers
  task automatic wait_edges(int count);
    repeat (count) @(posedge clk);
  endtask

  // Holds rst_n low for two cycles and releases it offset ns after a rising edge
  task automatic restart(real p, int offset);
    @(posedge clk);
    #10ns;
    rst_n = 1'b0;
    balance = p;
    wait_edges(2);
    #(offset * 1ns);
    rst_n = 1'b1;
  endtask

  // Waits for ready, bounded, then checks the edge it rose on and the code
  task automatic finish_run();
    int count = 0;
    while (!ready && count < RUN_LIMIT) begin
      @(posedge clk);
      #SAMPLE_DELAY;
      count++;
    end
    if (!ready)
      fail($sformatf("ready not raised within %0d edges", RUN_LIMIT));
    else if (edges != READY_EDGE)
      fail($sformatf("ready rose after edge %0d, planned %0d", edges, READY_EDGE));
    if (trim !== final_code(balance))
      fail($sformatf("final trim %0d for balance %.2f, expected %0d",
                     trim, balance, final_code(balance)));
  endtask

  // Drops en or rst_n for width ns, offset ns after the rising edge that
  // ends edge_count, and checks the power-down on the way
  task automatic pulse(bit on_en, int width, int edge_count, int offset);
    int count = 0;
    while (edges < edge_count && count < RUN_LIMIT) begin
      @(posedge clk);
      #1ns;
      count++;
    end
    #((offset - 1) * 1ns);
    if (on_en)
      en = 1'b0;
    else
      rst_n = 1'b0;
    #1ns;
    expect_reset();
    #((width - 1) * 1ns);
    expect_reset();
    if (on_en)
      en = 1'b1;
    else
      rst_n = 1'b1;
  endtask

  // Pulse widths and places, in ns and in edges of the plan
  int  pulse_widths[3]  = '{50, 150, 1000};
  int  pulse_edges[10]  = '{1, 30, 68, 80, 82, 100, 148, 155, 170, 186};
  int  pulse_offsets[4] = '{30, 80, 130, 180};
  real quarter[2]       = '{0.25, 0.75};
  real pulse_balance[4] = '{20.75, 6.25, 15.75, 27.25};

  initial begin
    $timeformat(-9, 1, " ns", 0);

    // Reset with no clock
    case_name = "no clock";
    clock_on = 1'b0;
    rst_n = 1'b0;
    en = 1'b0;
    #1ns;
    expect_reset();
    #1us;
    en = 1'b1;
    #1ns;
    expect_reset();
    #1us;
    rst_n = 1'b1;
    en = 1'b0;
    #1ns;
    expect_reset();
    #1us;
    en = 1'b1;
    #1us;
    expect_reset();

    // Clock starts with the pins already released
    case_name = "clock start";
    balance = 20.75;
    #30ns;
    clock_on = 1'b1;
    finish_run();

    // Stopped clock in ready
    foreach (pulse_widths[i]) begin
      case_name = $sformatf("stopped clock, en low %0d ns", pulse_widths[i]);
      clock_on = 1'b0;
      #1us;
      en = 1'b0;
      #1ns;
      expect_reset();
      #((pulse_widths[i] - 1) * 1ns);
      expect_reset();
      en = 1'b1;
      #1us;
      expect_reset();
      clock_on = 1'b1;
      finish_run();

      case_name = $sformatf("stopped clock, rst_n low %0d ns", pulse_widths[i]);
      clock_on = 1'b0;
      #1us;
      rst_n = 1'b0;
      #1ns;
      expect_reset();
      #((pulse_widths[i] - 1) * 1ns);
      rst_n = 1'b1;
      #1ns;
      expect_reset();
      clock_on = 1'b1;
      finish_run();
    end

    // Every code from either side, with balance points from below code 0 to
    // above code 31, a quarter code from the middle of each step
    for (int k = -2; k <= 32; k++)
      foreach (quarter[q]) begin
        case_name = $sformatf("balance %.2f", k + quarter[q]);
        restart(k + quarter[q], 20 + 40 * ((k + 2 + q) % 4));
        finish_run();
      end

    // en and rst_n pulses in every state of the sequence
    for (int s = 0; s < 2; s++)
      foreach (pulse_widths[w])
        foreach (pulse_edges[e])
          foreach (pulse_offsets[o]) begin
            case_name = $sformatf("%s low %0d ns after edge %0d + %0d ns",
                                  s ? "rst_n" : "en", pulse_widths[w],
                                  pulse_edges[e], pulse_offsets[o]);
            restart(pulse_balance[(e + o) % 4], 110);
            pulse(s == 0, pulse_widths[w], pulse_edges[e], pulse_offsets[o]);
            finish_run();
          end

    if (messages > MAX_MESSAGES)
      $display("%0d further failure messages suppressed", messages - MAX_MESSAGES);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
