`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 12.8;
  localparam int OUTPUT_BITS = 32;
  localparam int SEARCH_CYCLES = 100;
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
  logic [2:0] state;
  logic reg_ack;
  logic [7:0] reg_rdata;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown_seen = '0;
  int samples = 0;
  int unknowns;
  int failures = 0;

  pacholt_logic dut (.*);

  assign outputs = {band, dac, hold, out_en_sync, lock, ref_lost, cal_fail, state, reg_ack, reg_rdata};

  always #(PERIOD / 2) if (clock_running) clk_logic = ~clk_logic;

  task automatic sample();
    for (int i = 0; i < OUTPUT_BITS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        unknown_seen[i] = 1'b1;
    samples++;
  endtask

  task automatic report_bit(input int index);
    string name;
    if (index >= 27) name = $sformatf("band[%0d]", index - 27);
    else if (index >= 17) name = $sformatf("dac[%0d]", index - 17);
    else if (index == 16) name = "hold";
    else if (index == 15) name = "out_en_sync";
    else if (index == 14) name = "lock";
    else if (index == 13) name = "ref_lost";
    else if (index == 12) name = "cal_fail";
    else if (index >= 9) name = $sformatf("state[%0d]", index - 9);
    else if (index == 8) name = "reg_ack";
    else name = $sformatf("reg_rdata[%0d]", index);
    $display("unknown after reset: %s", name);
  endtask

  // band 16, code 512 and the pump held until the search ends
  task automatic expect_start(input logic [2:0] expected_state, input string where);
    if (band !== 5'd16 || dac !== 10'd512 || hold !== 1'b1 || state !== expected_state
        || lock !== 1'b0 || cal_fail !== 1'b0) begin
      failures++;
      $display("FAIL %s: band %0d code %0d hold %b state %0d lock %b cal_fail %b", where, band, dac,
        hold, state, lock, cal_fail);
    end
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
    {reg_req, reg_we, reg_addr, reg_wdata} = 'x;
    #1 rst_n = 1'b0;
    #2 sample();
    expect_start(3'd0, "reset asserted, clock stopped");
    #40 sample();

    // clock running in reset
    clock_running = 1'b1;
    repeat (8) begin
      @(negedge clk_logic);
      sample();
    end

    // inputs settle, then release
    {bias_ok, bb_even, bb_odd, ref_missing, ref_tick, out_en} = 6'b0_10_0_0_0;
    {reg_req, reg_we, reg_addr, reg_wdata} = '0;
    repeat (4) begin
      @(negedge clk_logic);
      sample();
    end
    expect_start(3'd0, "reset asserted, clock running");
    rst_n = 1'b1;
    repeat (4) begin
      @(negedge clk_logic);
      sample();
    end
    expect_start(3'd0, "reset released");

    // bias wait and the first search step
    bias_ok = 1'b1;
    out_en = 1'b1;
    for (int cycle = 0; cycle < SEARCH_CYCLES; cycle++) begin
      @(negedge clk_logic);
      {bb_even, bb_odd} = 2'(cycle % 3);
      ref_tick = cycle[3];
      sample();
    end
    expect_start(3'd1, "search");

    // override, preset load, acquisition and tracking
    register_access(1'b1, 3'd3, 8'd175);
    register_access(1'b1, 3'd1, 8'h91);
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
    $display("reset_failures = %0d", failures);
    $finish;
  end

endmodule
