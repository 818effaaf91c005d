// Leakage-ratio sensor controller

`timescale 1ns / 1ps

module tsense_ctrl #(
    parameter int CLOCK_HZ = 32_000_000,
    // Tests lower TIMEOUT_CYCLES to reach the 10 s paths at 32 MHz in a short run.
    // The product keeps the default of 10 s.
    parameter longint TIMEOUT_CYCLES = 10 * longint'(CLOCK_HZ),
    // A cold-range bias phase shorter than this reads as a warm die in auto
    // range and as a fault in the forced cold range
    parameter longint PROBE_NS = 500_000
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cmp_out,
    input  logic [1:0]  range_mode,
    output logic        en,
    output logic        pre_n,
    output logic        sel_bias,
    output logic        busy,
    output logic        done,
    output logic        fault,
    output logic        under_range,
    output logic        range,
    output logic        range_cold,
    output logic [11:0] t_bias_mantissa,
    output logic [4:0]  t_bias_exponent,
    output logic [11:0] t_gnd_mantissa,
    output logic [4:0]  t_gnd_exponent
);

  // A comparator edge t after the clock edge that releases pre_n is counted as
  // ceil(t x CLOCK_HZ) + SYNC_LATENCY cycles: two synchroniser stages, and the
  // state register reacts on the edge after that. The readout subtracts it.
  localparam int SYNC_LATENCY = 2;

  // Step lengths in cycles
  localparam longint CLOCK = longint'(CLOCK_HZ);
  localparam longint SETTLE_CYCLES = (64 * CLOCK + 999_999) / 1_000_000 + 3;
  localparam longint RECHARGE_MIN = (8 * CLOCK + 999_999) / 1_000_000;
  localparam longint RECHARGE_CYCLES = RECHARGE_MIN > 4 ? RECHARGE_MIN : 4;
  localparam longint PROBE_MIN = (PROBE_NS * CLOCK + 999_999_999) / 1_000_000_000;
  localparam longint PROBE_FLOOR = longint'(SYNC_LATENCY) + 2;
  localparam longint PROBE_CYCLES = PROBE_MIN > PROBE_FLOOR ? PROBE_MIN : PROBE_FLOOR;
  localparam longint LIMIT_MAX = TIMEOUT_CYCLES > SETTLE_CYCLES ? TIMEOUT_CYCLES : SETTLE_CYCLES;
  localparam longint COUNT_MAX = LIMIT_MAX > PROBE_CYCLES ? LIMIT_MAX : PROBE_CYCLES;
  localparam int COUNT_BITS = $clog2(COUNT_MAX + 1);

  // Step lengths at counter width
  localparam logic [COUNT_BITS-1:0] SETTLE_END = SETTLE_CYCLES[COUNT_BITS-1:0];
  localparam logic [COUNT_BITS-1:0] RECHARGE_END = RECHARGE_CYCLES[COUNT_BITS-1:0];
  localparam logic [COUNT_BITS-1:0] TIMEOUT_END = TIMEOUT_CYCLES[COUNT_BITS-1:0];
  localparam logic [COUNT_BITS-1:0] LATENCY_END = SYNC_LATENCY[COUNT_BITS-1:0];
  localparam logic [COUNT_BITS-1:0] PROBE_END = PROBE_CYCLES[COUNT_BITS-1:0];

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    BIAS,
    RECHARGE,
    GROUND,
    DONE
  } state_t;

  state_t state, state_next;
  logic [COUNT_BITS-1:0] cycles, cycles_next;
  logic fault_next, under_range_next;
  logic range_next, pre_n_next, en_next;
  logic probe, probe_next;
  logic rebias, rebias_next;
  logic [COUNT_BITS-1:0] bias_cycles;
  logic reset_meta_n, reset_sync_n;
  logic cmp_meta, cmp_sync;
  logic [2:0] start_sync;
  logic start_rise;
  logic edge_early, timed_out, bias_short;
  logic ratio_low, ratio_high;

  // Advance a float count by one cycle
  function automatic logic [16:0] float_step(input logic [11:0] mantissa,
                                             input logic [4:0] exponent,
                                             input logic [COUNT_BITS-1:0] elapsed);
    logic [COUNT_BITS-1:0] prescale_mask;
    prescale_mask = ~({COUNT_BITS{1'b1}} << exponent);
    // The low bits of the phase cycle count act as the prescaler. They are zero
    // whenever the mantissa overflows, so each tick lands on a multiple of 2^exponent.
    if ((elapsed & prescale_mask) != '0) return {exponent, mantissa};
    if (mantissa == 12'hfff) return {exponent + 5'd1, 12'h800};
    return {exponent, mantissa + 12'd1};
  endfunction

  // Release reset synchronously
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reset_meta_n <= 1'b0;
      reset_sync_n <= 1'b0;
    end else begin
      reset_meta_n <= 1'b1;
      reset_sync_n <= reset_meta_n;
    end
  end

  // Synchronise comparator and start
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      cmp_meta   <= 1'b0;
      cmp_sync   <= 1'b0;
      start_sync <= '0;
    end else begin
      cmp_meta   <= cmp_out;
      cmp_sync   <= cmp_meta;
      start_sync <= {start_sync[1:0], start};
    end
  end

  // Start on a rising edge only, so a start held high or raised while busy is ignored
  assign start_rise = start_sync[1] & ~start_sync[2];
  assign cycles_next = cycles + 1'b1;

  // Time out when the edge has not been seen by cycle TIMEOUT_CYCLES. An edge
  // seen on that very cycle still ends the phase normally.
  assign timed_out = cycles_next >= TIMEOUT_END;

  // An edge seen within SYNC_LATENCY cycles of the release was sampled while
  // pre_n was still low, so it is stale and cannot be a discharge.
  assign edge_early = cycles_next <= LATENCY_END;

  assign bias_short = cycles_next < PROBE_END;

  // Bound t_gnd / t_bias to 4 .. 128 on the raw counts. Phases that end
  // together, as with a missing reference, fall below it.
  assign ratio_low  = {7'b0, cycles_next} < {5'b0, bias_cycles, 2'b0};
  assign ratio_high = {7'b0, cycles_next} > {bias_cycles, 7'b0};

  // Choose the next step. Settle and Recharge wait for the comparator to fall,
  // and one held high for TIMEOUT_CYCLES ends the conversion with fault set.
  always_comb begin
    state_next = state;
    fault_next = fault;
    under_range_next = under_range;
    range_next = range;
    probe_next = probe;
    rebias_next = rebias;
    case (state)
      IDLE, DONE: begin
        if (start_rise) begin
          state_next = SETTLE;
          fault_next = 1'b0;
          under_range_next = 1'b0;

          // Take the range mode without a synchroniser. It must settle with start,
          // which reaches start_rise two cycles later. The reserved 2'b11 runs as auto.
          range_next = range_mode != 2'b01;
          probe_next = range_mode == 2'b00 || range_mode == 2'b11;
          rebias_next = 1'b0;
        end
      end
      SETTLE: begin
        if (cycles_next >= SETTLE_END && !cmp_sync) begin
          state_next = BIAS;
        end else if (timed_out) begin
          state_next = DONE;
          fault_next = 1'b1;
        end
      end
      BIAS: begin
        if (cmp_sync) begin
          probe_next = 1'b0;
          if (edge_early) begin
            state_next = DONE;
            fault_next = 1'b1;
          end else if (probe && bias_short) begin
            state_next = RECHARGE;
            range_next = 1'b0;
            rebias_next = 1'b1;
          end else if (range && bias_short) begin
            // A hot die in the forced cold range ends the bias phase within a
            // few comparator delays, and that count gives a plausible ratio.
            state_next = DONE;
            fault_next = 1'b1;
          end else begin
            state_next = RECHARGE;
          end
        end else if (timed_out) begin
          // A healthy die ends the bias phase within 7 s at -40 C, at any supply
          // and over mismatch, so one that runs out means a dead comparator or
          // bias, which must not read as a cold die.
          state_next = DONE;
          under_range_next = 1'b1;
          fault_next = 1'b1;
        end
      end
      RECHARGE: begin
        if (cycles_next >= RECHARGE_END && !cmp_sync) begin
          state_next = GROUND;
          if (rebias) state_next = BIAS;
          rebias_next = 1'b0;
        end else if (timed_out) begin
          state_next = DONE;
          fault_next = 1'b1;
        end
      end
      GROUND: begin
        if (cmp_sync) begin
          state_next = DONE;
          fault_next = edge_early || ratio_low || ratio_high;
        end else if (timed_out) begin
          state_next = DONE;
          under_range_next = 1'b1;
        end
      end
      default: state_next = IDLE;
    endcase
  end

  assign en_next = state_next != IDLE && state_next != DONE;
  assign pre_n_next = state_next == BIAS || state_next == GROUND;

  // Register step, flags and outputs
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      state       <= IDLE;
      cycles      <= '0;
      fault       <= 1'b0;
      under_range <= 1'b0;
      range       <= 1'b0;
      probe       <= 1'b0;
      rebias      <= 1'b0;
      en          <= 1'b0;
      pre_n       <= 1'b0;
      sel_bias    <= 1'b0;
      busy        <= 1'b0;
      done        <= 1'b0;
    end else begin
      state       <= state_next;
      cycles      <= (state_next != state || state_next == IDLE || state_next == DONE)
                     ? '0 : cycles_next;
      fault       <= fault_next;
      under_range <= under_range_next;
      range       <= range_next;
      probe       <= probe_next;
      rebias      <= rebias_next;
      en          <= en_next;
      pre_n       <= pre_n_next;
      sel_bias    <= state_next == SETTLE || state_next == BIAS ||
                     (state_next == RECHARGE && rebias_next);
      busy        <= en_next;
      done        <= state_next == DONE;
    end
  end

  // Switch the range plate only while both precharge switches hold it, so
  // range_cold lags a phase that ends into Done by one cycle.
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      range_cold <= 1'b0;
    end else if (!pre_n && !pre_n_next) begin
      range_cold <= range_next && en_next;
    end
  end

  // Time both phases
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      {t_bias_exponent, t_bias_mantissa} <= '0;
      {t_gnd_exponent, t_gnd_mantissa}   <= '0;
    end else if (state_next == SETTLE && state != SETTLE) begin
      {t_bias_exponent, t_bias_mantissa} <= '0;
      {t_gnd_exponent, t_gnd_mantissa}   <= '0;
    end else if (state_next == BIAS && state != BIAS) begin
      {t_bias_exponent, t_bias_mantissa} <= '0;
    end else if (state == BIAS) begin
      {t_bias_exponent, t_bias_mantissa} <=
          float_step(t_bias_mantissa, t_bias_exponent, cycles_next);
    end else if (state == GROUND) begin
      {t_gnd_exponent, t_gnd_mantissa} <=
          float_step(t_gnd_mantissa, t_gnd_exponent, cycles_next);
    end
  end

  // Keep the raw bias count for the ratio bound
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      bias_cycles <= '0;
    end else if (state == BIAS && cmp_sync) begin
      bias_cycles <= cycles_next;
    end
  end

endmodule
