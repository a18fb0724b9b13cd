`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 12.8;
  localparam int OUTPUT_BITS = 29;
  localparam int TRACK_CYCLES = 400;

  logic clk_logic = 1'b0;
  logic clock_running = 1'b0;
  logic rst_n;
  logic bias_ok;
  logic bb_even;
  logic bb_odd;
  logic ref_missing;
  logic ref_tick;
  logic out_en;
  logic [4:0] band_init;
  logic [9:0] code_init;
  logic reg_req;
  logic reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;

  logic [4:0] band;
  logic [9:0] dac;
  logic hold;
  logic out_en_sync;
  logic lock;
  logic ref_lost;
  logic cal_fail;
  logic reg_ack;
  logic [7:0] reg_rdata;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown_seen = '0;
  int samples = 0;
  int unknowns;

  pacholt_logic dut (.*);

  assign outputs = {band, dac, hold, out_en_sync, lock, ref_lost, cal_fail, reg_ack, reg_rdata};

  always #(PERIOD / 2) if (clock_running) clk_logic = ~clk_logic;

  task automatic sample();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown_seen[i] = 1'b1;
    samples++;
  endtask

  task automatic report_bit(input int index);
    string name;
    if (index >= 24) name = $sformatf("band[%0d]", index - 24);
    else if (index >= 14) name = $sformatf("dac[%0d]", index - 14);
    else if (index == 13) name = "hold";
    else if (index == 12) name = "out_en_sync";
    else if (index == 11) name = "lock";
    else if (index == 10) name = "ref_lost";
    else if (index == 9) name = "cal_fail";
    else if (index == 8) name = "reg_ack";
    else name = $sformatf("reg_rdata[%0d]", index);
    $display("unknown after reset: %s", name);
  endtask

  task automatic register_access(input logic write, input logic [2:0] address, input logic [7:0] data);
    reg_we = write;
    reg_addr = address;
    reg_wdata = data;
    @(negedge clk_logic);
    reg_req = 1'b1;
    while (reg_ack !== 1'b1) begin
      @(negedge clk_logic);
      sample();
    end
    reg_req = 1'b0;
    while (reg_ack !== 1'b0) begin
      @(negedge clk_logic);
      sample();
    end
  endtask

  initial begin
    // every input unknown while reset is asserted with the clock stopped
    {rst_n, bias_ok, bb_even, bb_odd, ref_missing, ref_tick, out_en} = 'x;
    {band_init, code_init, reg_req, reg_we, reg_addr, reg_wdata} = 'x;
    #1 rst_n = 1'b0;
    #2 sample();
    #40 sample();

    // clock running in reset
    clock_running = 1'b1;
    repeat (8) begin
      @(negedge clk_logic);
      sample();
    end

    // inputs settle, then release
    {bias_ok, bb_even, bb_odd, ref_missing, ref_tick, out_en} = 6'b0_10_0_0_0;
    band_init = 5'd17;
    code_init = 10'd700;
    {reg_req, reg_we, reg_addr, reg_wdata} = '0;
    repeat (4) begin
      @(negedge clk_logic);
      sample();
    end
    rst_n = 1'b1;
    repeat (4) begin
      @(negedge clk_logic);
      sample();
    end

    // bias, preset load, acquisition and tracking
    bias_ok = 1'b1;
    out_en = 1'b1;
    for (int cycle = 0; cycle < TRACK_CYCLES; cycle++) begin
      @(negedge clk_logic);
      {bb_even, bb_odd} = 2'(cycle % 3);
      ref_tick = cycle[3];
      sample();
    end

    // reference loss and return
    ref_missing = 1'b1;
    repeat (3) begin
      @(negedge clk_logic);
      sample();
    end
    ref_missing = 1'b0;
    repeat (12) begin
      @(negedge clk_logic);
      sample();
    end

    // registers
    register_access(1'b1, 3'd0, 8'd40);
    for (int address = 0; address < 8; address++)
      register_access(1'b0, 3'(address), 8'd0);

    // asynchronous reset with the clock running
    @(negedge clk_logic);
    #3 rst_n = 1'b0;
    #1 sample();
    repeat (4) begin
      @(negedge clk_logic);
      sample();
    end

    unknowns = 0;
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (unknown_seen[i]) begin
        unknowns++;
        report_bit(i);
      end
    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
