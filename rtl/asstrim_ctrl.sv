`timescale 1ns / 1ps

// Power-up offset calibration of the asstrim OTA. Once reset is released, we
// let the core settle and then run a 5-bit successive approximation on the
// trim DAC. Each trial first runs the loop closed at its own code, so the
// first stage starts from that code's balance, and is then decided open with
// the OTA inputs shorted, by the StrongARM latch against the sampled VG. While
// the loop is open, half takes one DAC unit, half a code, off the trial code,
// so the search ends on the code nearest the balance rather than the one below.
// The final code is applied in closed loop, and ready rises once the loop has
// recovered. Reset acts at once, without the clock, whenever rst_n or en is
// low, and pd follows it.
module asstrim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cmp,
  output logic       pd,
  output logic       cal,
  output logic       srch,
  output logic       half,
  output logic       lclk,
  output logic       ready,
  output logic [4:0] trim
);

  // Last count of each timed state, one less than its length in cycles
  localparam logic [6:0] SETTLE_LAST   = 7'd63;
  localparam logic [6:0] TRIAL_LAST    = 7'd15;
  localparam logic [6:0] RESETTLE_LAST = 7'd31;

  // Trial timing, as the count of the cycle that each action ends. The two
  // cycles before APPLY run at the previous trial's code while its decision
  // comes through the synchroniser; then that decision and this trial's bit
  // are applied together. The loop opens for the last four cycles and the
  // latch is strobed in the last one, after 600 ns of open loop.
  localparam logic [6:0] APPLY        = 7'd1;
  localparam logic [6:0] OPEN_START   = 7'd11;
  localparam logic [6:0] STROBE_START = 7'd14;

  typedef enum logic [2:0] {
    RESET    = 3'd0,
    SETTLE   = 3'd1,
    SEARCH   = 3'd2,
    RELEASE  = 3'd3,
    RESETTLE = 3'd4,
    READY    = 3'd5
  } state_t;

  logic       pin_rst_n;
  logic [1:0] release_sync;
  logic       run_n;

  state_t     state;
  logic [6:0] count;
  logic [4:0] decided;
  logic [4:0] trial;
  logic [1:0] cmp_sync;
  logic       cal_reg;
  logic       srch_reg;
  logic       half_reg;
  logic       lclk_reg;
  logic       ready_reg;
  logic [4:0] trim_reg;

  // Reset synchroniser
  assign pin_rst_n = rst_n & en;

  always_ff @(posedge clk or negedge pin_rst_n)
    if (!pin_rst_n)
      release_sync <= 2'b00;
    else
      release_sync <= {release_sync[0], 1'b1};

  assign run_n = ~release_sync[1];

  // Latch decision synchroniser
  always_ff @(posedge clk or posedge run_n)
    if (run_n)
      cmp_sync <= 2'b00;
    else
      cmp_sync <= {cmp_sync[0], cmp};

  // Sequencer
  // decided holds the bit whose decision is still on its way through the
  // synchroniser; it is cleared from trim if the latch found the code high.
  always_ff @(posedge clk or posedge run_n)
    if (run_n) begin
      state     <= RESET;
      count     <= '0;
      trial     <= 5'b10000;
      decided   <= '0;
      trim_reg  <= 5'd16;
      cal_reg   <= 1'b0;
      srch_reg  <= 1'b0;
      half_reg  <= 1'b0;
      lclk_reg  <= 1'b0;
      ready_reg <= 1'b0;
    end else begin
      count <= count + 7'd1;

      case (state)
        RESET: begin
          state <= SETTLE;
          count <= '0;
        end

        SETTLE:
          if (count == SETTLE_LAST) begin
            state <= SEARCH;
            count <= '0;
          end

        SEARCH: begin
          // A set latch output means the trial code, less the half step, is
          // above the balance point
          if (count == APPLY) begin
            trim_reg <= (cmp_sync[1] ? trim_reg & ~decided : trim_reg) | trial;
            decided  <= trial;
          end

          if (count == OPEN_START) begin
            cal_reg  <= 1'b1;
            srch_reg <= 1'b1;
            half_reg <= 1'b1;
          end
          if (count == STROBE_START)
            lclk_reg <= 1'b1;

          if (count == TRIAL_LAST) begin
            count    <= '0;
            cal_reg  <= 1'b0;
            srch_reg <= 1'b0;
            half_reg <= 1'b0;
            lclk_reg <= 1'b0;
            trial    <= trial >> 1;
            if (trial[0])
              state <= RELEASE;
          end
        end

        RELEASE:
          if (count == APPLY) begin
            state    <= RESETTLE;
            count    <= '0;
            trim_reg <= cmp_sync[1] ? trim_reg & ~decided : trim_reg;
            decided  <= '0;
          end

        RESETTLE:
          if (count == RESETTLE_LAST) begin
            state     <= READY;
            ready_reg <= 1'b1;
          end

        READY:
          count <= count;

        default:
          state <= RESET;
      endcase
    end

  // Outputs
  // Every output is forced from the pin reset as well as from the flops. A
  // simulation that holds reset from time 0 sees no reset edge, and this keeps
  // the outputs defined there even with no clock.
  assign pd    = ~pin_rst_n | run_n;
  assign cal   = cal_reg & ~pd;
  assign srch  = srch_reg & ~pd;
  assign half  = half_reg & ~pd;
  assign lclk  = lclk_reg & ~pd;
  assign ready = ready_reg & ~pd;
  assign trim  = pd ? 5'd16 : trim_reg;

endmodule
