module pacholt_logic #(
  parameter logic [7:0] KI_TRACK = 8'd23,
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
  output logic [2:0] state,
  output logic       reg_ack,
  output logic [7:0] reg_rdata
);

  logic reset_n;
  logic bias_ok_sync;
  logic ref_tick_sync;
  logic ref_tick_last;
  logic tick;
  logic search_start;
  logic search_run;
  logic search_take;
  logic search_done;
  logic search_fail;
  logic searching;
  logic [4:0] search_band;
  logic load;
  logic [9:0] load_code;
  logic freeze;
  logic push;
  logic push_up;
  logic catch_up;
  logic acquiring;
  logic direction;
  logic direction_known;
  logic balanced;
  logic one_sided;
  logic still;
  logic rail_high;
  logic rail_low;
  logic [7:0] ki_track;
  logic band_override;
  logic integral_freeze;
  logic [4:0] band_forced;
  logic [7:0] band_step;
  logic [9:0] code_preset;
  logic override_load;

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

  always_ff @(posedge clk_logic or negedge reset_n) begin
    if (!reset_n)
      ref_tick_last <= 1'b0;
    else
      ref_tick_last <= ref_tick_sync;
  end

  assign tick = ref_tick_sync && !ref_tick_last;

  // bb_even, bb_odd and ref_missing are launched on the falling edge of div,
  // half a reference period before this edge, so they are taken as
  // synchronous inputs
  refloss refloss (
    .clk(clk_logic),
    .rst_n(reset_n),
    .ref_missing(ref_missing),
    .lost(ref_lost)
  );

  band_search band_search (
    .clk(clk_logic),
    .rst_n(reset_n),
    .start(search_start),
    .run(search_run),
    .take(search_take),
    .tick(tick),
    .band(search_band),
    .done(search_done),
    .fail(search_fail)
  );

  sequencer #(
    .BIAS_WAIT_CYCLES(BIAS_WAIT_CYCLES)
  ) sequencer (
    .clk(clk_logic),
    .rst_n(reset_n),
    .bias_ok(bias_ok_sync),
    .ref_missing(ref_missing),
    .ref_lost(ref_lost),
    .search_done(search_done),
    .search_fail(search_fail),
    .search_band(search_band),
    .band_override(band_override),
    .override_load(override_load),
    .band_forced(band_forced),
    .code_preset(code_preset),
    .band_step(band_step),
    .integral_freeze(integral_freeze),
    .bb_even(bb_even),
    .bb_odd(bb_odd),
    .acquiring(acquiring),
    .direction(direction),
    .direction_known(direction_known),
    .code(dac),
    .balanced(balanced),
    .one_sided(one_sided),
    .still(still),
    .rail_high(rail_high),
    .rail_low(rail_low),
    .state(state),
    .hold(hold),
    .band(band),
    .load(load),
    .load_code(load_code),
    .freeze(freeze),
    .push(push),
    .push_up(push_up),
    .catch_up(catch_up),
    .search_start(search_start),
    .search_run(search_run),
    .search_take(search_take),
    .searching(searching),
    .lock(lock),
    .cal_fail(cal_fail)
  );

  integrator integrator (
    .clk(clk_logic),
    .rst_n(reset_n),
    .load(load),
    .code_init(load_code),
    .freeze(freeze),
    .bb_even(bb_even),
    .bb_odd(bb_odd),
    .ki_track(ki_track),
    .push(push),
    .push_up(push_up),
    .catch_up(catch_up),
    .code(dac),
    .acquiring(acquiring),
    .direction(direction),
    .direction_known(direction_known)
  );

  lock_detect lock_detect (
    .clk(clk_logic),
    .rst_n(reset_n),
    .clear(hold || ref_missing || load),
    .bb_even(bb_even),
    .bb_odd(bb_odd),
    .code(dac),
    .balanced(balanced),
    .one_sided(one_sided),
    .still(still),
    .rail_high(rail_high),
    .rail_low(rail_low)
  );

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
    .searching(searching),
    .state(state),
    .band(band),
    .code(dac),
    .ki_track(ki_track),
    .band_override(band_override),
    .integral_freeze(integral_freeze),
    .band_forced(band_forced),
    .band_step(band_step),
    .code_preset(code_preset),
    .override_load(override_load)
  );

endmodule
