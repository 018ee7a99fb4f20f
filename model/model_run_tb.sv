// Model run at one parameter set
`timescale 1ns / 1ps

module model_run_tb;

  localparam real Period = 20.0;
  localparam int ReadyLimit = 64;

  `include "macro_ports.svh"

  int  ready_cycles;
  int  reads_correct = 0;
  real access_worst = 0.0;

  // Read one word and time DOUT from the sampling edge
  task automatic read_word(input logic [3:0] address, input logic [15:0] expected);
    real edge_time, access;
    bit driven;

    start_read(address);
    edge_time = $realtime;
    wait_dout(Period, driven);
    if (!driven) $fatal(1, "model_run_tb: the read of word %0d drove no DOUT within a cycle", address);
    access = $realtime - edge_time;
    if (access > access_worst) access_worst = access;
    if (dout === expected) reads_correct++;
    $display("model_run_tb: word %0d read %h, expected %h, access %0.4f ns", address, dout, expected, access);
    @(negedge clk);
    me = 1'b0;
  endtask

  initial begin
    wait (dut.core.loaded);
    $display("model_run_tb: first pass by the equations %0d, replica %0.4f ns, data %0.4f ns",
             dut.core.first_pass, dut.core.replica_time, dut.core.data_time);

    // Reset with the clock running
    repeat (3) @(posedge clk);
    @(negedge clk);
    rst_n = 1'b1;

    // Count edges from release to READY
    ready_cycles = 0;
    while (ready !== 1'b1) begin
      if (ready_cycles >= ReadyLimit) $fatal(1, "model_run_tb: READY not seen within %0d cycles", ReadyLimit);
      @(posedge clk);
      ready_cycles++;
      #0.1;
    end
    $display("model_run_tb: READY after %0d cycles, code %0d, CAL_FAIL %b", ready_cycles, code, cal_fail);

    // Write a 1 and a 0, then read both
    write_word(4'd5, 16'hffff);
    write_word(4'd10, 16'h0000);
    read_word(4'd5, 16'hffff);
    read_word(4'd10, 16'h0000);

    // Print the figures
    $display("model_code = %0d", code);
    $display("model_first_pass = %0d", dut.core.first_pass);
    $display("model_cal_fail = %0d", cal_fail);
    $display("model_replica_ns = %0.4f", dut.core.replica_time);
    $display("model_data_ns = %0.4f", dut.core.data_time);
    $display("model_ratio = %0.4f", dut.core.ratio);
    $display("access_model_ns = %0.4f", access_worst);
    $display("access_model_mid_ns = %0.4f", dut.core.access_at(4));
    $display("model_ready_cycles = %0d", ready_cycles);
    $display("model_reads_correct = %0d", reads_correct);
    $finish;
  end

endmodule
