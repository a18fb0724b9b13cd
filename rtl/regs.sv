module regs #(
  parameter logic [7:0] KI_TRACK = 8'd16,
  parameter logic [7:0] BAND_STEP = 8'd160
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       reg_req,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic       reg_ack,
  output logic [7:0] reg_rdata,
  input  logic       lock,
  input  logic       ref_lost,
  input  logic       cal_fail,
  input  logic       acquiring,
  input  logic [2:0] state,
  input  logic [4:0] band,
  input  logic [9:0] code,
  input  logic [7:0] ticks,
  output logic [7:0] ki_track,
  output logic       band_override,
  output logic [4:0] band_forced,
  output logic [7:0] band_step
);

  localparam logic [2:0] KI = 3'd0;
  localparam logic [2:0] OVERRIDE = 3'd1;
  localparam logic [2:0] STEP = 3'd2;
  localparam logic [2:0] STATUS = 3'd3;
  localparam logic [2:0] BAND = 3'd4;
  localparam logic [2:0] CODE_HIGH = 3'd5;
  localparam logic [2:0] CODE_LOW = 3'd6;
  localparam logic [2:0] TICKS = 3'd7;

  logic request;
  logic [7:0] read_value;
  logic [7:0] code_high;
  logic [7:0] code_low;

  synchroniser request_sync (
    .clk(clk),
    .rst_n(rst_n),
    .d(reg_req),
    .q(request)
  );

  assign code_high = code[9:2];
  assign code_low = {6'b000000, code[1:0]};

  always_comb begin
    case (reg_addr)
      KI: read_value = ki_track;
      OVERRIDE: read_value = {band_override, 2'b00, band_forced};
      STEP: read_value = band_step;
      STATUS: read_value = {lock, ref_lost, cal_fail, acquiring, 1'b0, state};
      BAND: read_value = {3'b000, band};
      CODE_HIGH: read_value = code_high;
      CODE_LOW: read_value = code_low;
      TICKS: read_value = ticks;
      default: read_value = '0;
    endcase
  end

  // reg_we, reg_addr and reg_wdata are held by the host from before
  // reg_req rises until reg_ack is seen, so they need no synchroniser
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_ack <= 1'b0;
      reg_rdata <= '0;
      ki_track <= KI_TRACK;
      band_override <= 1'b0;
      band_forced <= '0;
      band_step <= BAND_STEP;
    end else if (request && !reg_ack) begin
      reg_ack <= 1'b1;
      reg_rdata <= read_value;
      if (reg_we) begin
        case (reg_addr)
          KI: ki_track <= reg_wdata;
          OVERRIDE: {band_override, band_forced} <= {reg_wdata[7], reg_wdata[4:0]};
          STEP: band_step <= reg_wdata;
          default: ;
        endcase
      end
    end else if (!request && reg_ack) begin
      reg_ack <= 1'b0;
    end
  end

endmodule
