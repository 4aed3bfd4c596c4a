// Start-up band calibration: counts the divided ring against clk_ref and binary-searches the bank.
`timescale 1ns / 1ps

module jerboa_cal (
    input  logic       clk_ref,     // 40 MHz reference
    input  logic       rst_n,       // asynchronous assert, synchronised release
    input  logic       win_short,   // static; 1 selects the 4-cycle window
    input  logic       div_clk,     // ring / 16
    output logic       osc_en,
    output logic [3:0] code,
    output logic       tune_hold,
    output logic       cal_done,
    output logic       cal_fail,
    output logic [7:0] count
);

  localparam int LongWindow    = 32;
  localparam int ShortWindow   = 4;
  localparam int SettleCycles  = 2;
  localparam int TimeoutCycles = 8;
  localparam logic [7:0] LongCountMax  = 8'd225;  // 4.5 GHz over 32 cycles
  localparam logic [7:0] ShortCountMax = 8'd28;   // 4.5 GHz over 4 cycles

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
  logic       window;               // reference domain
  logic [2:0] window_div;           // two synchroniser flops and an edge flop
  logic [7:0] div_count;
  logic       done_toggle;

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) window_div <= 3'b000;
    else            window_div <= {window_div[1:0], window};

  // COUNTER (DIVIDER DOMAIN)
  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      div_count   <= 8'd0;
      done_toggle <= 1'b0;
    end else begin
      if (window_div[1] && !window_div[2])
        div_count <= 8'd1;
      else if (window_div[1] && div_count != 8'hff)
        div_count <= div_count + 8'd1;

      if (!window_div[1] && window_div[2])
        done_toggle <= ~done_toggle;
    end

  // TOGGLE BACK INTO THE REFERENCE DOMAIN
  logic [2:0] done_sync;
  logic       count_ready;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) done_sync <= 3'b000;
    else            done_sync <= {done_sync[1:0], done_toggle};

  assign count_ready = done_sync[2] ^ done_sync[1];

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
  logic [5:0] cycles;
  logic [1:0] step;                 // 0 decides bit 3, 3 decides bit 0
  logic [7:0] sample;
  logic [11:0] threshold;
  logic [7:0]  count_max;
  logic        keep;

  assign threshold = win_short ? short_threshold(code) : long_threshold(code);
  assign count_max = win_short ? ShortCountMax : LongCountMax;
  assign keep      = {sample, 4'b0000} > threshold;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state     <= Idle;
      cycles    <= '0;
      step      <= '0;
      window    <= 1'b0;
      sample    <= '0;
      osc_en    <= 1'b0;
      tune_hold <= 1'b0;
      code      <= 4'd8;
      cal_done  <= 1'b0;
      cal_fail  <= 1'b0;
      count     <= '0;
    end else begin
      case (state)
        Idle: begin
          osc_en    <= 1'b1;
          tune_hold <= 1'b1;
          code      <= 4'd8;
          cycles    <= '0;
          state     <= Settle;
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
          if (cycles == (win_short ? 6'(ShortWindow - 1) : 6'(LongWindow - 1))) begin
            cycles <= '0;
            window <= 1'b0;
            state  <= Wait;
          end
        end

        // A toggle that has not come back in time means div_clk is missing: the step counts 0.
        Wait: begin
          cycles <= cycles + 6'd1;
          if (count_ready) begin
            sample <= div_count;
            state  <= Decide;
          end else if (cycles == 6'(TimeoutCycles - 1)) begin
            sample <= 8'd0;
            state  <= Decide;
          end
        end

        Decide: begin
          count <= sample;
          if (sample == 8'd0 || sample > count_max)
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
