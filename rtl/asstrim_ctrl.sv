`timescale 1ns / 1ps

// Power-up offset calibration of the asstrim OTA. Once reset is released, we
// let the core settle, hold VG on its capacitor and run a 5-bit successive
// approximation on the trim DAC from the StrongARM latch decisions, then give
// the loop back and raise ready after it has recovered. Reset acts at once,
// without the clock, whenever rst_n or en is low, and pd follows it.
module asstrim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       cmp,
  output logic       pd,
  output logic       cal,
  output logic       srch,
  output logic       lclk,
  output logic       ready,
  output logic [4:0] trim
);

  // Last count of each timed state, one less than its length in cycles
  localparam logic [5:0] SETTLE_LAST   = 6'd63;
  localparam logic [4:0] HOLD_LAST     = 5'd3;
  localparam logic [4:0] BIT_LAST      = 5'd7;
  localparam logic [4:0] RELEASE_LAST  = 5'd3;
  localparam logic [4:0] RESETTLE_LAST = 5'd31;

  // Search bit timing, as the count of the cycle that each action ends. The
  // trial bit is set as count is cleared, so the strobe starts 4 cycles later.
  localparam logic [4:0] STROBE_START = 5'd3;
  localparam logic [4:0] STROBE_END   = 5'd4;
  localparam logic [4:0] DECIDE       = 5'd6;

  typedef enum logic [2:0] {
    RESET    = 3'd0,
    SETTLE   = 3'd1,
    HOLD     = 3'd2,
    SEARCH   = 3'd3,
    RELEASE  = 3'd4,
    RESETTLE = 3'd5,
    READY    = 3'd6
  } state_t;

  logic       pin_rst_n;
  logic [1:0] release_sync;
  logic       run_n;

  state_t     state;
  logic [5:0] count;
  logic [4:0] trial;
  logic [1:0] cmp_sync;
  logic       cal_reg;
  logic       srch_reg;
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
  always_ff @(posedge clk or posedge run_n)
    if (run_n) begin
      state     <= RESET;
      count     <= '0;
      trial     <= 5'b10000;
      trim_reg  <= 5'd16;
      cal_reg   <= 1'b0;
      srch_reg  <= 1'b0;
      lclk_reg  <= 1'b0;
      ready_reg <= 1'b0;
    end else begin
      count <= count + 6'd1;

      case (state)
        RESET: begin
          state <= SETTLE;
          count <= '0;
        end

        SETTLE:
          if (count == SETTLE_LAST) begin
            state   <= HOLD;
            count   <= '0;
            cal_reg <= 1'b1;
          end

        HOLD:
          if (count == HOLD_LAST) begin
            state    <= SEARCH;
            count    <= '0;
            srch_reg <= 1'b1;
            trim_reg <= trim_reg | trial;
          end

        SEARCH: begin
          if (count == STROBE_START)
            lclk_reg <= 1'b1;
          if (count == STROBE_END)
            lclk_reg <= 1'b0;

          // A set latch output means the trial code is above the balance point
          if (count == DECIDE && cmp_sync[1])
            trim_reg <= trim_reg & ~trial;

          if (count == BIT_LAST) begin
            count    <= '0;
            trial    <= trial >> 1;
            trim_reg <= trim_reg | (trial >> 1);
            if (trial[0]) begin
              state    <= RELEASE;
              cal_reg  <= 1'b0;
              srch_reg <= 1'b0;
            end
          end
        end

        RELEASE:
          if (count == RELEASE_LAST) begin
            state <= RESETTLE;
            count <= '0;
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
  assign lclk  = lclk_reg & ~pd;
  assign ready = ready_reg & ~pd;
  assign trim  = pd ? 5'd16 : trim_reg;

endmodule
