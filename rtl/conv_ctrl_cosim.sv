// Conversion control with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps

module conv_ctrl_cosim (
    input  logic [4:0] in,  // clk rst_n range_b alt_test comp
    output logic [6:0] out  // gate_src gate_snk strobe int_rst bit_out bit_valid overload
);

  logic [6:0] control_out;

  // While rst_n is low the outputs take their reset values outright. The RTL
  // does the same through its asynchronous reset, but Icarus starts with X and
  // no edge on rst_n, and ngspice takes its operating point at that instant.
  assign out = in[3] ? control_out : 7'b0001000;

  conv_ctrl control (
      .clk      (in[4]),
      .rst_n    (in[3]),
      .range_b  (in[2]),
      .alt_test (in[1]),
      .comp     (in[0]),
      .gate_src (control_out[6]),
      .gate_snk (control_out[5]),
      .strobe   (control_out[4]),
      .int_rst  (control_out[3]),
      .bit_out  (control_out[2]),
      .bit_valid(control_out[1]),
      .overload (control_out[0])
  );

`ifdef ACTIVITY_VCD
  // Every net of the gate netlist, in the run's own folder, for the power
  // report. Only the power bench's build defines it.
  initial begin
    $dumpfile("conv_ctrl.vcd");
    $dumpvars(2, control);
  end
`endif

endmodule
