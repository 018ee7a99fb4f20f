// cal_ctrl for d_cosim
`timescale 1ns / 1ps

// Pack the ports into one input and one output vector, so the pin order seen by d_cosim is fixed
module cal_ctrl_cosim (
    input  logic [3:0] pins_in,
    output logic [6:0] pins_out
);

  logic [2:0] code;
  logic rrd, acc_en, ready, cal_fail;

  cal_ctrl core (
      .clk       (pins_in[0]),
      .rst_n     (pins_in[1]),
      .rq        (pins_in[2]),
      .cal_bypass(pins_in[3]),
      .code      (code),
      .rrd       (rrd),
      .acc_en    (acc_en),
      .ready     (ready),
      .cal_fail  (cal_fail)
  );

  assign pins_out = {cal_fail, ready, acc_en, rrd, code};

endmodule
