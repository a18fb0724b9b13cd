module pacholt_cosim #(
  parameter logic [7:0] KI_TRACK = 8'd23,
  parameter int BIAS_WAIT_CYCLES = 64
) (
  // d_cosim takes each vector most significant bit first, so the node
  // lists of the instance follow these tables from the top down
  //
  //   din    signal            dout   signal
  //   20     clk_logic         31:27  band[4:0]
  //   19     rst_n             26:17  dac[9:0]
  //   18     bias_ok           16     hold
  //   17     bb_even           15     out_en_sync
  //   16     bb_odd            14     lock
  //   15     ref_missing       13     ref_lost
  //   14     ref_tick          12     cal_fail
  //   13     out_en            11:9   state[2:0]
  //   12     reg_req           8      reg_ack
  //   11     reg_we            7:0    reg_rdata[7:0]
  //   10:8   reg_addr[2:0]
  //   7:0    reg_wdata[7:0]
  input  logic [20:0] din,
  output logic [31:0] dout
);

  logic [4:0] band;
  logic [9:0] dac;
  logic hold;
  logic out_en_sync;
  logic lock;
  logic ref_lost;
  logic cal_fail;
  logic [2:0] state;
  logic reg_ack;
  logic [7:0] reg_rdata;

  pacholt_logic #(
    .KI_TRACK(KI_TRACK),
    .BIAS_WAIT_CYCLES(BIAS_WAIT_CYCLES)
  ) core (
    .clk_logic(din[20]),
    .rst_n(din[19]),
    .bias_ok(din[18]),
    .bb_even(din[17]),
    .bb_odd(din[16]),
    .ref_missing(din[15]),
    .ref_tick(din[14]),
    .out_en(din[13]),
    .reg_req(din[12]),
    .reg_we(din[11]),
    .reg_addr(din[10:8]),
    .reg_wdata(din[7:0]),
    .band(band),
    .dac(dac),
    .hold(hold),
    .out_en_sync(out_en_sync),
    .lock(lock),
    .ref_lost(ref_lost),
    .cal_fail(cal_fail),
    .state(state),
    .reg_ack(reg_ack),
    .reg_rdata(reg_rdata)
  );

  assign dout = {band, dac, hold, out_en_sync, lock, ref_lost, cal_fail, state, reg_ack, reg_rdata};

endmodule
