module regs #(
  parameter logic [7:0] KI_TRACK = 8'd23,
  parameter logic [7:0] BAND_STEP = 8'd160,
  parameter int RAIL_MARGIN = 32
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
  input  logic       searching,
  input  logic [2:0] state,
  input  logic [4:0] band,
  input  logic [9:0] code,
  output logic [7:0] ki_track,
  output logic       band_override,
  output logic       integral_freeze,
  output logic [4:0] band_forced,
  output logic [7:0] band_step,
  output logic [9:0] code_preset,
  output logic       override_load
);

  localparam logic [2:0] KI = 3'd0;
  localparam logic [2:0] CONTROL = 3'd1;
  localparam logic [2:0] STEP = 3'd2;
  localparam logic [2:0] PRESET_HIGH = 3'd3;
  localparam logic [2:0] PRESET_LOW = 3'd4;
  localparam logic [2:0] STATUS = 3'd5;
  localparam logic [2:0] BAND = 3'd6;
  localparam logic [2:0] CODE = 3'd7;

  // a band step leaves the rail it starts from and stops short of the other
  // one, from any code within RAIL_MARGIN of a rail, in units of four codes
  localparam logic [7:0] STEP_LOW = 8'(RAIL_MARGIN / 4);
  localparam logic [7:0] STEP_HIGH = 8'((1024 - 2 * RAIL_MARGIN) / 4);

  logic request;
  logic access;
  logic [7:0] read_value;
  logic [7:0] preset_high;
  logic [7:0] preset_low;
  logic [7:0] band_code;
  logic [7:0] code_high;
  logic [7:0] step_written;

  synchroniser request_sync (
    .clk(clk),
    .rst_n(rst_n),
    .d(reg_req),
    .q(request)
  );

  assign preset_high = code_preset[9:2];
  assign preset_low = {6'b000000, code_preset[1:0]};
  assign band_code = {1'b0, code[1:0], band};
  assign code_high = code[9:2];
  assign step_written = reg_wdata < STEP_LOW ? STEP_LOW : reg_wdata > STEP_HIGH ? STEP_HIGH : reg_wdata;

  always_comb begin
    case (reg_addr)
      KI: read_value = ki_track;
      CONTROL: read_value = {band_override, integral_freeze, 1'b0, band_forced};
      STEP: read_value = band_step;
      PRESET_HIGH: read_value = preset_high;
      PRESET_LOW: read_value = preset_low;
      STATUS: read_value = {lock, ref_lost, cal_fail, acquiring, searching, state};
      BAND: read_value = band_code;
      CODE: read_value = code_high;
      default: read_value = '0;
    endcase
  end

  // reg_we, reg_addr and reg_wdata are held from a cycle before reg_req
  // rises to a cycle after it falls, so they need no synchroniser
  assign access = request && !reg_ack;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_ack <= 1'b0;
      reg_rdata <= '0;
      ki_track <= KI_TRACK;
      band_override <= 1'b0;
      integral_freeze <= 1'b0;
      band_forced <= '0;
      band_step <= BAND_STEP;
      code_preset <= 10'd512;
      override_load <= 1'b0;
    end else begin
      override_load <= 1'b0;
      if (access) begin
        reg_ack <= 1'b1;
        reg_rdata <= read_value;
        if (reg_we) begin
          case (reg_addr)
            KI: ki_track <= reg_wdata;
            CONTROL: begin
              band_override <= reg_wdata[7];
              integral_freeze <= reg_wdata[6];
              band_forced <= reg_wdata[4:0];
              // setting the override, or a new band under it, loads the preset
              override_load <= reg_wdata[7] && (!band_override || reg_wdata[4:0] != band_forced);
            end
            STEP: band_step <= step_written;
            PRESET_HIGH: code_preset[9:2] <= reg_wdata;
            PRESET_LOW: code_preset[1:0] <= reg_wdata[1:0];
            default: ;
          endcase
        end
      end else if (!request && reg_ack) begin
        reg_ack <= 1'b0;
      end
    end
  end

endmodule
