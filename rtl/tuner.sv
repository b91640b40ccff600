// Texvell tuner: searches the DAC code whose low-pass corner lies nearest CLK/4
//
// Each trial settles with the loop closed (RAMP low), then counts half CLK
// cycles with SEL high and with SEL low apart over RAMPS ramps of each
// direction, after two discarded ones. With counts U and D, the harmonic count
// H = U D / (U + D) does not depend on the ramps' offset, and
// h = 2^(SHIFT - 1) H = 256 H / RAMPS equals f3_th(code) when the code's corner
// lies at CLK/4. h above f3_th means the corner lies below the target.
//
// SEL is sampled on both clock edges: a whole-cycle split between up and down
// ramps locks when a ramp pair lasts a whole number of cycles, and its error
// in H grows with the ramps' offset.

module tuner #(
  parameter int RAMPS = 32,
  parameter int COUNT_WIDTH = 12,
  parameter int SETTLE = 128
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       AUTO,
  input  logic       SEL,
  output logic [3:0] CODE,
  output logic       TUNE,
  output logic       RAMP,
  output logic       DONE,
  output logic       ERR
);

  `include "tuner_targets.svh"

  localparam int WIDTH = 12;                       // f3_th's width, h's and the quotient's
  localparam int SUM_WIDTH = COUNT_WIDTH + 1;      // U + D
  localparam int SHIFT = 9 - $clog2(RAMPS);        // h = H << SHIFT, H in whole cycles
  localparam int DROP = 13 - SHIFT;                // h = U q >> DROP, q = 4096 D / (U + D)
  localparam int EDGES = 2 * RAMPS + 2;            // two discarded ramps, then the counted ones
  localparam int STEP_BITS = $clog2(EDGES + 1);

  initial begin
    if (RAMPS < 8 || RAMPS > 64 || (1 << $clog2(RAMPS)) != RAMPS)
      $fatal(1, "tuner: RAMPS must be a power of two from 8 to 64");
    if (COUNT_WIDTH > WIDTH)
      $fatal(1, "tuner: a count must fit %0d bits", WIDTH);
    if (SETTLE < 2 || SETTLE >= (1 << SUM_WIDTH))
      $fatal(1, "tuner: SETTLE must fit the down counter");
  end

  typedef enum logic [3:0] {
    IDLE, SETTLING, COUNTING, LOAD, DIVIDE, MULTIPLY, DECIDE, FINISHED, FAILED
  } state_t;

  // SEARCH: binary search; LOWER and UPPER: whole trials at c and c + 1
  typedef enum logic [1:0] {SEARCH, LOWER, UPPER} phase_t;

  // Reset: asserted at once, released two clock edges after RST_N
  logic [1:0] reset_sync;
  wire        reset_n = reset_sync[1];

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  // Synchronisers; SEL also on the falling edge, retimed, half a cycle earlier
  logic [1:0] auto_sync, sel_sync, sel_fall;
  logic       sel_half, sel_last;
  wire        auto_on = auto_sync[1];
  wire        level = sel_sync[1];
  wire        edge_seen = level != sel_last;
  wire [1:0]  highs = level + sel_half;        // half cycles with SEL high
  wire [1:0]  lows = 2'd2 - highs;

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      auto_sync <= '0;
      sel_sync <= '0;
      sel_half <= 1'b0;
      sel_last <= 1'b0;
    end else begin
      auto_sync <= {auto_sync[0], AUTO};
      sel_sync <= {sel_sync[0], SEL};
      sel_half <= sel_fall[1];
      sel_last <= sel_sync[1];
    end

  always_ff @(negedge CLK or negedge reset_n)
    if (!reset_n)
      sel_fall <= '0;
    else
      sel_fall <= {sel_fall[0], SEL};

  state_t state;
  phase_t phase;
  logic [1:0] bit_index;                  // binary search's bit under trial
  logic       limit_pass;                 // the arithmetic makes the upper trial's limit
  logic       tune_q, ramp_q;
  logic [STEP_BITS-1:0] steps;            // edges while counting, steps while computing
  logic [COUNT_WIDTH-1:0] up;             // U
  logic [SUM_WIDTH-1:0] down;             // settling time, then D, then U + D
  logic       up_over, down_over;         // each count has passed the early bound
  logic [SUM_WIDTH:0] acc;                // remainder, then the product's upper half
  logic [WIDTH-1:0] low;                  // quotient, then the product's lower half
  logic [WIDTH-1:0] hold;                 // h of the lower trial, then the upper trial's limit

  // Thresholds
  wire [WIDTH-1:0] target = f3_th(CODE);
  wire [WIDTH-1:0] threshold = phase == UPPER ? hold : target;

  // H in whole cycles is at least min(U, D) / 4 in half cycles, so both counts
  // above threshold / 2^(SHIFT - 2) decide the trial
  wire [COUNT_WIDTH-1:0] early_limit = COUNT_WIDTH'(threshold >> (SHIFT - 2));
  wire [COUNT_WIDTH-1:0] running = level ? up : COUNT_WIDTH'(down);
  wire        early = up_over && down_over && phase != LOWER;

  // h as q = 4096 D / (U + D), then U q / 2^DROP. The upper trial's limit
  // f3_th(c) f3_th(c + 1) / h(c) as q = 4096 f3_th(c) / h(c), then f3_th(c + 1) q / 4096.
  wire [SUM_WIDTH-1:0] divisor = limit_pass ? SUM_WIDTH'(hold) : down;
  wire [WIDTH-1:0] multiplicand = limit_pass ? target : WIDTH'(up);

  // Shared adder: U + D, the divide's trial subtraction, the multiply's partial sums
  wire [SUM_WIDTH:0] top = {acc[SUM_WIDTH-1:0], low[WIDTH-1]};
  wire [SUM_WIDTH:0] operand_a = state == DIVIDE   ? top
                               : state == MULTIPLY ? {1'b0, acc[SUM_WIDTH-1:0]}
                               :                     (SUM_WIDTH + 1)'(up);
  wire [SUM_WIDTH:0] operand_b = state == DIVIDE   ? ~{1'b0, divisor}
                               : state == MULTIPLY ? (low[0] ? (SUM_WIDTH + 1)'(multiplicand) : '0)
                               :                     {1'b0, down};
  wire [SUM_WIDTH+1:0] total = {1'b0, operand_a} + {1'b0, operand_b} + (state == DIVIDE);
  wire             fits = total[SUM_WIDTH+1];   // top >= divisor

  // Product bits above h's give a saturated h
  wire [23:0] product = {acc[11:0], low};
  wire [WIDTH-1:0] h = limit_pass ? product[23:12]
                     : |product[23:DROP+12] ? '1 : product[DROP+11:DROP];
  wire             below = early || h > threshold;
  // Counts move by up to two, so they saturate at either of the top two values
  wire             saturated = &up[COUNT_WIDTH-1:1] || &down[COUNT_WIDTH-1:1];

  always_ff @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      state <= IDLE;
      phase <= SEARCH;
      bit_index <= 2'd3;
      limit_pass <= 1'b0;
      tune_q <= 1'b0;
      ramp_q <= 1'b0;
      DONE <= 1'b0;
      ERR <= 1'b0;
      CODE <= '0;
      steps <= '0;
      up <= '0;
      down <= '0;
      up_over <= 1'b0;
      down_over <= 1'b0;
      acc <= '0;
      low <= '0;
      hold <= '0;
    end else if (!auto_on) begin
      state <= IDLE;
      tune_q <= 1'b0;
      ramp_q <= 1'b0;
      DONE <= 1'b0;
      ERR <= 1'b0;
    end else begin
      case (state)
        IDLE: begin
          state <= SETTLING;
          phase <= SEARCH;
          bit_index <= 2'd3;
          CODE <= 4'd8;
          tune_q <= 1'b1;
          down <= '0;
        end

        SETTLING: begin
          down <= down + 1'b1;
          if (down == SUM_WIDTH'(SETTLE - 1)) begin
            state <= COUNTING;
            ramp_q <= 1'b1;
            steps <= '0;
            up <= '0;
            down <= '0;
            up_over <= 1'b0;
            down_over <= 1'b0;
          end
        end

        COUNTING:
          if (saturated) begin
            state <= FAILED;
            tune_q <= 1'b0;
            ramp_q <= 1'b0;
            ERR <= 1'b1;
          end else if (early) begin
            state <= DECIDE;
            ramp_q <= 1'b0;
          end else if (edge_seen && steps == STEP_BITS'(EDGES - 1)) begin
            state <= LOAD;
            ramp_q <= 1'b0;
          end else begin
            if (edge_seen)
              steps <= steps + 1'b1;
            // The second edge ends the discarded ramps
            if (edge_seen && steps == STEP_BITS'(1)) begin
              up <= COUNT_WIDTH'(highs);
              down <= SUM_WIDTH'(lows);
            end else begin
              up <= up + highs;
              down <= down + lows;
            end
            if (steps >= STEP_BITS'(2) && running > early_limit) begin
              if (level)
                up_over <= 1'b1;
              else
                down_over <= 1'b1;
            end
          end

        LOAD: begin
          state <= DIVIDE;
          acc <= limit_pass ? (SUM_WIDTH + 1)'(target) : {1'b0, down};
          low <= '0;
          if (limit_pass)
            CODE <= CODE + 1'b1;
          else
            down <= total[SUM_WIDTH-1:0];
          steps <= '0;
        end

        DIVIDE: begin
          acc <= fits ? total[SUM_WIDTH:0] : top;
          low <= {low[WIDTH-2:0], fits};
          steps <= steps + 1'b1;
          if (steps == STEP_BITS'(WIDTH - 1)) begin
            state <= MULTIPLY;
            acc <= '0;
            steps <= '0;
          end
        end

        MULTIPLY: begin
          {acc, low} <= {1'b0, total[SUM_WIDTH:0], low[WIDTH-1:1]};
          steps <= steps + 1'b1;
          if (steps == STEP_BITS'(WIDTH - 1))
            state <= DECIDE;
        end

        DECIDE:
          if (limit_pass) begin
            limit_pass <= 1'b0;
            hold <= h;
            phase <= UPPER;
            state <= SETTLING;
            down <= '0;
          end else begin
            case (phase)
              SEARCH: begin
                if (bit_index == 2'd0) begin
                  if (CODE == 4'd15 && below) begin
                    state <= FINISHED;
                    tune_q <= 1'b0;
                    DONE <= 1'b1;
                  end else begin
                    CODE[0] <= below;
                    phase <= LOWER;
                    state <= SETTLING;
                    down <= '0;
                  end
                end else begin
                  CODE[bit_index] <= below;
                  CODE[bit_index - 1'b1] <= 1'b1;
                  bit_index <= bit_index - 1'b1;
                  state <= SETTLING;
                  down <= '0;
                end
              end
              // A lower code at or above the target is the choice
              LOWER:
                if (below) begin
                  hold <= h;
                  limit_pass <= 1'b1;
                  state <= LOAD;
                end else begin
                  state <= FINISHED;
                  tune_q <= 1'b0;
                  DONE <= 1'b1;
                end
              default: begin
                if (!below)
                  CODE <= CODE - 1'b1;
                state <= FINISHED;
                tune_q <= 1'b0;
                DONE <= 1'b1;
              end
            endcase
          end

        FINISHED, FAILED: ;

        default: state <= IDLE;
      endcase
    end

  assign TUNE = tune_q & AUTO;
  assign RAMP = ramp_q & AUTO;

endmodule
