// Correction and reset test of the controller in Icarus.
`timescale 1ns/1ps
module ctrl_correction_tb;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       cmp_h = 1'b0;
  logic       cmp_l = 1'b1;
  logic       p_s, p1, p2, p3, p4, up, dn, drdy;
  logic [9:0] code;

  int passed = 0;
  int failed = 0;

  lodecyc_ctrl dut (.*);

  always #5000 clk = ~clk;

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

  // RESET
  initial begin
    #100 rst_n = 1'b0;
    #100;
    check("outputs known in reset",
          (^{p_s, p1, p2, p3, p4, up, dn, code, drdy}) !== 1'bx);
    check("reset holds track", p_s && !p1 && !p2 && !p3 && !p4);
    #20000 rst_n = 1'b1;
  end

  // CONVERSIONS
  initial begin
    int bit_index;
    wait (rst_n === 1'b0);
    @(posedge rst_n);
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
      check($sformatf("case %0d outputs known", n),
            (^{p_s, p1, p2, p3, p4, up, dn, code, drdy}) !== 1'bx);
    end
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "controller test failed");
    $finish;
  end

  // WATCHDOG
  initial begin
    #(5 * 50 * 10000 + 200000);
    $display("FAIL watchdog");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "controller test timed out");
  end

endmodule
