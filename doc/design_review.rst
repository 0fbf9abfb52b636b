Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against the specification. Each finding below was fixed in the plan. The last column names the test or run that covers it, or says plainly that its test is not built yet. A second reading of the plan added findings 11 and 12.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A strobe that ends on the edge that opens a_top_cm puts the StrongARM reset kick (1 to 2 mV on OUT) on the φ1 sample of CA but not on the φ3 sample, so the swap does not cancel it. A behavioural run gave a span of 771 and an INL of 1.05 LSB.
     - major
     - STROBE is a pulse of about 100 ns from the CLK falling edge in φ1, and an SR latch holds the decision, so OUT recovers for 5 us before the sample.
     - The timing bench holds the strobe width and checks that strobes come in φ1 only. The kick bench compares OUT where CA takes its φ1 and φ3 samples over the first four bits (project row sample_match, at most 50 uV). The kick is recovered to within 40 uV, but the two samples still differ by 15 to 244 uV over the corners for another cause (see the design notes), so the row is missed and pending. The steps bench converts VCM ± Vref/4 ± 2 LSB and holds each step to 4 ± 1 codes (project row threshold_steps).
   * - 2
     - X is not a port, and in φ4 it touches only capacitor plates, a gate and open switches. An operating point sets X by leakage, OUT sits at a rail, and the AC analysis linearises a saturated OTA.
     - major
     - sc_stage brings out X and XIN, joined in the top level. The loop bench breaks the loop there, gives XIN its DC through a large inductor from OUT, and checks the operating point before it prints.
     - The loop bench prints no figure when X or OUT is off its level. The planted fault loop_no_dc_path (tests/faults/loop_no_dc_path.patch) removes the DC path, and the loop_gain row must then fail at every corner.
   * - 3
     - Loop gain checked at one output level misses an OTA of 80 dB at 0.9 V and 60 dB at 0.5 and 1.3 V, whose INL is 1.36 LSB.
     - major
     - The loop bench holds OUT at 0.5, 0.9 and 1.3 V and prints the lowest gain and margin. The model takes the gain as a function of OUT, and the agreement bench adds conversions of 0.51 and 1.29 V.
     - The loop bench at every corner and at 0 and 70 C. The model and the agreement bench are not built yet.
   * - 4
     - The OTA offset sits at X while CA and CH sample against VCM, so both thresholds move by 4·Vos. With 8 mV of offset and a comparator 75 mV high, the residue passes Vref and the INL is 8.9 LSB.
     - major
     - The 100 mV of redundancy is split into 60 mV for comparator, ladder and kickback, and 40 mV for 4·Vos and net injection. Vos is at most 8 mV. The model applies Vos at X in every phase.
     - The project row stage_offset holds the offset from the loop bench over mismatch samples. The directed model runs are not built yet.
   * - 5
     - A ladder of 0.25 uA has taps of about 0.75 MOhm. A strobe throws 1 to 1.5 fC onto each tap and moves it by about 65 mV.
     - major
     - Each tap is held by at least 1 pF of MIM, so the kick falls to about 1 mV.
     - The trip bench finds each trip point with the real ladder and an OUT source like the stage, at ss_cold and ff_hot over mismatch samples (project row trip_error).
   * - 6
     - The noise budget counted kT/C only. The OTA adds about 180 uV in φ4 at 70 C with a Cc of 0.5 pF, which loses the 59 dB stretch row.
     - major
     - Cc is about 1.5 pF, with the tail and second stage scaled to keep speed and slew.
     - The stage uses a Cc of 1.5 pF. The noise characterisation and model_sndr at ff_hot come with the model and are not built yet.
   * - 7
     - A 249.5 Hz tone is 510.976 bins of a 4096-point record, so an ideal quantizer reads 27 dB with a rectangular window.
     - major
     - The tone is 511·2000/4096 = 249.51171875 Hz, with a rectangular window.
     - The test of the SNDR measurement (an ideal 10-bit quantizer at −1 dBFS reads 61.0 ± 0.2 dB) comes with the model and is not built yet.
   * - 8
     - A planted CH at a tenth of its size gives an SNDR of 55.7 to 56.7 dB and may pass. The real MIM draws show a no-swap INL of only 0.05 to 0.14 LSB.
     - major
     - The planted fault draws a CH unit with a side ten times too short. The datasheet adds INL against an imposed CB/CA error of 0 to 1%.
     - Comes with the model. The fault and the imposed-error sweep are not built yet.
   * - 9
     - Minimum switches at ss_cold are 0.1 to 0.25 MOhm at 0.9 V, which adds a pole inside the φ1 loop and misses φ4 settling.
     - minor
     - Switches are at most 50 kOhm from 0.5 to 1.3 V at ss_cold, with low-threshold devices, and the φ1 margin target is 60 deg.
     - The switch bench at ss_cold (project row switch_resistance) and the loop bench's φ1 margin (project row phase_margin_phi1).
   * - 10
     - The supply bench runs about 2,800 standard-cell transistors beside the analog ones, and nothing bounded its run time.
     - minor
     - One cosimulated conversion takes under a minute of one core. The supply bench averages one conversion after a short reset and has its own time limit.
     - The supply bench's minutes in the configuration. Every bench has its minutes set, and `make check` prints each bench run's time. One cosimulated conversion takes 95 s of one core, so the minute is not met and stands in the pending list.
   * - 11
     - The Redundancy budget gives the comparator, ladder and kickback 60 mV, while the Comparators budget allows 75 mV. A comparator 75 mV high with a stage at its 40 mV puts the upper threshold 215 mV above the residue, and a residue of 210 mV then doubles past Vref, an error of about 13 LSB.
     - major
     - The ±75 mV allowance is dropped. The comparator trip point with ladder error and kickback is held to ±60 mV over corners and mismatch, and the stage to 4·Vos plus injection within 40 mV.
     - Project row trip_error (at most 60 mV at ss_cold and ff_hot over mismatch samples). The injection part of the stage budget is not measured yet and stands in the pending list.
   * - 12
     - The first φ1 adds Vos to the input and each bit adds 4·Vos plus injection, so the input-referred offset can reach 48 mV. A −1 dBFS sine leaves 43.5 mV to full scale, so its peaks clip and the SNDR falls near 50 dB. The sndr row runs without mismatch and would not see it.
     - major
     - The total input-referred offset (5·Vos plus all injection) is held within 40 mV over corners and 3σ of mismatch, and model_sndr runs with the offset at that limit in both signs.
     - Comes with the model and is not built yet. The converter's own offset is printed by the convert bench at every corner.
