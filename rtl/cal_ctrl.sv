// Sense-enable calibration
`timescale 1ns / 1ps

module cal_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       rq,
    input  logic       cal_bypass,
    output logic [2:0] code,
    output logic       rrd,
    output logic       acc_en,
    output logic       ready,
    output logic       cal_fail
);

  localparam logic [2:0] BypassCode = 3'd4;
  localparam logic [2:0] LastCode = 3'd7;

  typedef enum logic [1:0] {
    Sync,
    Search,
    Done
  } state_t;

  logic [1:0] rst_sync;
  logic       rst_n_sync;
  state_t     state;
  logic [2:0] next_code;
  logic       issue_valid, check_valid;
  logic [2:0] issue_code, check_code;
  logic       out_of_codes;
  logic       bypass_done, pass_seen, codes_spent, finish, finish_fail;

  // Synchronise reset release
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else rst_sync <= {rst_sync[0], 1'b1};
  end
  assign rst_n_sync = rst_sync[1];

  // Decide the end of calibration
  assign bypass_done = (state == Sync) && cal_bypass;
  assign pass_seen   = (state == Search) && check_valid && rq;
  assign codes_spent = (state == Search) && check_valid && (check_code == LastCode);
  assign finish      = bypass_done || pass_seen || codes_spent;
  // A pass at the last code has no guard step, so it fails like no pass at all
  assign finish_fail = !bypass_done && (check_code == LastCode);

  // CODE, RRD and ACC_EN enter the macro through its input latches. Their reset
  // is synchronous, so they only ever change just after a rising edge of CLK and
  // never inside the latches' setup window, even when RST_N falls near an edge.
  // A code leaves at edge N, its read runs in cycle N+1 and RQ is checked at edge N+2.
  always_ff @(posedge clk) begin
    if (!rst_n_sync) begin
      state        <= Sync;
      next_code    <= '0;
      out_of_codes <= 1'b0;
      issue_valid  <= 1'b0;
      issue_code   <= '0;
      check_valid  <= 1'b0;
      check_code   <= '0;
      code         <= '0;
      rrd          <= 1'b0;
      acc_en       <= 1'b0;
    end else begin
      case (state)
        Sync: begin
          if (cal_bypass) begin
            code   <= BypassCode;
            acc_en <= 1'b1;
            state  <= Done;
          end else begin
            state <= Search;
          end
        end

        Search: begin
          check_valid <= issue_valid;
          check_code  <= issue_code;

          if (finish) begin
            // Keep the first pass plus one guard step
            code   <= (pass_seen && check_code != LastCode) ? check_code + 3'd1 : LastCode;
            rrd    <= 1'b0;
            acc_en <= 1'b1;
            state  <= Done;
          end else if (!out_of_codes) begin
            code         <= next_code;
            rrd          <= 1'b1;
            issue_valid  <= 1'b1;
            issue_code   <= next_code;
            next_code    <= next_code + 3'd1;
            out_of_codes <= (next_code == LastCode);
          end else begin
            rrd         <= 1'b0;
            issue_valid <= 1'b0;
          end
        end

        default: begin
          rrd <= 1'b0;
        end
      endcase
    end
  end

  // Clear the status outputs at once on reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ready    <= 1'b0;
      cal_fail <= 1'b0;
    end else if (!rst_n_sync) begin
      ready    <= 1'b0;
      cal_fail <= 1'b0;
    end else if (finish) begin
      ready    <= 1'b1;
      cal_fail <= finish_fail;
    end
  end

endmodule
