# Lodecyc

Lodecyc is a 10-bit cyclic (algorithmic) ADC in SKY130 for the sensing channel of an implantable cardiac rhythm chip. The specification asks for INL within 1 LSB at 2 kS/s on under 3 uA from 1.8 V.

One switched-capacitor stage resolves 1.5 bits per clock-phase group, and the controller applies the RSD correction. The stage multiplies by two without relying on a capacitor ratio. It takes each residue twice and swaps the roles of its two nominally equal capacitors CA and CB, so their mismatch cancels to first order. Two latched comparators at VCM plus and minus Vref/4 make each decision, and the redundancy absorbs their offsets without autozero.

```
             VREFP VREFN VCM                     VREFP  VREFN
               |     |    |                        |      |
            +--+-----+----+------+             +---+------+---+
 VIN ------>|  sc_stage          |             |    ladder    |
            |  OTA, CA CB CH,    |             +--+--------+--+
 IBIAS ---->|  15 switches       |         VTH_H  |        | VTH_L
 (bias)     |  X, XIN            |   OUT     +----+--+  +--+----+
            |                    +---------->| cmp H |  | cmp L |
            +--------------------+    |      +---+---+  +---+---+
                     ^ 15 drives      +----------|----------+  |
                     |                      STROBE   CMP_H  CMP_L
            +--------+--------------------------+-----+      |
 CLK ------>| phases: non-overlap, early/late,  |     |      v
            | strobe pulse                      |<----+--- ctrl (SystemVerilog):
            +-----------------------------------+  P_S P1..P4 UP DN   sequencer,
                                                                 RSD correction --> CODE[9:0], DRDY
```

## Results

The figures below come from one run of `.ci/run` on a clean clone, which runs `signoff run signoff/lodecyc.toml`, on schematics with estimated wire loads. None comes from an extracted layout or from the model yet. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 70 C). Every run writes the full table to `build/signoff/lodecyc/spec/table.md`, and `signoff/pending` lists what is not met or not built.

| Figure | tt | ss_cold | ff_hot | Limit | Bench |
|---|---|---|---|---|---|
| Codes of 0.6, 0.9 and 1.2 V | 129, 513, 897 | 129, 513, 897 | 129, 513, 897 | | convert |
| Span, code of 1.2 V less code of 0.6 V | 768 LSB | 768 LSB | 768 LSB | 766 to 770 | convert |
| Span over five mismatch draws | 768 LSB in all | | | 766 to 770 | convert |
| Largest code error against the code of 0.9 V | 0 LSB | 0 LSB | 0 LSB | at most 4 | convert |
| Offset, code of 0.9 V less 512 | +1 LSB | +1 LSB | +1 LSB | reported | convert |
| Offset over five mismatch draws | −15 to −1 LSB | | | reported | convert |
| Supply current at 2 kS/s | 1.56 uA | | | at most 3 uA | supply |
| Loop gain in the doubling phase, 0 and 70 C | 85.3 dB | 82.1 dB | 86.5 dB | at least 70 dB | loop |
| Phase margin in the doubling phase, 0 and 70 C | 76.8 deg | 77.4 deg | 76.2 deg | at least 55 deg | loop |
| Bias current 200 us after a 10 or 1000 us ramp | 49.8 nA | 40.6 nA | 64.2 nA | at least 20 nA | startup |
| Phase margin with CH in feedback | 69.8 deg | 70.3 deg | 69.0 deg | at least 60 deg (own) | loop |
| Switch resistance, 0.5 to 1.3 V | | 43.2 kOhm | | at most 50 kOhm (own) | switch |
| Comparator trip error, five draws | 11.3 mV | 10.7 mV | 12.2 mV | at most 60 mV (own) | trip |
| Non-overlap of the phases | 21.9 ns | 37.1 ns | 15.9 ns | 10 to 50 ns (own) | timing |
| Lead of the drives to VCM over the drives to X | 8.9 ns | 16.1 ns | 6.1 ns | at least 5 ns (own) | timing |
| Code step across each threshold, 2 LSB either side | 4 and 5 | 4 and 4 | 4 and 4 | 4 ± 1 (own) | steps |
| Phase 1 against phase 3 sample of OUT | 41.8 uV | 35.0 uV | 71.6 uV | at most 50 uV (own, missed) | kick |

The switch and kick rows come instead from single runs of those benches on the extracted stage. The switch row is the whole reset path, which is now two switches in series.

The controller takes 0.05 uA of the supply current, measured on a replica on its own supply in the same run. Each bench at every corner runs the whole converter or the block on transistors, with the controller cosimulated from its RTL, except the supply bench, which runs the controller as kit standard cells.

## Use

The kit must be installed under `$PDK_ROOT`, and the machine needs ngspice with its d_cosim code model, Icarus Verilog, Yosys and the sign-off command `signoff`. Two commands build the controller views from source and then run the tests and the whole sign-off:

```
make ctrl
make check
```

`make check` runs the controller test in Icarus, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending`. Only a last line of SIGNOFF PASS from `signoff` means that the design is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The continuous integration script `.ci/run` installs the Debian packages it needs and calls `make check`.

## Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE file for each analog block (bias, sc_stage, ladder, comparator, phases) |
| `lodecyc.spice` | the top level, with X joined to XIN |
| `rtl/` | the controller in SystemVerilog and its d_cosim view for ngspice |
| `scripts/` | Yosys synthesis of the controller and the translation of its netlist to kit standard cells in SPICE |
| `benches/` | ngspice testbenches, one for each bench of the sign-off configuration |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the controller test |
| `doc/` | design notes and the design review table |
