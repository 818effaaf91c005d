// Sensor controller testbench

`timescale 1ns / 1ps

module tsense_ctrl_tb #(
    parameter int CLOCK_HZ = 32_000_000,
    parameter longint TIMEOUT_CYCLES = 10 * longint'(CLOCK_HZ),
    parameter longint PROBE_NS = 1_000_000
);

  // Expected step lengths, derived apart from the design. The ceilings take off
  // 1e-9 of a cycle so that rounding error in an exact product cannot add one.
  localparam real PERIOD = 1.0e9 / CLOCK_HZ;
  localparam int LATENCY = 2;
  localparam longint SETTLE_CYCLES = longint'($ceil(64.0e-6 * CLOCK_HZ - 1.0e-9)) + 3;
  localparam longint RECHARGE_CYCLES =
      $ceil(8.0e-6 * CLOCK_HZ - 1.0e-9) > 4 ? longint'($ceil(8.0e-6 * CLOCK_HZ - 1.0e-9)) : 4;
  localparam real PROBE_REAL = $ceil(PROBE_NS * 1.0e-9 * CLOCK_HZ - 1.0e-9);
  localparam longint PROBE_CYCLES =
      PROBE_REAL > LATENCY + 2 ? longint'(PROBE_REAL) : longint'(LATENCY + 2);

  // Range modes
  localparam logic [1:0] AUTO = 2'b00;
  localparam logic [1:0] NORMAL = 2'b01;
  localparam logic [1:0] COLD = 2'b10;
  localparam logic [1:0] RESERVED = 2'b11;

  logic clk = 1'b0;
  logic rst_n;
  logic start;
  logic cmp_out;
  logic [1:0] range_mode;
  logic en, pre_n, sel_bias, busy, done, fault, under_range;
  logic range, range_cold;
  logic [11:0] t_bias_mantissa, t_gnd_mantissa;
  logic [4:0] t_bias_exponent, t_gnd_exponent;

  tsense_ctrl #(
      .CLOCK_HZ(CLOCK_HZ),
      .TIMEOUT_CYCLES(TIMEOUT_CYCLES),
      .PROBE_NS(PROBE_NS)
  ) dut (
      .clk,
      .rst_n,
      .start,
      .cmp_out,
      .range_mode,
      .en,
      .pre_n,
      .sel_bias,
      .busy,
      .done,
      .fault,
      .under_range,
      .range,
      .range_cold,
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
  wire [42:0] outputs = {t_gnd_exponent, t_gnd_mantissa, t_bias_exponent, t_bias_mantissa,
                         range_cold, range, under_range, fault, done, busy, sel_bias, pre_n, en};
  always @(negedge clk) begin
    if ($isunknown(outputs)) begin
      unknown_samples++;
      if (unknown_samples <= 3) $display("ERROR %s: unknown output %b at %0t", case_name, outputs, $time);
    end
  end

  // Comparator model, rising a set time after each release and falling a set time into Recharge
  real edge_after[3] = '{-1.0, -1.0, -1.0};
  real fall_delay = 0.5;
  int release_index = 0;
  realtime release_time[3];
  realtime phase_end_time[3];
  logic release_cold[3];
  logic enable_cold;
  realtime enable_time;

  always @(posedge en) begin
    enable_time = $realtime;
    release_index = 0;
    @(negedge clk) enable_cold = range_cold;
  end

  always @(posedge pre_n) begin : comparator_rise
    int index;
    index = release_index;
    release_index++;
    if (index < 3) begin
      release_time[index] = $realtime;
      release_cold[index] = range_cold;
      if (edge_after[index] >= 0.0) #(edge_after[index] * PERIOD) cmp_out = 1'b1;
    end
  end

  always @(negedge pre_n) begin : comparator_fall
    if (release_index >= 1 && release_index <= 3) phase_end_time[release_index - 1] = $realtime;
    if (fall_delay >= 0.0) #(fall_delay * PERIOD) cmp_out = 1'b0;
  end

  task automatic set_edges(input real first, input real second, input real third);
    edge_after[0] = first;
    edge_after[1] = second;
    edge_after[2] = third;
  endtask

  // Check the switch outputs against the step on every falling clock edge.
  // range_cold may stay high for the first cycle of Done only.
  int step_errors = 0;
  int bias_releases = 1;
  logic en_before = 1'b0;
  always @(negedge clk) begin
    if (rst_n === 1'b1 && !$isunknown(outputs)) begin
      logic expected_sel;
      expected_sel = release_index < bias_releases || (release_index == bias_releases && pre_n);
      if (busy !== en || (done && en) || (!en && (pre_n || sel_bias)) ||
          (en && sel_bias !== expected_sel) || (!en && !en_before && range_cold)) begin
        step_errors++;
        if (step_errors <= 3)
          $display("ERROR %s at %0t: en %b pre_n %b sel_bias %b busy %b done %b range_cold %b after %0d releases",
                   case_name, $time, en, pre_n, sel_bias, busy, done, range_cold, release_index);
      end
    end
    en_before = en;
  end

  // Count range_cold changes on clock edges where pre_n was not low on both sides.
  // Changes under reset are left out.
  int switch_errors = 0;
  logic cold_before = 1'b0;
  logic pre_n_before = 1'b0;
  bit switch_armed = 1'b0;
  always @(negedge clk) begin
    if (switch_armed && rst_n === 1'b1 && range_cold !== cold_before &&
        (pre_n_before !== 1'b0 || pre_n !== 1'b0)) begin
      switch_errors++;
      if (switch_errors <= 3)
        $display("ERROR %s at %0t: range_cold %b -> %b with pre_n %b -> %b",
                 case_name, $time, cold_before, range_cold, pre_n_before, pre_n);
    end
    cold_before = range_cold;
    pre_n_before = pre_n;
    switch_armed = rst_n === 1'b1;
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

  // Edge time that is counted as the given number of cycles
  function automatic real edge_at(input longint count);
    return real'(count - LATENCY) - 0.5;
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
    @(negedge clk);
    check(range_cold === 1'b0, $sformatf("%s: range_cold %b one cycle into Done", where, range_cold));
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
    range_mode = NORMAL;
    bias_releases = 1;
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);
  endtask

  // Run one conversion in the current range mode, and check its range, counts,
  // flags and step lengths against the expected sequence
  task automatic convert_edges(input real first_edge, input real second_edge, input real third_edge);
    longint edge_counts[3];
    longint expected_bias, expected_ground;
    int releases;
    bit expected_cold, expected_fault, start_cold, auto_range;
    logic [1:0] mode = range_mode;

    // Expect the sequence of the range mode
    edge_counts[0] = edge_count(first_edge);
    edge_counts[1] = edge_count(second_edge);
    edge_counts[2] = edge_count(third_edge);
    auto_range = mode == AUTO || mode == RESERVED;
    start_cold = mode != NORMAL;
    expected_fault = 0;
    expected_ground = 0;
    if (auto_range && edge_counts[0] < PROBE_CYCLES) begin
      releases = 3;
      expected_cold = 0;
      expected_bias = edge_counts[1];
      expected_ground = edge_counts[2];
    end else if (mode == COLD && edge_counts[0] < PROBE_CYCLES) begin
      releases = 1;
      expected_cold = 1;
      expected_bias = edge_counts[0];
      expected_fault = 1;
    end else begin
      releases = 2;
      expected_cold = start_cold;
      expected_bias = edge_counts[0];
      expected_ground = edge_counts[1];
    end
    if (releases > 1)
      expected_fault = expected_ground < 4 * expected_bias || expected_ground > 128 * expected_bias;
    bias_releases = releases == 3 ? 2 : 1;

    set_edges(first_edge, second_edge, third_edge);
    fall_delay = 0.5;
    pulse_start();
    wait_done(3 * (first_edge + second_edge + (third_edge > 0.0 ? third_edge : 0.0)) +
              SETTLE_CYCLES + 2 * RECHARGE_CYCLES + 100);

    // Flags, range and counts
    check_flags(expected_fault, 0);
    check(release_index == releases,
          $sformatf("%0d releases, expected %0d", release_index, releases));
    check(range === expected_cold, $sformatf("range %b, expected %b", range, expected_cold));
    check_count("bias", t_bias_exponent, t_bias_mantissa, expected_bias);
    check_count("ground", t_gnd_exponent, t_gnd_mantissa, expected_ground);

    // Range pin in each step
    check(enable_cold === start_cold,
          $sformatf("range_cold %b in Settle, expected %b", enable_cold, start_cold));
    check(release_cold[0] === start_cold,
          $sformatf("range_cold %b at the first release, expected %b", release_cold[0], start_cold));
    for (int index = 1; index < releases; index++)
      check(release_cold[index] === expected_cold,
            $sformatf("range_cold %b at release %0d, expected %b",
                      release_cold[index], index + 1, expected_cold));

    // Step lengths
    check(cycles_between(enable_time, release_time[0]) == SETTLE_CYCLES,
          $sformatf("settle lasted %0d cycles, expected %0d",
                    cycles_between(enable_time, release_time[0]), SETTLE_CYCLES));
    for (int index = 0; index < releases - 1; index++) begin
      check(cycles_between(release_time[index], phase_end_time[index]) == edge_counts[index],
            $sformatf("bias phase %0d lasted %0d cycles, expected %0d", index + 1,
                      cycles_between(release_time[index], phase_end_time[index]),
                      edge_counts[index]));
      check(cycles_between(phase_end_time[index], release_time[index + 1]) == RECHARGE_CYCLES,
            $sformatf("recharge %0d lasted %0d cycles, expected %0d", index + 1,
                      cycles_between(phase_end_time[index], release_time[index + 1]),
                      RECHARGE_CYCLES));
    end
    check_idle_outputs("done");
    $display("  mode %b, %0d releases, range %b, fault %b, bias %0d cycles -> %0d x 2^%0d, ground %0d cycles -> %0d x 2^%0d",
             mode, release_index, range, fault, expected_bias, t_bias_mantissa,
             t_bias_exponent, expected_ground, t_gnd_mantissa, t_gnd_exponent);
  endtask

  task automatic convert(input real bias_cycles, input real ground_cycles);
    convert_edges(bias_cycles, ground_cycles, -1.0);
  endtask

  // Outputs right after reset
  task automatic case_reset_defined();
    rst_n = 1'b0;
    start = 1'bx;
    cmp_out = 1'bx;
    range_mode = 2'bxx;
    #1;
    if ($isunknown(outputs)) unknown_samples++;
    check(!$isunknown(outputs), $sformatf("outputs %b right after reset", outputs));
    check(outputs == '0, $sformatf("outputs %b right after reset, expected all low", outputs));
    repeat (5) @(negedge clk);
    start = 1'b0;
    cmp_out = 1'b0;
    range_mode = NORMAL;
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

  // Counts around the mantissa overflows, with ground phases 4 to 8 times the bias phase
  task automatic case_float_boundaries();
    reset_sequence();
    convert(edge_at(1020), edge_at(4095));
    convert(edge_at(1024), edge_at(4096));
    convert(edge_at(1000), edge_at(4097));
    convert(edge_at(4095), edge_at(16383));
    convert(edge_at(4096), edge_at(16384));
    convert(edge_at(4097), edge_at(32767));
    convert(edge_at(8191), edge_at(32768));
    convert(edge_at(8192), edge_at(65535));
    convert(edge_at(8195), edge_at(65536));
  endtask

  // Phases of a few cycles. The second one is below the ratio bound.
  task automatic case_short_phase();
    reset_sequence();
    convert(0.5, 10.3);
    convert(1.9, 0.01);
  endtask

  // Comparator still high when Recharge's cycle count ends
  task automatic case_late_recharge_edge();
    longint expected_recharge;
    reset_sequence();
    set_edges(40.3, 200.6, -1.0);
    fall_delay = RECHARGE_CYCLES + 3.5;
    expected_recharge = longint'($ceil(fall_delay)) + LATENCY;
    pulse_start();
    wait_done(SETTLE_CYCLES + RECHARGE_CYCLES + 500);
    check_flags(0, 0);
    check_count("bias", t_bias_exponent, t_bias_mantissa, edge_count(40.3));
    check_count("ground", t_gnd_exponent, t_gnd_mantissa, edge_count(200.6));
    check(cycles_between(phase_end_time[0], release_time[1]) == expected_recharge,
          $sformatf("recharge lasted %0d cycles, expected %0d with the late fall",
                    cycles_between(phase_end_time[0], release_time[1]), expected_recharge));
  endtask

  // Comparator already high when pre_n is released
  task automatic case_fault_at_release();
    reset_sequence();

    // Raise it in the last cycle of Settle
    set_edges(-1.0, -1.0, -1.0);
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
    set_edges(30.2, -1.0, -1.0);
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

    // Run the ground phase past the limit, where the ratio bound does not apply
    set_edges(20.5, -1.0, -1.0);
    fall_delay = 0.5;
    pulse_start();
    wait_done(limit + SETTLE_CYCLES + RECHARGE_CYCLES + 200);
    check_flags(0, 1);
    check_count("bias", t_bias_exponent, t_bias_mantissa, edge_count(20.5));
    check_count("ground", t_gnd_exponent, t_gnd_mantissa, limit);
    check(cycles_between(release_time[1], $realtime) >= limit, "ground phase ended early");

    // Accept a bias edge counted at the limit. The short ground phase after it
    // is below the ratio bound.
    set_edges(edge_at(limit), 10.5, -1.0);
    pulse_start();
    wait_done(limit + SETTLE_CYCLES + RECHARGE_CYCLES + 200);
    check_flags(1, 0);
    check(release_index == 2, "no ground phase after a bias edge at the limit");
    check_count("bias", t_bias_exponent, t_bias_mantissa, limit);
    check_count("ground", t_gnd_exponent, t_gnd_mantissa, edge_count(10.5));

    // Accept a ground edge counted at the limit
    set_edges(edge_at(limit / 16), edge_at(limit), -1.0);
    pulse_start();
    wait_done(limit + limit / 16 + SETTLE_CYCLES + RECHARGE_CYCLES + 200);
    check_flags(0, 0);
    check_count("bias", t_bias_exponent, t_bias_mantissa, limit / 16);
    check_count("ground", t_gnd_exponent, t_gnd_mantissa, limit);

    // Flag an edge one cycle past it, which can only be a fault in the bias phase
    set_edges(limit - LATENCY + 0.5, -1.0, -1.0);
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
    set_edges(-1.0, -1.0, -1.0);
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
    set_edges(-1.0, -1.0, -1.0);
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
    set_edges(25.5, -1.0, -1.0);
    fall_delay = -1.0;
    pulse_start();
    wait_done(limit + SETTLE_CYCLES + 200);
    check_flags(1, 0);
    check_idle_outputs("recharge guard");
    check(release_index == 1, "ground phase released with the comparator high");
    check_count("bias", t_bias_exponent, t_bias_mantissa, edge_count(25.5));
    check(cycles_between(phase_end_time[0], $realtime) >= limit, "recharge guard ended early");
    cmp_out = 1'b0;
    fall_delay = 0.5;
  endtask

  // Reset asserted between clock edges in a phase, then a clean conversion
  task automatic reset_in_phase(input int release_number, input real after_cycles);
    set_edges(500.5, 800.5, -1.0);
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
    convert(123.4, 987.6);
  endtask

  task automatic case_reset_mid_phase();
    reset_sequence();
    reset_in_phase(1, 200.37);
    reset_in_phase(2, 300.81);
  endtask

  // Start pulses while busy, and done held until the next start
  task automatic case_start_while_busy();
    reset_sequence();
    set_edges(300.5, 1500.5, -1.0);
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
    wait_done(SETTLE_CYCLES + RECHARGE_CYCLES + 4000);
    check_flags(0, 0);
    check_count("bias", t_bias_exponent, t_bias_mantissa, edge_count(300.5));
    check_count("ground", t_gnd_exponent, t_gnd_mantissa, edge_count(1500.5));
    check(release_index == 2, $sformatf("%0d releases, expected 2", release_index));

    // Keep start high into Done and check that done stays
    repeat (200) @(negedge clk);
    check(done && !busy, "done dropped while start was held high");
    check_count("held bias", t_bias_exponent, t_bias_mantissa, edge_count(300.5));
    check_count("held ground", t_gnd_exponent, t_gnd_mantissa, edge_count(1500.5));
    start = 1'b0;
    repeat (5) @(negedge clk);

    // Start again and check that done falls and the counts clear
    set_edges(50.5, 300.5, -1.0);
    @(negedge clk) start = 1'b1;
    repeat (4) @(negedge clk);
    check(!done && busy && en, "new conversion did not start");
    check({t_bias_exponent, t_bias_mantissa, t_gnd_exponent, t_gnd_mantissa} == '0,
          "counts not cleared at start");
    start = 1'b0;
    wait_done(SETTLE_CYCLES + RECHARGE_CYCLES + 1500);
    check_flags(0, 0);
    check_count("bias", t_bias_exponent, t_bias_mantissa, edge_count(50.5));
    check_count("ground", t_gnd_exponent, t_gnd_mantissa, edge_count(300.5));
  endtask

  // Auto range with a probe shorter than the limit, which runs a normal-range bias phase
  task automatic case_probe_warm();
    reset_sequence();
    check(dut.PROBE_CYCLES == PROBE_CYCLES,
          $sformatf("PROBE_CYCLES %0d, expected %0d", dut.PROBE_CYCLES, PROBE_CYCLES));
    range_mode = AUTO;
    convert_edges(PROBE_CYCLES / 3 + 0.37, 400.3, 5000.6);
    range_mode = RESERVED;
    convert_edges(PROBE_CYCLES / 2 + 0.61, 250.2, 3000.7);
  endtask

  // Auto range with a probe at or past the limit, which keeps the cold range
  task automatic case_probe_cold();
    reset_sequence();
    range_mode = AUTO;
    convert_edges(1.5 * PROBE_CYCLES + 0.3, 7 * PROBE_CYCLES + 0.7, -1.0);

    // Hold range until the next start
    repeat (50) @(negedge clk);
    check(done && range === 1'b1 && range_cold === 1'b0,
          $sformatf("done %b range %b range_cold %b 50 cycles into Done", done, range, range_cold));

    range_mode = RESERVED;
    convert_edges(edge_at(PROBE_CYCLES + 23), edge_at(6 * (PROBE_CYCLES + 23)), -1.0);
  endtask

  // Probe edges counted one cycle below the limit and at it
  task automatic case_probe_boundary();
    reset_sequence();
    range_mode = AUTO;
    convert_edges(PROBE_CYCLES - LATENCY - 1.01, edge_at(300), edge_at(2400));
    convert_edges(PROBE_CYCLES - LATENCY - 0.99, edge_at(5 * PROBE_CYCLES), -1.0);
  endtask

  // Normal range held for short and long bias phases, and range_mode read only at start
  task automatic case_forced_normal();
    reset_sequence();
    range_mode = NORMAL;
    convert(edge_at(PROBE_CYCLES / 4), edge_at(2 * PROBE_CYCLES));
    convert(edge_at(2 * PROBE_CYCLES), edge_at(9 * PROBE_CYCLES));

    // Change the mode in the middle of a conversion
    fork
      convert(edge_at(PROBE_CYCLES + 7), edge_at(5 * PROBE_CYCLES));
      begin
        wait (release_index == 1);
        repeat (10) @(negedge clk);
        range_mode = COLD;
        wait (release_index == 2);
        range_mode = AUTO;
      end
    join
    range_mode = NORMAL;
  endtask

  // Cold range held for bias phases at and past the limit
  task automatic case_forced_cold_long();
    reset_sequence();
    range_mode = COLD;
    convert(2 * PROBE_CYCLES + 0.3, edge_at(9 * PROBE_CYCLES));
    convert(PROBE_CYCLES - LATENCY - 0.99, edge_at(5 * PROBE_CYCLES));
  endtask

  // Cold range with bias phases below the limit, which end the conversion with fault set
  task automatic case_forced_cold_short();
    reset_sequence();
    range_mode = COLD;
    convert(PROBE_CYCLES - LATENCY - 1.01, edge_at(5 * PROBE_CYCLES));
    convert(3.5, 100.5);
  endtask

  // Ground phases shorter than 4 bias phases, equal phases included
  task automatic case_ratio_low();
    reset_sequence();
    convert(edge_at(500), edge_at(4 * 500 - 1));
    convert(edge_at(500), edge_at(500));
    range_mode = AUTO;
    convert_edges(edge_at(PROBE_CYCLES + 10), edge_at(PROBE_CYCLES + 10), -1.0);
    convert_edges(edge_at(PROBE_CYCLES / 2), edge_at(300), edge_at(4 * 300 - 1));
  endtask

  // Ground phases longer than 128 bias phases
  task automatic case_ratio_high();
    reset_sequence();
    convert(edge_at(40), edge_at(128 * 40 + 1));
    range_mode = AUTO;
    convert_edges(edge_at(PROBE_CYCLES / 2), edge_at(30), edge_at(128 * 30 + 1));
  endtask

  // Ground phases of exactly 4 and 128 bias phases
  task automatic case_ratio_inside();
    reset_sequence();
    convert(edge_at(40), edge_at(4 * 40));
    convert(edge_at(40), edge_at(128 * 40));
    range_mode = AUTO;
    convert_edges(edge_at(PROBE_CYCLES), edge_at(4 * PROBE_CYCLES), -1.0);
    convert_edges(edge_at(PROBE_CYCLES / 2), edge_at(40), edge_at(128 * 40));
  endtask

  // Probe with the comparator high at release, and a probe that runs out
  task automatic case_probe_fault();
    longint limit = TIMEOUT_CYCLES;
    reset_sequence();
    range_mode = AUTO;

    // Raise the comparator in the last cycle of Settle
    set_edges(-1.0, -1.0, -1.0);
    fall_delay = 0.5;
    fork
      pulse_start();
      begin
        @(posedge en) #((SETTLE_CYCLES - 0.3) * PERIOD) cmp_out = 1'b1;
      end
    join
    wait_done(SETTLE_CYCLES + 50);
    check_flags(1, 0);
    check(range === 1'b1, $sformatf("range %b after a probe fault, expected 1", range));
    check(release_index == 1, "another phase ran after a probe fault");
    check_count("bias", t_bias_exponent, t_bias_mantissa, LATENCY);
    check_count("ground", t_gnd_exponent, t_gnd_mantissa, 0);
    check_idle_outputs("probe fault");
    repeat (5) @(negedge clk);
    cmp_out = 1'b0;
    repeat (5) @(negedge clk);

    // Keep the comparator low through the whole probe
    pulse_start();
    wait_done(limit + SETTLE_CYCLES + 100);
    check_flags(1, 1);
    check(range === 1'b1, $sformatf("range %b after the probe ran out, expected 1", range));
    check(release_index == 1, "another phase ran after the probe ran out");
    check_count("bias", t_bias_exponent, t_bias_mantissa, limit);
    check_count("ground", t_gnd_exponent, t_gnd_mantissa, 0);
    check(cycles_between(release_time[0], $realtime) >= limit, "probe ended early");
    check_idle_outputs("probe timeout");
  endtask

  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "normal";
    $display("tsense_ctrl_tb: case %s, CLOCK_HZ %0d, limit %0d cycles, settle %0d, recharge %0d, probe %0d",
             case_name, CLOCK_HZ, TIMEOUT_CYCLES, SETTLE_CYCLES, RECHARGE_CYCLES, PROBE_CYCLES);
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
    else if (case_name == "probe_warm") case_probe_warm();
    else if (case_name == "probe_cold") case_probe_cold();
    else if (case_name == "probe_boundary") case_probe_boundary();
    else if (case_name == "forced_normal") case_forced_normal();
    else if (case_name == "forced_cold_long") case_forced_cold_long();
    else if (case_name == "forced_cold_short") case_forced_cold_short();
    else if (case_name == "ratio_low") case_ratio_low();
    else if (case_name == "ratio_high") case_ratio_high();
    else if (case_name == "ratio_inside") case_ratio_inside();
    else if (case_name == "probe_fault") case_probe_fault();
    else $display("ERROR unknown case %s", case_name);

    // Fail a case that checked nothing
    if (checks == 0) errors++;
    if (unknown_samples > 0) errors++;
    if (step_errors > 0) errors++;
    if (switch_errors > 0) errors++;
    $display("checks = %0d, errors = %0d, unknown output samples = %0d, step errors = %0d, range switch errors = %0d",
             checks, errors, unknown_samples, step_errors, switch_errors);
    $display("CASE %s %s", case_name, errors == 0 ? "PASS" : "FAIL");
    $finish;
  end

endmodule
