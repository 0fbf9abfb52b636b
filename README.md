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

The figures below come from the run of `.ci/run` on a clean clone of commit 979bd35, whose lodecyc figures equal those of the run of 4a9efe8 that the datasheet quotes. `.ci/run` runs `signoff run` on `signoff/lodecyc.toml` and `signoff/sc_stage.toml`. The stage and the bias are simulated from their extracted layouts in every bench that holds them. The ladder, the comparators and the phase generator are simulated from their schematics, and the controller is cosimulated from its RTL, except in the supply bench, which runs it as kit standard cells. The rows marked "model" come from the real-number model (`model/lodecyc_model.sv`), which takes its parameters from block simulations of the same corner and mismatch draw in each run, and the controller rows from the RTL in Icarus and from its OpenROAD flow. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C) and ff_hot (1.98 V, 70 C). Every run writes the full tables to `build/signoff/lodecyc/spec/table.md` and `build/signoff/sc_stage/spec/table.md`, and `signoff/pending` lists what is not met or not built.

| Figure | tt | ss_cold | ff_hot | Limit | Bench | View |
|---|---|---|---|---|---|---|
| Codes of 0.6, 0.9 and 1.2 V | 130, 514, 898 | 130, 514, 898 | 131, 515, 899 | | convert | extracted stage |
| Span, code of 1.2 V less code of 0.6 V | 768 LSB | 768 LSB | 768 LSB | 766 to 770 | convert | extracted stage |
| Span over five mismatch draws | 768 LSB in all | | | 766 to 770 | convert | extracted stage |
| Largest code error against the code of 0.9 V | 0 LSB | 0 LSB | 0 LSB | at most 4 | convert | extracted stage |
| Offset, code of 0.9 V less 512 | +2 LSB | +2 LSB | +3 LSB | reported | convert | extracted stage |
| Offset over five mismatch draws | −10 to +19 LSB | | | ±51 LSB, mean and 3σ (own) | convert | extracted stage |
| Supply current at 2 kS/s | 1.56 uA | | | at most 3 uA | supply | extracted stage |
| Loop gain in the doubling phase, lower of 0 and 70 C | 83.5 dB | 80.7 dB | 84.9 dB | at least 70 dB | loop | extracted |
| Phase margin in the doubling phase, lower of 0 and 70 C | 76.2 deg | 76.9 deg | 75.7 deg | at least 55 deg | loop | extracted |
| Bias current 200 us after a 10 or 1000 us ramp | 49.4 nA | 40.3 nA | 63.7 nA | at least 20 nA | startup | extracted |
| Phase margin with CH in feedback | 68.8 deg | 69.3 deg | 67.9 deg | at least 60 deg (own) | loop | extracted |
| OTA offset, five mismatch draws | −1.7 to +2.6 mV | −1.8 to +2.6 mV | −1.7 to +2.6 mV | 6 mV, mean and 3σ (own) | loop | extracted |
| Residue shift c of one bit, five draws, mean and 3σ | | | −19.3 mV worst | ±40 mV (own) | shift | extracted stage |
| Switch resistance, 0.5 to 1.3 V (reset path of two in series) | | 43.2 kOhm | | at most 50 kOhm (own) | switch | extracted |
| Comparator trip error, five draws | 11.3 mV | 10.7 mV | 12.2 mV | at most 60 mV (own) | trip | schematic |
| Non-overlap of the phases | 21.9 ns | 37.1 ns | 15.8 ns | 10 to 50 ns (own) | timing | schematic |
| Lead of the drives to VCM over the drives to X | 8.9 ns | 16.1 ns | 6.1 ns | at least 5 ns (own) | timing | schematic |
| Code step across each threshold, 2 LSB either side | 4 ± 0 | 4 ± 0 | 4 ± 0 | 4 ± 1 (own) | steps | extracted stage |
| Sequence errors of the controller | 0 | 0 | 0 | 0 (own) | convert, steps, supply (tt) | extracted stage |
| Phase 1 against phase 3 sample of OUT | 41.8 uV | 35.0 uV | 71.6 uV | at most 50 uV (own, missed) | kick | extracted stage |
| Coupling from a top-plate net to OUT and the bottom plates | 0.0015 fF | | | at most 0.5 fF (own) | couplings | extracted |
| Coupling from a reference drive to A_TOP | 0 fF | | | at most 0.1 fF (own) | couplings | extracted |
| Units of the capacitor array drawn off the common unit | 0 of 20 | | | 0 (own) | couplings | extracted |
| INL, endpoint fit, swapping on, ten mismatch draws | 0 to 0.10 LSB | 0.09 to 0.14 LSB | 0 to 0.10 LSB | at most 1 LSB | model_inl | model |
| INL of the same draws with swapping off | 0 to 0.19 LSB | 0.07 to 0.19 LSB | 0 to 0.18 LSB | reported | model_inl | model |
| SNDR, 249.5 Hz sine at −1 dBFS, with the estimated noise | 58.58 dB | 58.99 dB | 57.80 dB | at least 56 dB (59 dB stretch, missed) | model_sndr | model |
| SNDR with the input-referred offset at +40 and −40 mV | 58.46, 58.49 dB | 58.98, 59.07 dB | 57.85, 57.80 dB | at least 56 dB (own) | model_sndr | model |
| Model against transistor codes, 0.6 and 1.2 V | 1 LSB | 0 LSB | 0 LSB | at most 1 LSB | agree | model, extracted stage |
| Model against transistor codes, 0.51 and 1.29 V | 1 LSB | 0 LSB | 0 LSB | at most 1 LSB (own) | agree | model, extracted stage |
| Noise held in phases 1 to 4 against the review's formula | | | 57.8% | at most 25% (own, missed) | model_sndr | extracted |
| Directed cases: residues past Vref, missing codes | 0, 0 | | | 0 (own) | model_cases | model |
| Failed checks of the controller bench, unknown outputs after reset | 0, 0 | | | 0 | ctrl_sim | model and RTL |
| Routing violations of the controller | 0 | | | 0 | ctrl_flow | routed controller |
| Worst slack of the controller at the slow and the fast corner, 5% derate | 0.755 and 0.107 ns | | | at least 0 | ctrl_flow | routed controller |

