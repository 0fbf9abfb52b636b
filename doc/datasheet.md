# Lodecyc datasheet

Lodecyc is a 10-bit cyclic analog-to-digital converter in SKY130 for the sensing channel of an implantable cardiac rhythm chip. It converts one single-ended input of 0.5 to 1.3 V at 2 kS/s from a 100 kHz clock. The specification asks for INL within 1 LSB on under 3 uA from 1.8 V.

One switched-capacitor stage resolves 1.5 bits a cycle. Two comparators at VCM ± Vref/4 decide each bit, and the controller applies the RSD correction, so comparator offsets up to the redundancy do not reach the code. The stage doubles each residue without relying on a capacitor ratio. It takes the residue twice and swaps its two nominally equal capacitors CA and CB, so their mismatch cancels to first order.

## Use

The chip supplies VDD and VSS, three references, a clock, a reset and PD, which it holds low to convert, and reads ten code bits when DRDY rises.

- **References.** VREFP, VREFN and VCM come from the chip's reference buffers. In every bit the stage switches the bottom plate of CA (about 1 pF) to one of them, so they must settle that charge within a clock period. Our benches drive each through 100 Ohm. The comparator thresholds come from a resistor string between VREFP and VREFN, whose current (under 0.25 uA by design) is drawn from the references and not from VDD, so it is reported apart from the supply current.
- **Input.** VIN charges the hold capacitor CH (about 1 pF) while the stage tracks, and is sampled at the rising CLK edge that ends cycle 12. Our benches drive it through 1 kOhm. The ideal code is floor((VIN − VREFN) / LSB), which gives 512 at 0.9 V.
- **Clock.** CLK runs at 100 kHz at most, with a 50% duty cycle in our benches. A conversion takes 50 cycles, so the rate is the clock frequency over 50. The comparators are strobed from the falling CLK edge inside phase 1, and every other event follows the rising edge. Only 100 kHz has been characterised.
- **Reset.** RST_N is active low. While it is low the stage tracks VIN. Its release is synchronised to CLK through two flip-flops, and the cycle counter starts so that the first DRDY still follows the 50th rising CLK edge after the release. Conversions then follow back to back.
- **Reading the code.** CODE9 to CODE0 is straight binary with CODE9 the most significant bit. The code and DRDY change on the 50th rising CLK edge after the release of RST_N and on every 50th edge after it. DRDY rises within 100 ns of that edge and falls after the next rising edge. CODE then holds until the end of the following conversion. Logic clocked by CLK should take CODE on the first rising edge at which it sees DRDY high, when both have been stable for a whole period.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | supply of the stage, bias, comparators, phase generator and controller |
| VSS | supply | ground |
| VIN | analog input | single-ended input |
| VREFP | analog input | upper reference |
| VREFN | analog input | lower reference |
| VCM | analog input | common-mode reference, midway between VREFP and VREFN |
| CLK | digital input | conversion clock |
| RST_N | digital input | reset, active low |
| PD | digital input | power-down, active high, synchronised to CLK; held low to convert |
| CODE9 to CODE0 | digital output | conversion result, straight binary, CODE9 the most significant bit |
| DRDY | digital output | high for one CLK period when a new code is on CODE |

The digital pins switch between VSS and VDD. Our benches load each output with 10 fF.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 70 | °C |
| VREFP | | 1.3 | | V |
| VREFN | | 0.5 | | V |
| VCM | | 0.9 | | V |
| Input VIN | 0.5 | | 1.3 | V |
| LSB | | 0.78125 | | mV |
| CLK frequency | | | 100 | kHz |
| Conversion rate at 100 kHz | | 2 | | kS/s |

The converter is signed off at three corners: tt (1.8 V, 27 °C), ss_cold (1.62 V, 0 °C, resistors and capacitors high) and ff_hot (1.98 V, 70 °C, resistors and capacitors low). The references hold their values at every corner.

## Electrical characteristics

The figures come from the clean-clone run of `.ci/run` on commit 4a9efe8, which runs `signoff run signoff/lodecyc.toml` at tt (1.8 V, 27 °C), ss_cold (1.62 V, 0 °C) and ff_hot (1.98 V, 70 °C). Minimum and maximum are taken over those corners and, where the row says so, over fixed-seed mismatch draws. The View column says whether a figure comes from transistors with the extracted stage and bias ("extracted stage", the ladder, comparators and phase generator on their schematics), from the extracted stage alone ("extracted") or from the real-number model ("model"), whose parameters come from block simulations of the same corner and draw.

