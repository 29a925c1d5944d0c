// Code sequencer that moves both capacitor banks to a new corner code, break before make.
`timescale 1ns / 1ps

module olpf_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [2:0] CODE,
    output logic [2:0] CONN,
    output logic [2:0] HOLD,
    output logic       READY
);

  // RESET SYNCHRONIZER
  // Asserted at once, released two edges later so that every state flop leaves reset on the same edge.
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // CODE SYNCHRONIZER
  // The raw reset clears these flops so that the first samples after release are known.
  logic [2:0] code_meta, code_sync, code_last;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      code_meta <= '0;
      code_sync <= '0;
      code_last <= '0;
    end else begin
      code_meta <= CODE;
      code_sync <= code_meta;
      code_last <= code_sync;
    end

  // A skewed code can read wrong for one period, so a code is taken only after two equal samples.
  logic code_stable;
  assign code_stable = (code_sync == code_last);

  // SEQUENCE
  logic [2:0] applied, target;
  logic       making;
  logic       ready_step;                // the sequence has applied the synchronized code

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      applied <= '0;
      target  <= '0;
      making  <= 1'b0;
      CONN    <= 3'b000;
      HOLD    <= 3'b111;
      ready_step <= 1'b0;
    end else if (making) begin
      // Close the groups that turn on, hold the groups that turn off.
      CONN    <= target;
      HOLD    <= ~target;
      applied <= target;
      making  <= 1'b0;
      ready_step <= code_stable && (code_sync == target);
    end else if (code_stable && code_sync != applied) begin
      // Open CONN of groups that turn off and HOLD of groups that turn on.
      target  <= code_sync;
      CONN    <= applied & code_sync;
      HOLD    <= ~applied & ~code_sync;
      making  <= 1'b1;
      ready_step <= 1'b0;
    end else begin
      ready_step <= code_stable && (code_sync == applied);
    end

  // READY
  // The pins are compared with the applied code without a clock, so READY falls as soon as CODE
  // moves, even with CLK stopped, and a controller knows to restart it. The comparison is gated by
  // the registered flag, which is low from the start of a sequence until the make step.
  assign READY = ready_step && (CODE == applied);

endmodule
