// Macro model with its calibration
`timescale 1ns / 1ps

module sinew_boost_top (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        ME,
    input  logic        WE,
    input  logic [3:0]  ADDR,
    input  logic [15:0] DIN,
    output logic [15:0] DOUT,
    output logic        READY,
    output logic        CAL_FAIL,
    output logic [2:0]  CODE,
    input  logic        CAL_BYPASS
);

  logic rq, rrd, acc_en;

  cal_ctrl calibration (
      .clk       (CLK),
      .rst_n     (RST_N),
      .rq        (rq),
      .cal_bypass(CAL_BYPASS),
      .code      (CODE),
      .rrd       (rrd),
      .acc_en    (acc_en),
      .ready     (READY),
      .cal_fail  (CAL_FAIL)
  );

  sinew_boost_model core (
      .CLK   (CLK),
      .ME    (ME),
      .WE    (WE),
      .ADDR  (ADDR),
      .DIN   (DIN),
      .ACC_EN(acc_en),
      .RRD   (rrd),
      .CODE  (CODE),
      .DOUT  (DOUT),
      .RQ    (rq)
  );

endmodule
