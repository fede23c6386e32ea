// Self-checking testbench of the conversion control around a charge-balance model of the loop.
`timescale 1ns / 1ps

module conv_ctrl_tb;

  localparam real PERIOD_NS = 31.25;
  localparam real IREF_NA = 600.0;
  localparam int OVERLOAD_RUN_A = 32;
  localparam int OVERLOAD_RUN_B = 12;

  logic clk = 1'b0, rst_n = 1'b0, range_b = 1'b0, alt_test = 1'b0, comp = 1'b0;
  logic gate_src, gate_snk, strobe, int_rst, bit_out, bit_valid, overload;
  int   failures = 0;

  conv_ctrl dut (.*);

  always #(PERIOD_NS / 2) clk = ~clk;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // LOOP MODEL
  // Anodic input current lifts the integrator, a 1 steers the source copy in.
  real input_na = 0.0, charge_fc = 0.0;

  always @(negedge clk) begin
    if (int_rst) charge_fc = 0.0;
    else charge_fc += (input_na - IREF_NA * gate_src + IREF_NA * gate_snk) * PERIOD_NS * 1e-3;
  end

  always @(posedge strobe) comp <= (charge_fc > 0.0);

  // UNKNOWN OUTPUTS
  always @(negedge clk)
    if ($time > 5 && (^{gate_src, gate_snk, strobe, int_rst, bit_out, bit_valid, overload}) === 1'bx)
      fail($sformatf("unknown output %b", {gate_src, gate_snk, strobe, int_rst, bit_out, bit_valid, overload}));

  // STRUCTURAL RULES
  int clocks_since_strobe = 0, strobe_width = 0, gate_width = 0, valid_count = 0;
  int clocks_since_rst_fall = -1;
  logic strobe_before = 1'b0, strobe_seen = 1'b0;
  logic was_int_rst = 1'b1, window_open = 1'b0, window_range_b = 1'b0;

  always @(posedge clk) begin
    #1;
    if (strobe) strobe_width++;
    else strobe_width = 0;
    if (strobe_width > 1) fail("strobe longer than one clock");
    if (bit_valid && !strobe_before) fail("bit_valid not in the clock after the strobe");
    if (strobe && !strobe_before) begin
      if (clocks_since_strobe != 32 && strobe_seen) fail($sformatf("strobes %0d clocks apart", clocks_since_strobe));
      clocks_since_strobe = 0;
      strobe_seen = 1'b1;
    end
    clocks_since_strobe++;
    strobe_before = strobe;
    if (!rst_n || int_rst) strobe_seen = 1'b0;

    if (gate_src && gate_snk) fail("both copies gated");
    if (int_rst && (gate_src || gate_snk)) fail("gate open during integrator reset");
    if (int_rst && bit_valid) fail("bit_valid during integrator reset");
    if (int_rst && strobe) fail("strobe during integrator reset");
    if (bit_valid && strobe) fail("bit_valid in the strobe clock");

    if (bit_valid) begin
      if (window_open && gate_width != (window_range_b ? 1 : 32))
        fail($sformatf("gate open for %0d clocks in range %s", gate_width, window_range_b ? "B" : "A"));
      window_open = 1'b1;
      // The bench reads no name inside the DUT, so that the gate netlist runs
      // it too. A range change always holds the integrator, which closes the
      // window before the new range gates.
      window_range_b = range_b;
      gate_width = 0;
    end else if (int_rst) window_open = 1'b0;
    gate_width += (gate_src || gate_snk);

    if (was_int_rst && !int_rst) clocks_since_rst_fall = 0;
    else if (clocks_since_rst_fall >= 0) clocks_since_rst_fall++;
    if (bit_valid && clocks_since_rst_fall >= 0) begin
      if (clocks_since_rst_fall != 32) fail($sformatf("first bit_valid %0d clocks after release", clocks_since_rst_fall));
      clocks_since_rst_fall = -1;
    end
    was_int_rst = int_rst;
  end

  // RUN OF EQUAL BITS
  int   equal_run = 0;
  logic last_bit = 1'b0;

  always @(posedge clk) begin
    #1;
    if (int_rst) equal_run = 0;
    else if (bit_valid) begin
      equal_run = (equal_run != 0 && bit_out == last_bit) ? equal_run + 1 : 1;
      last_bit  = bit_out;
    end
  end

  task automatic check_overload_run(input int expected, input string name);
    @(posedge overload);
    if (equal_run != expected) fail($sformatf("%s: overload after %0d equal bits, %0d expected", name, equal_run, expected));
  endtask

  // MEASUREMENT HELPERS
  task automatic wait_conversion_start;
    @(negedge int_rst);
    @(posedge bit_valid);
  endtask

  task automatic convert(input int cycles, output real estimate_na);
    int ones = 0;
    for (int i = 0; i < cycles; i++) begin
      @(posedge bit_valid);
      #1 ones += bit_out;
    end
    estimate_na = IREF_NA * (2.0 * ones / cycles - 1.0) * (range_b ? 1.0 / 32.0 : 1.0);
  endtask

  task automatic check_conversion(input real current_na, input real full_scale_na, input string name);
    real estimate;
    input_na = current_na;
    convert(256, estimate);
    if ((estimate - current_na) > full_scale_na / 128.0 || (current_na - estimate) > full_scale_na / 128.0)
      fail($sformatf("%s: %0.3f nA converted as %0.3f nA", name, current_na, estimate));
  endtask

  // The hold is counted in clocks, since the comparator is not strobed during
  // it; a hold after reset also holds while the reset synchroniser releases.
  // Sampling at falling edges only keeps clear of the gate netlist's
  // clock-to-output delays.
  task automatic count_hold(output int periods);
    int clocks = 0;
    do @(negedge clk); while (!int_rst);
    while (int_rst) begin
      clocks++;
      @(negedge clk);
    end
    periods = clocks / 32;
  endtask

  // SEQUENCE
  initial begin
    int periods;
    logic last;

    #100 rst_n = 1'b1;

    // reset hold and first bit
    count_hold(periods);
    if (periods != 64) fail($sformatf("reset hold of %0d periods", periods));
    @(posedge bit_valid);

    // range A conversions, both signs
    check_conversion(250.0, 600.0, "range A +250");
    check_conversion(-400.0, 600.0, "range A -400");
    check_conversion(400.0, 600.0, "range A +400");
    if (overload) fail("overload in range");

    // change to range B: hold, then convert
    input_na = 5.0;
    range_b = 1'b1;
    count_hold(periods);
    if (periods != 64) fail($sformatf("range change hold of %0d periods", periods));
    @(posedge bit_valid);
    check_conversion(5.0, 18.75, "range B +5");
    check_conversion(-12.0, 18.75, "range B -12");
    check_conversion(15.0, 18.75, "range B +15");
    if (overload) fail("overload in range B");

    // forced alternating feedback ignores the comparator
    input_na = 15.0;
    alt_test = 1'b1;
    count_hold(periods);
    if (periods != 64) fail($sformatf("alt_test hold of %0d periods", periods));
    @(posedge bit_valid);
    #1 last = bit_out;
    repeat (40) begin
      @(posedge bit_valid);
      #1 if (bit_out == last) fail("alt_test bits do not alternate");
      last = bit_out;
    end
    alt_test = 1'b0;
    count_hold(periods);

    // overload in range B above full scale, one bit short of the run
    input_na = 40.0;
    check_overload_run(OVERLOAD_RUN_B - 1, "range B");
    if (!int_rst) begin
      @(posedge clk);
      #1 if (!int_rst) fail("overload without integrator reset");
    end
    count_hold(periods);
    if (periods != 64) fail($sformatf("overload hold of %0d periods", periods));
    if (!overload) fail("overload cleared before reset");

    // back to range A and in range: overload stays until reset
    input_na = 100.0;
    range_b = 1'b0;
    count_hold(periods);
    @(posedge bit_valid);
    check_conversion(100.0, 600.0, "range A after overload");
    if (!overload) fail("overload cleared before reset");

    // range A above full scale, after a reset that clears the flag
    @(negedge clk) rst_n = 1'b0;
    #200 rst_n = 1'b1;
    input_na = 700.0;
    count_hold(periods);
    check_overload_run(OVERLOAD_RUN_A - 1, "range A");
    count_hold(periods);
    input_na = 100.0;

    // reset clears overload and restarts the hold
    @(negedge clk) rst_n = 1'b0;
    #3 if ({gate_src, gate_snk, strobe, int_rst, bit_out, bit_valid, overload} !== 7'b0001000)
      fail($sformatf("outputs %b not in reset state", {gate_src, gate_snk, strobe, int_rst, bit_out, bit_valid, overload}));
    range_b = 1'b1;
    input_na = -10.0;
    #200 rst_n = 1'b1;

    // a mode pin already set at reset adds no second hold
    count_hold(periods);
    if (periods != 64) fail($sformatf("second reset hold of %0d periods", periods));
    @(posedge bit_valid);
    check_conversion(-10.0, 18.75, "range B -10 after reset");
    if (int_rst) fail("second hold after reset with range B set");

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #5_000_000;
    fail("time-out");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
