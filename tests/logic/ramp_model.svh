// The tuner's ramps as the logic's benches model them
//
// Included inside a bench module that declares CLK, RST_N, AUTO, SEL, CODE,
// TUNE, RAMP, DONE and ERR. Each code's corner is the typical one scaled by a
// factor that divides its ramp times alike, so f3 T_h keeps the table's value
// and the benches judge the logic's counting, not the analog tracking.

`include "ramps_tt.svh"

// Random draws, splitmix64
logic [63:0] random_state;

function automatic real uniform();
  logic [63:0] z;
  real value;
  random_state = random_state + 64'h9E3779B97F4A7C15;
  z = random_state;
  z = (z ^ (z >> 30)) * 64'hBF58476D1CE4E5B9;
  z = (z ^ (z >> 27)) * 64'h94D049BB133111EB;
  z = z ^ (z >> 31);
  value = z >> 11;
  return value / 9007199254740992.0;
endfunction

function automatic real between(input real low, input real high);
  return low + (high - low) * uniform();
endfunction

// Clock
real clock_ns = 25.0;
logic clock_on = 1'b1;

initial begin
  CLK = 1'b0;
  forever begin
    #(clock_ns / 2.0);
    if (clock_on)
      CLK = ~CLK;
  end
end

function automatic real target_mhz();
  return 1000.0 / clock_ns / 4.0;
endfunction

// Corners and ramps of the case
real corner_mhz[16];
real up_ns[16];
real down_ns[16];
real offset_ratio;                       // V_d / dV

task automatic draw_corners(input real common, input real spread, input real offset);
  real factor, harmonic;
  int tries;
  offset_ratio = offset;
  for (int code = 0; code < 16; code++) begin
    tries = 0;
    do begin
      factor = common * between(1.0 - spread, 1.0 + spread);
      tries++;
    end while (code > 0 && factor * tt_f3_mhz(code) < 1.005 * corner_mhz[code - 1] && tries < 100);
    // Keep the corners rising where the draws do not
    if (code > 0 && factor * tt_f3_mhz(code) < 1.005 * corner_mhz[code - 1])
      factor = 1.005 * corner_mhz[code - 1] / tt_f3_mhz(code);
    corner_mhz[code] = factor * tt_f3_mhz(code);
    harmonic = tt_t_up_ns(code) * tt_t_dn_ns(code) / (tt_t_up_ns(code) + tt_t_dn_ns(code)) / factor;
    up_ns[code] = 2.0 * harmonic / (1.0 + offset);
    down_ns[code] = 2.0 * harmonic / (1.0 - offset);
  end
endtask

// Every corner scaled by one factor, with the ramps divided by it
task automatic scale_corners(input real factor);
  for (int code = 0; code < 16; code++) begin
    corner_mhz[code] = corner_mhz[code] * factor;
    up_ns[code] = up_ns[code] / factor;
    down_ns[code] = down_ns[code] / factor;
  end
endtask

function automatic real log_error(input int code);
  real ratio;
  ratio = $ln(corner_mhz[code] / target_mhz());
  return ratio < 0.0 ? -ratio : ratio;
endfunction

function automatic int nearest_code();
  int best;
  best = 0;
  for (int code = 1; code < 16; code++)
    if (log_error(code) < log_error(best))
      best = code;
  return best;
endfunction

// SEL
// While RAMP is high SEL turns after each ramp; the first ramp is partial and
// starts at a drawn phase of the clock. While RAMP is low SEL holds a drawn level.
int trials;                              // RAMP rises since the search began
int stuck_trial = 0;                     // SEL stops turning in this trial (0: never)
int stuck_edges;                         // after this many turns
int trial_edges;
real last_turn_ns;
int unknown_codes;                       // RAMP rose with CODE unknown

initial begin : ramps
  real span;
  int code;
  logic first;
  SEL = 1'b0;
  forever begin
    @(posedge RAMP);
    trials++;
    trial_edges = 0;
    last_turn_ns = $realtime;
    if ($isunknown(CODE)) begin
      unknown_codes++;
      code = 0;
    end else begin
      code = CODE;
    end
    first = 1'b1;
    while (RAMP === 1'b1) begin
      span = SEL ? up_ns[code] : down_ns[code];
      if (first)
        span = between(0.0, clock_ns) + between(0.1, 0.9) * span;
      first = 1'b0;
      fork
        #(span);
        @(negedge RAMP);
      join_any
      disable fork;
      if (RAMP === 1'b1 && !(trials == stuck_trial && trial_edges >= stuck_edges)) begin
        SEL = ~SEL;
        trial_edges++;
        last_turn_ns = $realtime;
      end
    end
    #(between(0.0, 5.0));
    SEL = uniform() < 0.5;
  end
end
