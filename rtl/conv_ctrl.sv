// Conversion control of the delta-sigma channel: loop timing, gate windows, comparator strobe and bitstream.
`timescale 1ns / 1ps

module conv_ctrl #(
    parameter int HOLD_PERIODS = 64,    // integrator reset after reset, mode change or overload
    parameter int OVERLOAD_RUN_A = 32,  // equal bits in a row that flag an overload in range A
    parameter int OVERLOAD_RUN_B = 12   // the same in range B
) (
    input  logic clk,        // 32 MHz
    input  logic rst_n,      // asynchronous assert, synchronous release
    input  logic range_b,    // 0: range A, gate for 32 periods; 1: range B, one period
    input  logic alt_test,   // forced alternating feedback
    input  logic comp,       // comparator, settled since the strobe
    output logic gate_src,
    output logic gate_snk,
    output logic strobe,
    output logic int_rst,
    output logic bit_out,
    output logic bit_valid,
    output logic overload
);

  localparam int HOLD_WIDTH = $clog2(HOLD_PERIODS + 1);
  localparam int RUN_WIDTH = $clog2((OVERLOAD_RUN_A > OVERLOAD_RUN_B ? OVERLOAD_RUN_A : OVERLOAD_RUN_B) + 1);

  // RESET SYNCHRONISER
  logic [1:0] reset_pipe;
  logic       reset_done;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reset_pipe <= 2'b00;
    else reset_pipe <= {reset_pipe[0], 1'b1};

  assign reset_done = reset_pipe[1];

  // MODE SYNCHRONISERS
  logic [1:0] range_pipe, alt_pipe;

  always_ff @(posedge clk or negedge reset_done)
    if (!reset_done) begin
      range_pipe <= 2'b00;
      alt_pipe   <= 2'b00;
    end else begin
      range_pipe <= {range_pipe[0], range_b};
      alt_pipe   <= {alt_pipe[0], alt_test};
    end

  // LOOP PERIOD COUNTER
  logic [4:0] count;
  logic       period_end;

  always_ff @(posedge clk or negedge reset_done)
    if (!reset_done) count <= 5'd0;
    else count <= count + 5'd1;

  assign period_end = (count == 5'd31);

  // PERIOD DECISIONS
  // Everything below changes on the edge that enters count 0, except the
  // range B gate close (count 1) and the strobe (count 31).
  logic                  range_mode, alt_mode, modes_loaded;
  logic                  mode_change, overload_trip, hold_start, take_bit, emit_bit, next_bit;
  logic [ RUN_WIDTH-1:0] run_limit;
  logic [HOLD_WIDTH-1:0] hold_count;
  logic [ RUN_WIDTH-1:0] run_length;

  // The first period end after reset loads the modes without a new hold.
  assign mode_change   = modes_loaded && ((range_pipe[1] != range_mode) || (alt_pipe[1] != alt_mode));
  assign next_bit      = alt_mode ? ~bit_out : comp;
  assign take_bit      = !int_rst && !mode_change;
  // Range B trips after a short run, while the integrator still holds the
  // electrode: at +300 nA its output climbs about 28 mV a period.
  assign run_limit     = range_mode ? RUN_WIDTH'(OVERLOAD_RUN_B - 1) : RUN_WIDTH'(OVERLOAD_RUN_A - 1);
  assign overload_trip = take_bit && (next_bit == bit_out) && (run_length == run_limit);
  assign hold_start    = mode_change || overload_trip;
  assign emit_bit      = take_bit && !overload_trip;

  always_ff @(posedge clk or negedge reset_done)
    if (!reset_done) begin
      range_mode <= 1'b0;
      alt_mode   <= 1'b0;
      modes_loaded <= 1'b0;
      hold_count <= HOLD_WIDTH'(HOLD_PERIODS);
      int_rst    <= 1'b1;
      run_length <= '0;
      overload   <= 1'b0;
    end else if (period_end) begin
      range_mode <= range_pipe[1];
      alt_mode   <= alt_pipe[1];
      modes_loaded <= 1'b1;

      if (hold_start) begin
        hold_count <= HOLD_WIDTH'(HOLD_PERIODS);
        int_rst    <= 1'b1;
      end else if (hold_count != '0) begin
        hold_count <= hold_count - 1'b1;
        int_rst    <= (hold_count != HOLD_WIDTH'(1));
      end

      if (overload_trip) overload <= 1'b1;

      if (hold_start || int_rst) run_length <= '0;
      else if (next_bit == bit_out && run_length != '0) run_length <= run_length + 1'b1;
      else run_length <= RUN_WIDTH'(1);
    end

  // BITSTREAM AND GATES
  always_ff @(posedge clk or negedge reset_done)
    if (!reset_done) begin
      bit_out   <= 1'b0;
      bit_valid <= 1'b0;
      gate_src  <= 1'b0;
      gate_snk  <= 1'b0;
    end else if (period_end) begin
      bit_valid <= emit_bit;
      if (emit_bit) begin
        bit_out  <= next_bit;
        gate_src <= next_bit;
        gate_snk <= ~next_bit;
      end else begin
        gate_src <= 1'b0;
        gate_snk <= 1'b0;
      end
    end else begin
      bit_valid <= 1'b0;
      if (range_mode && count == 5'd0) begin
        gate_src <= 1'b0;
        gate_snk <= 1'b0;
      end
    end

  // COMPARATOR STROBE
  // No strobe while the integrator is held in reset, whose decisions are
  // never taken. The latch then stays quiet beside the electrode for the
  // whole hold, and the first strobe falls in the period after release.
  always_ff @(posedge clk or negedge reset_done)
    if (!reset_done) strobe <= 1'b0;
    else strobe <= (count == 5'd30) && !int_rst;

endmodule
