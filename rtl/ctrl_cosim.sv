// Controller packed into one input and one output vector for d_cosim.
`timescale 1ns/1ps
module ctrl_cosim (
  input  wire [4:0]  in_bus,    // clk rst_n pd cmp_h cmp_l, each inverted by its receiver
  output wire [18:0] out_bus    // p_s p1 p2 p3 p4 up dn pd_a code[9:0] drdy
);

  wire       p_s, p1, p2, p3, p4, up, dn, pd_a, drdy;
  wire [9:0] code;

  lodecyc_ctrl ctrl (
    .clk   (!in_bus[4]),
    .rst_n (!in_bus[3]),
    .pd    (!in_bus[2]),
    .cmp_h (!in_bus[1]),
    .cmp_l (!in_bus[0]),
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

  assign out_bus = {p_s, p1, p2, p3, p4, up, dn, pd_a, code, drdy};

endmodule
