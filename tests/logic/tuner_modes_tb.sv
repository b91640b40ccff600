// Tuner reset and modes: unknown start, AUTO and RST_N during a search, a stopped clock, a stuck SEL
`timescale 1ns / 1fs

module tuner_modes_tb;

  parameter int RAMPS = 32;
  parameter int SETTLE = 128;

  logic CLK, RST_N, AUTO, SEL;
  logic [3:0] CODE;
  logic TUNE, RAMP, DONE, ERR;

  tuner #(.RAMPS(RAMPS), .SETTLE(SETTLE)) dut (.*);

  `include "ramp_model.svh"

  localparam real TIMEOUT_US = 1000.0;
  localparam real STUCK_TIMEOUT_US = 3000.0;
  localparam real OFFSET = 0.05;

  // Moments of a search at which a mode case acts
  typedef enum int {SETTLING, FIRST_RAMPS, ARITHMETIC, MIDDLE_RAMPS, LAST_RAMPS, FINISHED} moment_t;
  localparam int MOMENTS = 6;

  function automatic int high_bits(input logic [7:0] outputs);
    int count;
    count = 0;
    for (int i = 0; i < 8; i++)
      if (outputs[i] !== 1'b0)
        count++;
    return count;
  endfunction

  function automatic int unknown_bits(input logic [7:0] outputs);
    int count;
    count = 0;
    for (int i = 0; i < 8; i++)
      if ($isunknown(outputs[i]))
        count++;
    return count;
  endfunction

  task automatic quarter_after_edge(input int edges);
    repeat (edges) @(posedge CLK);
    #(clock_ns / 4.0);
  endtask

  task automatic set_clock(input real mhz, input int seed);
    clock_ns = 1000.0 / mhz;
    random_state = 64'(seed);
    draw_corners(1.0, 0.0, OFFSET);
    quarter_after_edge(2);
  endtask

  task automatic begin_search();
    AUTO = 1'b0;
    RST_N = 1'b0;
    quarter_after_edge(3);
    RST_N = 1'b1;
    quarter_after_edge(3);
    trials = 0;
    AUTO = 1'b1;
  endtask

  task automatic wait_outcome(input real timeout_us);
    fork
      wait (DONE === 1'b1 || ERR === 1'b1);
      #(timeout_us * 1000.0);
    join_any
    disable fork;
    quarter_after_edge(2);
  endtask

  // A search's end: DONE on the nearest code, ERR, TUNE and RAMP low
  function automatic logic finished_right();
    return DONE === 1'b1 && ERR === 1'b0 && TUNE === 1'b0 && RAMP === 1'b0 && CODE === 4'(nearest_code());
  endfunction

  task automatic reach(input moment_t moment);
    case (moment)
      SETTLING: quarter_after_edge(SETTLE / 3);
      FIRST_RAMPS: begin
        @(posedge RAMP);
        quarter_after_edge(30);
      end
      ARITHMETIC: begin
        @(negedge RAMP);
        quarter_after_edge(3);
      end
      MIDDLE_RAMPS: begin
        wait (trials == 4);
        quarter_after_edge(3 * RAMPS);
      end
      LAST_RAMPS: begin
        wait (trials == 6);
        quarter_after_edge(2 * RAMPS);
      end
      default: begin
        wait (DONE === 1'b1);
        quarter_after_edge(10);
      end
    endcase
  endtask

  int unknown_outputs, reset_wrong_bits;
  int auto_cases, auto_high_at_once, auto_high_after, auto_restart_failures;
  int reset_cases, reset_search_high_bits, reset_restart_failures;
  int stop_cases, stop_done_high, stop_high_outputs, stop_restart_failures;
  int stuck_cases, stuck_failures;
  real stuck_us_max;

  // Reset from unknown registers, inputs driven
  task automatic reset_test();
    logic [7:0] outputs;
    AUTO = 1'b0;
    RST_N = 1'bx;
    #1 RST_N = 1'b0;
    for (int step = 0; step < 3; step++) begin
      case (step)
        0: #1;
        1: quarter_after_edge(4);
        default: begin
          RST_N = 1'b1;
          quarter_after_edge(8);
        end
      endcase
      outputs = {CODE, TUNE, RAMP, DONE, ERR};
      unknown_outputs += unknown_bits(outputs);
      reset_wrong_bits += high_bits(outputs);
    end
  endtask

  // AUTO falling during a search or after it
  task automatic auto_case(input moment_t moment);
    int at_once, after, restart;
    {at_once, after, restart} = {auto_high_at_once, auto_high_after, auto_restart_failures};
    begin_search();
    reach(moment);
    auto_cases++;
    AUTO = 1'b0;
    #1;
    auto_high_at_once += high_bits({4'b0, TUNE, RAMP, moment == FINISHED ? 1'b0 : DONE, 1'b0});
    quarter_after_edge(6);
    auto_high_after += high_bits({4'b0, TUNE, RAMP, DONE, ERR});
    quarter_after_edge(10);
    auto_high_after += high_bits({4'b0, TUNE, RAMP, DONE, ERR});
    trials = 0;
    AUTO = 1'b1;
    wait_outcome(TIMEOUT_US);
    if (!finished_right())
      auto_restart_failures++;
    {at_once, after, restart} = {auto_high_at_once - at_once, auto_high_after - after, auto_restart_failures - restart};
    if (at_once || after || restart)
      $display("wrong: AUTO low at %s: outputs high %0d at once and %0d after, restart failed %0d",
               moment.name(), at_once, after, restart);
  endtask

  // RST_N low during a search or after it; its rise with AUTO high starts a search
  task automatic reset_case(input moment_t moment);
    int wrong, restart;
    {wrong, restart} = {reset_search_high_bits, reset_restart_failures};
    begin_search();
    reach(moment);
    reset_cases++;
    RST_N = 1'b0;
    #1;
    reset_search_high_bits += high_bits({CODE, TUNE, RAMP, DONE, ERR});
    quarter_after_edge(3);
    reset_search_high_bits += high_bits({CODE, TUNE, RAMP, DONE, ERR});
    trials = 0;
    RST_N = 1'b1;
    wait_outcome(TIMEOUT_US);
    if (!finished_right())
      reset_restart_failures++;
    {wrong, restart} = {reset_search_high_bits - wrong, reset_restart_failures - restart};
    if (wrong || restart)
      $display("wrong: RST_N low at %s: %0d output bits not at reset, restart failed %0d",
               moment.name(), wrong, restart);
  endtask

  // The clock stops during a search, then AUTO falls with no clock
  task automatic stop_case(input moment_t moment);
    int done, high, restart;
    {done, high, restart} = {stop_done_high, stop_high_outputs, stop_restart_failures};
    begin_search();
    reach(moment);
    stop_cases++;
    clock_on = 1'b0;
    repeat (100) begin
      #100;
      if (DONE !== 1'b0)
        stop_done_high++;
    end
    AUTO = 1'b0;
    #1;
    stop_high_outputs += high_bits({4'b0, TUNE, RAMP, 2'b0});
    #1000;
    stop_high_outputs += high_bits({4'b0, TUNE, RAMP, 2'b0});
    clock_on = 1'b1;
    quarter_after_edge(8);
    trials = 0;
    AUTO = 1'b1;
    wait_outcome(TIMEOUT_US);
    if (!finished_right())
      stop_restart_failures++;
    {done, high, restart} = {stop_done_high - done, stop_high_outputs - high, stop_restart_failures - restart};
    if (done || high || restart)
      $display("wrong: clock stopped at %s: DONE not low in %0d samples, outputs high %0d after AUTO fell, restart failed %0d",
               moment.name(), done, high, restart);
  endtask

  // SEL stops turning in one trial: ERR, with DONE, TUNE and RAMP low, until AUTO falls
  task automatic stuck_case(input int trial, input int edges);
    real took_us;
    logic failed;
    logic [3:0] outcome;
    begin_search();
    stuck_trial = trial;
    stuck_edges = edges;
    stuck_cases++;
    fork
      wait (DONE === 1'b1 || ERR === 1'b1);
      #(STUCK_TIMEOUT_US * 1000.0);
    join_any
    disable fork;
    took_us = ($realtime - last_turn_ns) / 1000.0;
    outcome = {ERR, DONE, TUNE, RAMP};
    failed = ERR !== 1'b1 || DONE !== 1'b0 || trials != trial;
    quarter_after_edge(1);
    failed |= ERR !== 1'b1 || DONE !== 1'b0 || TUNE !== 1'b0 || RAMP !== 1'b0;
    quarter_after_edge(20);
    failed |= ERR !== 1'b1 || DONE !== 1'b0 || TUNE !== 1'b0 || RAMP !== 1'b0;
    AUTO = 1'b0;
    quarter_after_edge(4);
    failed |= ERR !== 1'b0 || DONE !== 1'b0 || TUNE !== 1'b0 || RAMP !== 1'b0;
    stuck_trial = 0;
    if (failed) begin
      stuck_failures++;
      $display("wrong: stuck SEL at %0.0f MHz, trial %0d after %0d turns, ERR %b, DONE %b, TUNE %b, RAMP %b in trial %0d after %0.1f us",
               1000.0 / clock_ns, trial, edges, outcome[3], outcome[2], outcome[1], outcome[0], trials, took_us);
    end else if (took_us > stuck_us_max) begin
      stuck_us_max = took_us;
    end
  endtask

  initial begin
    int seed;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;

    random_state = 64'(seed);
    reset_test();

    set_clock(40.0, seed);
    for (int moment = 0; moment < MOMENTS; moment++)
      auto_case(moment_t'(moment));
    for (int moment = 0; moment < MOMENTS; moment++)
      reset_case(moment_t'(moment));
    for (int moment = 0; moment < 3; moment++)
      stop_case(moment_t'(moment));

    // Stuck cases at the clocks of the longest and shortest counts
    for (int fast = 0; fast < 2; fast++) begin
      set_clock(fast ? 60.0 : 24.0, seed);
      stuck_case(1, 0);
      stuck_case(1, 1);
      stuck_case(1, RAMPS / 2 + 2);
      stuck_case(3, RAMPS + RAMPS / 2);
      stuck_case(6, RAMPS / 4 + 2);
    end

    $display("logic_unknown_outputs = %0d", unknown_outputs);
    $display("logic_reset_wrong_bits = %0d", reset_wrong_bits);
    $display("logic_auto_cases = %0d", auto_cases);
    $display("logic_auto_high_at_once = %0d", auto_high_at_once);
    $display("logic_auto_high_after = %0d", auto_high_after);
    $display("logic_auto_restart_failures = %0d", auto_restart_failures);
    $display("logic_reset_cases = %0d", reset_cases);
    $display("logic_reset_search_high_bits = %0d", reset_search_high_bits);
    $display("logic_reset_restart_failures = %0d", reset_restart_failures);
    $display("logic_stop_cases = %0d", stop_cases);
    $display("logic_stop_done_high = %0d", stop_done_high);
    $display("logic_stop_high_outputs = %0d", stop_high_outputs);
    $display("logic_stop_restart_failures = %0d", stop_restart_failures);
    $display("logic_stuck_cases = %0d", stuck_cases);
    $display("logic_stuck_failures = %0d", stuck_failures);
    $display("logic_stuck_us_max = %0.2f", stuck_us_max);
    $display("logic_mode_failures = %0d",
             reset_wrong_bits + auto_high_at_once + auto_high_after + auto_restart_failures
             + reset_search_high_bits + reset_restart_failures
             + stop_done_high + stop_high_outputs + stop_restart_failures + stuck_failures);
    $finish(0);
  end

endmodule
