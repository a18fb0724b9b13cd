module pacholt_cosim #(
  parameter logic [7:0] KI_TRACK = 8'd16,
  parameter int BIAS_WAIT_CYCLES = 64
) (
  // d_cosim takes each vector most significant bit first, so the node
  // lists of the instance follow these tables from the top down
  //
  //   din    signal
  //   22     clk_logic
  //   21     rst_n
  //   20     bias_ok
  //   19     bb_even
  //   18     bb_odd
  //   17     ref_missing
  //   16     ref_tick
  //   15     out_en
  //   14:10  band_init[4:0]
  //   9:0    code_init[9:0]
  //
  //   dout   signal
  //   22:18  band[4:0]
  //   17:8   dac[9:0]
  //   7      hold
  //   6      out_en_sync
  //   5      lock
  //   4      ref_lost
  //   3      cal_fail
  //   2:0    state[2:0]
  input  logic [22:0] din,
  output logic [22:0] dout
);

  logic [4:0] band;
  logic [9:0] dac;
  logic hold;
  logic out_en_sync;
  logic lock;
  logic ref_lost;
  logic cal_fail;
  /* verilator lint_off UNUSEDSIGNAL */
  logic reg_ack;
  logic [7:0] reg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */

  // the register port is left idle because the shim handles vectors of at
  // most 32 bits, so Ki is set through KI_TRACK at build time
  pacholt_logic #(
    .KI_TRACK(KI_TRACK),
    .BIAS_WAIT_CYCLES(BIAS_WAIT_CYCLES)
  ) core (
    .clk_logic(din[22]),
    .rst_n(din[21]),
    .bias_ok(din[20]),
    .bb_even(din[19]),
    .bb_odd(din[18]),
    .ref_missing(din[17]),
    .ref_tick(din[16]),
    .out_en(din[15]),
    .band_init(din[14:10]),
    .code_init(din[9:0]),
    .reg_req(1'b0),
    .reg_we(1'b0),
    .reg_addr(3'd3),
    .reg_wdata(8'd0),
    .band(band),
    .dac(dac),
    .hold(hold),
    .out_en_sync(out_en_sync),
    .lock(lock),
    .ref_lost(ref_lost),
    .cal_fail(cal_fail),
    .reg_ack(reg_ack),
    .reg_rdata(reg_rdata)
  );

  assign dout = {band, dac, hold, out_en_sync, lock, ref_lost, cal_fail, core.state};

endmodule
