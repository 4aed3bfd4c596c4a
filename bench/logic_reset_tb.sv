`timescale 1ns / 1ps

module logic_reset_tb;

  parameter int Seed = 1;
  parameter int Sequences = 8;

  logic       clk_ref = 1'b0;
  logic       rst_n = 1'b0;
  logic       win_short = 1'b0;
  logic       div_clk = 1'b0;
  logic       osc_en, tune_hold, cal_done, cal_fail;
  logic [3:0] code;
  logic [8:0] count;

  jerboa_cal dut (.*);

  always #12.5 clk_ref = ~clk_ref;

  // UNKNOWN OUTPUTS
  // Checked at every change of an output and every 1 ns from the first reset on.
  int  unknown_outputs = 0;
  bit  armed = 1'b0;
  wire [16:0] observed = {osc_en, code, tune_hold, cal_done, cal_fail, count};

  initial begin
    @(negedge rst_n);
    #1ps armed = 1'b1;
  end

  task automatic check_outputs();
    if (armed && $isunknown(observed)) begin
      unknown_outputs++;
      if (unknown_outputs <= 10)
        $display("unknown output at %0t ps: osc_en %b code %b tune_hold %b cal_done %b cal_fail %b count %b",
                 $time, osc_en, code, tune_hold, cal_done, cal_fail, count);
    end
  endtask

  always @(observed) #0 check_outputs();
  always #1 check_outputs();

  // SEEDED DRAWS
  int seed_state = Seed;

  function automatic int unsigned pick(int unsigned low, int unsigned high);
    int unsigned draw;
    draw = $random(seed_state);
    return low + draw % (high - low + 1);
  endfunction

  // DIV_CLK
  // Modes: absent, while osc_en at a seeded rate, the same with seeded stalls, and free-running.
  int  div_mode = 0;
  real div_half_ns = 3.3;

  initial forever begin
    if (div_mode == 0 || (div_mode != 3 && osc_en !== 1'b1)) begin
      #1;
    end else begin
      #(div_half_ns) div_clk = ~div_clk;
      if (div_mode == 2 && pick(0, 99) == 0)
        #(pick(10, 400));
    end
  end

  // SEQUENCES
  initial begin
    rst_n = 1'b1;
    #7 rst_n = 1'b0;

    for (int sequence_index = 0; sequence_index < Sequences; sequence_index++) begin
      div_mode = sequence_index % 4;
      div_half_ns = 1.5 + pick(0, 300) / 100.0;
      for (int pulse = 0; pulse < 12; pulse++) begin
        // a reset pulse from a fraction of a cycle to several cycles
        #(pick(1, 2000) / 10.0) rst_n = 1'b1;
        if (pick(0, 3) == 0) win_short = ~win_short;
        #(pick(1, 45000) / 10.0);
        if (pick(0, 2) == 0) win_short = ~win_short;
        #(pick(1, 800) / 10.0) rst_n = 1'b0;
      end
      #100 rst_n = 1'b1;
      #5000;
    end

    $display("reset_test_sequences = %0d", Sequences);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
