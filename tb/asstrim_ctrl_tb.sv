`timescale 1ns / 1ps

// Self-checking testbench of asstrim_ctrl around a model of the OTA, latch and VREF
module asstrim_ctrl_tb;

  localparam time PERIOD       = 200ns;
  localparam time SAMPLE_DELAY = 50ns;
  localparam time LATCH_DELAY  = 20ns;
  localparam int  MAX_MESSAGES = 20;
  // The DAC unit that half switches in moves each decision down by half a code
  localparam real HALF_STEP    = 0.5;

  // Analog model
  // VREF follows the trim code with the 3 us time constant seen on VREF_core
  // in the whole-circuit start-up, and moves by G = 15.3 times the OTA's
  // residual offset. The latch noise is clipped at four sigma, so a balance
  // point more than NOISE_BOUND codes from a rounding threshold always gets
  // its nearest code.
  localparam real STEP_MV      = 0.6;
  localparam real GAIN         = 15.3;
  localparam real VREF_BALANCE = 1.152;
  localparam real VREF_TAU_NS  = 3000.0;
  localparam real VREF_BAND    = 0.005;
  localparam real NOISE_MV     = 0.024;
  localparam real NOISE_CLIP   = 4.0;
  localparam real NOISE_BOUND  = NOISE_CLIP * NOISE_MV / STEP_MV;
  localparam time MODEL_STEP   = 10ns;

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
  int         cases = 0;
  int         threshold_cases = 0;
  int         upper_at_threshold = 0;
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

  // Failure count
  function automatic void fail(string what);
    failures++;
    if (messages < MAX_MESSAGES)
      $display("FAIL %s at %0t: %s", case_name, $realtime, what);
    messages++;
  endfunction

  // OTA and latch
  // The decision is sign(offset - (code - half/2) step + noise), taken at the
  // strobe and landing a little later, as in the StrongARM latch. A power-down
  // in between discards it. The half unit counts only while half is high, so
  // a missing or late half shows up as a wrong final code. Each decision is
  // kept with its trial code for the checks below.
  int   noise_seed = 11;
  int   decisions_seen = 0;
  logic decisions[5];
  int   trial_codes[5];
  real  worst_noise = 0.0;

  function automatic real latch_noise_mv();
    real draw = $dist_normal(noise_seed, 0, 1000) / 1000.0;
    if (draw > NOISE_CLIP)
      draw = NOISE_CLIP;
    if (draw < -NOISE_CLIP)
      draw = -NOISE_CLIP;
    return draw * NOISE_MV;
  endfunction

  always @(posedge lclk) begin
    real  residual_mv;
    logic decision;

    residual_mv = balance * STEP_MV - (trim - (half === 1'b1 ? HALF_STEP : 0.0)) * STEP_MV
                  + latch_noise_mv();
    decision = residual_mv < 0.0;
    if (decisions_seen < 5) begin
      decisions[decisions_seen] = decision;
      trial_codes[decisions_seen] = trim;
    end else
      fail("latch strobed more than five times in one search");
    decisions_seen++;
    #LATCH_DELAY;
    if (!pd)
      cmp = decision;
  end

  always @(posedge pd) begin
    cmp = 1'b0;
    decisions_seen = 0;
  end

  // VREF
  // The core is discharged in reset and settles toward the value that the
  // applied code gives in closed loop.
  real vref = 0.0;
  real worst_vref_error = 0.0;
  real worst_vref_balance = 0.0;

  function automatic real vref_target(int code);
    return VREF_BALANCE + GAIN * (balance - code) * STEP_MV * 1e-3;
  endfunction

  always #MODEL_STEP
    if (pd !== 1'b0)
      vref = 0.0;
    else
      vref += (vref_target(trim) - vref) * (1.0 - $exp(-(MODEL_STEP / 1ns) / VREF_TAU_NS));

  always @(posedge ready) begin
    real error;

    error = (vref - vref_target(trim)) / vref_target(trim);
    if (error < 0.0)
      error = -error;
    if (error > worst_vref_error) begin
      worst_vref_error = error;
      worst_vref_balance = balance;
    end
    if (error > VREF_BAND)
      fail($sformatf("ready rose with VREF at %.4f V, %.2f%% from its final %.4f V",
                     vref, 100.0 * error, vref_target(trim)));
  end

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

  // Reference search
  // Away from a rounding threshold the search must end on the code nearest
  // the balance point. Within NOISE_BOUND of one, the noise may take either
  // side, so either neighbour passes.
  function automatic int nearest_code(real p);
    if (p < 0.0)
      return 0;
    if (p > 31.0)
      return 31;
    return $rtoi($floor(p + HALF_STEP));
  endfunction

  function automatic bit near_threshold(real p);
    real threshold = $floor(p) + HALF_STEP;
    return p > 0.0 && p < 31.0 && (p - threshold < NOISE_BOUND && threshold - p < NOISE_BOUND);
  endfunction

  // Trial i decides at code - 1/2, and its bit is kept when the latch stays low
  function automatic logic reference_decision(int i, int code);
    if (i < decisions_seen)
      return decisions[i];
    return code - HALF_STEP > balance;
  endfunction

  // Each bit is set at its trial's apply phase and cleared one trial later,
  // at the next apply phase, if the latch found the code less the half step
  // above the balance point.
  function automatic int planned_trim(int edge_count);
    int code = 16;
    for (int i = 0; i < 5; i++) begin
      int trial_edge = SEARCH_EDGE + i * BIT_CYCLES + APPLY_PHASE;
      int weight = 16 >> i;
      if (edge_count < trial_edge)
        break;
      code |= weight;
      if (edge_count >= trial_edge + BIT_CYCLES && reference_decision(i, code))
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
      if (trim !== planned_trim(edges))
        fail($sformatf("trim is %0d after edge %0d, expected %0d",
                       trim, edges, planned_trim(edges)));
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
    int decided_code = 0;

    cases++;
    while (!ready && count < RUN_LIMIT) begin
      @(posedge clk);
      #SAMPLE_DELAY;
      count++;
    end
    if (!ready) begin
      fail($sformatf("ready not raised within %0d edges", RUN_LIMIT));
      return;
    end
    if (edges != READY_EDGE)
      fail($sformatf("ready rose after edge %0d, planned %0d", edges, READY_EDGE));
    if (decisions_seen != 5) begin
      fail($sformatf("%0d latch decisions in the search, expected 5", decisions_seen));
      return;
    end

    // The code that the latch's own decisions call for
    for (int i = 0; i < 5; i++) begin
      if (trial_codes[i] !== (decided_code | (16 >> i)))
        fail($sformatf("trial %0d decided at code %0d, expected %0d",
                       i, trial_codes[i], decided_code | (16 >> i)));
      if (!decisions[i])
        decided_code |= 16 >> i;
    end
    if (trim !== decided_code)
      fail($sformatf("final trim %0d, the latch's decisions give %0d", trim, decided_code));

    if (!near_threshold(balance)) begin
      if (trim !== nearest_code(balance))
        fail($sformatf("final trim %0d for balance %.3f, expected %0d",
                       trim, balance, nearest_code(balance)));
    end else begin
      threshold_cases++;
      if (trim === $rtoi($floor(balance)) + 1)
        upper_at_threshold++;
      else if (trim !== $rtoi($floor(balance)))
        fail($sformatf("final trim %0d for balance %.3f, expected %0d or %0d",
                       trim, balance, $rtoi($floor(balance)), $rtoi($floor(balance)) + 1));
    end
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

  // Seeded balance points
  int  balance_seed = 3;
  real drawn[48];

  // Runs that cannot finish stop here and count as a failure to run
  initial begin
    #200ms;
    $fatal(1, "the testbench did not finish within 200 ms, in case %s", case_name);
  end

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

    // Balance points just above each rounding threshold, where the noise
    // decides the last trial
    for (int k = 0; k <= 30; k++) begin
      case_name = $sformatf("balance %.2f", k + 0.51);
      restart(k + 0.51, 20 + 40 * (k % 4));
      finish_run();
    end

    // Seeded balance points over the whole range and a little beyond
    foreach (drawn[i])
      drawn[i] = $dist_uniform(balance_seed, -1500, 32500) / 1000.0;
    foreach (drawn[i]) begin
      case_name = $sformatf("drawn balance %.3f", drawn[i]);
      restart(drawn[i], 20 + 40 * (i % 4));
      finish_run();
    end

    // en low for 150 ns once ready is high, with the clock running. The
    // balance moves while en is low, so the second search must find a new code.
    case_name = "en low 150 ns in ready";
    restart(9.25, 60);
    finish_run();
    wait_edges(10);
    #70ns;
    en = 1'b0;
    #1ns;
    expect_reset();
    balance = 22.75;
    #148ns;
    expect_reset();
    #1ns;
    en = 1'b1;
    finish_run();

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
    $display("worst VREF error when ready rose: %.3f%% (balance %.3f)",
             100.0 * worst_vref_error, worst_vref_balance);
    $display("%0d of %0d balance points within the noise of a threshold ended on the upper code",
             upper_at_threshold, threshold_cases);
    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
