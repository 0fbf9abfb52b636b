Design review
=============

The plan was reviewed before any circuit was designed, by reading and hand calculation against the specification. Each finding below was fixed in the plan. The last column names the test or run that covers it, and says plainly where that test misses. A second reading of the plan added findings 11 and 12.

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
     - The loop bench at every corner and at 0 and 70 C. The model takes the open-loop gain at OUT of 0.5, 0.9 and 1.3 V from the characterisation of each run (scripts/characterise.py) and interpolates it in OUT. The agree bench converts 0.6, 1.2, 0.51 and 1.29 V on transistors with the extracted stage and in the model at each corner (rows model_agreement and model_agreement_ends, at most 1 LSB).
   * - 4
     - The OTA offset sits at X while CA and CH sample against VCM, so both thresholds move by 4·Vos. With 8 mV of offset and a comparator 75 mV high, the residue passes Vref and the INL is 8.9 LSB.
     - major
     - The 100 mV of redundancy is split into 60 mV for comparator, ladder and kickback, and 40 mV for 4·Vos and net injection. Vos is at most 8 mV, and 6 mV since finding 17. The model applies Vos at X in every phase.
     - The project row stage_offset holds the offset from the loop bench over mismatch samples. The model applies Vos at X in every phase. The model_cases bench runs an ideal stage with both trip points 60 mV off in the same and in opposite directions and Vos at ±8 mV, and rows residue_directed and missing_codes_directed hold the cases whose residue leaves Vref and the missing codes at 0. A run with a trip point 100 mV off gave 338 missing codes, so the cases do see a failure.
   * - 5
     - A ladder of 0.25 uA has taps of about 0.75 MOhm. A strobe throws 1 to 1.5 fC onto each tap and moves it by about 65 mV.
     - major
     - Each tap is held by at least 1 pF of MIM, so the kick falls to about 1 mV.
     - The trip bench finds each trip point with the real ladder and an OUT source like the stage, at ss_cold and ff_hot over mismatch samples (project row trip_error).
   * - 6
     - The noise budget counted kT/C only. The OTA adds about 180 uV in φ4 at 70 C with a Cc of 0.5 pF, which loses the 59 dB stretch row.
     - major
     - Cc is about 1.5 pF, with the tail and second stage scaled to keep speed and slew.
     - The characterisation runs closed-loop .noise of the stage in each phase across the capacitor that samples, kT/C of its switches included, and model_sndr runs with that noise at every corner (row sndr). Its project row noise_formula compares the held noise of phases 1 to 4 at ff_hot with the formula plus kT/C. It reads 57.8% on the extracted stage, against 25% allowed, because the sinks on OUT, the nulling resistor, the second stage, the bias and the switches add noise that the formula leaves out, and the input pair and mirror alone already lie 12 to 21% above it. Quieter bias devices and 2 pF more on OUT brought it to 36.5% on the schematic (design notes, model characterisation). The row is missed after three attempts and listed in signoff/pending.
   * - 7
     - A 249.5 Hz tone is 510.976 bins of a 4096-point record, so an ideal quantizer reads 27 dB with a rectangular window.
     - major
     - The tone is 511·2000/4096 = 249.51171875 Hz, with a rectangular window.
     - tests/test_measure.py: an ideal 10-bit quantizer at −1 dBFS reads 60.95 dB and at half amplitude 54.9 dB, the wrong bin reads below 0 dB, and a missing, garbled or out-of-range record fails. model_sndr uses 4096 codes of 249.51171875 Hz with a rectangular window.
   * - 8
     - A planted CH at a tenth of its size gives an SNDR of 55.7 to 56.7 dB and may pass. The real MIM draws show a no-swap INL of only 0.05 to 0.14 LSB.
     - major
     - The planted fault draws a CH unit with a side ten times too short. The datasheet adds INL against an imposed CB/CA error of 0 to 1%.
     - The fault fault_ch_unit (tests/faults/ch_unit_short.patch) draws one CH unit 15.8 by 2 um, the kit's shortest side, in the schematic and the layout, and LVS still matches. CH is two units here (H1 and H2 of the array), so CH falls only from 895 to 505 fF at ff_hot, and the model's SNDR moves from 57.80 to 57.60 dB, which the sndr row does not catch. The 48 to 51 dB of the fix took CH as one capacitor. A schematic run with the unit drawn 2 by 2 um, the kit's smallest, reads 57.26 dB against 57.66 dB unfaulted at ff_hot. Its 7.5 fF is within 2% of leaving the unit out, so no slip in one CH unit moves the SNDR below 56 dB, and the design is not changed to make one. The fault stays in as a listed miss in signoff/pending. The couplings bench counts the units of the array that the extraction shows at another size than most of them (row array_unit_size, at most 0), and the same patch, planted as fault_ch_unit_array, fails that row. ``make imposed`` sweeps an imposed CB/CA error of 0 to 1% in both modes (doc/imposed.csv and the datasheet's plot): the INL stays at 0.09 LSB with swapping and reaches 1.56 LSB without.
   * - 9
     - Minimum switches at ss_cold are 0.1 to 0.25 MOhm at 0.9 V, which adds a pole inside the φ1 loop and misses φ4 settling.
     - minor
     - Switches are at most 50 kOhm from 0.5 to 1.3 V at ss_cold, with low-threshold devices, and the φ1 margin target is 60 deg.
     - The switch bench at ss_cold (project row switch_resistance) and the loop bench's φ1 margin (project row phase_margin_phi1).
   * - 10
     - The supply bench runs about 2,800 standard-cell transistors beside the analog ones, and nothing bounded its run time.
     - minor
     - One cosimulated conversion takes under a minute of one core. The supply bench averages one conversion after a short reset and has its own time limit.
     - The supply bench's minutes in the configuration. Every bench has its minutes set, and `make check` prints each bench run's time. One cosimulated conversion takes 69.6 to 80.8 s of one core over the corners, so the minute is not met and stands in the pending list.
   * - 11
     - The Redundancy budget gives the comparator, ladder and kickback 60 mV, while the Comparators budget allows 75 mV. A comparator 75 mV high with a stage at its 40 mV puts the upper threshold 215 mV above the residue, and a residue of 210 mV then doubles past Vref, an error of about 13 LSB.
     - major
     - The ±75 mV allowance is dropped. The comparator trip point with ladder error and kickback is held to ±60 mV over corners and mismatch, and the stage to 4·Vos plus injection within 40 mV.
     - Project row trip_error (at most 60 mV at ss_cold and ff_hot over mismatch samples). The shift bench measures 4·Vos and the net injection of a bit together, held within ±40 mV at every corner over five draws (row residue_shift, −19.3 mV at worst).
   * - 12
     - The first φ1 adds Vos to the input and each bit adds 4·Vos plus injection, so the input-referred offset can reach 48 mV. A −1 dBFS sine leaves 43.5 mV to full scale, so its peaks clip and the SNDR falls near 50 dB. The sndr row runs without mismatch and would not see it.
     - major
     - The total input-referred offset (5·Vos plus all injection) is held within 40 mV over corners and 3σ of mismatch, and model_sndr runs with the offset at that limit in both signs.
     - The convert bench holds the converter's own offset within ±51 LSB (40 mV) by mean and three sigma over five draws (row input_offset). model_sndr shifts the sine so that the total input-referred offset is +40 mV and −40 mV (rows sndr_offset_plus and sndr_offset_minus, at least 56 dB; 57.85 and 57.80 dB at ff_hot).

