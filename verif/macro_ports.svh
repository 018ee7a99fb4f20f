// The macro's ports, the joined top on them, the clock, and the write and read steps, for benches that drive the top
// Included inside a module that sets Period (ns) first.

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        me = 1'b0;
  logic        we = 1'b0;
  logic [3:0]  addr = '0;
  logic [15:0] din = '0;
  logic        cal_bypass = 1'b0;
  logic [15:0] dout;
  logic        ready, cal_fail;
  logic [2:0]  code;

  sinew_boost_top dut (
      .CLK       (clk),
      .RST_N     (rst_n),
      .ME        (me),
      .WE        (we),
      .ADDR      (addr),
      .DIN       (din),
      .DOUT      (dout),
      .READY     (ready),
      .CAL_FAIL  (cal_fail),
      .CODE      (code),
      .CAL_BYPASS(cal_bypass)
  );

  always #(Period / 2) clk = ~clk;

  // Write one word, inputs set up half a period ahead
  task automatic write_word(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk);
    me   = 1'b1;
    we   = 1'b1;
    addr = address;
    din  = data;
    @(posedge clk);
    @(negedge clk);
    me = 1'b0;
  endtask

  // Present a read half a period ahead and return at its sampling edge
  task automatic start_read(input logic [3:0] address);
    @(negedge clk);
    me   = 1'b1;
    we   = 1'b0;
    addr = address;
    @(posedge clk);
  endtask

  // Wait at most limit ns for the model to drive DOUT; driven stays 0 if it does not
  task automatic wait_dout(input real limit, output bit driven);
    driven = 1'b0;
    fork
      begin
        @(dut.core.dout_driven);
        driven = 1'b1;
      end
      #(limit);
    join_any
    disable fork;
  endtask
