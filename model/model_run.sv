// Converts a list of input levels with the model, one conversion a level, and writes the codes.
`timescale 1ns/1ps
module model_run;

  parameter      LEVELS     = "levels.txt";
  parameter      CODES      = "codes.txt";
  parameter      PARAM_FILE = "";
  parameter bit  SWAP       = 1;
  parameter bit  NOISE      = 1;
  parameter int  SEED       = 1;
  parameter real CB_ERROR   = 0.0;
  parameter real VOS_ERROR  = 0.0;
  parameter real VTH_H_ERROR = 0.0;
  parameter real VTH_L_ERROR = 0.0;
  parameter real VDD        = 1.8;

  localparam real HalfPeriod = 5000.0;  // 100 kHz

  real        vin;
  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [9:0] code;
  logic       drdy;

  lodecyc_model #(
    .PARAM_FILE (PARAM_FILE),
    .SWAP       (SWAP),
    .NOISE      (NOISE),
    .SEED       (SEED),
    .CB_ERROR   (CB_ERROR),
    .VOS_ERROR  (VOS_ERROR),
    .VTH_H_ERROR(VTH_H_ERROR),
    .VTH_L_ERROR(VTH_L_ERROR)
  ) dut (
    .vdd   (VDD),
    .vss   (0.0),
    .vin   (vin),
    .vrefp (1.3),
    .vrefn (0.5),
    .vcm   (0.9),
    .clk   (clk),
    .rst_n (rst_n),
    .pd    (1'b0),
    .code  (code),
    .drdy  (drdy)
  );

  always #(HalfPeriod) clk = !clk;

  // Each level is applied at the DRDY of the conversion before, so the stage tracks it
  // from the first cycle of its own conversion.
  initial begin
    int  levels_file, codes_file, count;
    real level;

    levels_file = $fopen(LEVELS, "r");
    if (levels_file == 0) $fatal(1, "model_run: cannot open %s", LEVELS);
    codes_file = $fopen(CODES, "w");
    if (codes_file == 0) $fatal(1, "model_run: cannot write %s", CODES);

    count = $fscanf(levels_file, "%f", level);
    if (count != 1) $fatal(1, "model_run: %s holds no level", LEVELS);
    vin = level;
    #(5 * HalfPeriod + 1000.0) rst_n = 1'b1;

    while (count == 1) begin
      @(posedge drdy);
      if ($isunknown(code)) $fatal(1, "model_run: unknown code at %t", $time);
      $fdisplay(codes_file, "%0d %.6f", code, dut.residue_peak);
      count = $fscanf(levels_file, "%f", level);
      if (count == 1) vin = level;
    end
    $fclose(codes_file);
    $display("fit_residual = %.9f", dut.fit_residual);
    $finish;
  end

endmodule