Review of the first converter
-----------------------------

The first converter (schematics with wire-load estimates, cosimulated controller) was read block by block and run on inputs that no bench uses: 32 levels from 0.5005 V to 1.2995 V at each corner, and one conversion of 0.7371 V at tt with the stage's nodes saved. Every code lay within 0.02 to 1.30 LSB above the ideal line, and a straight-line fit left at most 0.63 LSB. The residue recursion read vout = 2v − r + 0.56 mV. Four faults were found.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - No converter deck checks the controller's sequence. A cosimulated controller that counts one clock edge too many near reset still delivers a plausible code at the read time.
     - major
     - Every converter deck with a controller (convert, the one-level conversion of ``make convert`` and ``make sweep``, steps and supply) runs one sequence check after its transient. It counts rising CLK edges from the release of RST_N, expects DRDY within 100 ns of the 50th edge and every 50th edge after it and nowhere else, and ten rises of P1 between two rises of DRDY, and it prints sequence_errors. The cause of the early count was the unknown band of the controller's input bridge. A time point inside it sent Icarus 0, x and 1, which it took as two rising clock edges, so the bridge now has one threshold at half the supply. The kick deck drives the stage from piecewise-linear phases and has no controller to count.
     - Project rows sequence_convert and sequence_steps hold sequence_errors at 0 at every corner, and sequence_supply at tt. The check itself is tested on drawn waveforms with a stated error count each (tests/cases/sequence_check.sp, row sequence_check_test). The directed runs that showed the early count are kept in tests/cases/cosim_count.toml, outside CI, and gave 2, 6 and 4 errors before the fix and none after it.
   * - 14
     - In the 0.7371 V conversion the φ1 sample of OUT exceeded the φ3 sample by 103 to 144 uV in eight bits and by 272 uV in the bit whose residue sat 1.6 mV above VTH_L. The kick bench's 0.97 V input puts no residue near a threshold.
     - major
     - The kick bench now runs at tolerances where its figure has converged (a copy ten times tighter moved it by 0.3 uV). The second attempt opened a_top_x first at the end of φ2 and brought the schematic to 8 uV, but the extracted stage read 179 uV at tt. Runs on the extraction with one group of couplings taken out at a time traced that to the open reset switch (OUT to X), a neighbouring drive on H_TOP, the floating B_BOT lanes and X beside its own switch drives. The reset switch became a tee with its middle held at VCM, VSS fences went between the switches and around the B_BOT lanes, and X moved to the quiet rail of its switches. The extracted stage then reads 41.8 uV at tt, 35.0 uV at ss_cold and 71.6 uV at ff_hot.
     - The kick bench adds first bits whose residue lies within 2 mV of each threshold, and row sample_match holds the largest difference to 50 uV at every corner on the extracted stage. It is still missed at ff_hot after three attempts and stands in signoff/pending with its best figures. The model takes the difference through the charge that each phase start adds to the X island, fitted from a transient of the extracted stage (scripts/characterise.py, bit_run), so the charges at the start of φ1 and φ3 differ as the stage's do.
   * - 15
     - One cosimulated conversion took 95 s of a core, and CI already took 16 minutes on 8 cores before the extracted stage and the model.
     - major
     - The late StrongARM flip was traced to step rejection with the latch nodes below chgtol, so breakpoints now cover the ten strobes of a conversion alone, which the sequence check keeps in place. One kit inverter on each controller port replaced the buffers. A conversion then takes 69.6 s at tt, 67.3 s at ss_cold and 80.8 s at ff_hot, against 95 to 100 s. Faster settings that moved any code were dropped.
     - CI prints the run time of every bench run (scripts/bench_times.sh). A third attempt put the strobe breakpoints 8 ns apart and let the controller view's bridge drive its ports, which took 5 to 7% of the Newton iterations off, and a conversion now takes at best 63.3 to 65.9 s of one core over the corners. The rest goes to the phase generator's kit-cell edges, so conversion_time stays in signoff/pending as out of reach after three attempts, with its best figures.
   * - 16
     - The README's first command built the controller views but ran no conversion, so a new user could not convert a level of their own.
     - minor
     - ``make convert VIN=0.73`` converts one level on transistors at tt and prints the code, the ideal code and the run time. A level outside 0.5 to 1.3 V, or not a number, gets a clear error and no run.
     - ``tests/convert_target.sh`` in ``make test`` tries 0.73 V (code within 4 LSB of 294) and two bad levels, and ``tests/test_convert.py`` tests the level check, the ideal code and the reading of the code.

