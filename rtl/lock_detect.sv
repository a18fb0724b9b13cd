module lock_detect #(
  parameter int CYCLES = 64,
  parameter int BALANCE = 12,
  parameter int ONE_SIDED = 48,
  parameter int STILL_CODES = 2,
  parameter int RAIL_MARGIN = 32
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic       bb_even,
  input  logic       bb_odd,
  input  logic [9:0] code,
  output logic       balanced,
  output logic       one_sided,
  output logic       still,
  output logic       rail_high,
  output logic       rail_low
);

  localparam int SUM_WIDTH = $clog2(2 * CYCLES + 1);
  localparam int FILL_WIDTH = $clog2(CYCLES + 1);
  localparam int HALF = CYCLES / 2;
  localparam logic [SUM_WIDTH-1:0] MIDDLE = SUM_WIDTH'(CYCLES);
  localparam logic [SUM_WIDTH-1:0] HALF_MIDDLE = SUM_WIDTH'(HALF);

  logic [2*CYCLES-1:0] history;
  logic [1:0] pair;
  logic [SUM_WIDTH-1:0] sum;
  logic [SUM_WIDTH-1:0] recent;
  logic [SUM_WIDTH-1:0] older;
  logic [SUM_WIDTH-1:0] offset;
  logic [SUM_WIDTH-1:0] recent_offset;
  logic [SUM_WIDTH-1:0] older_offset;
  logic [FILL_WIDTH-1:0] filled;
  logic [FILL_WIDTH-1:0] still_cycles;
  logic [9:0] anchor;
  logic [9:0] drift;
  logic full;

  // running sums of the last CYCLES pairs, each 0, 1 or 2 up decisions
  //
  // balance is judged on each half of the window, because a sum sweeping
  // from one side to the other during pull-in passes through the middle
  assign pair = {1'b0, bb_even} + {1'b0, bb_odd};
  assign full = filled == FILL_WIDTH'(CYCLES);
  assign older = sum - recent;
  assign offset = sum > MIDDLE ? sum - MIDDLE : MIDDLE - sum;
  assign recent_offset = recent > HALF_MIDDLE ? recent - HALF_MIDDLE : HALF_MIDDLE - recent;
  assign older_offset = older > HALF_MIDDLE ? older - HALF_MIDDLE : HALF_MIDDLE - older;
  assign balanced = full && recent_offset <= SUM_WIDTH'(BALANCE) && older_offset <= SUM_WIDTH'(BALANCE);
  assign one_sided = full && offset >= SUM_WIDTH'(ONE_SIDED);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= {CYCLES{2'd1}};
      sum <= MIDDLE;
      recent <= HALF_MIDDLE;
      filled <= '0;
    end else if (clear) begin
      history <= {CYCLES{2'd1}};
      sum <= MIDDLE;
      recent <= HALF_MIDDLE;
      filled <= '0;
    end else begin
      history <= {history[2*CYCLES-3:0], pair};
      sum <= sum + SUM_WIDTH'(pair) - SUM_WIDTH'(history[2*CYCLES-1 -: 2]);
      recent <= recent + SUM_WIDTH'(pair) - SUM_WIDTH'(history[2*HALF-1 -: 2]);
      if (!full)
        filled <= filled + 1'b1;
    end
  end

  // code still within STILL_CODES for CYCLES cycles
  assign drift = code > anchor ? code - anchor : anchor - code;
  assign still = still_cycles == FILL_WIDTH'(CYCLES);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      anchor <= 10'd512;
      still_cycles <= '0;
    end else if (clear || drift > 10'(STILL_CODES)) begin
      anchor <= code;
      still_cycles <= '0;
    end else if (!still) begin
      still_cycles <= still_cycles + 1'b1;
    end
  end

  assign rail_low = code < 10'(RAIL_MARGIN);
  assign rail_high = code > 10'(1023 - RAIL_MARGIN);

endmodule
