module pacholt_logic #(
  parameter logic [7:0] KI_TRACK = 8'd16,
  parameter int BIAS_WAIT_CYCLES = 64
) (
  input  logic       clk_logic,
  input  logic       rst_n,
  input  logic       bias_ok,
  input  logic       bb_even,
  input  logic       bb_odd,
  input  logic       ref_missing,
  input  logic       ref_tick,
  input  logic       out_en,
  input  logic [4:0] band_init,
  input  logic [9:0] code_init,
  input  logic       reg_req,
  input  logic       reg_we,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  output logic [4:0] band,
  output logic [9:0] dac,
  output logic       hold,
  output logic       out_en_sync,
  output logic       lock,
  output logic       ref_lost,
  output logic       cal_fail,
  output logic       reg_ack,
  output logic [7:0] reg_rdata
);

  logic reset_n;
  logic bias_ok_sync;
  logic ref_tick_sync;
  logic ref_tick_last;
  logic [7:0] ticks;
  logic [2:0] state;
  logic load;
  logic [4:0] band_selected;
  logic [7:0] ki_track;
  logic band_override;
  logic [4:0] band_forced;
  // band_step is read by the band search, which is not built yet
  /* verilator lint_off UNUSEDSIGNAL */
  logic [7:0] band_step;
  /* verilator lint_on UNUSEDSIGNAL */
  logic acquiring;

  // reset asserted asynchronously, released on clk_logic
  synchroniser reset_sync (
    .clk(clk_logic),
    .rst_n(rst_n),
    .d(1'b1),
    .q(reset_n)
  );

  // asynchronous inputs
  synchroniser bias_sync (
    .clk(clk_logic),
    .rst_n(reset_n),
    .d(bias_ok),
    .q(bias_ok_sync)
  );

  synchroniser tick_sync (
    .clk(clk_logic),
    .rst_n(reset_n),
    .d(ref_tick),
    .q(ref_tick_sync)
  );

  synchroniser enable_sync (
    .clk(clk_logic),
    .rst_n(reset_n),
    .d(out_en),
    .q(out_en_sync)
  );

  // ref_tick edges, for the band search
  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n) begin
      ref_tick_last <= 1'b0;
      ticks <= '0;
    end else begin
      ref_tick_last <= ref_tick_sync;
      if (ref_tick_sync && !ref_tick_last)
        ticks <= ticks + 1'b1;
    end
  end

  refloss refloss (
    .clk(clk_logic),
    .rst_n(reset_n),
    .ref_missing(ref_missing),
    .lost(ref_lost)
  );

  sequencer #(
    .BIAS_WAIT_CYCLES(BIAS_WAIT_CYCLES)
  ) sequencer (
    .clk(clk_logic),
    .rst_n(reset_n),
    .bias_ok(bias_ok_sync),
    .ref_missing(ref_missing),
    .ref_lost(ref_lost),
    .band_init(band_init),
    .state(state),
    .hold(hold),
    .load(load),
    .band(band_selected)
  );

  // the raw ref_missing freezes the code one cycle before hold follows
  integrator integrator (
    .clk(clk_logic),
    .rst_n(reset_n),
    .load(load),
    .code_init(code_init),
    .freeze(hold || ref_missing),
    .bb_even(bb_even),
    .bb_odd(bb_odd),
    .ki_track(ki_track),
    .code(dac),
    .acquiring(acquiring)
  );

  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n)
      band <= '0;
    else
      band <= band_override ? band_forced : band_selected;
  end

  // lock detection and band search are not built yet
  assign lock = 1'b0;
  assign cal_fail = 1'b0;

  regs #(
    .KI_TRACK(KI_TRACK)
  ) regs (
    .clk(clk_logic),
    .rst_n(reset_n),
    .reg_req(reg_req),
    .reg_we(reg_we),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_ack(reg_ack),
    .reg_rdata(reg_rdata),
    .lock(lock),
    .ref_lost(ref_lost),
    .cal_fail(cal_fail),
    .acquiring(acquiring),
    .state(state),
    .band(band),
    .code(dac),
    .ticks(ticks),
    .ki_track(ki_track),
    .band_override(band_override),
    .band_forced(band_forced),
    .band_step(band_step)
  );

endmodule