Review of the changed plan
--------------------------

The Layout section, the crossings and sequence-check paragraphs and the Comparators and Offset budgets of the plan were read against the stage schematic and the sign-off rules, by reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 17
     - Vos at 8 mV and 8 mV of injection give an input-referred offset of 5·8 + 8 = 48 mV, so a −1 dBFS sine clips and an ideal quantizer on the SNDR record reads 50 dB, while model_sndr only imposes ±40 mV.
     - major
     - Vos is held to 6 mV, so 5·Vos takes 30 mV and injection 10 mV of the 40 mV.
     - Project row stage_offset at 6 mV over five draws at every corner. The shift bench measures the residue shift c of one bit with D = 0 from v = 0 (4·Vos and the net injection together), held within ±40 mV by mean and three sigma over five draws at every corner (row residue_shift). The convert bench's offset is held within ±51 LSB over its five draws (row input_offset). model_sndr runs with the total input-referred offset at +40 mV and −40 mV (rows sndr_offset_plus and sndr_offset_minus).
   * - 18
     - The common centroid protects the CA to CB ratio, which the swap cancels anyway. A coupling from a top-plate net to OUT or to a bottom plate that follows OUT is not cancelled, about 0.1% of stage gain per fF. With 0.5 fF from each top plate to each foreign bottom plate the INL is 0.32 LSB, which the agreement codes do not show.
     - major
     - Each capacitor's top plates run in their own channel with VSS on both sides, over no other unit, and OUT and the bottom-plate feeds stay off them.
     - The couplings bench reads the coupling capacitors of the extracted stage (scripts/couplings.py, with tests in tests/test_couplings.py for a known netlist, one with no coupling capacitor and a garbled one), and row top_plate_coupling holds the total from each top-plate net to OUT and to the bottom plates to 0.5 fF. The model fits a gain of each bit and of the first sample from the same transient of the extracted stage, which carries whatever coupling the swap does not cancel.
   * - 19
     - A decision-dependent drive (a_bot_refp, a_bot_refn, a_bot_cm) coupled to A_TOP leaves charge that CB keeps while A_TOP is reset in φ3. 0.5 fF from a_bot_refp to A_TOP gives an INL of 0.59 LSB and a span of 767.
     - major
     - The no-drive rule and the VSS shield cover A_TOP, B_TOP and H_TOP as well as X, and the reference switches sit at the end of the switch row away from them.
     - Row reference_drive_coupling of the couplings bench holds the coupling from each reference drive to A_TOP to 0.1 fF.
   * - 20
     - Routing X to XIN inside the cell makes the schematic's two ports one layout net, so LVS fails and the loop bench's injection source sits across a short.
     - major
     - The X route ends at the X pin, the XIN pin sits beside it at the cell's edge, and the top level joins them.
     - netgen LVS of the drawn stage against cells/sc_stage.spice in signoff/sc_stage.toml, where X and XIN are separate ports, and the loop bench on the extracted stage. The planted fault fault_layout_via leaves out one via on the X route, and LVS must then fail.
   * - 21
     - "Slow and cold" was ss_cold, which CI already runs, the passives-against-transistors crossings named no supply or temperature, and the sequence check named no edge to count from.
     - minor
     - The crossings are named in full (ss at 70 C and 1.62 V with high passives, ff at 70 C and 1.62 V with low passives, ss at 0 C and 1.62 V with low passives, ff at 70 C and 1.98 V with high passives), and DRDY is counted from the release of RST_N.
     - ``make crossings`` runs the shortest bench of each block at the four crossings and writes doc/crossings.md, where every row is met. The sequence check counts from the release of RST_N, which tests/cases/sequence_check.sp exercises.

