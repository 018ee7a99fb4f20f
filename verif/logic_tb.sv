// Calibration logic bench
`timescale 1ns / 1ps

module logic_tb;

  localparam real Period = 20.0;
  localparam int ReadyLimit = 64;
  localparam int BypassLimit = 3;
  localparam logic [2:0] BypassCode = 3'd4;
  localparam logic [15:0] Checkerboard = 16'h5555;

  `include "macro_ports.svh"

  int failures = 0;
  int case_first_pass;
  int ready_cycles_max = 0;
  int reads_checked = 0;
  bit watch_outputs = 1'b0;
  bit unknown_reported[5];

  // Record one failed check
  task automatic fail(input string message);
    $display("FAIL: %s", message);
    failures++;
  endtask

  // Expected results of a calibration
  function automatic logic [2:0] expected_code();
    return dut.core.first_pass < 7 ? 3'(dut.core.first_pass + 1) : 3'd7;
  endfunction

  function automatic logic expected_fail();
    return dut.core.first_pass >= 7;
  endfunction

  // A read returns the word only where SAE comes after the data bitline has tripped
  function automatic logic [15:0] expected_read(input logic [15:0] word);
    return dut.core.read_correct(code) ? word : 'x;
  endfunction

  function automatic logic [15:0] pattern_word(input int address, input bit inverse);
    return (address % 2 == 0) ^ inverse ? Checkerboard : ~Checkerboard;
  endfunction

  // Watch the control outputs for X or Z once reset has been clocked
  always @(negedge clk) begin
    if (watch_outputs) begin
      if ($isunknown(ready) && !unknown_reported[0]) begin
        fail($sformatf("READY is %b at %0.1f ns", ready, $realtime));
        unknown_reported[0] = 1'b1;
      end
      if ($isunknown(cal_fail) && !unknown_reported[1]) begin
        fail($sformatf("CAL_FAIL is %b at %0.1f ns", cal_fail, $realtime));
        unknown_reported[1] = 1'b1;
      end
      if ($isunknown(code) && !unknown_reported[2]) begin
        fail($sformatf("CODE is %b at %0.1f ns", code, $realtime));
        unknown_reported[2] = 1'b1;
      end
      if ($isunknown(dut.rrd) && !unknown_reported[3]) begin
        fail($sformatf("RRD is %b at %0.1f ns", dut.rrd, $realtime));
        unknown_reported[3] = 1'b1;
      end
      if ($isunknown(dut.acc_en) && !unknown_reported[4]) begin
        fail($sformatf("ACC_EN is %b at %0.1f ns", dut.acc_en, $realtime));
        unknown_reported[4] = 1'b1;
      end
    end
  end

  // Drop RST_N and check what clears at once
  task automatic assert_reset(input string label);
    rst_n = 1'b0;
    #0.05;
    if (ready !== 1'b0 || cal_fail !== 1'b0)
      fail($sformatf("%s: READY %b and CAL_FAIL %b did not clear as RST_N fell", label, ready, cal_fail));
  endtask

  // Clock reset twice and check what clears at an edge
  task automatic clock_reset(input string label);
    repeat (2) @(posedge clk);
    #0.1;
    watch_outputs = 1'b1;
    if (code !== 3'd0 || dut.rrd !== 1'b0 || dut.acc_en !== 1'b0)
      fail($sformatf("%s: CODE %b, RRD %b, ACC_EN %b after two edges in reset", label, code, dut.rrd, dut.acc_en));
  endtask

  task automatic hold_reset(input string label);
    assert_reset(label);
    clock_reset(label);
  endtask

  // Release reset and wait for READY, dropping ME as READY rises
  task automatic calibrate(input string label, input bit bypass);
    int cycles;
    int limit;

    limit = bypass ? BypassLimit : ReadyLimit;
    @(negedge clk);
    rst_n  = 1'b1;
    cycles = 0;
    while (ready !== 1'b1 && cycles < ReadyLimit) begin
      @(posedge clk);
      cycles++;
      #0.1;
    end
    me = 1'b0;

    if (ready !== 1'b1) begin
      fail($sformatf("%s: READY not seen within %0d cycles", label, ReadyLimit));
      return;
    end
    if (cycles > limit) fail($sformatf("%s: READY after %0d cycles, more than %0d", label, cycles, limit));
    if (!bypass && cycles > ready_cycles_max) ready_cycles_max = cycles;

    if (bypass) begin
      if (code !== BypassCode || cal_fail !== 1'b0)
        fail($sformatf("%s: code %0d and CAL_FAIL %b with CAL_BYPASS, expected code 4 and 0", label, code, cal_fail));
    end else if (code !== expected_code() || cal_fail !== expected_fail()) begin
      fail($sformatf("%s: code %0d and CAL_FAIL %b, expected code %0d and %b", label, code, cal_fail,
                     expected_code(), expected_fail()));
    end
    $display("logic_tb: %s kept code %0d, CAL_FAIL %b, READY after %0d cycles", label, code, cal_fail, cycles);
  endtask

  // Read one word and check DOUT before the next edge
  task automatic read_word(input string label, input logic [3:0] address, input logic [15:0] word);
    logic [15:0] expected;
    bit driven;

    start_read(address);
    expected = expected_read(word);
    wait_dout(Period - 0.5, driven);
    reads_checked++;
    if (!driven) fail($sformatf("%s: the read of word %0d drove no DOUT within a cycle", label, address));
    else if (dout !== expected) fail($sformatf("%s: word %0d read %h, expected %h", label, address, dout, expected));
    @(negedge clk);
    me = 1'b0;
  endtask

  // Write a checkerboard or its inverse to every word and read it back
  task automatic checkerboard(input bit inverse);
    string label;

    label = inverse ? "inverse checkerboard" : "checkerboard";
    for (int address = 0; address < 16; address++) write_word(4'(address), pattern_word(address, inverse));
    for (int address = 0; address < 16; address++) read_word(label, 4'(address), pattern_word(address, inverse));
    $display("logic_tb: %s written and read at code %0d", label, code);
  endtask

  // Assert reset around a user access, then calibrate again
  task automatic reset_in_access(input string label, input bit write, input real offset, input logic [3:0] address,
                                 input logic [15:0] word);
    logic [15:0] expected;

    @(negedge clk);
    me   = 1'b1;
    we   = write;
    addr = address;
    din  = word;
    expected = expected_read(word);

    // Drop RST_N at the given offset from the access edge
    if (offset < 0.0) begin
      #(Period / 2 + offset);
      assert_reset(label);
    end else begin
      @(posedge clk);
      #(offset);
      assert_reset(label);
    end
    @(negedge clk);
    me = 1'b0;
    clock_reset(label);

    // Expect the access to complete
    // ACC_EN clears only at the edge after RST_N falls, so the access sampled at its own edge runs in the array,
    // as an access that has started does in the transistors.
    if (!write && dout !== expected) fail($sformatf("%s: DOUT %h after the read, expected %h", label, dout, expected));
    calibrate(label, 1'b0);
    if (write) read_word(label, address, word);
    else if (dout !== expected) fail($sformatf("%s: DOUT %h after calibration, expected it held at %h", label, dout,
                                               expected));
  endtask

  initial begin
    int middle;

    if (!$value$plusargs("first_pass=%d", case_first_pass)) $fatal(1, "logic_tb: no +first_pass=N given");
    wait (dut.core.loaded);
    $display("logic_tb: replica %0.4f ns, data %0.4f ns, t_sae from %0.4f to %0.4f ns, first pass %0d",
             dut.core.replica_time, dut.core.data_time, dut.core.t_sae(0), dut.core.t_sae(7), dut.core.first_pass);

    // Check that the set makes its case
    if (dut.core.first_pass != case_first_pass)
      fail($sformatf("the parameters give first pass %0d, the case is named for %0d", dut.core.first_pass,
                     case_first_pass));
    if (expected_fail())
      $display("logic_tb: CAL_FAIL expected, reads at code 7 are %s by the equations",
               dut.core.read_correct(7) ? "correct" : "unknown");

    // Calibrate after power-up
    repeat (2) @(posedge clk);
    hold_reset("first reset");
    calibrate("first calibration", 1'b0);

    checkerboard(1'b0);
    checkerboard(1'b1);

    // Reset halfway through calibration, with a write held while READY is low
    // The reset falls 2 ns after an edge, so a replica read is in flight and RQ changes under the reset.
    @(negedge clk);
    hold_reset("reset before the second calibration");
    @(negedge clk);
    rst_n = 1'b1;
    middle = (ready_cycles_max / 2) + 2;
    me = 1'b1;
    we = 1'b1;
    addr = 4'd3;
    din = 16'h1234;
    repeat (middle) @(posedge clk);
    #2.0;
    if (ready !== 1'b0) fail("calibration was already over where reset should interrupt it");
    $display("logic_tb: reset %0d edges into calibration, RRD %b, CODE %0d", middle, dut.rrd, code);
    hold_reset("reset during calibration");
    calibrate("calibration after an interrupted one", 1'b0);
    read_word("write held while READY was low", 4'd3, pattern_word(3, 1'b1));

    // Reset around user accesses
    reset_in_access("reset 1 ns into a write", 1'b1, 1.0, 4'd5, 16'h0ff0);
    reset_in_access("reset 0.3 ns before a write", 1'b1, -0.3, 4'd9, 16'hf00f);
    read_word("read before the reset in a read", 4'd7, pattern_word(7, 1'b1));
    reset_in_access("reset 1 ns into a read", 1'b0, 1.0, 4'd6, pattern_word(6, 1'b1));
    reset_in_access("reset 0.3 ns before a read", 1'b0, -0.3, 4'd5, 16'h0ff0);

    // Skip calibration with CAL_BYPASS
    @(negedge clk);
    cal_bypass = 1'b1;
    hold_reset("reset with CAL_BYPASS");
    calibrate("CAL_BYPASS", 1'b1);
    read_word("read at the bypass code", 4'd9, 16'hf00f);
    @(negedge clk);
    cal_bypass = 1'b0;
    hold_reset("reset after CAL_BYPASS");
    calibrate("calibration after CAL_BYPASS", 1'b0);

    $display("logic_tb: %0d reads checked", reads_checked);
    $display("ready_cycles_max = %0d", ready_cycles_max);
    $display("failures = %0d", failures);
    $finish;
  end

  // Stop a run that hangs
  initial begin
    #100000;
    $fatal(1, "logic_tb: no end after 100 us");
  end

endmodule
