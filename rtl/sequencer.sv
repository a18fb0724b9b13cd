module sequencer #(
  parameter int BIAS_WAIT_CYCLES = 64,
  parameter int PULL_IN_CYCLES = 96,
  parameter int TURN_CYCLES = 24
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       bias_ok,
  input  logic       ref_missing,
  input  logic       ref_lost,
  input  logic       search_done,
  input  logic       search_fail,
  input  logic [4:0] search_band,
  input  logic       band_override,
  input  logic       override_load,
  input  logic [4:0] band_forced,
  input  logic [9:0] code_preset,
  input  logic [7:0] band_step,
  input  logic       integral_freeze,
  input  logic       bb_even,
  input  logic       bb_odd,
  input  logic       acquiring,
  input  logic       direction,
  input  logic       direction_known,
  input  logic [9:0] code,
  input  logic       balanced,
  input  logic       one_sided,
  input  logic       still,
  input  logic       rail_high,
  input  logic       rail_low,
  output logic [2:0] state,
  output logic       hold,
  output logic [4:0] band,
  output logic       load,
  output logic [9:0] load_code,
  output logic       freeze,
  output logic       push,
  output logic       push_up,
  output logic       catch_up,
  output logic       search_start,
  output logic       search_run,
  output logic       search_take,
  output logic       searching,
  output logic       lock,
  output logic       cal_fail
);

  // state encoding, fixed for the status register
  localparam logic [2:0] WAIT_BIAS = 3'd0;
  localparam logic [2:0] SEARCH = 3'd1;
  localparam logic [2:0] ACQUIRE = 3'd2;
  localparam logic [2:0] TRACK = 3'd3;
  localparam logic [2:0] LOCKED = 3'd4;
  localparam logic [2:0] HOLD = 3'd5;
  localparam logic [2:0] CAL_FAIL = 3'd6;

  localparam int WAIT_WIDTH = $clog2(BIAS_WAIT_CYCLES + 1);
  localparam int PULL_IN_WIDTH = $clog2(PULL_IN_CYCLES + 1);
  localparam int TURN_WIDTH = $clog2(TURN_CYCLES + 1);

  logic [2:0] next_state;
  logic [2:0] resume;
  logic [2:0] next_resume;
  logic [4:0] next_band;
  logic [WAIT_WIDTH-1:0] bias_cycles;
  logic bias_settled;
  logic absent;
  logic override_pending;
  logic take_override;
  logic set_fail;
  logic clear_fail;
  logic at_rail;
  logic pump_held;
  logic pull_in;
  logic [PULL_IN_WIDTH-1:0] pull_in_cycles;
  logic pull_in_direction;
  logic pull_in_seen;
  logic pull_in_done;
  logic pull_in_track;
  logic split;
  logic reversal;
  logic pushed;
  logic turned;
  logic pull_in_over;
  logic [TURN_WIDTH-1:0] turn_cycles;
  logic [10:0] step_down;
  logic [10:0] step_up;
  logic [9:0] stepped_down;
  logic [9:0] stepped_up;

  // band step register counts four codes a unit
  assign step_down = {1'b0, code} - {1'b0, band_step, 2'b00};
  assign step_up = {1'b0, code} + {1'b0, band_step, 2'b00};
  assign stepped_down = step_down[10] ? 10'd0 : step_down[9:0];
  assign stepped_up = step_up[10] ? 10'd1023 : step_up[9:0];

  assign bias_settled = bias_cycles == WAIT_WIDTH'(BIAS_WAIT_CYCLES);
  assign absent = ref_missing || ref_lost;
  assign at_rail = (rail_high || rail_low) && !band_override && !integral_freeze && !pull_in;
  assign searching = state == SEARCH || (state == HOLD && resume == SEARCH);

  // bias wait
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      bias_cycles <= '0;
    else if (state != WAIT_BIAS || !bias_ok)
      bias_cycles <= '0;
    else if (!bias_settled)
      bias_cycles <= bias_cycles + 1'b1;
  end

  // a hold returns to the state it left, and an override waits out the bias
  // wait or a hold
  always_comb begin
    next_state = state;
    next_resume = resume;
    next_band = band;
    load = 1'b0;
    load_code = code;
    search_start = 1'b0;
    search_take = 1'b0;
    set_fail = 1'b0;
    clear_fail = 1'b0;
    take_override = 1'b0;

    if (searching || state == WAIT_BIAS)
      next_band = search_band;

    case (state)
      WAIT_BIAS:
        if (bias_settled) begin
          search_start = 1'b1;
          if (absent) begin
            next_state = HOLD;
            next_resume = SEARCH;
          end else if (override_pending || override_load) begin
            take_override = 1'b1;
          end else begin
            next_state = SEARCH;
          end
        end

      SEARCH:
        if (absent) begin
          next_state = HOLD;
          next_resume = SEARCH;
        end else if (override_pending || override_load) begin
          take_override = 1'b1;
        end else if (search_done) begin
          search_take = 1'b1;
          next_band = search_band;
          load = 1'b1;
          load_code = 10'd512;
          if (search_fail) begin
            next_state = CAL_FAIL;
            set_fail = 1'b1;
          end else begin
            next_state = ACQUIRE;
          end
        end

      ACQUIRE, TRACK, LOCKED:
        if (absent) begin
          next_state = HOLD;
          next_resume = state == ACQUIRE ? ACQUIRE : TRACK;
        end else if (override_pending || override_load) begin
          take_override = 1'b1;
        end else if (at_rail) begin
          // band step, with the code moved the other way
          if ((rail_high && band == 5'd31) || (rail_low && band == 5'd0)) begin
            next_state = CAL_FAIL;
            set_fail = 1'b1;
          end else begin
            next_state = ACQUIRE;
            load = 1'b1;
            if (rail_high) begin
              next_band = band + 1'b1;
              load_code = stepped_down;
            end else begin
              next_band = band - 1'b1;
              load_code = stepped_up;
            end
          end
        end else begin
          case (state)
            ACQUIRE:
              if (!acquiring)
                next_state = TRACK;
            // with the integral path frozen the pump's static offset leaves the
            // decisions one-sided in lock and a frozen code never reaches a
            // rail, so nothing could end a lock, and none is reported then
            TRACK:
              if (balanced && still && !pull_in && !rail_high && !rail_low && !integral_freeze)
                next_state = LOCKED;
            default:
              if (one_sided || rail_high || rail_low || integral_freeze)
                next_state = TRACK;
          endcase
        end

      HOLD:
        if (!absent) begin
          if (override_pending || override_load)
            take_override = 1'b1;
          else
            next_state = resume;
        end

      CAL_FAIL:
        if (absent) begin
          next_state = HOLD;
          next_resume = CAL_FAIL;
        end else if (override_pending || override_load) begin
          take_override = 1'b1;
        end

      default:
        next_state = WAIT_BIAS;
    endcase

    // forced band and code preset, then acquisition
    if (take_override) begin
      next_state = ACQUIRE;
      next_band = band_forced;
      load = 1'b1;
      load_code = code_preset;
      clear_fail = 1'b1;
    end
  end

  assign pump_held = next_state == WAIT_BIAS || next_state == SEARCH || next_state == HOLD;
  assign search_run = state == SEARCH && !absent;
  assign freeze = state == WAIT_BIAS || state == SEARCH || state == HOLD || absent || integral_freeze
    || pull_in;

  // after a return from a hold the integral path waits out the pull-in,
  // whose decisions measure the phase step and not the frequency. in
  // acquisition it ends at the first pair along the direction held before the
  // loss (so a pull-in never counts as the code's arrival), in track at the
  // first split pair after the pairs have turned or TURN_CYCLES after the
  // turn, and always after PULL_IN_CYCLES
  assign split = bb_even != bb_odd;
  assign reversal = pull_in_seen && !split && bb_even != pull_in_direction;
  assign pull_in_over = pull_in_cycles == PULL_IN_WIDTH'(PULL_IN_CYCLES);
  assign pull_in_done = pull_in_track ? (turned && (split || turn_cycles == TURN_WIDTH'(TURN_CYCLES))) || pull_in_over
    : split || (pull_in_seen && bb_even != pull_in_direction) || pull_in_over;

  // in track the code is pushed the way the first pairs point until a pair
  // splits or turns, because where the pump's gain is low the pull-in's tail
  // is slow; the integrator then puts the code back as it was, and the
  // overshoot that the push leaves is waited out with the rest of the pull-in
  assign push = pull_in && pull_in_track && pull_in_seen && !pushed && !split && !reversal && !pull_in_over
    && state == TRACK && !absent && !integral_freeze;
  assign push_up = pull_in_direction;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      pull_in <= 1'b0;
      pull_in_track <= 1'b0;
      pull_in_cycles <= '0;
      pull_in_direction <= 1'b0;
      pull_in_seen <= 1'b0;
      pushed <= 1'b0;
      turned <= 1'b0;
      turn_cycles <= '0;
    end else if (state == HOLD && !take_override && (next_state == TRACK || next_state == ACQUIRE)) begin
      pull_in <= 1'b1;
      pull_in_track <= next_state == TRACK;
      pull_in_cycles <= '0;
      pull_in_seen <= next_state == ACQUIRE && direction_known;
      pull_in_direction <= !direction;
      pushed <= 1'b0;
      turned <= 1'b0;
      turn_cycles <= '0;
    end else if (!(state == TRACK || state == ACQUIRE) || absent || pull_in_done) begin
      pull_in <= 1'b0;
    end else begin
      pull_in_cycles <= pull_in_cycles + 1'b1;
      if (split || reversal)
        pushed <= 1'b1;
      if (reversal)
        turned <= 1'b1;
      if (turned)
        turn_cycles <= turn_cycles + 1'b1;
      if (!pull_in_seen) begin
        pull_in_seen <= 1'b1;
        pull_in_direction <= bb_even;
      end
    end
  end

  // once a pull-in in track is over, tracking runs at RESUME_KI until lock,
  // so the residue of the frozen code is taken up quickly; a hold, a load or
  // any other state ends it
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      catch_up <= 1'b0;
    else if (state != TRACK || absent || load)
      catch_up <= 1'b0;
    else if (pull_in && pull_in_track && pull_in_done)
      catch_up <= 1'b1;
  end

  // hold and band are flops so that the pump and the bank never see a
  // decode glitch
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= WAIT_BIAS;
      resume <= SEARCH;
      hold <= 1'b1;
      band <= 5'd16;
      lock <= 1'b0;
      cal_fail <= 1'b0;
      override_pending <= 1'b0;
    end else begin
      state <= next_state;
      resume <= next_resume;
      hold <= pump_held;
      band <= next_band;
      lock <= next_state == LOCKED;
      if (set_fail)
        cal_fail <= 1'b1;
      else if (clear_fail)
        cal_fail <= 1'b0;
      if (take_override || !band_override)
        override_pending <= 1'b0;
      else if (override_load)
        override_pending <= 1'b1;
    end
  end

endmodule
