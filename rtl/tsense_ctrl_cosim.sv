// Sensor controller for ngspice d_cosim

`timescale 1ns / 1ps

// The vlnggen flow of Verilator reorders ports, so the controller is reached through one
// input vector and a fixed set of output vectors. ngspice's Icarus shim
// passes at most 32 bits of each port, and a wider port stalls the run, so
// the 43 outputs are split over three vectors. A d_cosim instance lists the
// ports in declaration order and each vector most significant bit first:
//   a1 [range_mode1 range_mode0 cmp_out start rst_n clk]
//   + [range_cold range under_range fault done busy sel_bias pre_n en
//   +  tbe4 .. tbe0 tbm11 .. tbm0 tge4 .. tge0 tgm11 .. tgm0] ctrl
//
// | Vector       | Bits  | Signal          |
// |--------------|-------|-----------------|
// | inputs       | 0     | clk             |
// | inputs       | 1     | rst_n           |
// | inputs       | 2     | start           |
// | inputs       | 3     | cmp_out         |
// | inputs       | 5:4   | range_mode      |
// | status       | 0     | en              |
// | status       | 1     | pre_n           |
// | status       | 2     | sel_bias        |
// | status       | 3     | busy            |
// | status       | 4     | done            |
// | status       | 5     | fault           |
// | status       | 6     | under_range     |
// | status       | 7     | range           |
// | status       | 8     | range_cold      |
// | bias_count   | 11:0  | t_bias_mantissa |
// | bias_count   | 16:12 | t_bias_exponent |
// | ground_count | 11:0  | t_gnd_mantissa  |
// | ground_count | 16:12 | t_gnd_exponent  |

module tsense_ctrl_cosim #(
    parameter int CLOCK_HZ = 100_000
) (
    input  wire [5:0]  inputs,
    output wire [8:0]  status,
    output wire [16:0] bias_count,
    output wire [16:0] ground_count
);

  logic [16:0] bias_running;
  logic [16:0] ground_running;

  tsense_ctrl #(
      .CLOCK_HZ(CLOCK_HZ)
  ) controller (
      .clk            (inputs[0]),
      .rst_n          (inputs[1]),
      .start          (inputs[2]),
      .cmp_out        (inputs[3]),
      .range_mode     (inputs[5:4]),
      .en             (status[0]),
      .pre_n          (status[1]),
      .sel_bias       (status[2]),
      .busy           (status[3]),
      .done           (status[4]),
      .fault          (status[5]),
      .under_range    (status[6]),
      .range          (status[7]),
      .range_cold     (status[8]),
      .t_bias_mantissa(bias_running[11:0]),
      .t_bias_exponent(bias_running[16:12]),
      .t_gnd_mantissa (ground_running[11:0]),
      .t_gnd_exponent (ground_running[16:12])
  );

  // Show the counts only once done is high.
  // Every change on a d_cosim output forces an analog time point, and a running
  // count changes on every clock, which made a transistor run a hundred times slower.
  assign bias_count   = status[4] ? bias_running : '0;
  assign ground_count = status[4] ? ground_running : '0;

  // Report the clock and the latency in the simulator log
  initial
    $display("tsense_ctrl_cosim: CLOCK_HZ = %0d, SYNC_LATENCY = %0d cycles, PROBE_CYCLES = %0d",
             CLOCK_HZ, controller.SYNC_LATENCY, controller.PROBE_CYCLES);

endmodule
