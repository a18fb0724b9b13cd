module refloss #(
  parameter int RELEASE_CYCLES = 8
) (
  input  logic clk,
  input  logic rst_n,
  input  logic ref_missing,
  output logic lost
);

  localparam int COUNT_WIDTH = $clog2(RELEASE_CYCLES);

  logic [COUNT_WIDTH-1:0] quiet_cycles;

  // ref_missing is launched on the falling edge of div, so it is taken
  // here as a synchronous input without a synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lost <= 1'b0;
      quiet_cycles <= '0;
    end else if (ref_missing) begin
      lost <= 1'b1;
      quiet_cycles <= '0;
    end else if (lost) begin
      if (quiet_cycles == COUNT_WIDTH'(RELEASE_CYCLES - 1)) begin
        lost <= 1'b0;
        quiet_cycles <= '0;
      end else begin
        quiet_cycles <= quiet_cycles + 1'b1;
      end
    end
  end

endmodule
