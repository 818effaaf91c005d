// Sensor controller testbench

`timescale 1ns / 1ps

module tsense_ctrl_tb #(
    parameter int CLOCK_HZ = 32_000_000,
    parameter longint TIMEOUT_CYCLES = 10 * longint'(CLOCK_HZ)
);

  // Expected step lengths, derived apart from the design. The ceilings take off
  // 1e-9 of a cycle so that rounding error in an exact product cannot add one.
  localparam real PERIOD = 1.0e9 / CLOCK_HZ;
  localparam int LATENCY = 2;
  localparam longint SETTLE_CYCLES = longint'($ceil(64.0e-6 * CLOCK_HZ - 1.0e-9)) + 3;
  localparam longint RECHARGE_CYCLES =
      $ceil(8.0e-6 * CLOCK_HZ - 1.0e-9) > 4 ? longint'($ceil(8.0e-6 * CLOCK_HZ - 1.0e-9)) : 4;

  logic clk = 1'b0;
  logic rst_n;
  logic start;
  logic cmp_out;
  logic en, pre_n, sel_bias, busy, done, fault, under_range;
  logic [11:0] t_bias_mantissa, t_gnd_mantissa;
  logic [4:0] t_bias_exponent, t_gnd_exponent;

  tsense_ctrl #(
      .CLOCK_HZ(CLOCK_HZ),
      .TIMEOUT_CYCLES(TIMEOUT_CYCLES)
  ) dut (
      .clk,
      .rst_n,
      .start,
      .cmp_out,
      .en,
      .pre_n,
      .sel_bias,
      .busy,
      .done,
      .fault,
      .under_range,
      .t_bias_mantissa,
      .t_bias_exponent,
      .t_gnd_mantissa,
      .t_gnd_exponent
  );

  always #(PERIOD / 2.0) clk = ~clk;

  int errors = 0;
  int checks = 0;
  longint cycle = 0;
  longint watchdog_limit = 0;
  longint watchdog_start = 0;
  int unknown_samples = 0;
  string case_name;

  // Count cycles and stop a case that hangs
  always @(posedge clk) begin
    cycle <= cycle + 1;
    if (watchdog_limit > 0 && cycle - watchdog_start > watchdog_limit) begin
      $display("ERROR %s: no progress within %0d cycles", case_name, watchdog_limit);
      $display("CASE %s FAIL", case_name);
      $finish;
    end
  end

  // Flag unknown outputs on every falling clock edge
  wire [40:0] outputs = {t_gnd_exponent, t_gnd_mantissa, t_bias_exponent, t_bias_mantissa,
                         under_range, fault, done, busy, sel_bias, pre_n, en};
  always @(negedge clk) begin
    if ($isunknown(outputs)) begin
      unknown_samples++;
      if (unknown_samples <= 3) $display("ERROR %s: unknown output %b at %0t", case_name, outputs, $time);
    end
  end

  // Comparator model, rising a set time after each release and falling a set time into Recharge
  real bias_edge = -1.0;
  real ground_edge = -1.0;
  real fall_delay = 0.5;
  int release_index = 0;
  realtime release_time[2];
  realtime recharge_time;
  realtime enable_time;

  always @(posedge en) begin
    enable_time = $realtime;
    release_index = 0;
  end

  always @(posedge pre_n) begin : comparator_rise
    release_time[release_index] = $realtime;
    release_index++;
    if (release_index == 1 && bias_edge >= 0.0) begin
      #(bias_edge * PERIOD) cmp_out = 1'b1;
    end else if (release_index == 2 && ground_edge >= 0.0) begin
      #(ground_edge * PERIOD) cmp_out = 1'b1;
    end
  end

  always @(negedge pre_n) begin : comparator_fall
    if (release_index == 1) recharge_time = $realtime;
    if (fall_delay >= 0.0) #(fall_delay * PERIOD) cmp_out = 1'b0;
  end

  // Check the switch outputs against the step on every falling clock edge
  int step_errors = 0;
  always @(negedge clk) begin
    if (rst_n === 1'b1 && !$isunknown(outputs)) begin
      logic expected_sel;
      expected_sel = release_index == 0 || (release_index == 1 && pre_n);
      if (busy !== en || (done && en) || (!en && (pre_n || sel_bias)) ||
          (en && sel_bias !== expected_sel)) begin
        step_errors++;
        if (step_errors <= 3)
          $display("ERROR %s at %0t: en %b pre_n %b sel_bias %b busy %b done %b after %0d releases",
                   case_name, $time, en, pre_n, sel_bias, busy, done, release_index);
      end
    end
  end

  // Encode a cycle count as the float counter does
  function automatic logic [16:0] encode(input longint count);
    int exponent = 0;
    while ((count >> exponent) > 4095) exponent++;
    return {exponent[4:0], 12'(count >> exponent)};
  endfunction

  // Count of a comparator edge a fractional number of cycles after release
  function automatic longint edge_count(input real edge_cycles);
    return longint'($ceil(edge_cycles)) + LATENCY;
  endfunction

  function automatic longint cycles_between(input realtime first, input realtime last);
    return longint'((last - first) / PERIOD);
  endfunction

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      errors++;
      $display("ERROR %s at %0t: %s", case_name, $time, message);
    end
  endtask

  task automatic check_count(input string phase, input logic [4:0] exponent,
                             input logic [11:0] mantissa, input longint count);
    logic [16:0] expected = encode(count);
    check({exponent, mantissa} == expected,
          $sformatf("%s count %0d x 2^%0d, expected %0d x 2^%0d for %0d cycles", phase,
                    mantissa, exponent, expected[11:0], expected[16:12], count));
  endtask

  task automatic check_idle_outputs(input string where);
    check(!en && !pre_n && !sel_bias && !busy,
          $sformatf("%s: en %b pre_n %b sel_bias %b busy %b", where, en, pre_n, sel_bias, busy));
  endtask

  task automatic check_flags(input bit expect_fault, input bit expect_under_range);
    check(done === 1'b1, "done not set");
    check(fault === expect_fault, $sformatf("fault %b, expected %b", fault, expect_fault));
    check(under_range === expect_under_range,
          $sformatf("under_range %b, expected %b", under_range, expect_under_range));
  endtask

  // Pulse start between clock edges
  task automatic pulse_start();
    @(negedge clk) start = 1'b1;
    repeat (3) @(negedge clk);
    start = 1'b0;
  endtask

  task automatic wait_done(input longint limit);
    watchdog_start = cycle;
    watchdog_limit = limit;
    while (done !== 1'b1) @(negedge clk);
    watchdog_limit = 0;
  endtask

  task automatic reset_sequence();
    rst_n = 1'b0;
    start = 1'b0;
    cmp_out = 1'b0;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
  endtask

  // Run one conversion with the comparator model and check its counts and step lengths
  task automatic convert(input real bias_cycles, input real ground_cycles);
    longint expected_bias, expected_ground;
    bias_edge = bias_cycles;
    ground_edge = ground_cycles;
    fall_delay = 0.5;
    pulse_start();
    wait_done(3 * (bias_cycles + ground_cycles) + SETTLE_CYCLES + RECHARGE_CYCLES + 100);
    expected_bias = edge_count(bias_cycles);
    expected_ground = edge_count(ground_cycles);
    check_flags(0, 0);
    check_idle_outputs("done");
    check_count("bias", t_bias_exponent, t_bias_mantissa, expected_bias);
    check_count("ground", t_gnd_exponent, t_gnd_mantissa, expected_ground);
    check(cycles_between(enable_time, release_time[0]) == SETTLE_CYCLES,
          $sformatf("settle lasted %0d cycles, expected %0d",
                    cycles_between(enable_time, release_time[0]), SETTLE_CYCLES));
    check(cycles_between(release_time[0], recharge_time) == expected_bias,
          $sformatf("bias phase lasted %0d cycles, expected %0d",
                    cycles_between(release_time[0], recharge_time), expected_bias));
    check(cycles_between(recharge_time, release_time[1]) == RECHARGE_CYCLES,
          $sformatf("recharge lasted %0d cycles, expected %0d",
                    cycles_between(recharge_time, release_time[1]), RECHARGE_CYCLES));
    $display("  bias %0d cycles -> %0d x 2^%0d, ground %0d cycles -> %0d x 2^%0d",
             expected_bias, t_bias_mantissa, t_bias_exponent,
             expected_ground, t_gnd_mantissa, t_gnd_exponent);
  endtask

  // Outputs right after reset
  task automatic case_reset_defined();
    rst_n = 1'b0;
    start = 1'bx;
    cmp_out = 1'bx;
    #1;
    if ($isunknown(outputs)) unknown_samples++;
    check(!$isunknown(outputs), $sformatf("outputs %b right after reset", outputs));
    check(outputs == '0, $sformatf("outputs %b right after reset, expected all low", outputs));
    repeat (5) @(negedge clk);
    start = 1'b0;
    cmp_out = 1'b0;
    rst_n = 1'b1;
    repeat (20) @(negedge clk);
    check(outputs == '0, $sformatf("outputs %b in Idle, expected all low", outputs));
  endtask

  // Plain conversion at sensor-like times
  task automatic case_normal();
    reset_sequence();
    check(dut.SYNC_LATENCY == LATENCY,
          $sformatf("SYNC_LATENCY %0d, expected %0d", dut.SYNC_LATENCY, LATENCY));
    convert(2.71828e-3 * CLOCK_HZ + 0.37, 61.8034e-3 * CLOCK_HZ + 0.61);
  endtask

  // Counts around the mantissa overflows
  task automatic case_float_boundaries();
    reset_sequence();
    convert(4095 - LATENCY - 0.5, 4096 - LATENCY - 0.5);
    convert(4097 - LATENCY - 0.5, 8191 - LATENCY - 0.5);
    convert(8192 - LATENCY - 0.5, 8195 - LATENCY - 0.5);
  endtask

  // Phases of a few cycles
  task automatic case_short_phase();
    reset_sequence();
    convert(0.5, 2.3);
    convert(1.9, 0.01);
  endtask

  // Comparator still high when Recharge's cycle count ends
  task automatic case_late_recharge_edge();
    longint expected_recharge;
    reset_sequence();
    bias_edge = 40.3;
    ground_edge = 75.6;
    fall_delay = RECHARGE_CYCLES + 3.5;
    expected_recharge = longint'($ceil(fall_delay)) + LATENCY;
    pulse_start();
    wait_done(SETTLE_CYCLES + RECHARGE_CYCLES + 300);
    check_flags(0, 0);
    check_count("bias", t_bias_exponent, t_bias_mantissa, edge_count(40.3));
    check_count("ground", t_gnd_exponent, t_gnd_mantissa, edge_count(75.6));
    check(cycles_between(recharge_time, release_time[1]) == expected_recharge,
          $sformatf("recharge lasted %0d cycles, expected %0d with the late fall",
                    cycles_between(recharge_time, release_time[1]), expected_recharge));
  endtask

  // Comparator already high when pre_n is released
  task automatic case_fault_at_release();
    reset_sequence();

    // Raise it in the last cycle of Settle
    bias_edge = -1.0;
    ground_edge = -1.0;
    fall_delay = 0.5;
    fork
      pulse_start();
      begin
        @(posedge en) #((SETTLE_CYCLES - 0.3) * PERIOD) cmp_out = 1'b1;
      end
    join
    wait_done(SETTLE_CYCLES + 50);
    check_flags(1, 0);
    check_idle_outputs("bias fault");
    check_count("bias", t_bias_exponent, t_bias_mantissa, LATENCY);
    check_count("ground", t_gnd_exponent, t_gnd_mantissa, 0);
    check(release_index == 1, "ground phase ran after a bias fault");
    repeat (5) @(negedge clk);
    cmp_out = 1'b0;
    repeat (5) @(negedge clk);

    // Raise it in the last cycle of Recharge
    bias_edge = 30.2;
    fork
      pulse_start();
      begin
        @(negedge pre_n) #((RECHARGE_CYCLES - 0.3) * PERIOD) cmp_out = 1'b1;
      end
    join
    wait_done(SETTLE_CYCLES + RECHARGE_CYCLES + 200);
    check_flags(1, 0);
    check_idle_outputs("ground fault");
    check_count("bias", t_bias_exponent, t_bias_mantissa, edge_count(30.2));
    check_count("ground", t_gnd_exponent, t_gnd_mantissa, LATENCY);
    repeat (5) @(negedge clk);
    cmp_out = 1'b0;
  endtask

  // Phases that pass the limit, and edges on either side of it
  task automatic case_under_range();
    longint limit = TIMEOUT_CYCLES;
    reset_sequence();

    // Run the ground phase past the limit
    ground_edge = -1.0;
    fall_delay = 0.5;
    bias_edge = 20.5;
    pulse_start();
    wait_done(limit + SETTLE_CYCLES + RECHARGE_CYCLES + 200);
    check_flags(0, 1);
    check_count("bias", t_bias_exponent, t_bias_mantissa, edge_count(20.5));
    check_count("ground", t_gnd_exponent, t_gnd_mantissa, limit);
    check(cycles_between(release_time[1], $realtime) >= limit, "ground phase ended early");

    // Accept an edge counted at the limit
    bias_edge = limit - LATENCY - 0.5;
    ground_edge = 10.5;
    pulse_start();
    wait_done(limit + SETTLE_CYCLES + RECHARGE_CYCLES + 200);
    check_flags(0, 0);
    check_count("bias", t_bias_exponent, t_bias_mantissa, limit);
    check_count("ground", t_gnd_exponent, t_gnd_mantissa, edge_count(10.5));

    // Flag an edge one cycle past it, which can only be a fault in the bias phase
    bias_edge = limit - LATENCY + 0.5;
    pulse_start();
    wait_done(limit + SETTLE_CYCLES + RECHARGE_CYCLES + 200);
    check_flags(1, 1);
    check_count("bias", t_bias_exponent, t_bias_mantissa, limit);
    check(release_index == 1, "ground phase ran after a bias under-range");
    repeat (5) @(negedge clk);
    cmp_out = 1'b0;
  endtask

  // Comparator that never rises in the bias phase
  task automatic case_dead_comparator();
    longint limit = TIMEOUT_CYCLES;
    reset_sequence();

    // Keep the comparator low through the whole bias phase
    bias_edge = -1.0;
    ground_edge = -1.0;
    fall_delay = 0.5;
    pulse_start();
    wait_done(limit + SETTLE_CYCLES + 100);
    check_flags(1, 1);
    check_idle_outputs("dead comparator");
    check_count("bias", t_bias_exponent, t_bias_mantissa, limit);
    check_count("ground", t_gnd_exponent, t_gnd_mantissa, 0);
    check(release_index == 1, "ground phase ran after the bias phase ran out");
    check(cycles_between(release_time[0], $realtime) >= limit, "bias phase ended early");
  endtask

  // Comparator that never falls in Settle or in Recharge
  task automatic case_stuck_comparator();
    longint limit = TIMEOUT_CYCLES;
    reset_sequence();

    // Hold it high through Settle
    bias_edge = -1.0;
    ground_edge = -1.0;
    fall_delay = 0.5;
    cmp_out = 1'b1;
    pulse_start();
    wait_done(limit + 100);
    check_flags(1, 0);
    check_idle_outputs("settle guard");
    check(release_index == 0, "pre_n released with the comparator high");
    check(cycles_between(enable_time, $realtime) >= limit, "settle guard ended early");
    cmp_out = 1'b0;
    repeat (5) @(negedge clk);

    // Hold it high through Recharge
    bias_edge = 25.5;
    fall_delay = -1.0;
    pulse_start();
    wait_done(limit + SETTLE_CYCLES + 200);
    check_flags(1, 0);
    check_idle_outputs("recharge guard");
    check(release_index == 1, "ground phase released with the comparator high");
    check_count("bias", t_bias_exponent, t_bias_mantissa, edge_count(25.5));
    check(cycles_between(recharge_time, $realtime) >= limit, "recharge guard ended early");
    cmp_out = 1'b0;
    fall_delay = 0.5;
  endtask

  // Reset asserted between clock edges in a phase, then a clean conversion
  task automatic reset_in_phase(input int release_number, input real after_cycles);
    bias_edge = 500.5;
    ground_edge = 800.5;
    fall_delay = 0.5;
    fork
      pulse_start();
      begin
        wait (release_index == release_number);
        #(after_cycles * PERIOD) rst_n = 1'b0;
      end
    join
    disable comparator_rise;
    disable comparator_fall;
    cmp_out = 1'b0;
    #1;
    if ($isunknown(outputs)) unknown_samples++;
    check(!$isunknown(outputs), $sformatf("outputs %b in reset", outputs));
    check(outputs == '0, $sformatf("outputs %b in reset, expected all low", outputs));
    #((3.3 * PERIOD) - 1);
    rst_n = 1'b1;
    repeat (10) @(negedge clk);
    check(outputs == '0, $sformatf("outputs %b after reset, expected all low", outputs));
    convert(123.4, 456.7);
  endtask

  task automatic case_reset_mid_phase();
    reset_sequence();
    reset_in_phase(1, 200.37);
    reset_in_phase(2, 300.81);
  endtask

  // Start pulses while busy, and done held until the next start
  task automatic case_start_while_busy();
    reset_sequence();
    bias_edge = 300.5;
    ground_edge = 900.5;
    fall_delay = 0.5;
    fork
      pulse_start();
      begin
        @(posedge en) repeat (SETTLE_CYCLES / 2) @(negedge clk);
        pulse_start();
        wait (release_index == 1);
        repeat (100) @(negedge clk);
        pulse_start();
        wait (release_index == 2);
        repeat (100) @(negedge clk);
        start = 1'b1;
      end
    join
    wait_done(SETTLE_CYCLES + RECHARGE_CYCLES + 3000);
    check_flags(0, 0);
    check_count("bias", t_bias_exponent, t_bias_mantissa, edge_count(300.5));
    check_count("ground", t_gnd_exponent, t_gnd_mantissa, edge_count(900.5));
    check(release_index == 2, $sformatf("%0d releases, expected 2", release_index));

    // Keep start high into Done and check that done stays
    repeat (200) @(negedge clk);
    check(done && !busy, "done dropped while start was held high");
    check_count("held bias", t_bias_exponent, t_bias_mantissa, edge_count(300.5));
    check_count("held ground", t_gnd_exponent, t_gnd_mantissa, edge_count(900.5));
    start = 1'b0;
    repeat (5) @(negedge clk);

    // Start again and check that done falls and the counts clear
    bias_edge = 50.5;
    ground_edge = 60.5;
    @(negedge clk) start = 1'b1;
    repeat (4) @(negedge clk);
    check(!done && busy && en, "new conversion did not start");
    check({t_bias_exponent, t_bias_mantissa, t_gnd_exponent, t_gnd_mantissa} == '0,
          "counts not cleared at start");
    start = 1'b0;
    wait_done(SETTLE_CYCLES + RECHARGE_CYCLES + 500);
    check_flags(0, 0);
    check_count("bias", t_bias_exponent, t_bias_mantissa, edge_count(50.5));
    check_count("ground", t_gnd_exponent, t_gnd_mantissa, edge_count(60.5));
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "normal";
    $display("tsense_ctrl_tb: case %s, CLOCK_HZ %0d, limit %0d cycles, settle %0d, recharge %0d",
             case_name, CLOCK_HZ, TIMEOUT_CYCLES, SETTLE_CYCLES, RECHARGE_CYCLES);
    if (case_name == "reset_defined") case_reset_defined();
    else if (case_name == "normal") case_normal();
    else if (case_name == "float_boundaries") case_float_boundaries();
    else if (case_name == "short_phase") case_short_phase();
    else if (case_name == "late_recharge_edge") case_late_recharge_edge();
    else if (case_name == "fault_at_release") case_fault_at_release();
    else if (case_name == "under_range") case_under_range();
    else if (case_name == "dead_comparator") case_dead_comparator();
    else if (case_name == "stuck_comparator") case_stuck_comparator();
    else if (case_name == "reset_mid_phase") case_reset_mid_phase();
    else if (case_name == "start_while_busy") case_start_while_busy();
    else $display("ERROR unknown case %s", case_name);

    // Fail a case that checked nothing
    if (checks == 0) errors++;
    if (unknown_samples > 0) errors++;
    if (step_errors > 0) errors++;
    $display("checks = %0d, errors = %0d, unknown output samples = %0d, step errors = %0d",
             checks, errors, unknown_samples, step_errors);
    $display("CASE %s %s", case_name, errors == 0 ? "PASS" : "FAIL");
    $finish;
  end

endmodule
