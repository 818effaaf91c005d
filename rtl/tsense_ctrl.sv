// Leakage-ratio sensor controller

`timescale 1ns / 1ps

module tsense_ctrl #(
    parameter int CLOCK_HZ = 32_000_000,
    // Tests lower TIMEOUT_CYCLES to reach the 10 s paths at 32 MHz in a short run.
    // The product keeps the default of 10 s.
    parameter longint TIMEOUT_CYCLES = 10 * longint'(CLOCK_HZ)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cmp_out,
    output logic        en,
    output logic        pre_n,
    output logic        sel_bias,
    output logic        busy,
    output logic        done,
    output logic        fault,
    output logic        under_range,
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
  localparam longint COUNT_MAX = TIMEOUT_CYCLES > SETTLE_CYCLES ? TIMEOUT_CYCLES : SETTLE_CYCLES;
  localparam int COUNT_BITS = $clog2(COUNT_MAX + 1);

  // Step lengths at counter width
  localparam logic [COUNT_BITS-1:0] SETTLE_END = SETTLE_CYCLES[COUNT_BITS-1:0];
  localparam logic [COUNT_BITS-1:0] RECHARGE_END = RECHARGE_CYCLES[COUNT_BITS-1:0];
  localparam logic [COUNT_BITS-1:0] TIMEOUT_END = TIMEOUT_CYCLES[COUNT_BITS-1:0];
  localparam logic [COUNT_BITS-1:0] LATENCY_END = SYNC_LATENCY[COUNT_BITS-1:0];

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
  logic reset_meta_n, reset_sync_n;
  logic cmp_meta, cmp_sync;
  logic [2:0] start_sync;
  logic start_rise;
  logic edge_early, timed_out;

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

  // Choose the next step. Settle and Recharge wait for the comparator to fall,
  // and one held high for TIMEOUT_CYCLES ends the conversion with fault set.
  always_comb begin
    state_next = state;
    fault_next = fault;
    under_range_next = under_range;
    case (state)
      IDLE, DONE: begin
        if (start_rise) begin
          state_next = SETTLE;
          fault_next = 1'b0;
          under_range_next = 1'b0;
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
          if (edge_early) begin
            state_next = DONE;
            fault_next = 1'b1;
          end else begin
            state_next = RECHARGE;
          end
        end else if (timed_out) begin
          // The bias phase ends within 8 s even at -40 C, so one that runs out
          // means a dead comparator or bias, which must not read as a cold die.
          state_next = DONE;
          under_range_next = 1'b1;
          fault_next = 1'b1;
        end
      end
      RECHARGE: begin
        if (cycles_next >= RECHARGE_END && !cmp_sync) begin
          state_next = GROUND;
        end else if (timed_out) begin
          state_next = DONE;
          fault_next = 1'b1;
        end
      end
      GROUND: begin
        if (cmp_sync) begin
          state_next = DONE;
          fault_next = edge_early;
        end else if (timed_out) begin
          state_next = DONE;
          under_range_next = 1'b1;
        end
      end
      default: state_next = IDLE;
    endcase
  end

  // Register step, flags and outputs
  always_ff @(posedge clk or negedge reset_sync_n) begin
    if (!reset_sync_n) begin
      state       <= IDLE;
      cycles      <= '0;
      fault       <= 1'b0;
      under_range <= 1'b0;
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
      en          <= state_next != IDLE && state_next != DONE;
      pre_n       <= state_next == BIAS || state_next == GROUND;
      sel_bias    <= state_next == SETTLE || state_next == BIAS;
      busy        <= state_next != IDLE && state_next != DONE;
      done        <= state_next == DONE;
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
    end else if (state == BIAS) begin
      {t_bias_exponent, t_bias_mantissa} <=
          float_step(t_bias_mantissa, t_bias_exponent, cycles_next);
    end else if (state == GROUND) begin
      {t_gnd_exponent, t_gnd_mantissa} <=
          float_step(t_gnd_mantissa, t_gnd_exponent, cycles_next);
    end
  end

endmodule
