// Reset test of olpf_ctrl: no unknown output after reset, safe switch states, trim 12, READY within five edges.
`timescale 1ns / 1ps

module olpf_ctrl_reset_tb;

  logic       clk = 1'b0;
  logic       rst_n;                     // unknown until the first assertion, as at power-up
  logic [2:0] code = 3'd0;
  logic [4:0] trim = 5'd12;
  logic [2:0] conn, hold;
  logic [4:0] trim_set;
  logic       ready;
  integer     failures = 0;
  integer     edges;

  olpf_ctrl dut (.CLK(clk), .RST_N(rst_n), .CODE(code), .TRIM(trim), .CONN(conn), .HOLD(hold),
                 .TRIM_SET(trim_set), .READY(ready));

  // CHECKS ON EVERY CHANGE
  // Unknowns are caught only once reset has been asserted, which is from time zero here.
  always @(conn or hold or trim_set or ready) begin
    if ($time > 1 && ((^{conn, hold, trim_set, ready}) === 1'bx)) begin
      $display("FAIL %0t: unknown output conn=%b hold=%b trim_set=%b ready=%b", $time, conn, hold, trim_set, ready);
      failures = failures + 1;
    end
    if ((conn & hold) !== 3'b000) begin
      $display("FAIL %0t: CONN and HOLD both high, conn=%b hold=%b", $time, conn, hold);
      failures = failures + 1;
    end
  end

  task automatic tick;
    #50 clk = 1'b1;
    #50 clk = 1'b0;
  endtask

  task automatic expect_state(input [2:0] want_code, input [4:0] want_trim, input want_ready, input string what);
    if (conn !== want_code || hold !== ~want_code || trim_set !== want_trim || ready !== want_ready) begin
      $display("FAIL %0t: %s: conn=%b hold=%b trim_set=%0d ready=%b, want code %0d trim %0d ready %b", $time, what,
               conn, hold, trim_set, ready, want_code, want_trim, want_ready);
      failures = failures + 1;
    end
  endtask

  // Count the edges after a change until the code is applied with READY, and fail past five.
  // READY still shows the old code for the edges that the synchronizer takes.
  task automatic wait_ready(input [2:0] want_code, input [4:0] want_trim, input string what);
    edges = 0;
    while (!(ready && conn === want_code && trim_set === want_trim) && edges < 10) begin
      tick;
      edges = edges + 1;
    end
    if (edges > 5) begin
      $display("FAIL %0t: %s: READY after %0d edges", $time, what, edges);
      failures = failures + 1;
    end
    expect_state(want_code, want_trim, 1'b1, what);
  endtask

  integer phase;

  initial begin
    // RESET WITH NO CLOCK
    #1 rst_n = 1'b0;
    #1;
    expect_state(3'd0, 5'd12, 1'b0, "in reset before any clock");

    // RELEASE AND FIRST PAIR
    code = 3'd5;
    trim = 5'd12;
    #20 rst_n = 1'b1;
    wait_ready(3'd5, 5'd12, "first code after reset");

    // CODE AND TRIM CHANGES
    code = 3'd2;
    wait_ready(3'd2, 5'd12, "code 5 to 2");
    trim = 5'd0;
    wait_ready(3'd2, 5'd0, "trim 12 to 0");
    code = 3'd7;
    trim = 5'd31;
    wait_ready(3'd7, 5'd31, "code 2 to 7 with trim 0 to 31");
    code = 3'd0;
    wait_ready(3'd0, 5'd31, "code 7 to 0");
    trim = 5'd12;
    wait_ready(3'd0, 5'd12, "trim 31 to 12");

    // SKEWED CODE BUS
    // Code 3 to 4 with bit 2 one period early reads 7 for one sample, which must never be applied.
    code = 3'd3;
    wait_ready(3'd3, 5'd12, "code 3 before the skewed change");
    #20 code = 3'd7;
    tick;
    code = 3'd4;
    repeat (8) begin
      tick;
      if (conn === 3'd7) begin
        $display("FAIL %0t: the one-sample code 7 was applied", $time);
        failures = failures + 1;
      end
    end
    expect_state(3'd4, 5'd12, 1'b1, "skewed change 3 to 4");

    // RESET ASSERTED AND RELEASED AT EVERY PHASE OF THE CLOCK
    // The trim pins stay away from 12 through the reset, so the trim of 12 is the reset's own.
    for (phase = 0; phase < 100; phase = phase + 10) begin
      code = 3'd3;
      trim = 5'd20 + phase / 10;
      wait_ready(3'd3, 5'd20 + phase / 10, "code 3 before reset");
      #(phase) rst_n = 1'b0;
      #1 expect_state(3'd0, 5'd12, 1'b0, "asynchronous reset");
      #(100 - phase) rst_n = 1'b1;
      code = 3'd6;
      trim = 5'd3;
      wait_ready(3'd6, 5'd3, "code 6 trim 3 after reset release");
    end

    if (failures == 0) $display("olpf_ctrl reset test: 1 passed, 0 failed");
    else $display("olpf_ctrl reset test: 0 passed, 1 failed (%0d failures)", failures);
    $finish;
  end

endmodule
