// Self-checking test of the controller in the real-number model of the converter.
`timescale 1ns/1ps
module ctrl_sim_tb;

  parameter PARAM_FILE = "";        // empty: ideal stage, codes exact

  localparam real Lsb     = 0.8 / 1024.0;
  localparam real Vcm     = 0.9;
  localparam int  Levels  = 14;
  localparam int  MaxOffset = 51;   // LSB, the specification's input offset

  real        vin = Vcm;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic [9:0] code;
  logic       drdy;

  int failures = 0;
  int unknown_outputs = 0;
  int tolerance = 0;                // LSB

  int edges = 0;                    // rising CLK edges from the last release of rst_n
  int first_drdy = 0;               // edge of the first DRDY rise after that release
  int release_mode = 0;             // release of rst_n on the next rising edge (below)
  bit watch = 1'b0;                 // count unknown outputs at every CLK edge

  // Without noise the codes are repeatable, and the offset read at 0.9 V holds for
  // every level.
  lodecyc_model #(
    .PARAM_FILE (PARAM_FILE),
    .NOISE      (1'b0)
  ) dut (
    .vdd   (1.8),
    .vss   (0.0),
    .vin   (vin),
    .vrefp (1.3),
    .vrefn (0.5),
    .vcm   (Vcm),
    .clk   (clk),
    .rst_n (rst_n),
    .code  (code),
    .drdy  (drdy)
  );

  // LEVELS
  // Every level but the range ends sits in the middle of its ideal code, so an ideal
  // stage gives that code exactly. Each comparator threshold is passed 2 LSB either side.
  real level [Levels] = '{
    0.5,                            // lower end
    1.3 - 0.25 * Lsb,               // upper end
    1.0 - 1.5 * Lsb,                // high threshold
    1.0 + 2.5 * Lsb,
    0.8 - 1.5 * Lsb,                // low threshold
    0.8 + 2.5 * Lsb,
    Vcm + 0.5 * Lsb,                // mid-scale
    0.5 + 1.5 * Lsb,
    0.6 + 0.5 * Lsb,
    0.5 + 255.5 * Lsb,
    0.5 + 294.5 * Lsb,
    0.5 + 767.5 * Lsb,
    1.2 + 0.5 * Lsb,
    0.5 + 1022.5 * Lsb
  };

  // CLOCK
  // A release on a rising edge is made in this process, so its order against the edge
  // within the time step is known. Mode 1 raises rst_n ahead of the edge and mode 2
  // behind it, the two ways the first synchroniser stage can resolve. Either way the edge
  // itself counts as the first after the release.
  initial forever begin
    #5000;
    if (release_mode == 1) rst_n = 1'b1;
    clk = 1'b1;
    if (release_mode == 2) rst_n <= 1'b1;
    if (release_mode != 0) begin
      edges = 0;
      first_drdy = 0;
      release_mode = 0;
    end
    edges++;
    #5000 clk = 1'b0;
  end

  always @(posedge drdy)
    if (first_drdy == 0) first_drdy = edges;

  // UNKNOWN OUTPUTS
  function automatic int unknown_bits();
    logic [16:0] outputs;
    int count;
    outputs = {code, drdy, dut.p_s, dut.p1, dut.p2, dut.p3, dut.p4, dut.up, dut.dn};
    count = 0;
    foreach (outputs[i])
      if ($isunknown(outputs[i])) count++;
    return count;
  endfunction

  task automatic count_unknown(input string when);
    int count;
    count = unknown_bits();
    if (count != 0) $display("unknown: %0d output bits at %s, %0t", count, when, $time);
    unknown_outputs += count;
  endtask

  always @(negedge clk)
    if (watch) count_unknown("a CLK fall");

  // CHECKS
  task automatic fail(input string what);
    failures++;
    $display("FAIL %s", what);
  endtask

  function automatic int ideal_code(input real vin_level);
    real steps;
    steps = $floor((vin_level - 0.5) / Lsb);
    return (steps < 0.0) ? 0 : (steps > 1023.0) ? 1023 : $rtoi(steps);
  endfunction

  // The level is applied at the DRDY of the conversion before, so the stage tracks it
  // from the first cycle of its own conversion.
  task automatic convert(input real vin_level, output int result);
    vin = vin_level;
    @(posedge drdy);
    #1;
    if ($isunknown(code)) begin
      fail($sformatf("unknown code for %.6f V", vin_level));
      result = -1;
    end else
      result = code;
  endtask

  // RESET
  task automatic assert_reset(input string when);
    @(negedge clk);
    #1000 rst_n = 1'b0;
    #1 count_unknown($sformatf("reset, %s", when));
    if (dut.p_s !== 1'b1 || {dut.p1, dut.p2, dut.p3, dut.p4, dut.up, dut.dn, drdy} !== '0)
      fail($sformatf("reset does not hold track, %s", when));
  endtask

  // The release that the first synchroniser stage takes sets the first DRDY on edge 50,
  // and one that it misses on edge 51.
  task automatic release_on_edge(input int mode, input int drdy_expected);
    int result;
    assert_reset($sformatf("release mode %0d", mode));
    vin = Vcm + 0.5 * Lsb;
    release_mode = mode;
    wait (rst_n === 1'b1);
    convert(Vcm + 0.5 * Lsb, result);
    if (first_drdy != drdy_expected)
      fail($sformatf("release mode %0d: first DRDY on edge %0d, expected %0d",
                     mode, first_drdy, drdy_expected));
    if (result >= 0 && (result - 512 > tolerance || 512 - result > tolerance))
      fail($sformatf("release mode %0d: code %0d, expected 512 within %0d LSB",
                     mode, result, tolerance));
  endtask

  initial begin
    int result, offset, error;

    // FIRST RESET
    #1000 rst_n = 1'b0;
    #1 count_unknown("first reset");
    #20000 rst_n = 1'b1;             // mid-way through a low CLK phase
    edges = 0;
    watch = 1'b1;

    // OFFSET
    // The characterised stage has an offset of its own, read at 0.9 V, which the
    // tolerance of every level takes in.
    convert(Vcm, result);
    if (first_drdy != 50) fail($sformatf("first DRDY on edge %0d, expected 50", first_drdy));
    if (PARAM_FILE != "") begin
      offset = result - 512;
      $display("offset %0d LSB at 0.9 V", offset);
      if (offset > MaxOffset || offset < -MaxOffset)
        fail($sformatf("offset %0d LSB beyond %0d", offset, MaxOffset));
      tolerance = ((offset < 0) ? -offset : offset) + 2;
    end

    // CONVERSIONS
    foreach (level[i]) begin
      convert(level[i], result);
      error = result - ideal_code(level[i]);
      $display("%.6f V: code %0d, ideal %0d", level[i], result, ideal_code(level[i]));
      if (result >= 0 && (error > tolerance || -error > tolerance))
        fail($sformatf("%.6f V gives code %0d, ideal %0d within %0d LSB",
                       level[i], result, ideal_code(level[i]), tolerance));
    end

    // RELEASE ON A CLOCK EDGE
    release_on_edge(1, 50);
    release_on_edge(2, 51);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // WATCHDOG
  initial begin
    #((Levels + 6) * 50 * 10000 + 200000);
    $fatal(1, "ctrl_sim_tb: timed out");
  end

endmodule
