module sequencer #(
  parameter int BIAS_WAIT_CYCLES = 64
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bias_ok,
  input  logic       ref_missing,
  input  logic       ref_lost,
  input  logic [4:0] band_init,
  output logic [2:0] state,
  output logic       hold,
  output logic       load,
  output logic [4:0] band
);

  // state encoding, fixed for the status register
  localparam logic [2:0] WAIT_BIAS = 3'd0;
  localparam logic [2:0] SEARCH = 3'd1;
  localparam logic [2:0] TRACK = 3'd2;
  localparam logic [2:0] LOCKED = 3'd3;
  localparam logic [2:0] HOLD = 3'd4;
  localparam logic [2:0] CAL_FAIL = 3'd5;

  localparam int WAIT_WIDTH = $clog2(BIAS_WAIT_CYCLES + 1);

  logic [2:0] next_state;
  logic [WAIT_WIDTH-1:0] bias_cycles;
  logic bias_settled;
  logic reference_absent;

  assign bias_settled = bias_cycles == WAIT_WIDTH'(BIAS_WAIT_CYCLES);
  assign reference_absent = ref_missing || ref_lost;

  // bias wait
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      bias_cycles <= '0;
    else if (state != WAIT_BIAS || !bias_ok)
      bias_cycles <= '0;
    else if (!bias_settled)
      bias_cycles <= bias_cycles + 1'b1;
  end

  // the search state loads the preset band and code for now
  always_comb begin
    next_state = state;
    load = 1'b0;
    case (state)
      WAIT_BIAS:
        if (bias_settled)
          next_state = SEARCH;
      SEARCH:
        if (!reference_absent) begin
          next_state = TRACK;
          load = 1'b1;
        end
      TRACK, LOCKED:
        if (reference_absent)
          next_state = HOLD;
      HOLD:
        if (!reference_absent)
          next_state = TRACK;
      CAL_FAIL:
        next_state = CAL_FAIL;
      default:
        next_state = WAIT_BIAS;
    endcase
  end

  // hold is a flop so that the pump never sees a decode glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAIT_BIAS;
      hold <= 1'b1;
      band <= '0;
    end else begin
      state <= next_state;
      hold <= next_state != TRACK && next_state != LOCKED;
      if (load)
        band <= band_init;
    end
  end

endmodule
