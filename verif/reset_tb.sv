// Reset test
`timescale 1ns / 1ps

module reset_tb;

  localparam real Period = 20.0;
  localparam int ReadyLimit = 64;
  localparam int ResetEdges = 1;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        rq = 1'b0;
  logic        cal_bypass = 1'b0;
  logic        me = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] din = '0;

  // Calibration logic alone
  logic [2:0] code;
  logic       rrd, acc_en, ready, cal_fail;

  // Joined top with the model
  logic [15:0] top_dout;
  logic [2:0]  top_code;
  logic        top_ready, top_cal_fail;

  int unknown_outputs = 0;
  int ready_cycles = 0;

  cal_ctrl calibration (
      .clk       (clk),
      .rst_n     (rst_n),
      .rq        (rq),
      .cal_bypass(cal_bypass),
      .code      (code),
      .rrd       (rrd),
      .acc_en    (acc_en),
      .ready     (ready),
      .cal_fail  (cal_fail)
  );

  sinew_boost_top top (
      .CLK       (clk),
      .RST_N     (rst_n),
      .ME        (me),
      .WE        (we),
      .ADDR      (addr),
      .DIN       (din),
      .DOUT      (top_dout),
      .READY     (top_ready),
      .CAL_FAIL  (top_cal_fail),
      .CODE      (top_code),
      .CAL_BYPASS(cal_bypass)
  );

  always #(Period / 2) clk = ~clk;

  // Count the X or Z bits of one output
  task automatic count_bits(input string name, input logic [2:0] value, input int width);
    int unknown;

    unknown = 0;
    for (int bit_index = 0; bit_index < width; bit_index++) if ($isunknown(value[bit_index])) unknown++;
    if (unknown > 0) $display("reset_tb: %s holds %0d unknown bits (%b)", name, unknown, value);
    unknown_outputs += unknown;
  endtask

  // Count every unknown output bit of both views
  // DOUT is left out because it is array data, unknown until a word has been written and read, and reset never
  // touches the array.
  task automatic count_outputs(input string label);
    int earlier;

    earlier = unknown_outputs;
    count_bits("READY", ready, 1);
    count_bits("CAL_FAIL", cal_fail, 1);
    count_bits("CODE", code, 3);
    count_bits("RRD", rrd, 1);
    count_bits("ACC_EN", acc_en, 1);
    count_bits("top READY", top_ready, 1);
    count_bits("top CAL_FAIL", top_cal_fail, 1);
    count_bits("top CODE", top_code, 3);
    count_bits("top RRD", top.rrd, 1);
    count_bits("top ACC_EN", top.acc_en, 1);
    $display("reset_tb: %s, %0d unknown output bits", label, unknown_outputs - earlier);
  endtask

  initial begin
    // Drop RST_N after time zero
    // An asynchronous clear in the RTL acts on the falling edge, so RST_N starts high; held low from time zero it
    // would clear nothing until the synchroniser had been clocked twice.
    #1.0;
    rst_n = 1'b0;

    // Clock reset from power-up
    repeat (ResetEdges) @(posedge clk);
    #0.1;
    count_outputs("after power-up reset");

    // Release and let the top calibrate
    @(negedge clk);
    rst_n = 1'b1;
    while (top_ready !== 1'b1 && ready_cycles < ReadyLimit) begin
      @(posedge clk);
      ready_cycles++;
      #0.1;
    end
    $display("reset_tb: top READY %b after %0d cycles, code %0d", top_ready, ready_cycles, top_code);

    // Reset again, the top calibrated and the lone logic still searching
    @(negedge clk);
    rst_n = 1'b0;
    repeat (ResetEdges) @(posedge clk);
    #0.1;
    count_outputs("after reset of a calibrated macro");

    $display("reset_edges = %0d", ResetEdges);
    $display("ready_cycles = %0d", ready_cycles);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
