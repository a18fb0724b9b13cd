module band_search #(
  parameter int SETTLE_CYCLES = 32,
  parameter int WINDOW_TICKS = 64,
  parameter int STEPS = 5,
  parameter int SPARE_WINDOWS = 8,
  parameter logic [10:0] TARGET = 11'd512,
  parameter logic [10:0] TOLERANCE = 11'd10
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       run,
  input  logic       take,
  input  logic       tick,
  output logic [4:0] band,
  output logic       done,
  output logic       fail
);

  // a higher band switches bank units out and raises the frequency, as a
  // higher code does, so a count above TARGET clears the trial bit
  //
  // band 0 is never a trial, so it gets a window of its own when every trial
  // was too fast, and the count judged at the end is always a measured one
  //
  // the result and done are held until the sequencer takes them, because a
  // reference loss in the cycle that carries done sends the sequencer to its
  // hold first. a search that has run for SPARE_WINDOWS windows of ticks more
  // than its steps, losses repeating its steps, ends failed

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    ALIGN,
    WINDOW,
    FINISHED,
    RESULT
  } phase_t;

  localparam int SETTLE_WIDTH = $clog2(SETTLE_CYCLES + 1);
  localparam int TICK_WIDTH = $clog2(WINDOW_TICKS + 1);
  localparam int LIMIT_TICKS = (STEPS + SPARE_WINDOWS) * WINDOW_TICKS;
  localparam int LIMIT_WIDTH = $clog2(LIMIT_TICKS + 1);

  phase_t phase;
  logic [SETTLE_WIDTH-1:0] settle_cycles;
  logic [TICK_WIDTH-1:0] ticks;
  logic [LIMIT_WIDTH-1:0] search_ticks;
  logic over_time;
  logic [10:0] count;
  logic [10:0] final_count;
  logic [4:0] result;
  logic [2:0] bit_index;
  logic verify;
  logic too_fast;
  logic [10:0] deviation;
  logic [10:0] total;

  assign total = count + 1'b1;
  assign too_fast = total > TARGET;
  assign deviation = final_count > TARGET ? final_count - TARGET : TARGET - final_count;
  assign over_time = search_ticks == LIMIT_WIDTH'(LIMIT_TICKS);

  always_comb begin
    band = result;
    if (bit_index <= 3'd4)
      band[bit_index] = 1'b1;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase <= IDLE;
      settle_cycles <= '0;
      ticks <= '0;
      search_ticks <= '0;
      count <= '0;
      final_count <= '0;
      result <= '0;
      bit_index <= 3'd4;
      verify <= 1'b0;
      done <= 1'b0;
      fail <= 1'b0;
    end else begin
      if (start) begin
        phase <= SETTLE;
        settle_cycles <= '0;
        search_ticks <= '0;
        result <= '0;
        bit_index <= 3'd4;
        verify <= 1'b0;
        done <= 1'b0;
        fail <= 1'b0;
      end else if (phase == RESULT) begin
        if (take) begin
          phase <= IDLE;
          done <= 1'b0;
        end
      end else if (!run) begin
        // a step cut short by a reference loss is repeated from its settling
        if (phase == SETTLE || phase == ALIGN || phase == WINDOW) begin
          phase <= SETTLE;
          settle_cycles <= '0;
        end
      end else if (over_time) begin
        phase <= RESULT;
        done <= 1'b1;
        fail <= 1'b1;
      end else begin
        if (tick)
          search_ticks <= search_ticks + 1'b1;
        case (phase)
          SETTLE:
            if (settle_cycles == SETTLE_WIDTH'(SETTLE_CYCLES))
              phase <= ALIGN;
            else
              settle_cycles <= settle_cycles + 1'b1;

          ALIGN:
            if (tick) begin
              phase <= WINDOW;
              ticks <= '0;
              count <= '0;
            end

          WINDOW: begin
            if (count < 11'h7fe)
              count <= count + 1'b1;
            if (tick) begin
              if (ticks == TICK_WIDTH'(WINDOW_TICKS - 1)) begin
                settle_cycles <= '0;
                phase <= SETTLE;
                if (verify) begin
                  final_count <= total;
                  phase <= FINISHED;
                end else begin
                  if (!too_fast) begin
                    result[bit_index] <= 1'b1;
                    final_count <= total;
                  end
                  if (bit_index != 3'd0) begin
                    bit_index <= bit_index - 1'b1;
                  end else begin
                    bit_index <= 3'd7;
                    if (too_fast && result == '0)
                      verify <= 1'b1;
                    else
                      phase <= FINISHED;
                  end
                end
              end else begin
                ticks <= ticks + 1'b1;
              end
            end
          end

          FINISHED: begin
            phase <= RESULT;
            done <= 1'b1;
            fail <= deviation > TOLERANCE;
          end

          default: ;
        endcase
      end
    end
  end

endmodule
