#!/usr/bin/env python3
import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))
import gates_to_spice  # noqa: E402

CELLS = """* made-up kit cells
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends
.subckt sky130_fd_sc_hd__decap_3 VGND VNB VPB VPWR
X0 VPWR VGND VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=870000u l=590000u
.ends
.subckt sky130_fd_sc_hd__fill_1 VGND VNB VPB VPWR
.ends
.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
"""

PORTS = """module lodecyc_ctrl (clk, rst_n, pd, cmp_h, cmp_l, p_s, p1, p2, p3, p4, up, dn, pd_a,
    code, drdy);
 input clk;
 input rst_n;
 input pd;
 input cmp_h;
 input cmp_l;
 output p_s;
 output p1;
 output p2;
 output p3;
 output p4;
 output up;
 output dn;
 output pd_a;
 output [9:0] code;
 output drdy;
"""

BODY = """
 wire \\net_a ;
 sky130_fd_sc_hd__inv_1 first (.A(clk),
    .Y(\\net_a ));
 sky130_fd_sc_hd__inv_1 second (.A(\\net_a ),
    .Y(code[3]));
 sky130_fd_sc_hd__decap_3 decap_1 ();
 sky130_fd_sc_hd__fill_1 FILLER_1 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule
"""

# Net net_a holds 3 fF to ground and 0.5 fF to clk, listed under both nets.
SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*NAME_MAP
*1 net_a
*2 clk
*3 first
*4 second
*PORTS
clk I
*D_NET *1 0.0035
*CONN
*I *3:Y O
*I *4:A I
*CAP
1 *3:Y 0.001
2 *4:A 0.002
3 *4:A *2 0.0005
*RES
1 *3:Y *4:A 1.5
*END
*D_NET *2 0.0007
*CONN
*P clk I
*I *3:A I
*CAP
1 *3:A 0.0002
2 *4:A *2 0.0005
*END
"""


class GatesToSpiceTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        handle, cls.cells_path = tempfile.mkstemp(suffix=".spice")
        with os.fdopen(handle, "w") as cells:
            cells.write(CELLS)
        cls.cells = gates_to_spice.read_cells(cls.cells_path)

    @classmethod
    def tearDownClass(cls):
        os.remove(cls.cells_path)

    def test_cells(self):
        lines, count, left_out = gates_to_spice.convert(PORTS + BODY, self.cells)
        self.assertEqual((count, left_out), (3, 2))
        self.assertIn("Xfirst CLK VSS VSS VDD VDD n_net_a sky130_fd_sc_hd__inv_1", lines)
        self.assertIn("Xsecond n_net_a VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__inv_1", lines)
        self.assertIn("Xdecap_1 VSS VSS VDD VDD sky130_fd_sc_hd__decap_3", lines)
        self.assertFalse([line for line in lines if "FILLER" in line or "TAP" in line])
        self.assertIn(".subckt ctrl " + " ".join(gates_to_spice.PORTS), lines)

    def test_unknown_cell(self):
        body = BODY.replace("sky130_fd_sc_hd__fill_1", "sky130_fd_sc_hd__fill_9")
        with self.assertRaises(gates_to_spice.NetlistError):
            gates_to_spice.convert(PORTS + body, self.cells)

    def test_ports(self):
        with self.assertRaises(gates_to_spice.NetlistError):
            gates_to_spice.convert(PORTS.replace(" input pd;\n", "") + BODY, self.cells)

    def test_spef(self):
        lines, _, _ = gates_to_spice.convert(PORTS + BODY, self.cells, SPEF)
        capacitors = {tuple(line.split()[1:3]): float(line.split()[3])
                      for line in lines if line.startswith("C")}
        self.assertAlmostEqual(capacitors[("n_net_a", "VSS")], 3e-15, delta=1e-19)
        self.assertAlmostEqual(capacitors[("CLK", "VSS")], 0.2e-15, delta=1e-19)
        self.assertAlmostEqual(capacitors[("CLK", "n_net_a")], 0.5e-15, delta=1e-19)
        self.assertEqual(len(capacitors), 3)

    def test_garbled_spef(self):
        for spef in (SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 XF"),
                     SPEF.replace("2 *4:A 0.002", "2 *4:A"),
                     SPEF.replace("*1 net_a", "*1 net_b"),
                     ""):
            with self.assertRaises(gates_to_spice.NetlistError):
                gates_to_spice.convert(PORTS + BODY, self.cells, spef)


if __name__ == "__main__":
    unittest.main()
