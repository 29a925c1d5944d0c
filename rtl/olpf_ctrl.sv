// Code and trim sequencer that moves both capacitor banks and the corner trim to a new setting, break before make.
`timescale 1ns / 1ps

module olpf_ctrl (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [2:0] CODE,
    input  logic [4:0] TRIM,
    output logic [2:0] CONN,
    output logic [2:0] HOLD,
    output logic [4:0] TRIM_SET,
    output logic       READY
);

  localparam logic [4:0] TRIM_RESET = 5'd12;   // t = 1

  // RESET SYNCHRONIZER
  // Asserted at once, released two edges later so that every state flop leaves reset on the same edge.
  logic [1:0] reset_pipe;
  logic       reset_n;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_pipe <= 2'b00;
    else        reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_n = reset_pipe[1];

  // SETTING SYNCHRONIZER
  // CODE and TRIM pass as one word, so a pair that moves together is taken as one setting. The raw
  // reset loads the reset setting into these flops so that the first samples after release are known.
  localparam logic [7:0] SETTING_RESET = {TRIM_RESET, 3'd0};

  logic [7:0] setting_meta, setting_sync, setting_last;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) begin
      setting_meta <= SETTING_RESET;
      setting_sync <= SETTING_RESET;
      setting_last <= SETTING_RESET;
    end else begin
      setting_meta <= {TRIM, CODE};
      setting_sync <= setting_meta;
      setting_last <= setting_sync;
    end

  // A skewed bus can read wrong for one period, so a setting is taken only after two equal samples.
  logic       setting_stable;
  logic [2:0] code_sync;
  logic [4:0] trim_sync;

  assign setting_stable = (setting_sync == setting_last);
  assign {trim_sync, code_sync} = setting_sync;

  // SEQUENCE
  // TRIM_SET is the applied trim outside a sequence and the new one inside it, since the trim moves
  // at the break step. A trim change alone leaves CONN and HOLD where they are in both steps.
  logic [2:0] applied, target;
  logic       making;
  logic       ready_step;                // the sequence has applied the synchronized setting

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      applied  <= '0;
      target   <= '0;
      making   <= 1'b0;
      CONN     <= 3'b000;
      HOLD     <= 3'b111;
      TRIM_SET <= TRIM_RESET;
      ready_step <= 1'b0;
    end else if (making) begin
      // Close the groups that turn on, hold the groups that turn off.
      CONN    <= target;
      HOLD    <= ~target;
      applied <= target;
      making  <= 1'b0;
      ready_step <= setting_stable && setting_sync == {TRIM_SET, target};
    end else if (setting_stable && setting_sync != {TRIM_SET, applied}) begin
      // Open CONN of groups that turn off and HOLD of groups that turn on, and apply the trim.
      target   <= code_sync;
      CONN     <= applied & code_sync;
      HOLD     <= ~applied & ~code_sync;
      TRIM_SET <= trim_sync;
      making   <= 1'b1;
      ready_step <= 1'b0;
    end else begin
      ready_step <= setting_stable && setting_sync == {TRIM_SET, applied};
    end

  // READY
  // The pins are compared with the applied setting without a clock, so READY falls as soon as CODE
  // or TRIM moves, even with CLK stopped, and a controller knows to restart it. The comparison is
  // gated by the registered flag, which is low from the start of a sequence until the make step.
  assign READY = ready_step && CODE == applied && TRIM == TRIM_SET;

endmodule
