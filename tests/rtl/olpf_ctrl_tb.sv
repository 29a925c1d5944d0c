// Self-checking testbench of olpf_ctrl against a cycle model of the code and trim sequence.
`timescale 1ns / 1ps

module olpf_ctrl_tb;

  localparam logic [4:0] TRIM_RESET = 5'd12;

  logic       clk = 1'b0;
  logic       rst_n;                     // unknown until the first assertion, as at power-up
  logic [2:0] code = 3'd0;
  logic [4:0] trim = TRIM_RESET;
  logic [2:0] conn, hold;
  logic [4:0] trim_set;
  logic       ready;

  olpf_ctrl dut (.CLK(clk), .RST_N(rst_n), .CODE(code), .TRIM(trim), .CONN(conn), .HOLD(hold),
                 .TRIM_SET(trim_set), .READY(ready));

  // COUNTS
  integer seed = 7;
  integer checks = 0;
  integer failures = 0;
  bit     reset_seen = 1'b0;

  task automatic fail(input string message);
    failures = failures + 1;
    if (failures <= 30) $display("FAIL %0.3f ns: %s", $realtime, message);
    if (failures == 30) $display("further failures are counted but not printed");
  endtask

  task automatic check(input bit good, input string message);
    checks = checks + 1;
    if (!good) fail(message);
  endtask

  function automatic integer below(input integer limit);
    below = $unsigned($random(seed)) % limit;
  endfunction

  // CLOCK
  real half_period = 50.0;               // 10 MHz
  bit  clock_on = 1'b1;
  real next_rise = 0.0, last_rise = -1.0;

  initial forever begin
    wait (clock_on);
    next_rise = $realtime + half_period;
    #(half_period) clk = 1'b1;
    last_rise = $realtime;
    #(half_period) clk = 1'b0;
  end

  // REFERENCE MODEL
  // On each edge the sequence acts on the samples held before it, then the pins move one stage on.
  // A sample is the pair {TRIM, CODE}. The trim is applied at the break step, the code at the make step.
  logic [7:0] seen_first, seen_second, seen_before;
  integer     release_edges;             // edges before the sequence leaves reset
  logic [2:0] model_code, model_next;
  logic [4:0] model_trim;
  bit         model_busy, model_done;    // model_done: the sequence has applied the synchronized pair

  always @(posedge clk or negedge rst_n) begin : model_step
    bit agreed;
    if (!rst_n) begin
      seen_first = {TRIM_RESET, 3'd0};
      seen_second = {TRIM_RESET, 3'd0};
      seen_before = {TRIM_RESET, 3'd0};
      release_edges = 2;
      model_code = 3'd0;
      model_next = 3'd0;
      model_trim = TRIM_RESET;
      model_busy = 1'b0;
      model_done = 1'b0;
    end else begin
      agreed = (seen_second == seen_before);
      if (release_edges > 0) begin
        release_edges = release_edges - 1;
      end else if (model_busy) begin
        model_code = model_next;
        model_busy = 1'b0;
        model_done = agreed && seen_second == {model_trim, model_code};
      end else if (agreed && seen_second != {model_trim, model_code}) begin
        model_next = seen_second[2:0];
        model_trim = seen_second[7:3];
        model_busy = 1'b1;
        model_done = 1'b0;
      end else begin
        model_done = agreed && seen_second == {model_trim, model_code};
      end
      seen_before = seen_second;
      seen_second = seen_first;
      seen_first = {trim, code};
    end
  end

  // READY needs no edge to fall, since it also compares the pins with the applied pair.
  function automatic bit model_ready();
    model_ready = model_done && code == model_code && trim == model_trim;
  endfunction

  // Between the two steps the groups that change are open on both sides.
  function automatic logic [5:0] model_switches();
    logic [2:0] turning_off, turning_on;
    turning_off = model_busy ? model_code & ~model_next : 3'b000;
    turning_on  = model_busy ? ~model_code & model_next : 3'b000;
    model_switches = {model_code & ~turning_off, ~model_code & ~turning_on};
  endfunction

  // CHECKS ON EVERY OUTPUT STEP
  // The check waits 1 ps so that every output of one step has landed. An asynchronous reset
  // drops CONN and raises HOLD at once, so break before make is judged only out of reset.
  logic [2:0] last_conn = 3'b000, last_hold = 3'b111;
  integer     switch_steps = 0;          // CONN and HOLD steps out of reset, for the trim-only case

  always @(conn or hold or trim_set or ready) begin : output_step
    logic [2:0] made, broken;
    #0.001;
    if (reset_seen) begin
      check((^{conn, hold, trim_set, ready}) !== 1'bx,
            $sformatf("unknown output conn=%b hold=%b trim_set=%b ready=%b", conn, hold, trim_set, ready));
      check((conn & hold) === 3'b000, $sformatf("CONN and HOLD high together, conn=%b hold=%b", conn, hold));
      if (rst_n === 1'b1) begin
        made = (conn & ~last_conn) | (hold & ~last_hold);
        broken = (last_conn & ~conn) | (last_hold & ~hold);
        if (made != 3'b000)
          check(broken == 3'b000, $sformatf("switches closed in the step that opened others, conn %b to %b, hold %b to %b",
                                            last_conn, conn, last_hold, hold));
        if ((conn & ~last_conn) != 3'b000)
          check((conn & ~model_code) == 3'b000, $sformatf("CONN closed on a group outside the applied code, conn=%b code=%0d",
                                                          conn, model_code));
        if (conn !== last_conn || hold !== last_hold) switch_steps = switch_steps + 1;
      end
      last_conn = conn;
      last_hold = hold;
    end
  end

  // TRIM_SET moves only on a rising edge out of reset.
  always @(trim_set) begin
    if (reset_seen && rst_n === 1'b1)
      check($realtime - last_rise < 0.001, $sformatf("TRIM_SET moved to %0d away from a rising edge", trim_set));
  end

  // CHECKS ON EVERY PIN CHANGE
  always @(code or trim) begin
    #0.001;
    if (reset_seen && rst_n === 1'b1)
      check(ready === model_ready(), $sformatf("ready=%b after the pins moved to code %0d trim %0d, model %b",
                                               ready, code, trim, model_ready()));
  end

  // CHECKS AFTER EVERY EDGE
  integer floating_edges [0:2];
  integer group;

  initial for (group = 0; group < 3; group++) floating_edges[group] = 0;

  always @(posedge clk or negedge rst_n) begin : edge_checks
    logic [5:0] want;
    integer i;
    #0.001;
    if (reset_seen) begin
      want = model_switches();
      check({conn, hold} === want, $sformatf("conn=%b hold=%b, model conn=%b hold=%b", conn, hold, want[5:3], want[2:0]));
      check(trim_set === model_trim, $sformatf("trim_set=%0d, model %0d", trim_set, model_trim));
      check(ready === model_ready(), $sformatf("ready=%b, model %b", ready, model_ready()));
    end
    for (i = 0; i < 3; i++) begin
      if (rst_n === 1'b1 && conn[i] === 1'b0 && hold[i] === 1'b0) begin
        floating_edges[i] = floating_edges[i] + 1;
        check(floating_edges[i] <= 1, $sformatf("group %0d floating over %0d edges", i, floating_edges[i]));
      end else begin
        floating_edges[i] = 0;
      end
    end
  end

  // READY WITHIN FIVE EDGES
  integer edges_since_change = 0;
  bit     change_done = 1'b1;

  function automatic bit pins_applied();
    pins_applied = ready === 1'b1 && conn === code && hold === ~code && trim_set === trim;
  endfunction

  always @(code or trim or posedge rst_n) begin
    edges_since_change = 0;
    change_done = 1'b0;
  end

  always @(posedge clk) begin
    #0.001;
    if (rst_n === 1'b1 && !change_done) begin
      edges_since_change = edges_since_change + 1;
      if (pins_applied()) begin
        change_done = 1'b1;
        checks = checks + 1;
      end else if (edges_since_change >= 5) begin
        change_done = 1'b1;
        check(1'b0, $sformatf("code %0d trim %0d not applied with READY five edges after a change", code, trim));
      end
    end
  end

  // STIMULUS HELPERS
  // Stimulus never lands on a rising edge, where its order against the flops would be a race.
  task automatic clear_of_edges();
    if (($realtime - next_rise < 0.002 && next_rise - $realtime < 0.002) ||
        ($realtime - last_rise < 0.002 && last_rise - $realtime < 0.002))
      #0.005;
  endtask

  task automatic wait_edges(input integer count);
    repeat (count) @(posedge clk);
  endtask

  // Go to a point offset ns after a rising edge, or before the following one when negative.
  task automatic near_edge(input real offset);
    @(posedge clk);
    if (offset >= 0.0) #(offset);
    else #(2.0 * half_period + offset);
  endtask

  function automatic real random_offset();
    case (below(4))
      0: random_offset = 0.05 * (1 + below(40));
      1: random_offset = -0.05 * (1 + below(40));
      default: random_offset = (0.02 + 0.96 * below(1000) / 1000.0) * 2.0 * half_period;
    endcase
  endfunction

  // Pins that change move one at a time, spread ns apart, in a random order over CODE and TRIM.
  task automatic apply_pins(input logic [2:0] next_code, input logic [4:0] next_trim, input real spread);
    logic [7:0] next, now;
    integer order [0:7];
    integer k, j, swap;
    next = {next_trim, next_code};
    for (k = 0; k < 8; k++) order[k] = k;
    for (k = 7; k > 0; k--) begin
      j = below(k + 1);
      swap = order[k];
      order[k] = order[j];
      order[j] = swap;
    end
    for (k = 0; k < 8; k++) begin
      now = {trim, code};
      if (now[order[k]] !== next[order[k]]) begin
        clear_of_edges();
        if (order[k] < 3) code[order[k]] = next[order[k]];
        else trim[order[k] - 3] = next[order[k]];
        if (spread > 0.0) #(spread);
      end
    end
  endtask

  // A new pair moves CODE alone, TRIM alone, or both.
  task automatic apply_random(input real spread);
    case (below(3))
      0: apply_pins(below(8), trim, spread);
      1: apply_pins(code, below(32), spread);
      default: apply_pins(below(8), below(32), spread);
    endcase
  endtask

  // A pair that differs from the present one in CODE, in TRIM or in both.
  task automatic apply_different(input real spread);
    case (below(3))
      0: apply_pins(code ^ (1 + below(7)), trim, spread);
      1: apply_pins(code, trim ^ (1 + below(31)), spread);
      default: apply_pins(code ^ (1 + below(7)), trim ^ (1 + below(31)), spread);
    endcase
  endtask

  function automatic real random_spread();
    case (below(4))
      0: random_spread = 0.01 * (1 + below(500));
      1: random_spread = (0.1 + 0.9 * below(1000) / 1000.0) * 2.0 * half_period;
      default: random_spread = 0.0;
    endcase
  endfunction

  task automatic expect_settled(input string what);
    check(pins_applied(), $sformatf("%s: conn=%b hold=%b trim_set=%0d ready=%b with code %0d trim %0d",
                                    what, conn, hold, trim_set, ready, code, trim));
  endtask

  task automatic set_period(input real period);
    @(posedge clk);
    clock_on = 1'b0;
    #(half_period + 1.0);
    half_period = period / 2.0;
    clock_on = 1'b1;
  endtask

  task automatic pulse_reset(input real low_time);
    clear_of_edges();
    rst_n = 1'b0;
    #0.01;
    check(conn === 3'b000 && hold === 3'b111 && trim_set === TRIM_RESET && ready === 1'b0,
          $sformatf("asynchronous reset: conn=%b hold=%b trim_set=%0d ready=%b", conn, hold, trim_set, ready));
    #(low_time);
    clear_of_edges();
    rst_n = 1'b1;
  endtask

  // SCENARIOS
  task automatic random_changes(input integer count);
    repeat (count) begin
      near_edge(random_offset());
      apply_random(random_spread());
      wait_edges(1 + below(8));
    end
    wait_edges(6);
    expect_settled("random changes");
  endtask

  // A glitch on any pins either spans exactly one rising edge or falls between two.
  task automatic glitches(input integer count);
    logic [2:0] old_code;
    logic [4:0] old_trim;
    logic [7:0] flip;
    integer k;
    repeat (count) begin
      wait_edges(6);
      old_code = code;
      old_trim = trim;
      flip = 1 + below(255);
      if (below(3) == 0) begin
        near_edge((0.1 + 0.3 * below(100) / 100.0) * 2.0 * half_period);
        {trim, code} = {old_trim, old_code} ^ flip;
        #((0.1 + 0.4 * below(100) / 100.0) * 2.0 * half_period);
      end else begin
        near_edge(-(0.05 + 0.4 * below(100) / 100.0) * 2.0 * half_period);
        {trim, code} = {old_trim, old_code} ^ flip;
        @(posedge clk);
        #((0.05 + 0.4 * below(100) / 100.0) * 2.0 * half_period);
      end
      {trim, code} = {old_trim, old_code};
      for (k = 0; k < 8; k++) begin
        @(posedge clk);
        #0.001;
        check(conn === old_code && hold === ~old_code && trim_set === old_trim,
              $sformatf("one-sample glitch taken: conn=%b hold=%b trim_set=%0d, code %0d trim %0d",
                        conn, hold, trim_set, old_code, old_trim));
      end
      expect_settled("after a glitch");
    end
  endtask

  task automatic resets(input integer count);
    repeat (count) begin
      near_edge(random_offset());
      apply_random(below(2) ? 0.0 : random_spread());
      wait_edges(below(6));
      #((0.02 + 0.96 * below(1000) / 1000.0) * 2.0 * half_period);
      if (below(4) == 0) fork
        pulse_reset((0.1 + 3.0 * below(1000) / 1000.0) * 2.0 * half_period);
        #(0.5 * half_period) apply_random(0.0);
      join
      else pulse_reset((0.1 + 3.0 * below(1000) / 1000.0) * 2.0 * half_period);
      wait_edges(6);
      expect_settled("after a reset");
    end
  endtask

  task automatic clock_stops(input integer count);
    logic [2:0] old_code;
    logic [4:0] old_trim;
    repeat (count) begin
      // stopped three edges into a change, before its break step
      wait_edges(6);
      old_code = code;
      old_trim = trim;
      near_edge(random_offset());
      apply_different(0.0);
      wait_edges(3);
      clock_on = 1'b0;
      #(20000.0 + 1000.0 * below(20));
      check(ready === 1'b0 && conn === old_code && hold === ~old_code && trim_set === old_trim,
            $sformatf("clock stopped three edges into code %0d trim %0d to code %0d trim %0d: conn=%b hold=%b trim_set=%0d ready=%b",
                      old_code, old_trim, code, trim, conn, hold, trim_set, ready));
      clock_on = 1'b1;
      wait_edges(2);
      #0.001;
      expect_settled("two edges after the restart");

      // stopped with READY high, then a new pair while stopped
      wait_edges(2);
      clock_on = 1'b0;
      #(10000.0);
      apply_random(below(2) ? 0.0 : 1.0 + below(100));
      #(10000.0);
      clock_on = 1'b1;
      wait_edges(5);
      #0.001;
      expect_settled("five edges after a restart with a new pair");
    end
  endtask

  // A controller that changes the pins with CLK stopped, restarts CLK when READY falls and stops it
  // on the edge that raises READY. The new pair must then be applied, and stay so with CLK stopped.
  task automatic clock_on_demand(input integer count);
    logic [2:0] old_code;
    logic [4:0] old_trim;
    integer edges;
    repeat (count) begin
      wait_edges(6);
      clock_on = 1'b0;
      #(3.0 * half_period);
      expect_settled("before a change with CLK stopped");
      old_code = code;
      old_trim = trim;
      apply_different(below(2) ? 0.0 : 1.0 + below(100));
      #0.01;
      check(ready === 1'b0, $sformatf("READY high with CLK stopped after code %0d trim %0d to code %0d trim %0d",
                                      old_code, old_trim, code, trim));
      #(1000.0 * (1 + below(20)));
      check(ready === 1'b0 && conn === old_code && trim_set === old_trim,
            $sformatf("CLK stopped after code %0d trim %0d to code %0d trim %0d: conn=%b trim_set=%0d ready=%b",
                      old_code, old_trim, code, trim, conn, trim_set, ready));

      clock_on = 1'b1;
      edges = 0;
      while (ready !== 1'b1 && edges < 10) begin
        @(posedge clk);
        #0.001;
        edges = edges + 1;
      end
      clock_on = 1'b0;
      check(edges <= 5, $sformatf("READY after %0d edges for code %0d trim %0d", edges, code, trim));
      check(conn === code && hold === ~code && trim_set === trim,
            $sformatf("READY high with conn=%b hold=%b trim_set=%0d for code %0d trim %0d", conn, hold, trim_set, code, trim));
      #(20.0 * half_period);
      expect_settled("CLK stopped on READY");
      clock_on = 1'b1;
    end
  endtask

  // A trim change alone runs the sequence and leaves every switch of both banks where it is.
  task automatic trim_alone(input integer count);
    integer steps_before;
    repeat (count) begin
      wait_edges(6);
      steps_before = switch_steps;
      near_edge(random_offset());
      apply_pins(code, trim ^ (1 + below(31)), random_spread());
      wait_edges(6);
      check(switch_steps == steps_before, $sformatf("CONN or HOLD moved %0d times for a trim change alone",
                                                    switch_steps - steps_before));
      expect_settled("trim change alone");
    end
  endtask

  // A bus skewed by one period: the one-sample pair must never reach the outputs.
  task automatic skewed_once(input logic [2:0] from_code, input logic [4:0] from_trim,
                             input logic [2:0] mid_code, input logic [4:0] mid_trim,
                             input logic [2:0] to_code, input logic [4:0] to_trim);
    near_edge(random_offset());
    apply_pins(from_code, from_trim, 0.0);
    wait_edges(6);
    near_edge(-1.0);
    {trim, code} = {mid_trim, mid_code};
    near_edge(-1.0);
    {trim, code} = {to_trim, to_code};
    repeat (8) begin
      @(posedge clk);
      #0.001;
      check(!(conn === mid_code && hold === ~mid_code && mid_code != from_code && mid_code != to_code),
            $sformatf("the one-sample code %0d was applied", mid_code));
      check(!(trim_set === mid_trim && mid_trim != from_trim && mid_trim != to_trim),
            $sformatf("the one-sample trim %0d was applied", mid_trim));
    end
    expect_settled($sformatf("skewed change to code %0d trim %0d", to_code, to_trim));
  endtask

  task automatic review_skew();
    // code 3 to 4 reads 7 or 0, trim 15 to 16 reads 31 or 0, for one sample
    skewed_once(3'd3, trim, 3'd7, trim, 3'd4, trim);
    skewed_once(3'd3, trim, 3'd0, trim, 3'd4, trim);
    skewed_once(code, 5'd15, code, 5'd31, code, 5'd16);
    skewed_once(code, 5'd15, code, 5'd0, code, 5'd16);

    // CODE and TRIM moving together, one of them a period early
    skewed_once(3'd3, 5'd11, 3'd4, 5'd11, 3'd4, 5'd12);
    skewed_once(3'd3, 5'd11, 3'd3, 5'd12, 3'd4, 5'd12);
    skewed_once(3'd6, 5'd20, 3'd2, 5'd20, 3'd2, 5'd5);
  endtask

  // RUN
  initial begin
    if ($value$plusargs("seed=%d", seed)) $display("seed %0d", seed);

    // POWER-UP
    #1 rst_n = 1'b0;
    reset_seen = 1'b1;
    code = below(8);
    trim = below(32);
    #(317.0);
    clear_of_edges();
    rst_n = 1'b1;
    wait_edges(6);
    expect_settled("first pair after reset");

    // 10 MHZ
    random_changes(400);
    glitches(60);
    review_skew();
    trim_alone(20);
    resets(80);
    clock_stops(10);
    clock_on_demand(40);

    // 0.1 MHZ
    set_period(10000.0);
    random_changes(40);
    glitches(10);
    review_skew();
    trim_alone(4);
    resets(10);
    clock_stops(4);
    clock_on_demand(10);

    // PERIODS BETWEEN
    repeat (10) begin
      set_period(100.0 * (1 + below(100)));
      random_changes(10);
      resets(2);
    end

    $display("olpf_ctrl self-check: %0d checks, %0d failures", checks, failures);
    $finish;
  end

  // A bench that stops short must not pass.
  initial begin
    #(50_000_000.0);
    fail("the bench did not finish");
    $display("olpf_ctrl self-check: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
