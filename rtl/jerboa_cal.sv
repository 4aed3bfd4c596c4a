// Start-up band calibration: counts the divided ring against clk_ref and binary-searches the bank.
`timescale 1ns / 1ps

module jerboa_cal (
    input  logic       clk_ref,     // 40 MHz reference
    input  logic       rst_n,       // asynchronous assert, synchronised release
    input  logic       win_short,   // sampled at reset release; 1 selects the 4-cycle window
    input  logic       div_clk,     // ring / 16
    output logic       osc_en,
    output logic [3:0] code,
    output logic       tune_hold,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [8:0] count
);

  localparam int LongWindow    = 32;
  localparam int ShortWindow   = 4;
  localparam int SettleCycles  = 2;
  localparam int TimeoutCycles = 8;
  localparam logic [8:0] LongCountMax  = 9'd450;  // 4.5 GHz over 32 cycles, both edges
  localparam logic [8:0] ShortCountMax = 9'd56;   // 4.5 GHz over 4 cycles, both edges
  localparam logic [8:0] LongCountMin  = 9'd122;  // half the target
  localparam logic [8:0] ShortCountMin = 9'd16;

  `include "jerboa_cal_thresholds.svh"

  // RESET SYNCHRONISER (REFERENCE DOMAIN)
  logic [1:0] ref_reset_sync;
  logic       ref_rst_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset_sync <= 2'b00;
    else        ref_reset_sync <= {ref_reset_sync[0], 1'b1};

  assign ref_rst_n = ref_reset_sync[1];

  // RESET SYNCHRONISER (DIVIDER DOMAIN)
  // div_clk may free-run or be absent, so its side leaves reset on its own edges.
  logic [1:0] div_reset_sync;
  logic       div_rst_n;

  always_ff @(posedge div_clk or negedge rst_n)
    if (!rst_n) div_reset_sync <= 2'b00;
    else        div_reset_sync <= {div_reset_sync[0], 1'b1};

  assign div_rst_n = div_reset_sync[1];

  // WINDOW INTO THE DIVIDER DOMAIN
  // Each edge of div_clk synchronises the window on its own, so the two counts are offset by half a period
  // and their sum resolves half a period. The chains hold the closed state inverted, so that they reset to
  // zero on fast reset flops, and they leave reset as if a window were open: a count starts only at an
  // opening seen in this domain, never partway through a window.
  logic       window;               // reference domain
  logic [1:0] step;                 // reference domain; 0 decides bit 3, 3 decides bit 0
  logic [2:0] closed_rise;          // two synchroniser flops and an edge flop
  logic [2:0] closed_fall;
  logic       open_rise, open_fall;
  logic       opened_rise, opened_fall;

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) closed_rise <= 3'b000;
    else            closed_rise <= {closed_rise[1:0], !window};

  always_ff @(negedge div_clk or negedge div_rst_n)
    if (!div_rst_n) closed_fall <= 3'b000;
    else            closed_fall <= {closed_fall[1:0], !window};

  assign open_rise   = !closed_rise[1];
  assign open_fall   = !closed_fall[1];
  assign opened_rise = !closed_rise[1] && closed_rise[2];
  assign opened_fall = !closed_fall[1] && closed_fall[2];

  // COUNTERS (DIVIDER DOMAIN)
  // A count stops at 255 instead of wrapping. The full flags are set one edge ahead, so the compare stays
  // off the counters' enable path.
  logic [7:0] count_rise, count_fall;
  logic       full_rise, full_fall;
  logic       counting_rise, counting_fall;
  logic       fall_closed_seen;     // falling-edge chain as seen on the rising edge
  logic [1:0] count_step;           // step whose window the counts belong to
  logic       done_toggle;

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      count_rise       <= 8'd0;
      full_rise        <= 1'b0;
      counting_rise    <= 1'b0;
      fall_closed_seen <= 1'b0;
      count_step       <= 2'd0;
      done_toggle      <= 1'b0;
    end else begin
      fall_closed_seen <= closed_fall[1];

      if (opened_rise) begin
        count_rise    <= 8'd1;
        full_rise     <= 1'b0;
        counting_rise <= 1'b1;
        count_step    <= step;
      end else if (counting_rise && open_rise && !full_rise) begin
        count_rise <= count_rise + 8'd1;
        full_rise  <= count_rise == 8'hfe;
      end

      // The falling-edge count is final once its chain has closed, one rising edge before fall_closed_seen.
      if (counting_rise && !open_rise && fall_closed_seen) begin
        counting_rise <= 1'b0;
        done_toggle   <= ~done_toggle;
      end
    end

  always_ff @(negedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      count_fall    <= 8'd0;
      full_fall     <= 1'b0;
      counting_fall <= 1'b0;
    end else begin
      if (opened_fall) begin
        count_fall    <= 8'd1;
        full_fall     <= 1'b0;
        counting_fall <= 1'b1;
      end else if (!open_fall) begin
        counting_fall <= 1'b0;
      end else if (counting_fall && !full_fall) begin
        count_fall <= count_fall + 8'd1;
        full_fall  <= count_fall == 8'hfe;
      end
    end

  // TOGGLE BACK INTO THE REFERENCE DOMAIN
  // The counts and count_step are stable for the whole handshake, so they are read without synchronisers.
  logic [2:0] done_sync;
  logic       count_ready;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) done_sync <= 3'b000;
    else            done_sync <= {done_sync[1:0], done_toggle};

  assign count_ready = (done_sync[2] ^ done_sync[1]) && count_step == step;

  // SEARCH STATE MACHINE
  typedef enum logic [2:0] {
    Idle,
    Settle,
    Count,
    Wait,
    Decide,
    Done
  } state_t;

  state_t     state;
  logic       short_window;         // win_short as sampled at reset release
  logic [5:0] cycles;
  logic [8:0] sample;
  logic [8:0] window_count;
  logic [8:0] keep_count, count_max, count_min;
  logic [8:0] last_low, last_high;
  logic       keep;

  assign window_count = {1'b0, count_rise} + {1'b0, count_fall};
  assign keep_count   = short_window ? short_keep_count(code) : long_keep_count(code);
  assign count_max    = short_window ? ShortCountMax : LongCountMax;
  assign count_min    = short_window ? ShortCountMin : LongCountMin;
  assign keep         = sample >= keep_count;

  // The last trial is the final code when its bit is kept and the final code + 1 when it is dropped, so the
  // bounds of the last count carry it to the final code by the step between the two.
  always_comb begin
    if (short_window) begin
      last_low  = keep ? ShortKeptLow : short_dropped_low(code);
      last_high = keep ? ShortKeptHigh : short_dropped_high(code);
    end else begin
      last_low  = keep ? LongKeptLow : long_dropped_low(code);
      last_high = keep ? LongKeptHigh : long_dropped_high(code);
    end
  end

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state        <= Idle;
      short_window <= 1'b0;
      cycles       <= '0;
      step         <= '0;
      window       <= 1'b0;
      sample       <= '0;
      osc_en       <= 1'b0;
      tune_hold    <= 1'b0;
      code         <= 4'd8;
      cal_done     <= 1'b0;
      cal_fail     <= 1'b0;
      count        <= '0;
    end else begin
      case (state)
        Idle: begin
          short_window <= win_short;
          osc_en       <= 1'b1;
          tune_hold    <= 1'b1;
          code         <= 4'd8;
          cycles       <= '0;
          state        <= Settle;
        end

        Settle: begin
          cycles <= cycles + 6'd1;
          if (cycles == 6'(SettleCycles - 1)) begin
            cycles <= '0;
            window <= 1'b1;
            state  <= Count;
          end
        end

        Count: begin
          cycles <= cycles + 6'd1;
          if (cycles == (short_window ? 6'(ShortWindow - 1) : 6'(LongWindow - 1))) begin
            cycles <= '0;
            window <= 1'b0;
            state  <= Wait;
          end
        end

        // A count of this step that has not come back in time means div_clk is missing: the step counts 0.
        Wait: begin
          cycles <= cycles + 6'd1;
          if (count_ready) begin
            sample <= window_count;
            state  <= Decide;
          end else if (cycles == 6'(TimeoutCycles - 1)) begin
            sample <= 9'd0;
            state  <= Decide;
          end
        end

        Decide: begin
          count <= sample;
          if (sample == 9'd0 || sample > count_max || sample < count_min)
            cal_fail <= 1'b1;
          if (step == 2'd3 && (sample < last_low || sample > last_high))
            cal_fail <= 1'b1;

          if (!keep)
            code[3 - step] <= 1'b0;

          cycles <= '0;
          if (step == 2'd3) begin
            tune_hold <= 1'b0;
            cal_done  <= 1'b1;
            state     <= Done;
          end else begin
            code[2 - step] <= 1'b1;
            step   <= step + 2'd1;
            window <= 1'b1;
            state  <= Count;
          end
        end

        default: state <= Done;
      endcase
    end

endmodule
