// Tuner search against the ramp model, many drawn corners at one clock
`timescale 1ns / 1fs

module tuner_tb;

  parameter int RAMPS = 32;
  parameter int SETTLE = 128;

  logic CLK, RST_N, AUTO, SEL;
  logic [3:0] CODE;
  logic TUNE, RAMP, DONE, ERR;

  tuner #(.RAMPS(RAMPS), .SETTLE(SETTLE)) dut (.*);

  `include "ramp_model.svh"

  // Spread of the drawn corners
  localparam real COMMON_LOW = 0.72;
  localparam real COMMON_HIGH = 1.4;
  localparam real CODE_SPREAD = 0.025;
  localparam real OFFSET = 0.25;
  // Targets this far in ratio beyond code 0's or code 15's corner
  localparam real END_LOW = 1.02;
  localparam real END_HIGH = 1.12;
  localparam real TIMEOUT_US = 1000.0;
  localparam int PRINTED = 20;

  typedef enum int {SPREAD, BELOW_CODE_0, ABOVE_CODE_15} kind_t;

  // Trial checks
  // A trial must settle SETTLE cycles on its code with RAMP low, and hold the
  // code while RAMP is high. Sampled a quarter period after each rising edge.
  logic [3:0] code_seen;
  logic ramp_seen;
  int settled;
  int trial_errors;

  initial begin
    code_seen = 'x;
    ramp_seen = 1'b0;
    settled = 0;
  end

  always @(posedge CLK) begin
    #(clock_ns / 4.0);
    if (CODE !== code_seen) begin
      if (ramp_seen && RAMP === 1'b1)
        trial_errors++;
      code_seen = CODE;
      settled = 0;
    end else begin
      settled++;
    end
    if (RAMP === 1'b1 && !ramp_seen && (settled < SETTLE || TUNE !== 1'b1))
      trial_errors++;
    ramp_seen = RAMP === 1'b1;
  end

  // Cases
  int cases, misses, errors, end_cases, end_misses, printed, trials_max;
  real worst_excess_pct, search_us_max;

  function automatic logic [63:0] case_seed(input int seed, input int clock_mhz, input int index);
    logic [63:0] mixed;
    mixed = {32'(index), 32'h5eed0000};
    return {32'(seed), 32'(clock_mhz)} ^ (mixed * 64'hD6E8FEB86659FD93);
  endfunction

  task automatic run_case(input logic [63:0] seed, input kind_t kind);
    real start_ns, search_us, excess, ratio;
    int chosen, nearest;
    logic failed;
    string what;

    random_state = seed;
    draw_corners(between(COMMON_LOW, COMMON_HIGH), CODE_SPREAD, between(-OFFSET, OFFSET));
    ratio = between(END_LOW, END_HIGH);
    if (kind == BELOW_CODE_0)
      scale_corners(ratio * target_mhz() / corner_mhz[0]);
    else if (kind == ABOVE_CODE_15)
      scale_corners(target_mhz() / ratio / corner_mhz[15]);

    AUTO = 1'b0;
    RST_N = 1'b0;
    repeat (4) @(posedge CLK);
    #(between(0.0, clock_ns)) RST_N = 1'b1;
    repeat (4) @(posedge CLK);
    trials = 0;
    stuck_trial = 0;
    #(between(0.0, clock_ns)) AUTO = 1'b1;
    start_ns = $realtime;
    fork
      wait (DONE === 1'b1 || ERR === 1'b1);
      #(TIMEOUT_US * 1000.0);
    join_any
    disable fork;
    search_us = ($realtime - start_ns) / 1000.0;

    cases++;
    if (kind != SPREAD)
      end_cases++;
    if (search_us > search_us_max)
      search_us_max = search_us;
    if (trials > trials_max)
      trials_max = trials;

    failed = ERR !== 1'b0 || DONE !== 1'b1 || $isunknown(CODE);
    chosen = failed ? -1 : int'(CODE);
    // The choice must hold, with TUNE and RAMP low
    if (!failed) begin
      repeat (16) @(posedge CLK);
      #(clock_ns / 4.0);
      failed = DONE !== 1'b1 || ERR !== 1'b0 || TUNE !== 1'b0 || RAMP !== 1'b0 || CODE !== 4'(chosen);
    end
    nearest = nearest_code();
    case (kind)
      BELOW_CODE_0: what = "below code 0";
      ABOVE_CODE_15: what = "above code 15";
      default: what = "spread";
    endcase

    if (failed) begin
      errors++;
      if (printed < PRINTED)
        $display("wrong: clock %0.0f MHz, case seed %0d, kind %0d (%s), DONE %b, ERR %b, TUNE %b, CODE %b after %0.1f us, nearest %0d",
                 1000.0 / clock_ns, seed, kind, what, DONE, ERR, TUNE, CODE, search_us, nearest);
      printed++;
    end else if (chosen != nearest) begin
      excess = 100.0 * (log_error(chosen) - log_error(nearest));
      misses++;
      if (kind != SPREAD)
        end_misses++;
      if (excess > worst_excess_pct)
        worst_excess_pct = excess;
      if (printed < PRINTED)
        $display("miss: clock %0.0f MHz, case seed %0d, kind %0d (%s), chose %0d at %0.3f MHz, nearest %0d at %0.3f MHz, target %0.3f MHz, offset %0.3f, excess %0.3f %%",
                 1000.0 / clock_ns, seed, kind, what, chosen, corner_mhz[chosen], nearest, corner_mhz[nearest],
                 target_mhz(), offset_ratio, excess);
      printed++;
    end
  endtask

  initial begin
    int seed, clock_mhz, count, ends, kind;
    logic [63:0] one_case;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("clock_mhz=%d", clock_mhz)) clock_mhz = 40;
    if (!$value$plusargs("cases=%d", count)) count = 300;
    if (!$value$plusargs("end_cases=%d", ends)) ends = 2;
    clock_ns = 1000.0 / clock_mhz;
    AUTO = 1'b0;
    RST_N = 1'b0;

    // One case again, from the seed and kind that a miss or error line gives
    if ($value$plusargs("case_seed=%d", one_case)) begin
      if (!$value$plusargs("case_kind=%d", kind)) kind = 0;
      run_case(one_case, kind_t'(kind));
    end else begin
      for (int index = 0; index < count; index++)
        run_case(case_seed(seed, clock_mhz, index), SPREAD);
      for (int index = 0; index < ends; index++) begin
        run_case(case_seed(seed, clock_mhz, count + 2 * index), BELOW_CODE_0);
        run_case(case_seed(seed, clock_mhz, count + 2 * index + 1), ABOVE_CODE_15);
      end
    end

    if (printed > PRINTED)
      $display("note: %0d cases failed or missed, the first %0d printed", printed, PRINTED);
    $display("logic_cases = %0d", cases);
    $display("logic_misses = %0d", misses);
    $display("logic_worst_excess_pct = %0.3f", worst_excess_pct);
    $display("logic_search_us_max = %0.2f", search_us_max);
    $display("logic_errors = %0d", errors);
    $display("logic_trial_errors = %0d", trial_errors + unknown_codes);
    $display("logic_trials_max = %0d", trials_max);
    $display("logic_end_cases = %0d", end_cases);
    $display("logic_end_misses = %0d", end_misses);
    $finish(0);
  end

endmodule