Two further suspected faults were checked and found not to hold. One was that benches whose rows do not name sc_stage would still simulate its schematic once it is drawn. They don't, because signoff builds every bench's netlist from the extraction of each listed cell that has a layout, whichever row names it. The other was that the loop bench holds X at OUT's level. It doesn't, because its DC path is shifted by the level asked, and the clean-clone run printed gain and margin at 0.5, 0.9 and 1.3 V at every corner.

Review of the power-down mode
-----------------------------

The power-down mode (the PD pin, PD_A to the analog blocks, the controller's clock gate and the wake) was read against the specification, the cells and the controller, and its entry, held state, wake at ss_cold and ff_hot, mode changes and stand-by budget were worked by hand with the kit's liberty. The sequence, the gate's freedom from glitches, the wake times and the cost of the clamps in normal operation held up. Three faults were found, and the review of the first three findings showed a fourth in the earlier plan.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 22
     - With VP clamped to VDD, VN to VSS and START held at VDD, the start-up device XMSTART sees 1.8 V on its gate and about 1.5 V across it, and passes about 50 uA from the VP clamp to the VN clamp for the whole power-down.
     - major
     - A minimum NMOS (XMSTARTEN) in series with the source of XMSTART, gated by the complement of PD_A, opens that path while START stays armed, and closes as the clamps release at the wake.
     - The bias_wake bench holds the bias's own supply current in power-down to 1 nA at every corner (row bias_standby), and the standby bench the whole converter's (rows standby_current at tt and standby_corners at every corner).
   * - 23
     - Counted with the routed clock tree (a clkbuf_16 ahead of the gate), the liberty energies of the synchronisers and the gate, and the mirror current left to decay into the tail, the stand-by budget came to about 29 nA against 20 nA. A bench on the Yosys netlist and the kit's cell netlists has no clock tree and reads the cells' clock energy low, so it would have passed at about 11 nA.
     - major
     - IBIAS is clamped to VSS in power-down, the RST_N synchroniser sits behind the gate, the PD synchroniser and the gate run on a clkbuf_1 of their own, and the flow builds its clock tree behind the gate alone. The standby bench runs the routed netlist with its clock buffers and wire capacitances, and the flow reports the controller's liberty power in power-down beside it.
     - Row standby_current (routed controller on kit cells and the analog core on transistors, extracted stage and bias) and row standby_liberty (report_power of the routed controller with the typical liberty, at most 20 nA). The flow's liberty power at 2 kS/s is printed as run_liberty beside the supply bench's controller replica. Rows standby_state and standby_pd_a_edge guard the bench itself against latches left metastable and a PD_A on the wrong edge, two ways in which it read wrong while it was built (design notes).
   * - 24
     - A wake bench that compares the first code after the wake with the next one passes a converter that never wakes. With START not armed the bias stays off, the sink pulls OUT to VSS, every bit decides D = −1 and both codes read 0.
     - major
     - The wake bench converts 1.2 V once before power-down, raises PD in the middle of the next conversion, releases it 200 us later, and compares the first code after the wake with the code before power-down.
     - Row wake_code at every corner on the extracted stage. The planted fault fault_wake_start leaves out XMARM, the device that arms START, and must fail row bias_wake_time, in which a bias that stays off after a wake from running is held to the level of the first wake. The wake bench's sequence check counts again from the fall of PD (row sequence_wake), and row wake_analog holds the mirror gate, the ladder taps and OUT to 55 us after PD_A falls.
   * - 25
     - Finding 8 took CH as one capacitor. CH is two units of the array, and the swap makes the stage independent of CH, so a CH unit drawn at a hundredth of its area moves the model's SNDR by 0.2 to 0.4 dB, and no planted fault that the project catches moved a figure of the model.
     - major
     - The fault that moves the model is a comparator tap of the ladder wired off its node. The model takes its trip points from the trip simulation with the real ladder, so a threshold past the edge of the redundancy loses codes there. The CH fault stays in as a listed miss and is caught by the array's unit-size row.
     - fault_ladder_tap (VTH_H one unit up, 1.1 V, on the edge of the redundancy) must fail row sndr. In the clean-clone run of c7a01c1 it read 54.98 dB at ff_hot, with two of the three corners below 56 dB. fault_ch_unit stays listed, and fault_ch_unit_array fails row array_unit_size.

Review after the model
----------------------

One conversion of 1.2 V at ff_hot on the extracted stage was read node by node, and the closed-loop .noise of phase 1 at ff_hot was broken down by device.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 26
     - The formula n(1 + gm3/gm1)·kT/(β·Cc) + kT/C of finding 6 leaves out the second stage. Of the 194 uV held on CA in phase 1 at ff_hot, the input pair gives 39% of the power and the second-stage sink, PMOS and nulling resistor 38%, which they put at OUT above the loop bandwidth. The 25% row therefore cannot be met by this topology as simulated.
     - major
     - The noise_formula row stays as it is, listed with its three attempts. Work towards the 59 dB stretch row takes its budget from the device breakdown rather than from the formula.
     - The characterisation prints the noise of each phase at ff_hot (row noise_formula, pending), and model_sndr gives sndr and sndr_stretch at every corner.
