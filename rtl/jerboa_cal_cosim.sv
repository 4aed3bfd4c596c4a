// Co-simulation shell of jerboa_cal for ngspice d_cosim: one input vector and one output vector.
`timescale 1ns / 1ps

module jerboa_cal_cosim (
    input  logic [0:3]  inputs,     // clk_ref, rst_n, win_short, div_clk in the order d_cosim lists them
    output logic [0:16] outputs     // osc_en, code[0:3], tune_hold, cal_done, cal_fail, count[0:8]
);

  jerboa_cal calibration (
      .clk_ref  (inputs[0]),
      .rst_n    (inputs[1]),
      .win_short(inputs[2]),
      .div_clk  (inputs[3]),
      .osc_en   (outputs[0]),
      .code     ({outputs[4], outputs[3], outputs[2], outputs[1]}),
      .tune_hold(outputs[5]),
      .cal_done (outputs[6]),
      .cal_fail (outputs[7]),
      .count    ({outputs[16], outputs[15], outputs[14], outputs[13], outputs[12],
                  outputs[11], outputs[10], outputs[9], outputs[8]})
  );

endmodule
