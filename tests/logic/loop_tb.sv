`timescale 1ns / 1fs

module loop_tb;

  // nominal loop
  localparam real REFERENCE_HZ = 156.25e6;
  localparam real LOWEST_REFERENCE_HZ = 152.34e6;
  localparam real BAND_HZ = 23e6;
  localparam real CODE_HZ = 36e3;
  localparam real DAC_POLE_HZ = 10e6;
  localparam real PUMP_HZ_PER_NS = 66.8e6;  // 68 MHz/rad, crossover 2.1 MHz
  localparam real PUMP_CLAMP_HZ = 60e6;  // filter slew limit
  localparam real PUMP_POLE_HZ = 16e6;
  localparam real JITTER_FS = 200.0;  // sampler input, rms, smallest in the budget
  localparam real LARGE_JITTER_FS = 1000.0;
  localparam int MISSING_EDGES = 3;  // div edges without a reference
  localparam int DIVIDE = 32;

  // limits the checks hold
  localparam real LOCK_US = 50.0;
  localparam real RELOCK_US = 2.0;
  localparam real STAGES_US = 2.0;
  localparam real LOCKED_ERROR_PS = 20.0;
  localparam int MESSAGES = 40;

  localparam logic [2:0] WAIT_BIAS = 3'd0;
  localparam logic [2:0] SEARCH = 3'd1;
  localparam logic [2:0] ACQUIRE = 3'd2;
  localparam logic [2:0] TRACK = 3'd3;
  localparam logic [2:0] LOCKED = 3'd4;
  localparam logic [2:0] HOLD = 3'd5;
  localparam logic [2:0] CAL_FAIL = 3'd6;

  localparam logic [2:0] KI = 3'd0;
  localparam logic [2:0] CONTROL = 3'd1;
  localparam logic [2:0] BAND_STEP = 3'd2;
  localparam logic [2:0] PRESET_HIGH = 3'd3;
  localparam logic [2:0] PRESET_LOW = 3'd4;
  localparam logic [2:0] STATUS = 3'd5;
  localparam logic [2:0] BAND = 3'd6;
  localparam logic [2:0] CODE = 3'd7;

  logic clk_logic = 1'b0;
  logic rst_n = 1'b0;
  logic bias_ok = 1'b0;
  logic bb_even = 1'b0;
  logic bb_odd = 1'b0;
  logic ref_missing = 1'b0;
  logic ref_tick = 1'b0;
  logic out_en = 1'b0;
  logic reg_req = 1'b0;
  logic reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;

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

  pacholt_logic dut (.*);

  // model state
  real reference_hz = REFERENCE_HZ;
  real band16_hz = 5.0e9;
  bit reference_on = 1'b1;
  real reference_next = 1.0;
  real rise_next = 0.5;
  real fall_next = 2.0;
  real pfd_start = 0.0;
  real pfd_since = 0.0;
  int pfd_state = 0;
  real pump_on_ns = 0.0;
  real pump_hz = 0.0;
  real dac_code = 512.0;
  real oscillator_hz = 5.0e9;
  real period_ns = 6.4;
  int missing_count = 0;
  bit missing_raw = 1'b0;
  bit missing_forced = 1'b0;
  bit decided = 1'b0;
  bit decision = 1'b0;
  int reference_edges = 0;
  real last_reference = 0.0;
  real largest_error_ps = 0.0;
  int seed = 17;
  real jitter_fs = JITTER_FS;
  bit align = 1'b0;

  // bench state
  string case_name = "none";
  int failures = 0;
  int cases = 0;
  int messages = 0;
  bit watching = 1'b0;
  logic [2:0] last_state = WAIT_BIAS;
  logic [2:0] state_left = WAIT_BIAS;
  logic [9:0] held_code = 10'd512;
  logic [4:0] held_band = 5'd16;
  bit override_written = 1'b0;
  real state_since [7];
  int state_edge [7];
  int state_entries [7];
  int band_steps = 0;
  logic [4:0] last_band = 5'd16;
  logic [9:0] entry_code [7];
  logic [4:0] entry_band [7];

  task automatic fail(input string what);
    failures++;
    if (messages < MESSAGES)
      $display("FAIL %s: %s at %0.3f us", case_name, what, $realtime / 1000.0);
    messages++;
  endtask

  task automatic check(input bit ok, input string what);
    if (!ok)
      fail(what);
  endtask

  function automatic real target_hz();
    return DIVIDE * reference_hz;
  endfunction

  function automatic real band_hz(input int band_index, input real code);
    return band16_hz + (band_index - 16) * BAND_HZ + (code - 512.0) * CODE_HZ;
  endfunction

  // the band that the search must find: the highest whose count is not above 512
  function automatic int expected_band();
    int found = 0;
    for (int index = 0; index < 32; index++)
      if (band_hz(index, 512.0) <= target_hz())
        found = index;
    return found;
  endfunction

  // oscillator so that the target sits at a band and code
  task automatic place_target(input int band_index, input real code);
    band16_hz = target_hz() - (band_index - 16) * BAND_HZ - (code - 512.0) * CODE_HZ;
  endtask

  // phase detector: a tri-state pfd whose on-time drives the proportional
  // path, and a sampler that decides on the same pairs with input jitter
  task automatic pump_close(input real now);
    pump_on_ns += pfd_state * (now - pfd_since);
    pfd_since = now;
  endtask

  task automatic pair(input real error_ns);
    real noisy_fs;
    noisy_fs = error_ns * 1.0e6 + $dist_normal(seed, 0, int'(jitter_fs)) * 1.0;
    decision = noisy_fs > 0.0;
    decided = 1'b1;
    if (error_ns * 1000.0 > largest_error_ps)
      largest_error_ps = error_ns * 1000.0;
    if (-error_ns * 1000.0 > largest_error_ps)
      largest_error_ps = -error_ns * 1000.0;
  endtask

  task automatic reference_edge(input real now);
    reference_edges++;
    last_reference = now;
    if (reference_edges % 8 == 0)
      ref_tick = ~ref_tick;
    missing_count = 0;
    missing_raw = 1'b0;
    pump_close(now);
    if (pfd_state < 0) begin
      pair(pfd_start - now);
      pfd_state = 0;
    end else if (pfd_state == 0) begin
      pfd_state = 1;
      pfd_start = now;
    end
  endtask

  task automatic divider_rise(input real now);
    real target;

    // a case starts from the same phase of reference, tick and div
    if (align && reference_on) begin
      reference_next = now + 1.0;
      reference_edges = 0;
      ref_tick = 1'b0;
      pfd_state = 0;
      pfd_since = now;
      pump_on_ns = 0.0;
      missing_count = 0;
      missing_raw = 1'b0;
      decided = 1'b0;
      align = 1'b0;
    end
    pump_close(now);
    if (pfd_state > 0) begin
      pair(now - pfd_start);
      pfd_state = 0;
    end else if (pfd_state == 0) begin
      pfd_state = -1;
      pfd_start = now;
    end
    if (missing_count < MISSING_EDGES)
      missing_count++;
    if (missing_count >= MISSING_EDGES)
      missing_raw = 1'b1;

    // proportional path, its pump cut by the raw flag or the logic's hold
    target = PUMP_HZ_PER_NS * pump_on_ns;
    if (hold === 1'b1 || missing_raw)
      target = 0.0;
    if (target > PUMP_CLAMP_HZ)
      target = PUMP_CLAMP_HZ;
    if (target < -PUMP_CLAMP_HZ)
      target = -PUMP_CLAMP_HZ;
    pump_hz += (target - pump_hz) * (1.0 - $exp(-2.0 * 3.14159265 * PUMP_POLE_HZ * period_ns * 1.0e-9));
    pump_on_ns = 0.0;

    // dac, bank and oscillator
    if (!$isunknown(dac))
      dac_code += (dac - dac_code) * (1.0 - $exp(-2.0 * 3.14159265 * DAC_POLE_HZ * period_ns * 1.0e-9));
    oscillator_hz = band_hz($isunknown(band) ? 16 : int'(band), dac_code) + pump_hz;
    period_ns = DIVIDE * 1.0e9 / oscillator_hz;
    rise_next = now + period_ns;
    fall_next = now + period_ns / 2.0;
    clk_logic = ~clk_logic;
  endtask

  // the pairing flops load on the falling edge of div, even while clk_logic
  // is low and odd while it is high
  task automatic divider_fall();
    logic value;
    value = decided ? decision : pfd_state > 0;
    decided = 1'b0;
    if (clk_logic)
      bb_odd = value;
    else
      bb_even = value;
    ref_missing = missing_raw || missing_forced;
  endtask

  initial begin : model
    int next_event;
    real next_time;
    forever begin
      next_event = 0;
      next_time = rise_next;
      if (fall_next < next_time) begin
        next_event = 1;
        next_time = fall_next;
      end
      if (reference_on && reference_next < next_time) begin
        next_event = 2;
        next_time = reference_next;
      end
      if (next_time > $realtime)
        #(next_time - $realtime);
      case (next_event)
        0: divider_rise(next_time);
        1: begin
          divider_fall();
          fall_next = rise_next + 1.0e6;
        end
        default: begin
          reference_edge(next_time);
          reference_next = next_time + 1.0e9 / reference_hz;
        end
      endcase
    end
  end

  // reference control
  task automatic reference_stop();
    reference_on = 1'b0;
  endtask

  // restarts after whole periods plus a fraction of a period from the last edge
  task automatic reference_start(input real periods);
    reference_next = last_reference + periods * 1.0e9 / reference_hz;
    while (reference_next < $realtime + 10.0)
      reference_next += 1.0e9 / reference_hz;
    reference_on = 1'b1;
  endtask

  // a loss that the logic first takes at a chosen clk_logic edge, counted from the reset release:
  // the flag is forced from the fall before that edge and the reference stops with it. the count
  // is read on negative edges only, because its own process races the waits on positive ones
  int release_edges = 0;

  always @(posedge clk_logic)
    release_edges++;

  task automatic loss_at_edge(input int edge_index, input int cycles);
    while (release_edges < edge_index - 1)
      @(negedge clk_logic);
    missing_forced = 1'b1;
    reference_stop();
    repeat (cycles) @(negedge clk_logic);
    missing_forced = 1'b0;
    reference_start(0.0);
  endtask

  // the code must not move at the edge that first takes ref_missing
  bit missing_taken = 1'b0;
  bit loss_edge = 1'b0;
  logic [9:0] code_at_loss = 10'd512;
  int quiet_edges = 0;

  always @(posedge clk_logic) begin
    loss_edge = watching && rst_n && ref_missing && !missing_taken;
    if (loss_edge)
      code_at_loss = dac;
    missing_taken = ref_missing;
    quiet_edges = ref_missing ? 0 : quiet_edges + 1;
  end

  // ref_lost clears at the eighth edge that sees ref_missing low
  logic last_lost = 1'b0;

  always @(negedge clk_logic) begin
    if (watching && rst_n) begin
      if (last_lost && !ref_lost && quiet_edges != 8)
        fail($sformatf("ref_lost cleared after %0d quiet edges", quiet_edges));
      if (ref_lost && quiet_edges > 8)
        fail($sformatf("ref_lost still set after %0d quiet edges", quiet_edges));
    end
    last_lost = ref_lost;
  end

  // monitor, half a cycle after each logic edge
  always @(negedge clk_logic) begin
    if (watching && rst_n) begin
      if ($isunknown({band, dac, hold, out_en_sync, lock, ref_lost, cal_fail, state, reg_ack, reg_rdata}))
        fail("unknown output");
      if (loss_edge && dac !== code_at_loss)
        fail($sformatf("code moved from %0d to %0d at the edge that took ref_missing", code_at_loss, dac));

      if (band !== last_band && (last_state == ACQUIRE || last_state == TRACK || last_state == LOCKED))
        band_steps++;
      last_band = band;

      if (state != last_state) begin
        if (state == HOLD) begin
          state_left = last_state;
          held_code = dac;
          held_band = band;
        end
        if (last_state == SEARCH && (state == TRACK || state == LOCKED))
          fail("search to track without acquisition");
        if (last_state == HOLD && !override_written) begin
          if (state == SEARCH && !(state_left == WAIT_BIAS || state_left == SEARCH))
            fail($sformatf("hold from state %0d returned to the search", state_left));
          if (state == ACQUIRE && state_left != ACQUIRE)
            fail($sformatf("hold from state %0d returned to acquisition", state_left));
          if (state == TRACK && !(state_left == TRACK || state_left == LOCKED))
            fail($sformatf("hold from state %0d returned to track", state_left));
          if (state == CAL_FAIL && state_left != CAL_FAIL)
            fail($sformatf("hold from state %0d returned to calibration failure", state_left));
        end
        if (state == ACQUIRE)
          override_written = 1'b0;
        state_since[state] = $realtime;
        state_entries[state]++;
        state_edge[state] = release_edges;
        entry_code[state] = dac;
        entry_band[state] = band;
        last_state = state;
      end

      if ((state == WAIT_BIAS || state == SEARCH) && (hold !== 1'b1 || dac !== 10'd512))
        fail($sformatf("state %0d with hold %b and code %0d", state, hold, dac));
      if (state == HOLD && (hold !== 1'b1 || dac !== held_code || band !== held_band))
        fail($sformatf("hold with pump %b, code %0d from %0d, band %0d from %0d", hold, dac, held_code,
          band, held_band));
      if (lock !== (state == LOCKED))
        fail("lock output against state");
      if (state == CAL_FAIL && cal_fail !== 1'b1)
        fail("cal_fail low in calibration failure");
    end
  end

  // register port
  task automatic register_access(input logic write, input logic [2:0] address, input logic [7:0] data,
      output logic [7:0] value);
    @(negedge clk_logic);
    reg_we = write;
    reg_addr = address;
    reg_wdata = data;
    @(negedge clk_logic);
    reg_req = 1'b1;
    repeat (40) begin
      @(negedge clk_logic);
      if (reg_ack === 1'b1)
        break;
    end
    check(reg_ack === 1'b1, $sformatf("no acknowledge of register %0d", address));
    value = reg_rdata;
    reg_req = 1'b0;
    repeat (40) begin
      @(negedge clk_logic);
      if (reg_ack === 1'b0)
        break;
    end
    check(reg_ack === 1'b0, $sformatf("acknowledge of register %0d stuck", address));
    @(negedge clk_logic);
  endtask

  task automatic write_register(input logic [2:0] address, input logic [7:0] data);
    logic [7:0] ignored;
    if (address == CONTROL && data[7])
      override_written = 1'b1;
    register_access(1'b1, address, data, ignored);
  endtask

  task automatic read_register(input logic [2:0] address, output logic [7:0] value);
    register_access(1'b0, address, 8'd0, value);
  endtask

  task automatic expect_register(input logic [2:0] address, input logic [7:0] expected, input logic [7:0] mask);
    logic [7:0] value;
    read_register(address, value);
    check((value & mask) === (expected & mask), $sformatf("register %0d read %0h expected %0h (mask %0h)",
      address, value, expected, mask));
  endtask

  task automatic preset(input int band_index, input int code);
    write_register(PRESET_HIGH, 8'(code >> 2));
    write_register(PRESET_LOW, 8'(code & 3));
    write_register(CONTROL, 8'h80 | 8'(band_index));
  endtask

  // waits
  task automatic wait_us(input real us);
    #(us * 1000.0);
  endtask

  task automatic wait_state(input logic [2:0] wanted, input real us, input string what, output bit reached);
    real deadline;
    deadline = $realtime + us * 1000.0;
    while (state !== wanted && $realtime < deadline)
      @(negedge clk_logic);
    reached = state === wanted;
    check(reached, $sformatf("%s: state %0d not reached within %0.2f us (state %0d)", what, wanted, us, state));
  endtask

  // phase error of every pair stays small while the state stays locked
  task automatic expect_locked(input real us, input string what);
    real deadline;
    bit left;
    largest_error_ps = 0.0;
    deadline = $realtime + us * 1000.0;
    left = 1'b0;
    while ($realtime < deadline) begin
      @(negedge clk_logic);
      if (state !== LOCKED)
        left = 1'b1;
    end
    check(!left, $sformatf("%s: lock lost", what));
    check(largest_error_ps < LOCKED_ERROR_PS, $sformatf("%s: phase error %0.1f ps in lock", what,
      largest_error_ps));
  endtask

  // acquisition: the slew until the code first arrives, then the Ki stages
  task automatic acquisition_times(input int code, output real slew_us, output real stages_us);
    real deadline;
    bit reached;
    deadline = $realtime + 10000.0;
    while (state === ACQUIRE && (dac > code + 2 || dac + 2 < code) && $realtime < deadline)
      @(negedge clk_logic);
    slew_us = ($realtime - state_since[ACQUIRE]) / 1000.0;
    wait_state(TRACK, 2.0 * STAGES_US, "acquisition stages", reached);
    stages_us = (state_since[TRACK] - state_since[ACQUIRE]) / 1000.0 - slew_us;
    check(stages_us <= STAGES_US, $sformatf("Ki stages took %0.2f us", stages_us));
    $display("%s: slew %0.2f us, Ki stages %0.2f us", case_name, slew_us, stages_us);
  endtask

  // a new case from reset
  task automatic start_case(input string name, input real reference, input bit reference_present);
    case_name = name;
    cases++;
    watching = 1'b0;
    rst_n = 1'b0;
    bias_ok = 1'b0;
    out_en = 1'b0;
    reg_req = 1'b0;
    override_written = 1'b0;
    reference_hz = reference;
    jitter_fs = JITTER_FS;
    seed = 17 + cases;
    if (reference_present && !reference_on)
      reference_start(0.0);
    if (!reference_present)
      reference_stop();
    pump_hz = 0.0;
    dac_code = 512.0;
    align = 1'b1;
    repeat (20) @(negedge clk_logic);
    for (int index = 0; index < 7; index++) begin
      state_since[index] = 0.0;
      state_entries[index] = 0;
    end
    last_state = WAIT_BIAS;
    last_band = 5'd16;
    band_steps = 0;
    state_left = WAIT_BIAS;
    held_code = 10'd512;
    held_band = 5'd16;
    watching = 1'b1;
    release_edges = 0;
    rst_n = 1'b1;
    repeat (4) @(negedge clk_logic);
    check(band === 5'd16 && dac === 10'd512 && hold === 1'b1 && state === WAIT_BIAS,
      $sformatf("after reset band %0d code %0d hold %b state %0d", band, dac, hold, state));
    bias_ok = 1'b1;
    out_en = 1'b1;
  endtask

  // cases

  task automatic lock_from_reset(input real reference, input int band_index, input int code, input real jitter);
    bit reached;
    real release_time;
    real bias_time;
    real us;
    real slew_us;
    real stages_us;
    start_case($sformatf("lock from reset at %0.2f MHz, %0.1f ps of sampler jitter", reference / 1.0e6,
      jitter / 1000.0), reference, 1'b1);
    jitter_fs = jitter;
    place_target(band_index, code);
    bias_time = $realtime;
    release_time = $realtime;
    wait_state(SEARCH, 3.0, "bias wait", reached);
    check($realtime - bias_time >= 64 * 12.0, $sformatf("bias wait of %0.1f ns",
      $realtime - bias_time));
    wait_state(ACQUIRE, LOCK_US, "search", reached);
    check(band === 5'(expected_band()), $sformatf("search found band %0d, expected %0d", band,
      expected_band()));
    check(state_entries[HOLD] == 0 && state_entries[CAL_FAIL] == 0, "hold or failure in a clean search");
    $display("%s: search %0.2f us", case_name, (state_since[ACQUIRE] - state_since[SEARCH]) / 1000.0);
    acquisition_times(code, slew_us, stages_us);
    wait_state(LOCKED, LOCK_US, "lock", reached);
    us = (state_since[LOCKED] - release_time) / 1000.0;
    $display("%s: lock %0.2f us from reset release", case_name, us);
    check(us <= LOCK_US, $sformatf("lock after %0.2f us", us));
    expect_locked(3.0, "after lock");
    check(dac > code - 8 && dac < code + 8, $sformatf("code %0d in lock, target %0d", dac, code));
    check(cal_fail === 1'b0, "cal_fail in lock");
  endtask

  // the target sits 4 MHz below band 13, where a count of 512 or 513 is a
  // matter of the tick's phase, and band 12 needs code 1040, past the rail,
  // so from this phase the search ends in band 12 and a band step follows
  task automatic lock_with_band_step();
    bit reached;
    real release_time;
    real us;
    start_case("lock from reset near a band edge at the lowest reference", LOWEST_REFERENCE_HZ, 1'b1);
    band16_hz = target_hz() + 3 * BAND_HZ + 4.0e6;
    release_time = $realtime;
    wait_state(ACQUIRE, LOCK_US, "search", reached);
    check(band === 5'd12 || band === 5'd13, $sformatf("search found band %0d, expected 12 or 13", band));
    wait_state(LOCKED, LOCK_US, "lock", reached);
    us = (state_since[LOCKED] - release_time) / 1000.0;
    $display("%s: search ended in band %0d, %0d band steps, lock %0.2f us from reset release", case_name,
      entry_band[ACQUIRE], band_steps, us);
    check(us <= LOCK_US, $sformatf("lock after %0.2f us", us));
    check(band === 5'd13 && dac > 393 && dac < 409, $sformatf("locked in band %0d at code %0d, expected 13 and 401",
      band, dac));
    check(entry_band[ACQUIRE] === 5'd12, "search ended in band 13, so no band step was needed");
    check(band_steps == (entry_band[ACQUIRE] == 5'd12 ? 1 : 0), $sformatf("%0d band steps from band %0d",
      band_steps, entry_band[ACQUIRE]));
    expect_locked(2.0, "after lock");
  endtask

  task automatic reference_absent_at_release();
    bit reached;
    real arrival;
    start_case("reference absent at reset release", REFERENCE_HZ, 1'b0);
    place_target(21, 831);
    wait_state(HOLD, 3.0, "hold without a reference", reached);
    check(ref_lost === 1'b1, "ref_lost low without a reference");
    wait_us(4.0);
    check(state === HOLD && band === 5'd16 && dac === 10'd512 && hold === 1'b1,
      $sformatf("waiting for the reference: state %0d band %0d code %0d", state, band, dac));
    reference_start(0.0);
    arrival = $realtime;
    wait_state(SEARCH, 1.0, "search once the reference arrives", reached);
    wait_state(ACQUIRE, LOCK_US, "search", reached);
    check(band === 5'(expected_band()), $sformatf("search found band %0d, expected %0d", band,
      expected_band()));
    wait_state(LOCKED, 10.0, "lock", reached);
    check($realtime - arrival <= LOCK_US * 1000.0, "lock too late after the reference arrived");
    expect_locked(2.0, "after lock");
  endtask

  task automatic reference_lost_in_search();
    bit reached;
    real returned;
    start_case("reference lost during the search", REFERENCE_HZ, 1'b1);
    place_target(21, 831);
    wait_state(SEARCH, 3.0, "bias wait", reached);

    // gap in the window of the third step (band 20)
    while (band !== 5'd20 && state === SEARCH)
      @(negedge clk_logic);
    wait_us(3.0);
    check(state === SEARCH && band === 5'd20, $sformatf("third step not reached: state %0d band %0d",
      state, band));
    reference_stop();
    wait_us(0.3);
    check(state === HOLD && ref_lost === 1'b1 && band === 5'd20 && dac === 10'd512,
      $sformatf("reference gap in search: state %0d ref_lost %b band %0d code %0d", state, ref_lost,
      band, dac));
    reference_start(0.0);
    returned = $realtime;
    wait_state(SEARCH, 1.0, "return to the search", reached);
    while (band === 5'd20 && state === SEARCH)
      @(negedge clk_logic);
    check($realtime - returned >= 1024.0 * 1.0e9 / reference_hz, $sformatf(
      "step left %0.2f us after the return, so it was not repeated", ($realtime - returned) / 1000.0));
    wait_state(ACQUIRE, LOCK_US, "search", reached);
    check(band === 5'(expected_band()), $sformatf("search found band %0d, expected %0d", band,
      expected_band()));
    wait_state(LOCKED, 10.0, "lock", reached);
    expect_locked(2.0, "after lock");
  endtask

  task automatic reference_lost_in_acquisition();
    bit reached;
    logic [9:0] code_before;
    logic [1:0] stage_before;
    logic [9:0] code_returned;
    logic [9:0] code_lowest;
    start_case("reference lost during acquisition", REFERENCE_HZ, 1'b1);
    place_target(21, 831);
    wait_state(ACQUIRE, LOCK_US, "search", reached);
    wait_us(0.5);
    check(state === ACQUIRE, "acquisition over before the gap");
    reference_stop();
    wait_us(0.05);
    code_before = dac;
    stage_before = dut.integrator.stage;
    wait_us(0.2);
    check(state === HOLD && dac === code_before, $sformatf("gap in acquisition: state %0d code %0d from %0d",
      state, dac, code_before));
    reference_start(0.0);
    wait_state(ACQUIRE, 1.0, "return to acquisition", reached);
    check(dut.integrator.stage === stage_before && dut.integrator.acquiring === 1'b1,
      "acquisition stage changed by the gap");
    code_returned = dac;
    code_lowest = dac;
    repeat (120) begin
      @(negedge clk_logic);
      if (dac < code_lowest)
        code_lowest = dac;
    end
    check(dac >= code_returned + 60, $sformatf(
      "code moved from %0d to %0d in 120 cycles after the return, slower than acquisition", code_returned, dac));
    check(code_lowest + 4 >= code_returned, $sformatf("code fell from %0d to %0d during the pull-in",
      code_returned, code_lowest));
    wait_state(LOCKED, 8.0, "lock", reached);
    check(dac > 823 && dac < 839, $sformatf("code %0d in lock, target 831", dac));
    expect_locked(2.0, "after lock");
  endtask

  // the return to track, then lock within RELOCK_US of the reference's return
  task automatic relock_after(input real returned, input string label, output real us);
    bit reached;
    wait_state(TRACK, 1.0, $sformatf("%s return", label), reached);
    wait_state(LOCKED, 2.0 * RELOCK_US, $sformatf("%s relock", label), reached);
    us = (state_since[LOCKED] - returned) / 1000.0;
    check(us <= RELOCK_US, $sformatf("%s relock after %0.2f us", label, us));
  endtask

  task automatic loss_in_track();
    bit reached;
    real worst;
    real us;
    start_case("loss and return in track at 16 phases", REFERENCE_HZ, 1'b1);
    place_target(21, 700);
    preset(21, 700);
    wait_state(LOCKED, 10.0, "lock", reached);
    worst = 0.0;
    for (int phase = 0; phase < 16; phase++) begin
      wait_us(0.5);
      check(state === LOCKED, $sformatf("phase %0d/16: not locked before the loss", phase));
      reference_stop();
      wait_us(0.4);
      check(state === HOLD && hold === 1'b1 && ref_lost === 1'b1, $sformatf("phase %0d/16: state %0d",
        phase, state));
      reference_start(70.0 + phase / 16.0);
      relock_after($realtime, $sformatf("phase %0d/16", phase), us);
      $display("%s: phase %0d/16 relock %0.2f us", case_name, phase, us);
      if (us > worst)
        worst = us;
    end
    check(state_entries[SEARCH] == 0, "search after a loss in track");
    check(band_steps == 0, "band step after a loss in track");
    check(state_entries[ACQUIRE] == 1, "acquisition after a loss in track");
    $display("%s: worst relock %0.2f us", case_name, worst);
    expect_locked(1.0, "after the last return");
  endtask

  // The target moves by one code while the reference is away, so the held code
  // returns one code off, at 15/16 of a period, the slowest return of the
  // 16-phase case. Lock must wait for the code to reach the new target.
  task automatic residue_at_worst_phase();
    bit reached;
    real us;
    int target;
    start_case("return in track with a one-code residue at the worst return phase", REFERENCE_HZ, 1'b1);
    place_target(21, 700);
    preset(21, 700);
    wait_state(LOCKED, 10.0, "lock", reached);
    target = 700;
    for (int side = 0; side < 2; side++) begin
      wait_us(1.0);
      check(state === LOCKED, $sformatf("residue %0d: not locked before the loss", side == 0 ? 1 : -1));
      reference_stop();
      wait_us(0.4);
      reference_hz += (side == 0 ? 1.0 : -1.0) * CODE_HZ / DIVIDE;
      target += side == 0 ? 1 : -1;
      check(state === HOLD && dac !== 10'(target), $sformatf("residue %0d: state %0d code %0d in hold",
        side == 0 ? 1 : -1, state, dac));
      reference_start(70.0 + 15.0 / 16.0);
      relock_after($realtime, $sformatf("residue %0d:", side == 0 ? 1 : -1), us);
      check(dac + 2 >= target && dac <= target + 2, $sformatf("residue %0d: code %0d at lock, target %0d",
        side == 0 ? 1 : -1, dac, target));
      $display("%s: residue %0d code, relock %0.2f us, code %0d at lock", case_name, side == 0 ? 1 : -1, us, dac);
      expect_locked(1.0, "after the return");
    end
    check(state_entries[SEARCH] == 0 && band_steps == 0 && state_entries[ACQUIRE] == 1,
      "search, band step or acquisition after a return in track");
  endtask

  // a phase step without a loss: pull-in, then the integral path's recovery
  task automatic phase_step_in_lock();
    bit reached;
    real stepped;
    start_case("reference phase step in lock", REFERENCE_HZ, 1'b1);
    place_target(21, 700);
    preset(21, 700);
    wait_state(LOCKED, 10.0, "lock", reached);
    wait_us(1.0);
    for (int step = 0; step < 2; step++) begin
      reference_next += (step == 0 ? 0.4 : 0.45) * 1.0e9 / reference_hz;
      stepped = $realtime;
      wait_us(1.5);
      wait_state(LOCKED, 10.0, "lock after the step", reached);
      $display("%s: step of %0.2f periods, %0d losses of lock so far, locked from %0.2f us after the step",
        case_name, step == 0 ? 0.4 : 0.45, state_entries[TRACK] - 1,
        (state_since[LOCKED] > stepped ? state_since[LOCKED] - stepped : 0.0) / 1000.0);
      expect_locked(2.0, "after the step");
    end
    check(state_entries[HOLD] == 0 && state_entries[SEARCH] == 0 && band_steps == 0,
      "hold, search or band step after a phase step");
  endtask

  // BAND_STEP counts four codes a unit, and a write outside 8 to 240 reads back as the bound the
  // logic uses
  task automatic band_step_in_track(input logic [7:0] written, input logic [7:0] used);
    bit reached;
    logic [9:0] code_before;
    start_case($sformatf("band step in track, BAND_STEP written %0d", written), REFERENCE_HZ, 1'b1);
    place_target(21, 831);
    preset(21, 831);
    wait_state(LOCKED, 10.0, "lock", reached);
    write_register(CONTROL, 8'd21);
    write_register(KI, 8'd255);
    write_register(BAND_STEP, written);
    expect_register(KI, 8'd255, 8'hff);
    expect_register(BAND_STEP, used, 8'hff);
    check(state === LOCKED && band === 5'd21, "clearing the override moved the loop");

    // the reference moves the target to code 1100 of band 21
    override_written = 1'b0;
    reference_hz += 269 * CODE_HZ / DIVIDE;
    code_before = dac;
    while (band === 5'd21 && $realtime < state_since[LOCKED] + 40000.0) begin
      code_before = dac;
      @(negedge clk_logic);
    end
    check(band === 5'd22, $sformatf("band %0d after the code reached the rail", band));
    check(code_before >= 10'd992, $sformatf("band stepped at code %0d", code_before));
    check(dac === code_before - 10'(4 * used), $sformatf("code %0d after the band step from %0d", dac,
      code_before));
    $display("%s: band %0d to %0d at code %0d, code then %0d", case_name, 21, band, code_before, dac);
    check(state === ACQUIRE, $sformatf("state %0d after the band step", state));
    wait_state(LOCKED, 10.0, "relock in the next band", reached);
    check(dac > 451 && dac < 471, $sformatf("code %0d in lock, target 461", dac));
    check(band_steps == 1, $sformatf("%0d band steps", band_steps));
    $display("%s: locked in band %0d at code %0d", case_name, band, dac);
    check(cal_fail === 1'b0, "cal_fail after a band step");
    expect_locked(2.0, "after the band step");
  endtask

  task automatic registers();
    bit reached;
    logic [7:0] value;
    logic [9:0] code_seen;
    start_case("register writes and reads", REFERENCE_HZ, 1'b1);
    place_target(21, 831);
    bias_ok = 1'b0;

    // reset values
    expect_register(KI, 8'd23, 8'hff);
    expect_register(CONTROL, 8'h00, 8'hff);
    expect_register(BAND_STEP, 8'd160, 8'hff);
    expect_register(PRESET_HIGH, 8'd128, 8'hff);
    expect_register(PRESET_LOW, 8'd0, 8'hff);
    expect_register(STATUS, {1'b0, 1'b0, 1'b0, 1'b0, 1'b0, WAIT_BIAS}, 8'hff);
    expect_register(BAND, 8'd16, 8'hff);
    expect_register(CODE, 8'd128, 8'hff);

    // override with preset during the bias wait skips the search
    preset(21, 701);
    expect_register(CONTROL, 8'h95, 8'hff);
    expect_register(PRESET_LOW, 8'd1, 8'hff);
    check(state === WAIT_BIAS, "bias wait over without bias_ok");
    bias_ok = 1'b1;
    wait_state(ACQUIRE, 3.0, "acquisition from the preset", reached);
    check(band === 5'd21 && dac === 10'd701 && hold === 1'b0, $sformatf(
      "preset loaded band %0d code %0d hold %b", band, dac, hold));
    wait_state(LOCKED, 6.0, "lock from the preset", reached);
    check(state_entries[SEARCH] == 0, "search despite the override");
    expect_register(STATUS, {1'b1, 1'b0, 1'b0, 1'b0, 1'b0, LOCKED}, 8'hff);
    code_seen = dac;
    read_register(CODE, value);
    check(value === code_seen[9:2] || value === 8'(dac >> 2), $sformatf("CODE read %0d, code %0d", value,
      dac));
    read_register(BAND, value);
    check(value[4:0] === 5'd21, $sformatf("BAND read %0h", value));

    // integral freeze holds the code while the pump stays live, and ends the lock
    write_register(KI, 8'd255);
    write_register(CONTROL, 8'hc0 | 8'd21);
    check(state === TRACK && lock === 1'b0, $sformatf("state %0d lock %b after the freeze", state, lock));
    code_seen = dac;
    reference_hz += 55 * CODE_HZ / DIVIDE;
    repeat (400) begin
      @(negedge clk_logic);
      if (dac !== code_seen || hold !== 1'b0)
        break;
    end
    check(dac === code_seen && hold === 1'b0, $sformatf("under the freeze code %0d from %0d, hold %b", dac,
      code_seen, hold));
    largest_error_ps = 0.0;
    wait_us(1.0);
    check(largest_error_ps < 100.0, $sformatf("phase error %0.1f ps under the freeze", largest_error_ps));
    check(state === TRACK && state_entries[LOCKED] == 1, $sformatf(
      "under the freeze state %0d, %0d entries to lock", state, state_entries[LOCKED]));
    write_register(CONTROL, 8'h80 | 8'd21);
    wait_us(6.0);
    check(dac >= code_seen + 30, $sformatf("code %0d from %0d after the freeze", dac, code_seen));
    wait_state(LOCKED, 10.0, "lock after the freeze", reached);

    // override during the search abandons it
    start_case("override during the search", REFERENCE_HZ, 1'b1);
    place_target(21, 831);
    wait_state(SEARCH, 3.0, "bias wait", reached);
    wait_us(8.0);
    check(state === SEARCH, "search over early");
    preset(21, 600);
    wait_state(ACQUIRE, 1.0, "acquisition from the preset", reached);
    check(entry_band[ACQUIRE] === 5'd21 && entry_code[ACQUIRE] === 10'd600, $sformatf(
      "preset loaded band %0d code %0d", entry_band[ACQUIRE], entry_code[ACQUIRE]));
    expect_register(STATUS, {1'b0, 1'b0, 1'b0, 1'b1, 1'b0, ACQUIRE}, 8'hff);
    wait_state(LOCKED, 8.0, "lock from the preset", reached);
    check(state_entries[SEARCH] == 1, "search resumed after the override");
  endtask

  task automatic calibration_fails_in_search();
    bit reached;
    logic [7:0] value;
    start_case("calibration failure, target beyond the bands", REFERENCE_HZ, 1'b1);
    band16_hz = target_hz() - 15 * BAND_HZ - 200.0e6;
    wait_state(CAL_FAIL, LOCK_US, "calibration failure", reached);
    check(cal_fail === 1'b1 && band === 5'd31, $sformatf("cal_fail %b band %0d", cal_fail, band));
    check(state_entries[ACQUIRE] == 0 && state_entries[LOCKED] == 0, "acquired or locked");
    read_register(STATUS, value);
    check(value[5] === 1'b1 && value[2:0] === CAL_FAIL && value[7] === 1'b0, $sformatf("STATUS %0h", value));
    wait_us(2.0);
    check(state === CAL_FAIL && cal_fail === 1'b1, "calibration failure not held");

    // nothing stuck: the override leaves the failure and reset clears it
    preset(31, 512);
    wait_state(ACQUIRE, 1.0, "override after the failure", reached);
    check(cal_fail === 1'b0 && band === 5'd31, $sformatf("after the override cal_fail %b band %0d",
      cal_fail, band));
    rst_n = 1'b0;
    repeat (3) @(negedge clk_logic);
    check(state === WAIT_BIAS && cal_fail === 1'b0 && band === 5'd16 && dac === 10'd512,
      "reset after the failure");
  endtask

  task automatic calibration_fails_at_rail();
    bit reached;
    start_case("calibration failure, code at the rail in band 31", REFERENCE_HZ, 1'b1);
    band16_hz = target_hz() - 15 * BAND_HZ - 30.0e6;
    wait_state(ACQUIRE, LOCK_US, "search", reached);
    check(band === 5'd31, $sformatf("search found band %0d, expected 31", band));
    wait_state(CAL_FAIL, 30.0, "calibration failure at the rail", reached);
    check(cal_fail === 1'b1 && band === 5'd31 && dac >= 10'd992, $sformatf("cal_fail %b band %0d code %0d",
      cal_fail, band, dac));
    check(state_entries[LOCKED] == 0, "locked beyond the bands");
    wait_us(1.0);
    check(state === CAL_FAIL && hold === 1'b0, "calibration failure not held with the pump live");
    expect_register(STATUS, {1'b0, 1'b0, 1'b1, 1'b0, 1'b0, CAL_FAIL}, 8'he7);
  endtask

  // Every trial is too fast, so band 0 gets a window of its own. Its count
  // decides between a lock in band 0 and a calibration failure.
  task automatic bottom_band(input real above_hz, input bit fails);
    bit reached;
    start_case($sformatf("band 0 %0.0f MHz above the target", above_hz / 1.0e6), REFERENCE_HZ, 1'b1);
    band16_hz = target_hz() + 16 * BAND_HZ + above_hz;
    if (fails) begin
      wait_state(CAL_FAIL, LOCK_US, "calibration failure", reached);
      check(cal_fail === 1'b1 && band === 5'd0, $sformatf("cal_fail %b band %0d", cal_fail, band));
      check(state_entries[SEARCH] == 1 && state_since[CAL_FAIL] - state_since[SEARCH] > 5.5 * 7000.0,
        "band 0 not measured before the failure");
      check(state_entries[LOCKED] == 0, "locked below the bands");
    end else begin
      wait_state(ACQUIRE, LOCK_US, "search", reached);
      check(band === 5'd0 && state_since[ACQUIRE] - state_since[SEARCH] > 5.5 * 7000.0, $sformatf(
        "search ended in band %0d after %0.2f us", band, (state_since[ACQUIRE] - state_since[SEARCH]) / 1000.0));
      wait_state(LOCKED, 10.0, "lock in band 0", reached);
      check(dac > 364 && dac < 380, $sformatf("code %0d in lock, target 372", dac));
      check(cal_fail === 1'b0, "cal_fail in band 0");
    end
  endtask

  task automatic acquisition_budget();
    bit reached;
    real slew_us;
    real stages_us;
    start_case("acquisition from mid-scale at the lowest reference", LOWEST_REFERENCE_HZ, 1'b1);
    place_target(10, 980);
    preset(10, 512);
    wait_state(ACQUIRE, 3.0, "acquisition from the preset", reached);
    acquisition_times(980, slew_us, stages_us);
    wait_state(LOCKED, 4.0, "lock", reached);
    expect_locked(2.0, "after lock");
  endtask

  // a search from reset that starts at the same phase of clk_logic, so that its end falls on the
  // same edge in every run
  task automatic start_search_case(input string name);
    reference_hz = REFERENCE_HZ;
    place_target(21, 831);
    @(negedge clk_logic);
    start_case(name, REFERENCE_HZ, 1'b1);
    seed = 17;
  endtask

  // the edge at which the sequencer takes the search's result without a loss
  task automatic search_end_edge(output int edge_index);
    bit reached;
    start_search_case("search without a loss, for the edge of its end");
    wait_state(ACQUIRE, LOCK_US, "search", reached);
    edge_index = state_edge[ACQUIRE];
    check(band === 5'(expected_band()), $sformatf("search found band %0d, expected %0d", band,
      expected_band()));
    $display("%s: search left at edge %0d", case_name, edge_index);
  endtask

  // a loss first taken at each edge from 8 before to 8 after the one that takes the search's result:
  // the search ends in its own band, or repeats its last step, and the loop locks
  task automatic loss_around_search_end(input int end_edge, input int offset, input int cycles);
    bit reached;
    real returned;
    real us;
    start_search_case($sformatf("loss of %0d cycles taken %0d edges from the search's end", cycles, offset));
    wait_state(SEARCH, 3.0, "bias wait", reached);
    loss_at_edge(end_edge + offset, cycles);
    returned = $realtime;
    check(state_entries[HOLD] == 1 && state_edge[HOLD] == end_edge + offset, $sformatf(
      "loss taken at edge %0d in %0d holds, expected one at edge %0d", state_edge[HOLD], state_entries[HOLD],
      end_edge + offset));
    if (offset > 0)
      check(state_entries[ACQUIRE] >= 1 && state_edge[ACQUIRE] == end_edge, $sformatf(
        "search left at edge %0d, expected %0d", state_edge[ACQUIRE], end_edge));
    wait_state(LOCKED, LOCK_US, "lock after the loss", reached);
    if (!reached)
      return;
    us = (state_since[LOCKED] - returned) / 1000.0;
    check(band === 5'(expected_band()) && dac > 823 && dac < 839, $sformatf(
      "locked in band %0d at code %0d, expected %0d and 831", band, dac, expected_band()));
    check(cal_fail === 1'b0 && state_entries[CAL_FAIL] == 0, "calibration failure after the loss");
    $display("%s: lock %0.2f us after the return", case_name, us);
    expect_locked(0.5, "after lock");
  endtask

  // a loss in every window keeps the search from ending, which thirteen windows of ticks
  // (five steps and eight more) turn into a calibration failure
  int search_ticks = 0;

  always @(posedge clk_logic)
    if (!rst_n)
      search_ticks = 0;
    else if (state === SEARCH && dut.search_run === 1'b1 && dut.tick === 1'b1)
      search_ticks++;

  task automatic search_cut_in_every_window();
    bit reached;
    real deadline;
    real began;
    start_case("reference lost in every search window", REFERENCE_HZ, 1'b1);
    place_target(21, 831);
    wait_state(SEARCH, 3.0, "bias wait", reached);
    began = $realtime;
    deadline = $realtime + 200000.0;
    while ((state === SEARCH || state === HOLD) && $realtime < deadline) begin
      repeat (390) begin
        @(negedge clk_logic);
        if (state !== SEARCH && state !== HOLD)
          break;
      end
      if (state === SEARCH || state === HOLD) begin
        reference_stop();
        wait_us(0.5);
        reference_start(0.0);
      end
    end
    check(state === CAL_FAIL && cal_fail === 1'b1, $sformatf("state %0d cal_fail %b after %0d search ticks",
      state, cal_fail, search_ticks));
    if (state !== CAL_FAIL)
      return;
    check(search_ticks >= 13 * 64 && search_ticks <= 13 * 64 + 2, $sformatf(
      "calibration failure after %0d search ticks, expected %0d", search_ticks, 13 * 64));
    check(state_entries[ACQUIRE] == 0 && state_entries[LOCKED] == 0, "acquired or locked");
    $display("%s: calibration failure after %0d search ticks, %0d losses, %0.2f us", case_name, search_ticks,
      state_entries[HOLD], (state_since[CAL_FAIL] - began) / 1000.0);
  endtask

  // lock is never reported while the integral path is frozen, whether or not the reference stays
  task automatic frozen_lock();
    bit reached;
    bit lock_seen;
    logic [7:0] value;
    start_case("integral path frozen in lock, reference moved by 2500 codes", REFERENCE_HZ, 1'b1);
    place_target(21, 300);
    preset(21, 300);
    wait_state(LOCKED, 10.0, "lock", reached);
    wait_us(1.0);
    write_register(CONTROL, 8'h40 | 8'd21);
    lock_seen = 1'b0;
    repeat (160) begin
      @(negedge clk_logic);
      lock_seen |= lock === 1'b1;
    end
    check(!lock_seen, "lock reported with the reference in place under the freeze");
    expect_register(STATUS, {1'b0, 1'b0, 1'b0, 1'b0, 1'b0, TRACK}, 8'hff);

    reference_hz += 2500 * CODE_HZ / DIVIDE;
    lock_seen = 1'b0;
    repeat (780) begin
      @(negedge clk_logic);
      lock_seen |= lock === 1'b1;
    end
    read_register(STATUS, value);
    check(!lock_seen && value[7] === 1'b0, $sformatf("lock reported with the reference moved, STATUS %b", value));
    check(dac === 10'd300 && hold === 1'b0, $sformatf("under the freeze code %0d, hold %b", dac, hold));

    reference_hz -= 2500 * CODE_HZ / DIVIDE;
    write_register(CONTROL, 8'd21);
    wait_state(LOCKED, 10.0, "lock after the freeze", reached);
    check(dac > 292 && dac < 308, $sformatf("code %0d in lock, target 300", dac));
    expect_locked(1.0, "after the freeze");
  endtask

  // watchdog
  initial begin
    #(4.0e6);
    $display("loop_tb: time-out at %0.1f us", $realtime / 1000.0);
    $fatal(1);
  end

  initial begin
    int end_edge;
    repeat (10) @(negedge clk_logic);
    lock_from_reset(REFERENCE_HZ, 21, 831, JITTER_FS);
    lock_from_reset(LOWEST_REFERENCE_HZ, 12, 700, JITTER_FS);
    lock_from_reset(REFERENCE_HZ, 7, 700, LARGE_JITTER_FS);
    lock_with_band_step();
    reference_absent_at_release();
    reference_lost_in_search();
    reference_lost_in_acquisition();
    loss_in_track();
    residue_at_worst_phase();
    phase_step_in_lock();
    band_step_in_track(8'd159, 8'd159);
    registers();
    calibration_fails_in_search();
    calibration_fails_at_rail();
    bottom_band(5.0e6, 1'b0);
    bottom_band(150.0e6, 1'b1);
    acquisition_budget();
    search_end_edge(end_edge);
    for (int cycles = 4; cycles <= 40; cycles += 36)
      for (int offset = -8; offset <= 8; offset++)
        loss_around_search_end(end_edge, offset, cycles);
    search_cut_in_every_window();
    frozen_lock();
    band_step_in_track(8'd0, 8'd8);
    band_step_in_track(8'd255, 8'd240);
    $display("simulated %0.1f us", $realtime / 1000.0);
    $display("bench_failures = %0d", failures);
    $display("bench_cases = %0d", cases);
    $finish;
  end

endmodule
