// Self-checking bench of the SAR logic around an ideal MCS array and comparator
`timescale 1ns / 1ps

module sar_logic_tb;

  localparam real PERIOD = 38.46;
  localparam real SETTLE = 2.0;
  localparam real VREF = 1.0;
  localparam int RANDOM_INPUTS = 640;
  localparam int MID_RESET_AFTER = 300;
  localparam int LONG_RESET_AFTER = 700;
  localparam real LONG_RESET = 10000.0;
  localparam int MESSAGES = 20;

  logic clk = 1'b0;
  logic rst_n;
  logic dec = 1'b0;
  logic track, cmp_clk, dvalid;
  logic [8:0] hi, lo;
  logic [9:0] dout;

  sar_logic dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ideal array and comparator
  real vin = 0.0;
  real held = 0.0;
  int strobes = 0;
  logic [9:0] decision = '0;

  function automatic real top_plate(real sample, logic [8:0] high, logic [8:0] low);
    real v;
    v = sample * 480.0 / 512.0;
    for (int k = 0; k < 9; k++)
      if (high[k] && !low[k]) v += VREF * (2.0 ** k) / 512.0;
      else if (low[k] && !high[k]) v -= VREF * (2.0 ** k) / 512.0;
    return v;
  endfunction

  always @(negedge track) held = vin;

  // A tie decides 1, so that zero input gives code 512 as the floor below does.
  always @(posedge cmp_clk) begin
    dec <= top_plate(held, hi, lo) >= 0.0;
    if (strobes < 10) decision[9 - strobes] <= top_plate(held, hi, lo) >= 0.0;
    strobes++;
  end

  // Capacitor 5 holds no input charge, so the sample reaches the top plates as 480/512 of vin
  // while a code is vref/512. The ideal code is therefore floor(480 vin / vref + 512).
  function automatic int ideal_code(real v);
    real position;
    position = v * 480.0 / VREF + 512.0;
    if (position < 0.0) return 0;
    if (position >= 1023.0) return 1023;
    return $rtoi(position);
  endfunction

  function automatic real code_input(real position);
    return (position - 512.0) * VREF / 480.0;
  endfunction

  // Outputs are sampled SETTLE after each clock edge. A conversion record runs from one rise of
  // track to the next, and phase counts half cycles from 0 in the low phase of state 12.
  int phase = 0;
  bit converting = 1'b0;
  bit discarded = 1'b0;
  bit valid_pending = 1'b0;
  bit late_reported = 1'b0;
  bit last_track = 1'b0;
  int release_edges = 0;
  int expected_code = 0;
  logic [9:0] dout_hold = '0;

  // failure records
  int failures = 0;
  int messages = 0;
  bit broken = 1'b0;

  task automatic fail(input string what);
    broken = 1'b1;
    if (messages < MESSAGES) $display("FAIL at %0.2f ns, phase %0d: %s", $realtime, phase, what);
    messages++;
  endtask

  task automatic close_record;
    if (broken) failures++;
    broken = 1'b0;
  endtask

  // inputs, each converted until its code has been checked
  real inputs[$];
  int checked = 0;
  int seed = 1729;

  task automatic hand_point(input real v, input int code);
    if (ideal_code(v) != code) begin
      failures++;
      $display("FAIL ideal code of %0.4f V is %0d, by hand %0d", v, ideal_code(v), code);
    end
    inputs.push_back(v);
  endtask

  task automatic build_inputs;
    // hand-checked points
    hand_point(0.0, 512);
    hand_point(0.5, 752);
    hand_point(-0.5, 272);
    hand_point(0.25, 632);
    hand_point(1.0, 992);
    hand_point(-1.0, 32);
    hand_point(0.001, 512);
    hand_point(-0.001, 511);
    hand_point(1.06, 1020);
    hand_point(-1.066, 0);

    // ends of the range and beyond
    inputs.push_back(code_input(0.5));
    inputs.push_back(code_input(1.25));
    inputs.push_back(code_input(1022.75));
    inputs.push_back(code_input(1023.5));
    inputs.push_back(code_input(-0.5));
    inputs.push_back(code_input(1024.5));
    inputs.push_back(1.1);
    inputs.push_back(-1.1);
    inputs.push_back(2.0);
    inputs.push_back(-2.0);

    // major transitions, largest first, a quarter code either side
    for (int n = 9; n >= 1; n--)
      for (int k = 1; k * (1 << n) < 1024; k += 2) begin
        inputs.push_back(code_input(k * (1 << n) + 0.25));
        inputs.push_back(code_input(k * (1 << n) - 0.25));
      end

    // random inputs from -1.2 V to 1.2 V
    for (int i = 0; i < RANDOM_INPUTS; i++)
      inputs.push_back(-1.2 + 2.4 * real'($urandom(seed)) / 4294967296.0);
  endtask

  task automatic check_reset_outputs(input bit with_strobe);
    if (track !== 1'b0) fail($sformatf("track %b in reset", track));
    if (hi !== '0 || lo !== '0) fail($sformatf("hi %b lo %b in reset", hi, lo));
    if (with_strobe && cmp_clk !== 1'b0) fail($sformatf("cmp_clk %b in reset", cmp_clk));
    if (dout !== '0) fail($sformatf("dout %0d in reset", dout));
    if (dvalid !== 1'b0) fail($sformatf("dvalid %b in reset", dvalid));
  endtask

  task automatic start_conversion(input bit first);
    close_record;
    converting = 1'b1;
    discarded = first;
    phase = 0;
    strobes = 0;
    if (first) dout_hold = '0;
  endtask

  task automatic check_phase;
    logic [1:0] pair, expected_pair;
    bit expected_valid;

    if (track !== (phase <= 3)) fail($sformatf("track %b", track));
    if (cmp_clk !== (phase % 2 == 1 && phase >= 5 && phase <= 23)) fail($sformatf("cmp_clk %b", cmp_clk));

    // pair k follows decision k + 1 from the falling edge of state 10 - k
    for (int k = 0; k < 9; k++) begin
      pair = {hi[k], lo[k]};
      expected_pair = (phase >= 22 - 2 * k) ? {~decision[k+1], decision[k+1]} : 2'b00;
      if (pair !== expected_pair) fail($sformatf("pair %0d hi,lo %b, expected %b", k, pair, expected_pair));
    end

    if (phase == 4) expected_code = ideal_code(held);

    expected_valid = (phase == 25 && !discarded) || (phase == 0 && valid_pending);
    if (dvalid !== expected_valid) fail($sformatf("dvalid %b, expected %b", dvalid, expected_valid));
    if (phase == 0) valid_pending = 1'b0;

    if (phase == 25 && !discarded) begin
      if (dout !== expected_code)
        fail($sformatf("code %0d for %0.6f V, expected %0d", dout, held, expected_code));
      dout_hold = dout;
      valid_pending = 1'b1;
      checked++;
      if (checked < inputs.size()) vin = inputs[checked];
    end else if (dout !== dout_hold) fail($sformatf("dout %0d moved from %0d", dout, dout_hold));
  endtask

  task automatic sample(input bit rising);
    if (!rst_n) begin
      check_reset_outputs(1'b1);
      release_edges = 0;
      late_reported = 1'b0;
      last_track = track;
      return;
    end

    if (!converting) begin
      if (rising) release_edges++;
      if (track === 1'b1 && !last_track) begin
        if (release_edges > 3) fail($sformatf("track rose %0d cycles after release", release_edges));
        start_conversion(1'b1);
        check_phase;
      end else begin
        check_reset_outputs(1'b1);
        if (release_edges > 3 && !late_reported) begin
          fail("track still low three cycles after release");
          late_reported = 1'b1;
        end
      end
      last_track = track;
      return;
    end

    phase++;
    if (track === 1'b1 && !last_track) begin
      if (phase != 26) fail($sformatf("conversion of %0d half cycles", phase));
      if (strobes != 10) fail($sformatf("%0d strobes in the conversion", strobes));
      start_conversion(1'b0);
    end else if (phase == 26) begin
      fail("track did not rise after 13 cycles");
      start_conversion(1'b0);
    end
    check_phase;
    last_track = track;
  endtask

  always @(clk) begin
    #SETTLE;
    sample(clk);
  end

  // A strobe that is high when reset arrives ends with its clock phase, because the gate's
  // latch is closed, so cmp_clk is checked from the next clock edge on.
  always @(negedge rst_n) begin
    close_record;
    converting = 1'b0;
    valid_pending = 1'b0;
    #SETTLE;
    check_reset_outputs(1'b0);
  end

  always @(hi or lo)
    if (|(hi & lo) === 1'b1) fail($sformatf("hi %b and lo %b both high", hi, lo));

  // run
  task automatic finish_run;
    close_record;
    if (checked < inputs.size()) begin
      $display("FAIL %0d of %0d inputs were never checked", inputs.size() - checked, inputs.size());
      failures += inputs.size() - checked;
    end
    $display("failures = %0d", failures);
    $display("conversions = %0d", checked);
    $finish;
  endtask

  initial begin
    build_inputs;
    vin = inputs[0];

    // power-up reset, released off the clock grid
    #1.0 rst_n = 1'b0;
    #(3 * PERIOD + 6.0) rst_n = 1'b1;

    // reset in mid-conversion while a strobe is high (state 6)
    wait (checked == MID_RESET_AFTER);
    wait (phase == 13);
    #3.0 rst_n = 1'b0;
    #(2.6 * PERIOD) rst_n = 1'b1;

    // long reset from state 9
    wait (checked == LONG_RESET_AFTER);
    wait (phase == 20);
    #3.0 rst_n = 1'b0;
    #LONG_RESET rst_n = 1'b1;

    wait (checked == inputs.size());
    wait (phase == 2);
    finish_run;
  end

  initial begin
    #1.0;
    #((inputs.size() + 40) * 13 * PERIOD + LONG_RESET + 1000.0);
    fail("time limit");
    finish_run;
  end

endmodule
