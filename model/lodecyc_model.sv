// Real-number model of the Lodecyc cyclic converter, clocked by its own RTL controller.
`timescale 1ns/1ps
module lodecyc_model #(
  parameter      PARAM_FILE = "",   // characterised parameters; empty gives an ideal stage
  parameter bit  SWAP       = 1,    // 0: plain flip-around stage of gain 1 + CB/CA
  parameter bit  NOISE      = 1,    // sampled noise of each phase
  parameter int  SEED       = 1,
  parameter real CB_ERROR   = 0.0,  // imposed relative error of CB
  parameter real VOS_ERROR  = 0.0,  // imposed OTA offset, V, added to the characterised one
  parameter real VTH_H_ERROR = 0.0, // imposed shift of the high trip point, V
  parameter real VTH_L_ERROR = 0.0  // imposed shift of the low trip point, V
) (
  input  real        vdd,
  input  real        vss,
  input  real        vin,
  input  real        vrefp,
  input  real        vrefn,
  input  real        vcm,
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  output logic [9:0] code,
  output logic       drdy
);

  localparam int Runs = 8;         // bit_run lines the file may hold
  localparam real Headroom = 0.1;  // OUT stays this far from either rail

  typedef enum int {TRACK, PHASE1, PHASE2, PHASE3, PHASE4} phase_t;

  // PARAMETERS
  real ca, cb, ch, cx;             // capacitors, F
  real vos;                        // OTA offset at X, V
  real inv_gain [0:2];             // 1/A at OUT of 0.5, 0.9 and 1.3 V
  real vth_h, vth_l;               // comparator trip points, V
  real noise_sigma [0:4];          // V rms held at the end of TRACK, PHASE1 .. PHASE4
  real q_first, q1, q2, q3, q4;    // net injection into the X island at each phase start, C
  real first_gain, bit_gain;       // fitted corrections of the first sample and of each bit
  real run_level [0:Runs-1][0:7];
  int  runs;

  // STATE
  // Voltages are taken from VCM, and a plate charge is C (Vtop - Vbottom).
  phase_t phase;
  real    out, vx;
  real    qa, qb, qh;
  real    x_charge;                // charge left on the X node alone
  real    residue_peak;            // largest |OUT| handed on to CH in this conversion
  logic   first_bit;
  int     decision_d;              // D of the bit in hand
  bit     fitted;
  bit     ideal;
  int     noise_seed;

  // CONTROLLER
  logic cmp_h, cmp_l;
  logic p_s, p1, p2, p3, p4, up, dn;
  logic pd_a;

  lodecyc_ctrl ctrl (
    .clk   (clk),
    .rst_n (rst_n),
    .pd    (pd),
    .cmp_h (cmp_h),
    .cmp_l (cmp_l),
    .p_s   (p_s),
    .p1    (p1),
    .p2    (p2),
    .p3    (p3),
    .p4    (p4),
    .up    (up),
    .dn    (dn),
    .pd_a  (pd_a),
    .code  (code),
    .drdy  (drdy)
  );

  // OTA
  // X settles where the OTA's input balances: vx = vos - out / A(out), with 1/A taken
  // piecewise linear through the three characterised levels.
  function automatic real inverse_gain(input real level);
    real at;
    at = vcm + level;
    if (at <= 0.9) return inv_gain[1] + (inv_gain[0] - inv_gain[1]) * (0.9 - at) / 0.4;
    else           return inv_gain[1] + (inv_gain[2] - inv_gain[1]) * (at - 0.9) / 0.4;
  endfunction

  function automatic real clamp_out(input real level);
    real low, high;
    low  = vss + Headroom - vcm;
    high = vdd - Headroom - vcm;
    return (level < low) ? low : (level > high) ? high : level;
  endfunction

  // Charge on the X island: feedback capacitor cf from X to OUT, cr from X to a fixed
  // bottom plate at vr, and cx. The island holds total, so
  // (cf + cr + cx) vx - cf out - cr vr = total, with vx = vos - out / A(out).
  function automatic real settle(input real total, input real cf, input real cr, input real vr);
    real sum, level;
    sum   = cf + cr + cx;
    level = 0.0;
    repeat (4) level = (sum * vos - cr * vr - total) / (cf + sum * inverse_gain(level));
    return clamp_out(level);
  endfunction

  function automatic real x_of(input real level);
    return vos - level * inverse_gain(level);
  endfunction

  // Charge that the island must hold for OUT to read level, used by the fit below.
  function automatic real island_charge(input real level, input real cf, input real cr,
                                        input real vr);
    real x;
    x = x_of(level);
    return (cf + cr + cx) * x - cf * level - cr * vr;
  endfunction

  function automatic real reference(input int decision);
    return (decision > 0) ? vrefp - vcm : (decision < 0) ? vrefn - vcm : 0.0;
  endfunction

  // NOISE
  function automatic real gauss();
    real u1, u2;
    u1 = ($unsigned($random(noise_seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(noise_seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real sampled(input phase_t which);
    return NOISE ? noise_sigma[which] * gauss() : 0.0;
  endfunction

  // STAGE
  // Swapping: phase 1 and 3 restore v from CH and CA samples it twice, phase 2 puts
  // CA (v - r) on CB, phase 4 adds both on CA and gives 2v - r whatever CA and CB are.
  // Without swapping, CA and CB both sample v in phase 1 and phase 2 flips CA round,
  // which gives (1 + CB/CA) v - (CB/CA) r; phase 3 holds and phase 4 samples it on CH.
  task automatic end_phase();
    case (phase)
      TRACK: begin
        qh = -ch * (first_gain * (vin - vcm) + sampled(TRACK));
        x_charge = cx * vx;
        first_bit = 1'b1;
        residue_peak = 0.0;
      end
      PHASE1: begin
        qh = ch * (vx - out);
        out = out + sampled(PHASE1);
        qa = -ca * out;
        qb = SWAP ? 0.0 : -cb * out;
        x_charge = cx * vx;
      end
      PHASE2: begin
        if (SWAP) begin
          qa = ca * (vx - reference(decision_d));
          qb = cb * (vx - out - sampled(PHASE2));
          x_charge = cx * vx;
        end
      end
      PHASE3: begin
        if (SWAP) begin
          qh = ch * (vx - out);
          qa = -ca * (out + sampled(PHASE3));
          x_charge = cx * vx;
        end
      end
      PHASE4: begin
        if ((out < 0.0 ? -out : out) > residue_peak) residue_peak = (out < 0.0 ? -out : out);
        qh = -ch * bit_gain * (out + sampled(PHASE4));
        x_charge = cx * vx;
        first_bit = 1'b0;
      end
    endcase
  endtask

  task automatic start_phase();
    case (phase)
      TRACK: begin
        vx  = vos / (1.0 + inverse_gain(0.0));
        out = vx;
      end
      PHASE1: begin
        out = settle(x_charge + qh + (first_bit ? q_first : q1), ch, 0.0, 0.0);
        vx  = x_of(out);
      end
      PHASE2: begin
        if (SWAP) out = settle(x_charge + qa + qb + q2, cb, ca, reference(decision_d));
        else      out = settle(x_charge + qa + qb + q2, ca, cb, reference(decision_d));
        vx = x_of(out);
      end
      PHASE3: begin
        if (SWAP) begin
          out = settle(x_charge + qh + q3, ch, 0.0, 0.0);
          vx  = x_of(out);
        end
      end
      PHASE4: begin
        if (SWAP) begin
          out = settle(x_charge + qa + qb + q4, ca, cb, 0.0);
          vx  = x_of(out);
        end
      end
    endcase
  endtask

  function automatic phase_t phase_now();
    if (p1)      return PHASE1;
    else if (p2) return PHASE2;
    else if (p3) return PHASE3;
    else if (p4) return PHASE4;
    else         return TRACK;
  endfunction

  // The controller moves its phase lines on the rising CLK edge. The ending phase hands
  // its charges on as the edge arrives, and the new phase settles 1 ns later. While PD_A
  // is high the stage is off in track, with OUT at its low limit, and no phase ends, so
  // the conversion after the wake starts from track as after reset.
  always @(posedge clk or negedge rst_n) begin
    if (!fitted) begin
      if (runs > 0) begin
        fit_injection();
        fit_gain();
        fit_injection();
        check_fit();
      end
      vos    = vos + VOS_ERROR;
      fitted = 1'b1;
    end
    if (!rst_n) begin
      phase = TRACK;
      start_phase();
    end else begin
      if (!pd_a) end_phase();
      #1;
      decision_d = up ? 1 : dn ? -1 : 0;
      phase = phase_now();
      if (pd_a) begin
        out = clamp_out(vss - vcm);
        vx  = 0.0;
      end else
        start_phase();
    end
  end

  // Both comparators strobe on the falling CLK edge in phase 1 and hold until the next.
  always @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_h <= 1'b0;
      cmp_l <= 1'b0;
    end else if (phase == PHASE1) begin
      cmp_h <= (vcm + out > (ideal ? vcm + (vrefp - vrefn) / 8.0 : vth_h) + VTH_H_ERROR);
      cmp_l <= (vcm + out > (ideal ? vcm - (vrefp - vrefn) / 8.0 : vth_l) + VTH_L_ERROR);
    end
  end

  // PARAMETER FILE
  task automatic read_parameters();
    int     fd, count, unit_count, run;
    string  line, name;
    real    value [0:7];
    real    units [0:5];
    int     found;

    fd = $fopen(PARAM_FILE, "r");
    if (fd == 0) $fatal(1, "lodecyc_model: cannot open parameter file '%s'", PARAM_FILE);
    runs  = 0;
    found = 0;
    while ($fgets(line, fd) != 0) begin
      count = $sscanf(line, "%s %f %f %f %f %f %f %f %f", name, value[0], value[1], value[2],
                      value[3], value[4], value[5], value[6], value[7]);
      if (count <= 0 || name.substr(0, 0) == "#") continue;
      if (name == "bit_run") begin
        if (count != 9) $fatal(1, "lodecyc_model: bit_run needs 8 values: %s", line);
        if (runs == Runs) $fatal(1, "lodecyc_model: more than %0d bit_run lines", Runs);
        for (int i = 0; i < 8; i++) run_level[runs][i] = value[i];
        runs++;
        continue;
      end
      if (count != 2) $fatal(1, "lodecyc_model: '%s' needs one value: %s", name, line);
      if (name == "ca1") begin units[0] = value[0]; found[0] = 1'b1; end
      else if (name == "ca2") begin units[1] = value[0]; found[1] = 1'b1; end
      else if (name == "cb1") begin units[2] = value[0]; found[2] = 1'b1; end
      else if (name == "cb2") begin units[3] = value[0]; found[3] = 1'b1; end
      else if (name == "ch1") begin units[4] = value[0]; found[4] = 1'b1; end
      else if (name == "ch2") begin units[5] = value[0]; found[5] = 1'b1; end
      else if (name == "cx") begin cx = value[0]; found[6] = 1'b1; end
      else if (name == "vos") begin vos = value[0]; found[7] = 1'b1; end
      else if (name == "gain_out_0p5") begin inv_gain[0] = 1.0 / value[0]; found[8] = 1'b1; end
      else if (name == "gain_out_0p9") begin inv_gain[1] = 1.0 / value[0]; found[9] = 1'b1; end
      else if (name == "gain_out_1p3") begin inv_gain[2] = 1.0 / value[0]; found[10] = 1'b1; end
      else if (name == "vth_h") begin vth_h = value[0]; found[11] = 1'b1; end
      else if (name == "vth_l") begin vth_l = value[0]; found[12] = 1'b1; end
      else if (name == "noise_s") begin noise_sigma[TRACK] = value[0]; found[13] = 1'b1; end
      else if (name == "noise_p1") begin noise_sigma[PHASE1] = value[0]; found[14] = 1'b1; end
      else if (name == "noise_p2") begin noise_sigma[PHASE2] = value[0]; found[15] = 1'b1; end
      else if (name == "noise_p3") begin noise_sigma[PHASE3] = value[0]; found[16] = 1'b1; end
      else if (name == "noise_p4") begin noise_sigma[PHASE4] = value[0]; found[17] = 1'b1; end
      else $fatal(1, "lodecyc_model: unknown parameter '%s'", name);
    end
    $fclose(fd);

    if (found != 32'h3ffff)
      $fatal(1, "lodecyc_model: %s lacks parameters (found mask %h of 3ffff)", PARAM_FILE, found);
    if (runs < 2) $fatal(1, "lodecyc_model: %s holds %0d bit_run lines, needs 2 or more",
                         PARAM_FILE, runs);
    ca = units[0] + units[1];
    cb = (units[2] + units[3]) * (1.0 + CB_ERROR);
    ch = units[4] + units[5];
  endtask

  // INJECTION AND GAIN FIT
  // Each bit_run line gives OUT at the end of tracking, of every phase of bit 1 and of
  // phase 1 of bit 2. Walking the charge equations with OUT held at the measured values
  // gives the charge each phase start must add, and the mean of each is taken. What the
  // means leave, against the level, is fitted as a gain of the first sample and of a
  // whole bit (couplings that swapping does not cancel).
  real fit_residual;

  real first_error;
  real bit_error;
  real injected [0:4];

  task automatic walk_run(input int run, input bit predict);
    real vin_run, level, start, r, x, h, a, b, xq;
    vin_run = run_level[run][0];
    r       = reference($rtoi(run_level[run][1]));

    // tracking
    x  = vos / (1.0 + inverse_gain(0.0));
    xq = cx * x;
    h  = -ch * first_gain * vin_run;

    // phase 1
    level = predict ? settle(xq + h + q_first, ch, 0.0, 0.0) : run_level[run][3];
    injected[0] = island_charge(run_level[run][3], ch, 0.0, 0.0) - (xq + h);
    first_error = run_level[run][3] - level;

    // end of phase 1, from the measured OUT
    start = run_level[run][3];
    x  = x_of(start);
    h  = ch * (x - start);
    a  = -ca * start;
    b  = 0.0;
    xq = cx * x;

    // phase 2
    level = predict ? settle(xq + a + b + q2, cb, ca, r) : run_level[run][4];
    injected[2] = island_charge(level, cb, ca, r) - (xq + a + b);
    x  = x_of(level);
    a  = ca * (x - r);
    b  = cb * (x - level);
    xq = cx * x;

    // phase 3
    level = predict ? settle(xq + h + q3, ch, 0.0, 0.0) : run_level[run][5];
    injected[3] = island_charge(level, ch, 0.0, 0.0) - (xq + h);
    x  = x_of(level);
    a  = -ca * level;
    xq = cx * x;

    // phase 4
    level = predict ? settle(xq + a + b + q4, ca, cb, 0.0) : run_level[run][6];
    injected[4] = island_charge(level, ca, cb, 0.0) - (xq + a + b);
    x  = x_of(level);
    h  = -ch * bit_gain * level;
    xq = cx * x;

    // phase 1 of bit 2
    level = predict ? settle(xq + h + q1, ch, 0.0, 0.0) : run_level[run][7];
    injected[1] = island_charge(run_level[run][7], ch, 0.0, 0.0) - (xq + h);
    bit_error = run_level[run][7] - level;
  endtask

  task automatic fit_injection();
    real sums [0:4];
    for (int i = 0; i < 5; i++) sums[i] = 0.0;
    for (int run = 0; run < runs; run++) begin
      walk_run(run, 1'b0);
      for (int i = 0; i < 5; i++) sums[i] += injected[i];
    end
    q_first = sums[0] / runs;
    q1      = sums[1] / runs;
    q2      = sums[2] / runs;
    q3      = sums[3] / runs;
    q4      = sums[4] / runs;
  endtask

  // Least-squares slope of the error against the ideal value of each step.
  task automatic fit_gain();
    real sx, sy, sxx, sxy, bx, by, bxx, bxy, n, ideal;
    sx = 0; sy = 0; sxx = 0; sxy = 0;
    bx = 0; by = 0; bxx = 0; bxy = 0;
    n = runs;
    for (int run = 0; run < runs; run++) begin
      walk_run(run, 1'b1);
      ideal = run_level[run][0];
      sx += ideal; sy += first_error; sxx += ideal * ideal; sxy += ideal * first_error;
      ideal = 2.0 * run_level[run][3] - reference($rtoi(run_level[run][1]));
      bx += ideal; by += bit_error; bxx += ideal * ideal; bxy += ideal * bit_error;
    end
    first_gain = first_gain * (1.0 + (n * sxy - sx * sy) / (n * sxx - sx * sx));
    bit_gain   = bit_gain * (1.0 + (n * bxy - bx * by) / (n * bxx - bx * bx));
  endtask

  task automatic check_fit();
    real sum;
    sum = 0.0;
    for (int run = 0; run < runs; run++) begin
      walk_run(run, 1'b1);
      sum += first_error ** 2 + bit_error ** 2;
    end
    fit_residual = $sqrt(sum / (2 * runs));
  endtask

  // IDEAL STAGE
  task automatic ideal_parameters();
    ca = 1e-12;
    cb = 1e-12 * (1.0 + CB_ERROR);
    ch = 1e-12;
    cx = 0.0;
    vos = 0.0;
    for (int i = 0; i < 3; i++) inv_gain[i] = 0.0;
    vth_h = 0.0;
    vth_l = 0.0;
    for (int i = 0; i < 5; i++) noise_sigma[i] = 0.0;
    runs = 0;
  endtask

  initial begin
    noise_seed = SEED;
    first_gain = 1.0;
    bit_gain   = 1.0;
    q_first = 0.0; q1 = 0.0; q2 = 0.0; q3 = 0.0; q4 = 0.0;
    fit_residual = 0.0;
    ideal = (PARAM_FILE == "");
    if (ideal) ideal_parameters();
    else                  read_parameters();
    fitted     = 1'b0;
    first_bit  = 1'b1;
    phase      = TRACK;
    decision_d = 0;
    qa = 0.0; qb = 0.0; qh = 0.0; out = 0.0; vx = 0.0; x_charge = 0.0;
    residue_peak = 0.0;
  end

endmodule
