// Self-checking test of the controller in the real-number model of the converter.
`timescale 1ns/1ps
module ctrl_sim_tb;

  parameter PARAM_FILE = "";        // empty: ideal stage, codes exact

  localparam real Lsb     = 0.8 / 1024.0;
  localparam real Vcm     = 0.9;
  localparam int  Levels  = 14;
  localparam int  MaxOffset = 51;   // LSB, the specification's input offset
  localparam int  PdConversions = 14; // conversion periods that the power-down cases take

  real        vin = Vcm;
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic [9:0] code;
  logic       drdy;

  int failures = 0;
  int unknown_outputs = 0;
  int tolerance = 0;                // LSB

  int edges = 0;                    // rising CLK edges from the last release of rst_n
  int first_drdy = 0;               // edge of the first DRDY rise after that release
  int release_mode = 0;             // release of rst_n on the next rising edge (below)
  bit watch = 1'b0;                 // count unknown outputs at every CLK edge

  int drdy_count = 0;               // DRDY rises from the start
  logic [9:0] last_code;            // CODE at the latest DRDY
  int gated_edges = 0;              // gated CLK edges, cleared at the start of each window
  int gated_changes = 0;            // changes of the gated flip-flops, the same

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
    .pd    (pd),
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

  always @(posedge drdy) begin
    drdy_count++;
    if (first_drdy == 0) first_drdy = edges;
  end

  always @(posedge drdy) #1 last_code = code;

  // UNKNOWN OUTPUTS
  function automatic int unknown_bits();
    logic [17:0] outputs;
    int count;
    outputs = {code, drdy, dut.p_s, dut.p1, dut.p2, dut.p3, dut.p4, dut.up, dut.dn, dut.pd_a};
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
    if (dut.pd_a !== 1'b0)
      fail($sformatf("PD_A not low in reset, %s", when));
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

  // POWER-DOWN
  // Every flip-flop behind the clock gate, which must hold while PD_A is high
  wire [37:0] gated_state = {dut.ctrl.rst_sync, dut.ctrl.cycle, dut.ctrl.raw, dut.p_s, dut.p1,
                             dut.p2, dut.p3, dut.p4, dut.up, dut.dn, code, drdy};

  always @(posedge dut.ctrl.clk_gated) gated_edges++;

  always @(gated_state) gated_changes++;

  // PD moves half-way through a low CLK phase, so the edge that takes it is known.
  task automatic set_pd(input logic level);
    @(negedge clk);
    #2500 pd = level;
    if (!level) begin
      edges = 0;
      first_drdy = 0;
    end
  endtask

  function automatic bit in_track();
    return dut.p_s === 1'b1 && {dut.p1, dut.p2, dut.p3, dut.p4, dut.up, dut.dn, drdy} === '0;
  endfunction

  // PD_A rises on the second edge after PD, with the sequence back in track and CODE kept.
  task automatic check_entry(input string name, input logic [9:0] code_kept);
    @(posedge clk);
    #2;
    if (dut.pd_a !== 1'b0) fail($sformatf("%s: PD_A high on the first edge after PD rises", name));
    @(posedge clk);
    #2;
    if (dut.pd_a !== 1'b1)
      fail($sformatf("%s: PD_A not high on the second edge after PD rises", name));
    if (!in_track())
      fail($sformatf("%s: not in track with UP, DN and DRDY low as PD_A rises", name));
    if (code !== code_kept)
      fail($sformatf("%s: CODE %0d as PD_A rises, expected %0d kept", name, code, code_kept));
    gated_edges = 0;
    gated_changes = 0;
  endtask

  task automatic hold_power_down(input string name, input int periods);
    repeat (periods) begin
      @(posedge clk);
      #2;
      if (dut.pd_a !== 1'b1) fail($sformatf("%s: PD_A low in power-down", name));
    end
  endtask

  // PD_A falls on the second edge after PD, and the gated flip-flops have held until then.
  task automatic check_wake(input string name, input logic [9:0] code_kept,
                            input int drdy_before);
    @(posedge clk);
    #2;
    if (dut.pd_a !== 1'b1) fail($sformatf("%s: PD_A low on the first edge after PD falls", name));
    @(posedge clk);
    #2;
    if (dut.pd_a !== 1'b0)
      fail($sformatf("%s: PD_A not low on the second edge after PD falls", name));
    if (gated_edges != 0)
      fail($sformatf("%s: %0d gated CLK edges in power-down", name, gated_edges));
    if (gated_changes != 0)
      fail($sformatf("%s: %0d changes of gated flip-flops in power-down", name, gated_changes));
    if (code !== code_kept)
      fail($sformatf("%s: CODE %0d at the wake, expected %0d kept", name, code, code_kept));
    if (drdy_count != drdy_before)
      fail($sformatf("%s: %0d DRDY rises for the abandoned conversion or in power-down", name,
                     drdy_count - drdy_before));
  endtask

  // The edges are counted from the fall of PD or the release of rst_n.
  task automatic check_first_conversion(input string name, input real vin_level);
    int error;
    @(posedge drdy);
    #1;
    if (first_drdy != 50)
      fail($sformatf("%s: first DRDY on edge %0d, expected 50", name, first_drdy));
    if ($isunknown(code)) fail($sformatf("%s: unknown code", name));
    else begin
      error = code - ideal_code(vin_level);
      $display("%s: %.6f V gives code %0d, ideal %0d", name, vin_level, code,
               ideal_code(vin_level));
      if (error > tolerance || -error > tolerance)
        fail($sformatf("%s: %.6f V gives code %0d, ideal %0d within %0d LSB", name, vin_level,
                       code, ideal_code(vin_level), tolerance));
    end
  endtask

  // Enters power-down 20 edges into the conversion after the call, which tracks vin_abandoned.
  task automatic enter_mid_conversion(input string name, input real vin_abandoned,
                                      output logic [9:0] code_kept, output int drdy_before);
    vin = vin_abandoned;
    repeat (20) @(posedge clk);
    code_kept = last_code;
    drdy_before = drdy_count;
    set_pd(1'b1);
    check_entry(name, code_kept);
  endtask

  task automatic reset_in_power_down(input string name);
    @(negedge clk);
    #1000 rst_n = 1'b0;
    #1 count_unknown(name);
    if (dut.pd_a !== 1'b0) fail($sformatf("%s: PD_A not low at once", name));
    if (!in_track()) fail($sformatf("%s: reset does not hold track", name));
    gated_edges = 0;
    repeat (3) @(posedge clk);
    #2;
    if (gated_edges != 3)
      fail($sformatf("%s: %0d gated CLK edges in three periods of reset", name, gated_edges));
    if (dut.pd_a !== 1'b0) fail($sformatf("%s: PD_A high in reset", name));
  endtask

  task automatic release_reset();
    @(negedge clk);
    #2000 rst_n = 1'b1;
    edges = 0;
    first_drdy = 0;
  endtask

  initial begin
    int result, offset, error, drdy_before;
    logic [9:0] kept;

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

    // POWER-DOWN IN A CONVERSION
    // Every conversion abandoned below tracks a level of its own, which no code may show.
    convert(1.2 + 0.5 * Lsb, result);
    enter_mid_conversion("power-down in a conversion", 0.6 + 0.5 * Lsb, kept, drdy_before);
    hold_power_down("power-down in a conversion", 20);
    vin = 0.5 + 300.5 * Lsb;
    set_pd(1'b0);
    check_wake("power-down in a conversion", kept, drdy_before);
    check_first_conversion("wake", vin);

    // PD PULSE OF 1.5 CLK PERIODS
    // PD rises 2.5 us before an edge and falls 2.5 us after the next but one.
    enter_mid_conversion("PD pulse", 0.5 + 700.5 * Lsb, kept, drdy_before);
    vin = 0.5 + 511.5 * Lsb;
    #2498 pd = 1'b0;
    edges = 0;
    first_drdy = 0;
    check_wake("PD pulse", kept, drdy_before);
    check_first_conversion("wake after a PD pulse", vin);

    // PD IN THE FIRST CONVERSION AFTER A WAKE
    enter_mid_conversion("before a short power-down", 0.5 + 900.5 * Lsb, kept, drdy_before);
    hold_power_down("before a short power-down", 5);
    vin = 0.5 + 100.5 * Lsb;
    set_pd(1'b0);
    check_wake("short power-down", kept, drdy_before);
    repeat (28) @(posedge clk);
    set_pd(1'b1);
    check_entry("first conversion after a wake", kept);
    hold_power_down("first conversion after a wake", 10);
    vin = 0.5 + 823.5 * Lsb;
    set_pd(1'b0);
    check_wake("first conversion after a wake", kept, drdy_before);
    check_first_conversion("wake after an abandoned first conversion", vin);

    // RST_N LOW IN POWER-DOWN
    // PD falls while rst_n is low, and the converter starts from the release.
    enter_mid_conversion("reset in power-down", 0.5 + 50.5 * Lsb, kept, drdy_before);
    hold_power_down("reset in power-down", 5);
    reset_in_power_down("reset in power-down");
    vin = 0.5 + 640.5 * Lsb;
    set_pd(1'b0);
    release_reset();
    check_first_conversion("release after reset in power-down", vin);

    // PD stays high through the release, which still gets its two edges, and PD_A rises on
    // the second with the reset code.
    enter_mid_conversion("release in power-down", 0.5 + 950.5 * Lsb, kept, drdy_before);
    reset_in_power_down("release in power-down");
    release_reset();
    drdy_before = drdy_count;
    check_entry("release in power-down", 10'd0);
    hold_power_down("release in power-down", 5);
    vin = 0.5 + 200.5 * Lsb;
    set_pd(1'b0);
    check_wake("release in power-down", 10'd0, drdy_before);
    check_first_conversion("wake after a release in power-down", vin);

    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // WATCHDOG
  initial begin
    #((Levels + 6 + PdConversions) * 50 * 10000 + 200000);
    $fatal(1, "ctrl_sim_tb: timed out");
  end

endmodule