"Extracted" marks a bench of the stage or the bias alone on its extraction, and "extracted stage" a bench of the whole converter, with the other blocks on their schematics.

The routed controller holds 178 cells (2,085 um² of cells) on a die of 76.9 × 76.9 um, from the kit's stock OpenROAD flow on sky130hd (`scripts/ctrl_flow.py`), which takes under two minutes of one core. Its slack at the slow corner is the hold slack, because a 10 us clock leaves setup thousands of nanoseconds to spare.

The model's noise is an estimate from closed-loop .noise of the stage in each phase, read across the capacitor that samples so that the kT/C of its switches is in it, because ngspice has no periodic noise analysis. The INL runs are taken without noise, on a ramp of ten steps an LSB, so INL and DNL are resolved to 0.1 LSB. The model follows the charge equations of the stage, with the capacitor units as each draw gives them, the X-node capacitance, the OTA gain at three levels of OUT, Vos at X in every phase and both comparator trip points, and it fits the charge that each phase start adds and the gain of a bit and of the first sample to a transient of the extracted stage through one bit at three levels. A parameter turns swapping off, which gives the plain flip-around stage with the same draws.

The extraction moves a few figures against the schematic. Before the last change of the switch row, the loop bench read 83.6 dB at tt on the extraction against 83.9 dB on the schematic that repeats the drawn fingers, and the present extraction reads 83.5 dB. X carries 29.7 fF of extracted capacitance against the 15 fF estimate that the schematic held before layout. The offset of the converter moved from +1 LSB on the schematic to +2 LSB at tt. The kick bench reads 7.1 uV at ff_hot on the schematic and 71.6 uV on the extracted stage, which the design notes trace to couplings between the top plates and the switch drives. The schematic figures come from earlier runs of the same benches, recorded in the design notes.

