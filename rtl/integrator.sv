module integrator #(
  parameter int REVERSALS = 2,
  parameter int BALANCED_PAIRS = 8,
  parameter int PUSH_CODES = 256,
  parameter int RESUME_KI = 256
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [9:0] code_init,
  input  logic       freeze,
  input  logic       bb_even,
  input  logic       bb_odd,
  input  logic [7:0] ki_track,
  input  logic       push,
  input  logic       push_up,
  input  logic       catch_up,
  output logic [9:0] code,
  output logic       acquiring,
  output logic       direction,
  output logic       direction_known
);

  localparam int WIDTH = 22;
  localparam int FRACTION = 12;
  localparam int LAST_STAGE = 3;
  localparam int REVERSAL_WIDTH = $clog2(REVERSALS + 1);
  localparam int BALANCED_WIDTH = $clog2(BALANCED_PAIRS + 1);

  logic [WIDTH-1:0] accumulator;
  logic [WIDTH-1:0] next_accumulator;
  logic [1:0] stage;
  logic [REVERSAL_WIDTH-1:0] reversals;
  logic one_sided;
  logic [FRACTION:0] stage_ki;
  logic [FRACTION:0] next_stage_ki;
  logic [FRACTION:0] ki;
  logic [FRACTION+1:0] step;
  logic [WIDTH:0] raised;
  logic [WIDTH:0] lowered;
  logic [WIDTH-1:0] ceiling;
  logic [WIDTH-1:0] floor;
  logic stage_done;
  logic [BALANCED_WIDTH-1:0] balanced;
  logic settled;
  logic pushing;
  logic [WIDTH-1:0] saved;
  logic [WIDTH:0] pushed_up;
  logic [WIDTH:0] pushed_down;

  // acquisition stages: 1, 1/4, 1/16 and 1/64 code a decision
  assign stage_ki = (FRACTION+1)'(1 << FRACTION) >> {stage, 1'b0};
  assign next_stage_ki = stage_ki >> 2;
  assign ki = acquiring ? stage_ki : catch_up ? (FRACTION+1)'(RESUME_KI) : (FRACTION+1)'(ki_track);
  assign step = {ki, 1'b0};

  // saturating sum of the decision pair
  assign raised = {1'b0, accumulator} + (WIDTH+1)'(step);
  assign lowered = {1'b0, accumulator} - (WIDTH+1)'(step);
  assign ceiling = raised[WIDTH] ? '1 : raised[WIDTH-1:0];
  assign floor = lowered[WIDTH] ? '0 : lowered[WIDTH-1:0];
  assign one_sided = bb_even == bb_odd;

  // a push moves the code by PUSH_CODES while the sequencer asks for it and
  // then puts back the accumulator it saved, so it leaves no residue
  assign pushed_up = {1'b0, accumulator} + (WIDTH+1)'(PUSH_CODES << FRACTION);
  assign pushed_down = {1'b0, accumulator} - (WIDTH+1)'(PUSH_CODES << FRACTION);

  always_comb begin
    case ({bb_even, bb_odd})
      2'b11: next_accumulator = ceiling;
      2'b00: next_accumulator = floor;
      default: next_accumulator = accumulator;
    endcase
  end

  // a stage ends after REVERSALS turns of the decision pairs, when the code
  // cycles about its target, and a freeze keeps the stage and its count
  // a noiseless loop at its target gives split pairs only, which count as
  // arrival once BALANCED_PAIRS of them come in a row
  assign settled = !one_sided && balanced == BALANCED_WIDTH'(BALANCED_PAIRS - 1);
  assign stage_done = acquiring && (settled || (one_sided && direction_known && bb_even != direction
    && reversals == REVERSAL_WIDTH'(REVERSALS - 1)));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= {10'd512, {FRACTION{1'b0}}};
      acquiring <= 1'b0;
      stage <= '0;
      reversals <= '0;
      balanced <= '0;
      direction <= 1'b0;
      direction_known <= 1'b0;
      pushing <= 1'b0;
      saved <= '0;
    end else if (load) begin
      accumulator <= {code_init, {FRACTION{1'b0}}};
      acquiring <= 1'b1;
      stage <= '0;
      reversals <= '0;
      balanced <= '0;
      direction_known <= 1'b0;
      pushing <= 1'b0;
    end else if (push != pushing) begin
      pushing <= push;
      if (push) begin
        saved <= accumulator;
        if (push_up)
          accumulator <= pushed_up[WIDTH] ? '1 : pushed_up[WIDTH-1:0];
        else
          accumulator <= pushed_down[WIDTH] ? '0 : pushed_down[WIDTH-1:0];
      end else begin
        accumulator <= saved;
      end
    end else if (!freeze && !pushing) begin
      accumulator <= next_accumulator;
      if (one_sided || stage_done)
        balanced <= '0;
      else
        balanced <= balanced + 1'b1;
      if (one_sided) begin
        direction <= bb_even;
        direction_known <= 1'b1;
      end
      if (stage_done) begin
        reversals <= '0;
        balanced <= '0;
        if (stage == 2'(LAST_STAGE) || next_stage_ki <= (FRACTION+1)'(ki_track))
          acquiring <= 1'b0;
        else
          stage <= stage + 1'b1;
      end else if (acquiring && one_sided && direction_known && bb_even != direction) begin
        reversals <= reversals + 1'b1;
      end
    end
  end

  assign code = accumulator[WIDTH-1:FRACTION];

endmodule
