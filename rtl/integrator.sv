module integrator #(
  parameter int ACQUIRE_CYCLES = 256
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic [9:0] code_init,
  input  logic       freeze,
  input  logic       bb_even,
  input  logic       bb_odd,
  input  logic [7:0] ki_track,
  output logic [9:0] code,
  output logic       acquiring
);

  localparam int WIDTH = 22;
  localparam int FRACTION = 12;
  localparam int ACQUIRE_WIDTH = $clog2(ACQUIRE_CYCLES + 1);

  logic [WIDTH-1:0] accumulator;
  logic [WIDTH-1:0] next_accumulator;
  logic [ACQUIRE_WIDTH-1:0] acquire_left;
  logic [FRACTION:0] ki;
  logic [FRACTION+1:0] step;
  logic [WIDTH:0] raised;
  logic [WIDTH:0] lowered;
  logic [WIDTH-1:0] ceiling;
  logic [WIDTH-1:0] floor;

  // one code a decision while acquiring
  assign acquiring = acquire_left != '0;
  assign ki = acquiring ? (FRACTION+1)'(1 << FRACTION) : (FRACTION+1)'(ki_track);
  assign step = {ki, 1'b0};

  // saturating sum of the decision pair
  assign raised = {1'b0, accumulator} + (WIDTH+1)'(step);
  assign lowered = {1'b0, accumulator} - (WIDTH+1)'(step);
  assign ceiling = raised[WIDTH] ? '1 : raised[WIDTH-1:0];
  assign floor = lowered[WIDTH] ? '0 : lowered[WIDTH-1:0];

  always_comb begin
    case ({bb_even, bb_odd})
      2'b11: next_accumulator = ceiling;
      2'b00: next_accumulator = floor;
      default: next_accumulator = accumulator;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= '0;
      acquire_left <= '0;
    end else if (load) begin
      accumulator <= {code_init, {FRACTION{1'b0}}};
      acquire_left <= ACQUIRE_WIDTH'(ACQUIRE_CYCLES);
    end else if (freeze) begin
      // a hold ends acquisition, so a return from hold tracks at once
      acquire_left <= '0;
    end else begin
      accumulator <= next_accumulator;
      if (acquiring)
        acquire_left <= acquire_left - 1'b1;
    end
  end

  assign code = accumulator[WIDTH-1:FRACTION];

endmodule