| Parameter | Min | Typ | Max | Unit | Bench | View |
|---|---|---|---|---|---|---|
| Resolution | | 10 | | bit | | |
| Span, code of 1.2 V less code of 0.6 V (768 ideal), corners and five draws at tt | 768 | 768 | 768 | LSB | convert | extracted stage |
| Offset, code of 0.9 V less 512, corners | +2 | +2 | +3 | LSB | convert | extracted stage |
| Offset over five draws at tt | −10 | | +19 | LSB | convert | extracted stage |
| INL, endpoint fit, untrimmed, ten draws at each corner | 0 | | 0.14 | LSB | model_inl | model |
| DNL, same runs | 0 | | 0.10 | LSB | model_inl | model |
| INL with swapping off, same draws | 0 | | 0.19 | LSB | model_inl | model |
| SNDR, 249.51 Hz at −1 dBFS, with estimated noise | 57.80 | 58.58 | 58.99 | dB | model_sndr | model |
| SNDR with the input-referred offset at ±40 mV | 57.80 | | | dB | model_sndr | model |
| Model codes against transistor codes at 0.51, 0.6, 1.2 and 1.29 V | | | 1 | LSB | agree | model, extracted stage |
| Supply current at 2 kS/s, tt | | 1.56 | | uA | supply | extracted stage |
| OTA loop gain in the doubling phase, OUT at 0.5 to 1.3 V, 0 and 70 °C | 80.7 | 83.5 | | dB | loop | extracted |
| Phase margin in the doubling phase | 75.7 | 76.2 | | deg | loop | extracted |
| Phase margin with CH in feedback | 67.9 | 68.8 | | deg | loop | extracted |
| OTA offset, five draws at each corner | −1.8 | | +2.6 | mV | loop | extracted |
| Bias current 200 us after a supply ramp of 10 or 1000 us | 40.3 | 49.4 | 63.7 | nA | startup | extracted |
| Comparator trip error with the ladder, five draws | | | 12.2 | mV | trip | schematic |
| Phase-1 against phase-3 sample of OUT | 35.0 | 41.8 | 71.6 | uV | kick | extracted stage |

INL and DNL come from a ramp of ten steps an LSB without noise, so they are resolved to 0.1 LSB. The specification asks for at most 1 LSB of INL and at least 56 dB of SNDR at the worst corner, with 59 dB as a stretch goal. The INL is met by a wide margin. The SNDR is set by the sampled noise of the OTA (about 120 to 230 uV held in each phase, from .noise), and it misses the stretch goal at every corner, by 0.01 dB at ss_cold. The phase-1 against phase-3 sample difference misses the project's own 50 uV at ff_hot. It enters the conversion mostly as offset, and the model carries it. The noise is an estimate from closed-loop .noise across each sampling capacitor, which carries the kT/C of its switches, because ngspice has no periodic noise analysis.

The ladder draws its current from VREFP and VREFN and is not part of the supply current. The stage occupies 150 × 190 um (28,500 um²) and the bias 78.7 × 33.7 um. The controller is 178 sky130_fd_sc_hd cells (2,085 um² of cells) and routes without violation in the kit's stock OpenROAD flow, with 0.755 ns of slack at the slow corner and 0.107 ns at the fast corner under a 5% derate (both hold slacks).

## Conversion timing

Cycles are counted from the rising CLK edge that ends the previous conversion, or from the release of RST_N for the first one. Cycle n ends at the rising edge n + 1.

| Cycles | Phase | What happens |
|---|---|---|
| 0 to 12 | track | CH follows VIN and the OTA is reset. The input is sampled at the edge that ends cycle 12. |
| 13, 17, ..., 45 | p1 of bits 1 to 9 | The residue is held and the comparators are strobed after the falling edge. Their decision is registered at the edge that ends the cycle. |
| 14 to 16, ..., 46 to 48 | p2, p3, p4 of bits 1 to 9 | The stage forms the next residue from the decision, twice with CA and CB swapped. |
| 49 | p1 of bit 10 | The last decision is registered at the 50th edge, which also updates CODE and raises DRDY. |

A code therefore reaches CODE 37 cycles (370 us at 100 kHz) after its input was sampled. The next conversion tracks from the same 50th edge.

| Event | Time |
|---|---|
| Input sampled | rising edge 13 of the conversion |
| CODE updated | rising edge 50 |
| DRDY rises | within 100 ns of rising edge 50 |
| DRDY falls | after rising edge 51 |
| CODE valid | from DRDY rising to rising edge 50 of the next conversion |

## Plots

The plots are made by `scripts/datasheet_plots.py` (`make datasheet_plots`), and each title names the run that made it and whether it comes from the extracted layout or the model.

![Loop gain](loop_gain.png)

Loop gain and phase of the stage in the doubling phase (p4) with OUT at 0.9 V, at tt, with the stage and the bias extracted. The loop is broken between X and XIN as in the loop bench. Leakage at X makes the feedback divider resistive below a few hertz, so the DC gain is taken as the OTA gain at 0.1 Hz times the feedback factor at 1 kHz (dashed). The generator checks that the curve gives the loop bench's own gain and margin at the same level and temperature. The bench's row figures are the lowest over OUT at 0.5, 0.9 and 1.3 V and over 0 and 70 °C, so they can sit slightly below the plot.

![Bias start-up](bias_startup.png)

Reference current of the extracted bias into the OTA's input mirror while VDD ramps from 0 V in 10 us, at tt, ss_cold and ff_hot. The legend gives the current 200 us after the ramp, where the bias_startup row reads it.

![Transfer](model_transfer.png)

Code against VIN from the model with swapping on, every conversion of a slow ramp across the input range. The inset shows the steps around 0.9 V.

![DNL and INL](model_linearity.png)

DNL and endpoint-fit INL against code from one mismatch draw of the model at tt, with swapping on and off. A nominal run has CA equal to CB, so a draw is shown to make the effect of the swap visible.

![Spectrum](model_spectrum.png)

Spectrum of 4096 codes of a −1 dBFS sine of 249.51 Hz (511 cycles in the record) from the model with its estimated noise. The legend gives the SNDR that the model_sndr bench prints.

![INL against an imposed CB/CA error](model_imposed.png)

Largest INL of the model against an error imposed on CB, with and without swapping. Without the swap the gain of each bit is 1 + CB/CA, so the INL grows with the error. The dotted line is the specification's limit of 1 LSB.

![Drawn stage](sc_stage_layout.png)

The drawn stage, 150 × 190 um, with the OTA at the top, the MIM array in the middle and the switch row at the bottom (`make layout_png`).
