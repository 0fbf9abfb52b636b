// Correction, sequence and reset test of the controller in Icarus.
`timescale 1ns/1ps
module ctrl_correction_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic       cmp_h = 1'b0;
  logic       cmp_l = 1'b1;
  logic       p_s, p1, p2, p3, p4, up, dn, pd_a, drdy;
  logic [9:0] code;

  int passed = 0;
  int failed = 0;

  int edges = 0;            // rising CLK edges from the last release of rst_n
  int first_drdy = 0;       // edge of the first DRDY rise after that release
  int drdy_edge = 0;        // edge of the latest DRDY rise
  int release_mode = 0;     // release of rst_n on the next rising edge (below)

  lodecyc_ctrl dut (.*);

  // CLOCK
  // A release on a rising edge is made in this process, so its order against the edge
  // within the time step is known. Mode 1 raises rst_n ahead of the edge, which the first
  // synchroniser stage then takes, and mode 2 raises it behind the edge, which that stage
  // misses. Either way the edge itself counts as the first after the release.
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
    drdy_edge = edges;
    if (first_drdy == 0) first_drdy = edges;
  end

  // CASES
  // Each case lists D1..D10 and the code that the correction must give.
  int digits[5][10] = '{
    '{-1, -1, -1, -1, -1, -1, -1, -1, -1, -1},    // raw -1023
    '{-1, -1,  0,  0,  0,  0,  0,  0,  0,  0},    // raw -768
    '{ 0,  0,  0,  0,  0,  0,  0,  0,  0,  0},    // raw 0
    '{ 1,  1,  0,  0,  0,  0,  0,  0,  0,  0},    // raw +768
    '{ 1,  1,  1,  1,  1,  1,  1,  1,  1,  1}     // raw +1023
  };
  logic [9:0] expected[5] = '{10'd0, 10'd128, 10'd512, 10'd896, 10'd1023};

  task automatic check(input string what, input logic ok);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %s", what);
    end
  endtask

  task automatic set_digit(input int digit);
    cmp_h = (digit > 0);
    cmp_l = (digit >= 0);
  endtask

  task automatic check_reset(input string when);
    check($sformatf("outputs known in reset, %s", when),
          (^{p_s, p1, p2, p3, p4, up, dn, pd_a, code, drdy}) !== 1'bx);
    check($sformatf("reset holds track, %s", when),
          p_s === 1'b1 && p1 === 1'b0 && p2 === 1'b0 && p3 === 1'b0 && p4 === 1'b0 &&
          up === 1'b0 && dn === 1'b0 && pd_a === 1'b0 && drdy === 1'b0);
  endtask

  // The release that the first synchroniser stage takes sets the first DRDY on edge 50,
  // and one that it misses on edge 51. A release on the edge itself can give either.
  task automatic release_on_edge(input int mode, input int drdy_expected);
    @(negedge clk);
    #1000 rst_n = 1'b0;
    #1 check_reset($sformatf("release mode %0d", mode));
    release_mode = mode;
    wait (rst_n === 1'b1);
    wait (drdy === 1'b1);
    #1;
    check($sformatf("release mode %0d: first DRDY on edge %0d, expected %0d",
                    mode, first_drdy, drdy_expected),
          first_drdy == drdy_expected);
    check($sformatf("release mode %0d: outputs known", mode),
          (^{p_s, p1, p2, p3, p4, up, dn, pd_a, code, drdy}) !== 1'bx);
  endtask

  initial begin
    int bit_index;

    // RESET
    #100 rst_n = 1'b0;
    #100 check_reset("first");
    #20000 rst_n = 1'b1;    // mid-way through a low CLK phase
    edges = 0;

    // CONVERSIONS
    for (int n = 0; n < 5; n++) begin
      bit_index = 0;
      while (bit_index < 10) begin
        @(posedge p1);
        set_digit(digits[n][bit_index]);
        @(negedge p1);
        if (bit_index < 9)
          check($sformatf("case %0d bit %0d decode", n, bit_index + 1),
                up == (digits[n][bit_index] > 0) &&
                dn == (digits[n][bit_index] < 0) && p2);
        bit_index++;
      end
      wait (drdy === 1'b1);
      #1;
      check($sformatf("case %0d code %0d expected %0d", n, code, expected[n]),
            code === expected[n]);
      check($sformatf("case %0d DRDY on edge %0d, expected %0d", n, drdy_edge, 50 * (n + 1)),
            drdy_edge == 50 * (n + 1));
      check($sformatf("case %0d outputs known", n),
            (^{p_s, p1, p2, p3, p4, up, dn, pd_a, code, drdy}) !== 1'bx);
    end

    // RELEASE ON A CLOCK EDGE
    release_on_edge(1, 50);
    release_on_edge(2, 51);

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "controller test failed");
    $finish;
  end

  // WATCHDOG
  initial begin
    #(8 * 50 * 10000 + 200000);
    $display("FAIL watchdog");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "controller test timed out");
  end

endmodule