## Layout

The stage is drawn by one Magic script, `layout/sc_stage.tcl`, from the kit's device generators. It measures 150 × 190 um (28,500 um²), with the OTA and its bias row at the top, the 4 × 5 MIM array (CA, CB and CH in a common-centroid core and 14 dummies) in the middle and the switch row with its local inverters at the bottom. The bias (`layout/bias.tcl`) measures 78.7 × 33.7 um. `signoff/sc_stage.toml` runs the kit's KLayout deck and Magic's full rules, netgen LVS against `cells/sc_stage.spice`, the extracted loop bench and the couplings bench, which reads the coupling capacitors and the array's MIM units from the extraction, and ends SIGNOFF PASS.

![Drawn stage](doc/sc_stage_layout.png)

## Use

The kit must be installed under `$PDK_ROOT`, and the machine needs ngspice with its d_cosim code model, Icarus Verilog, Yosys, Magic and the sign-off command `signoff`. Two commands convert one level and run the tests with the whole sign-off:

```
make convert VIN=0.73
make check
```

`make convert` builds the controller views and the layout, converts the level given (0.5 to 1.3 V) once on transistors at tt with the extracted stage, and prints the code, the ideal code and the run time, in a little over a minute. A level outside the range or not a number is refused before anything runs. `make check` runs the controller and script tests and the target test, then `signoff run` on each configuration in `signoff/`, prints the run time of every bench run and then `signoff/pending`. Only a last line of SIGNOFF PASS from `signoff` means that a design is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. The continuous integration script `.ci/run` installs the Debian packages it needs and calls `make check`, which took 23, 27 and 27 minutes on 8 cores in the last three clean-clone runs with the present faults (commits 4a9efe8, 9415017 and 979bd35, 151, 178 and 180 core-minutes), against the 30 minutes that the project aims at. Thirty model_inl runs, each characterising its own corner and draw, take 43 to 47 of those core-minutes.

Four records are made outside CI and committed: `make crossings` writes `doc/crossings.md` (each block's shortest bench at four corners that cross process, supply, temperature and passives), `make sweep` writes `doc/dc_sweep.md` (sixteen levels converted at tt), `make imposed` writes `doc/imposed.csv` (the model's INL at tt against an imposed CB/CA error of 0 to 1%, with swapping on and off), and `make layout_png` draws `doc/sc_stage_layout.png`. The datasheet is `doc/datasheet.md`.

`make datasheet_plots` runs the curve benches of `configs/datasheet.toml` and the model benches, then draws the plots of `doc/datasheet.md` into `doc/` with `scripts/datasheet_plots.py`. It is not part of CI and needs matplotlib, which CI does not install (`python3 -m pip install matplotlib`). The generator stops with an error when a run folder or a data file is missing or garbled.

## Files

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE file for each analog block (bias, sc_stage, ladder, comparator, phases) |
| `layout/` | the Magic scripts that draw the stage and the bias |
| `lodecyc.spice` | the top level, with X joined to XIN |
| `rtl/` | the controller in SystemVerilog, its d_cosim view for ngspice and its OpenROAD flow setup (`rtl/flow/`) |
| `model/` | the real-number model of the converter in SystemVerilog and the harness that converts a list of levels with it |
| `scripts/` | controller synthesis and its translation to kit cells in SPICE, the one-level conversion, the couplings reader, the breakpoint generator, the characterisation that writes the model's parameter file, the model benches and their measurements, and the generators of the records and the datasheet plots |
| `benches/` | ngspice testbenches, the sequence check that the converter decks share and the curve decks of the datasheet |
| `configs/` | configurations outside CI for the one-level conversion, the sweep, the crossings, the characterisation, the imposed-error sweep and the datasheet curves |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | the controller test, script tests, planted faults and directed cases |
| `doc/` | the datasheet and its plots, design notes, the design review, the crossings and sweep records and the layout plot |
