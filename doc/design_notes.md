# Design notes

These notes keep each design failure met while building the converter, with its cause and its fix. Figures are from runs at the corner named, on the schematics unless an item says that the stage was extracted.

## Stage

- **Mirror ratios set by width came out high.** A tail and a sink made by widening one device carried 0.49 and 1.13 uA instead of 0.4 and 0.9 uA, because the edge of a wide device in weak inversion does not scale with its width. The tail and sink are now 8 and 18 repeated copies of the bias unit.
- **Loop gain read 51 dB in every phase.** Off-switch and junction leakage at X (including the simulator's default junction conductance of 1e-12 S) make the capacitor divider resistive below a few hertz. The loop bench now takes the DC loop gain as the OTA gain at 0.1 Hz times the feedback factor at 1 kHz, and the phase margin from the full two-injection result.
- **Open-loop gain only 84 dB.** The NMOS output resistance in weak inversion is poor with L = 2 on the input pair and L = 4 on the sink. The input pair went to L = 4, the bias units to L = 8 and the second stage to L = 2, which gives about 92 dB.
- **Switches larger than needed.** At 10 kOhm at ss_cold they added injection and leakage for nothing. They were halved, to 22 kOhm at ss_cold.
- **Shunt of the reset switch too close to its own contacts.** The shunt is drawn without its lower gate contact, which would touch the ON bar, and the kit's generator then puts the channel 0.155 um below the cell origin. The first layout broke the metal1 spacing in both DRC decks there. The shunt is now placed 0.155 um higher.
- **OTA unity-gain frequency below its 0.5 MHz target.** The input pair's weak-inversion slope (n about 1.6, gm/Id about 24 /V) with a 0.4 uA tail and 1.5 pF puts the loop crossover in phase 4 at 0.18 MHz at ss_cold and 0.29 MHz at ff_hot with the real bias, which is about 0.38 to 0.62 MHz of unity-gain frequency. Settling and slew still met their targets in a transient of the stage alone with 10 us phases and a fixed 50 nA bias, which is not kept as a bench (φ2 was 40 uV short of its final value at 9 us at ss_cold, against 98 uV allowed), so the budgeted current was kept. This is a target of the plan rather than a row of the specification.

## Bias, ladder and comparator

- **Bias core started without its start-up device.** With the 8:1 ratio, leakage alone pulled the core out of its zero state at some corners, so a missing start-up device could not be caught. A low-threshold NMOS held off across the diode (XMHOLD) and 200 fF from VP to VDD keep the stuck core at about 2 pA.
- **Start-up leakage too high.** The first START pull-up leaked 49 nA at ff_hot. A high-threshold PMOS of 0.42/1 brought the bias supply current at ff_hot from 241 to 192 nA.
- **Model check failure at ss.** pfet_01v8_hvt at L = 0.5 stops ngspice with a fatal model parameter check at ss, so L = 1 is used.
- **False comparator offset.** The default time step across the strobe edge let the latch resolve the wrong way and showed an offset of −33 mV. The trip bench limits the step to 100 ps, which agrees with a 20 ps reference.
- **Trip bench too slow.** A staircase of strobes took 94 to 117 s. A bisection with single-strobe runs, starting from a known Q, takes 22 s.
- **Bias wake read the whole window.** The first bias_wake runs gave 130 us, the length of the window, at every corner. Under the trapezoidal rule the current of the probe source rang by about ±8 nA from one step to the next around the right mean, so it never stayed in a 2% band. The bench runs with Gear.
- **IBIAS settled long before the mirror.** With Gear, IBIAS itself settled within 2 us of the wake, while the gates of the stage's 27 mirror units took about 20 us more to charge. The bench now judges the wake on the current of one mirror unit, 18 to 31 us over the corners on the schematic.
- **A stuck bias read as settled.** With the start-up device not armed in power-down, the bias stayed off after a wake from running, and its copy current settled at once to its own final value of 2 pA. Both wakes are now held to the level after the first wake, and row bias_wake_current holds the current at the end to 20 nA.

## Phase generator

- **Lag and gap hardly moved with stack length.** Two to four long devices in series with 18 to 32 fF of MIM barely changed the delay, because the ramp node was dumping its charge into the channels' own capacitance. One device of L = 15 with a larger MIM is used instead, which also spreads less over the corners (about 2.4 times from ff_hot to ss_cold).
- **Operating point failed at ss.** nfet_01v8 at W = 0.42 and L = 20 fails the ss model's own parameter check (Pclm is not positive), and every node came out NaN. Every long device is L = 15.
- **Slow ramps integrated wrongly.** With the default tolerances and a 10 ns step, identical strobes came out at 95.6 and 103.9 ns. The timing bench sets reltol to 1e-4, checked against a run with a 2 ns step.
- **CA sampled OUT while the loop was open.** At the end of phases 1 and 3, a_top_cm and h_top_x opened together, so OUT moved (by about 2 mV at tt) while CA was still taking its sample. The drives to X now open from a middle enable, about 9 ns after the drives to VCM at tt and 6 ns at ff_hot, so every sample is fixed while the loop around the OTA is closed. The lag of the bottom drives grew to 60 fF to keep them at least 5 ns behind.

## Layout

- **Metal1 pads under minimum area.** Unused gate contacts of the generated devices left metal1 pads below the minimum area. They were grown.
- **Switch inverter left open.** Where the pass NMOS is wider than the local inverter, their gate contacts sit at different heights and ON did not reach the inverter. A vertical metal1 link to the inverter's contact joins them.
- **Via stacks under minimum area.** Intermediate metal3 and metal4 pads in the via stacks were too small, and they were enlarged.
- **Metal1 spacing at the OTA.** The gate vias of the mirror and the second stage sat too close to the source and drain strips, and they were moved.
- **Diffusion spacing at the switch row.** After the switch pitch was widened, the last inverter sat too close to the tap ring. The ring now follows the inverter's position.
- **Loop gain 1.8 dB below the schematic at tt.** About 0.35 dB comes from the larger parasitic at X (26.9 fF extracted against the 15 fF estimate, and about 35 fF of shield on each of A_TOP and B_TOP). The rest comes from the drawn fingers (input pair 2 x w=4, mirror 2 x w=2, second stage 4 x w=5), which the models bin apart from single devices of w=8, 4 and 20. The schematic now repeats the fingers as drawn, and gives 83.9 dB against 83.6 dB extracted.
- **Bias devices placed off their gates.** The kit's transistor generator centres a device on the contacts that it draws, so a device drawn with its upper or lower gate contacts left out sits 0.155 um (NMOS) or 0.18 um (PMOS) off the origin. The first bias layout failed DRC and LVS for it, and the script now places those devices with that offset.
- **Loop row failed with an undrawn bias.** signoff holds a row of the drawn configuration to its schematic while any cell that its bench holds has no layout, so loop_gain_drawn failed although it read 80.7 dB at worst. The bias is now drawn as well, and both cells are simulated extracted in every bench.
- **Contacts doubled on a shared tap side.** The first tap ring around the stage's power-down NMOS shared its left side with the pair ring, and the two rings placed their metal1 contacts along that side at different pitches, which broke the mcon spacing in both DRC decks. The ring now stands apart and is tied to the pair ring by a metal1 strap.

## Converter and controller

- **Codes read one conversion late.** The convert bench read its codes 500 us after reset instead of after the first conversion that follows the 50 us reset. The read times now follow the reset.
- **Gate-level controller too slow.** With a print step of 20 ns, ngspice limited its time step to it, and 560 us of the standard-cell controller took ten minutes. A print step of 0.5 to 1 us lets the step follow the edges, and the same run takes one minute. The converter decks also use the KLU solver, which is about 20% faster there.
- **A decided StrongARM flipped late in its strobe.** In the first converter runs the high comparator saw OUT 100 mV above its threshold, decided correctly within 5 ns, and then flipped about 85 ns later with the strobe still high, so that bit took D = 0 where D = +1 was due. The cause is numerical. When ngspice rejects a time step, it retries from the rejected solution. A long step that spans the end of a strobe leaves the latch reset there, and the retry, with the strobe still high and a step far longer than the latch's time constant, lands Newton on the metastable point (both outputs near 0.78 V) or on the wrong side. The latch nodes hold less charge than chgtol, so the step control never sees them. A bench of the comparators, ladder and phase generator alone, with no XSPICE device, flipped 8 of 40 strobes at the default steps and none with breakpoints every 4 or 8 ns, while 16 ns gave 50 flips in 80 strobes. Gear of order 2 still flipped, extra capacitance on the latch nodes only moved the flips, and chgtol of 1e-16 cured it at three times the time points. The converter decks keep breakpoints every 8 ns (4 ns in the supply deck) for 250 ns from each strobe (scripts/strobe_steps.py), now at the ten strobe times of each conversion only, because the sequence check fails a run whose conversions do not keep to that timing.
- **Block benches fed the stage from an ideal 50 nA.** The loop and switch benches drove IBIAS from a fixed current, so their figures did not follow the bias over corners and temperature. Both now use the bias block on its own supply.
- **Phase-1 and phase-3 samples differ by more than 50 uV.** OUT just before the end of phase 1 and of phase 3 of the same bit differs by 110 to 140 uV at tt, 15 to 67 uV at ss_cold and 219 to 244 uV at ff_hot, where the design review expected the strobe kick to be the only difference. The kick itself is recovered to within 40 uV before CA takes its sample. The rest comes from the restore by CH, whose island in phase 3 takes the injection left on X by the switches that open at the end of phase 2, while in phase 1 it follows phase 4. Part of the difference changes from bit to bit and the rest is constant, so most of it enters the conversion as offset. At tt the figure has read 260, 145 and 140 uV in runs that differ only in the placement of the breakpoints and in read times a few ns apart, so part of it was numerical. The kick bench now runs at tighter tolerances, where the figure has converged (below).

  The second attempt (commit 3557a63) opens a_top_x with the early enable at the end of phase 2, so that X is left by CB alone, as it is left by CH alone at the end of phase 1. The kick bench then read 8 uV at tt on the schematic, but 179 uV at tt on the extracted stage, and 105 to 260 uV over tt, ss_cold and ff_hot extracted.

  For the third attempt we ran the kick bench at tt on copies of the extracted netlist, each with one group of coupling capacitors taken out. Four couplings made most of the 179 uV. The open reset switch coupled 0.33 fF from OUT into X, which moved each bit by about 120 uV with the sign of its reference. H_TOP took 0.12 fF from the local inverter of the b_top_cm switch next to its own, and that drive is on in phase 1 and off in phase 3. B_BOT floats in phase 3 and followed about a tenth of the step of A_BOT there through 10 fF of unshielded lanes, and B_TOP passed it on to X and H_TOP through 2.3 fF. Once these were gone, a constant of about 130 uV was left. Each switch to X had X on the rail that runs past its own inverter, where X took 0.5 fF from the drives of that switch, and the part of the early a_top_x edge that X still holds when b_top_x opens has no counterpart at the end of phase 1.

  The stage now has a reset switch of two halves in series, whose middle node a shunt holds at VCM while they are open (sc_stage_reset). VSS fences on metal1 and metal2 separate neighbouring switches, VSS shields run on both sides of the B_BOT lanes and between the B_TOP and H_TOP turns, and X sits on the quiet rail of a_top_x, b_top_x and h_top_x. X has 29.7 fF of extracted capacitance, against 26.9 fF before. The kick bench on the extracted stage reads 41.8 uV at tt, 35.0 uV at ss_cold and 71.6 uV at ff_hot, so the row is met at tt and ss_cold and missed at ff_hot. On the schematic the same bench reads 7.1 uV at ff_hot. The kick bench runs at reltol 1e-5, abstol 1e-14, vntol 1e-8 and chgtol 1e-16, and a copy of the ff_hot run with each of them ten times tighter read 71.3 uV against 71.6 uV, so the figure has converged. With every coupling of X and H_TOP to other signal nets taken out of the ff_hot extraction, 25 to 34 uV remain, so part of the rest does not come from couplings of the CH island at all. Nor does it come from the capacitance of X or H_TOP to VSS, because scaling either to 30% moved the ff_hot figure by 2 uV at most. Of the couplings that are left at ff_hot, those of X to the drives give about 19 uV and those between the top plates 11 to 15 uV. They are under 0.05 fF for each drive, and about 0.9 fF from X to each of A_TOP and B_TOP, through the switches themselves and where the top-plate rails cross the X bus. The sample_match row stays in the pending list.
- **Cosimulated controller counted a clock edge twice.** In a kick run at ff_hot with breakpoints at the strobes alone, and in the controller alone at reltol 1e-5, the first conversion ran one or more cycles short. The input bridge had an unknown band between in_low and in_high, and a time point that landed in it sent Icarus 0 to x to 1, which it takes as two rising clock edges. The bridge now has one threshold at half the supply. A rejected analog step is not the cause, because d_cosim queues its inputs and advances Icarus on accepted steps only. The directed runs are kept in tests/cases/cosim_count.toml. Before the fix they showed 2 sequence errors at ff_hot (DRDY after edge 49) and 6 and 4 in the controller alone at ff_hot and tt, and after it none.
- **A conversion takes more than a minute of one core.** The first 550 us of the convert deck (reset and one whole conversion) took 95 to 100 s of an idle core with breakpoints at every CLK falling edge. With the windows at the strobes alone and one kit inverter on each controller port in place of a buffer it takes 69.6 s at tt, 67.3 s at ss_cold and 80.8 s at ff_hot, with the same codes. 62% of the time points now fall in the 50 ns after each rising CLK edge, where the phase generator switches, device evaluation takes 73% of the time, and ngspice holds trtol at 1 in any circuit with an XSPICE device. Faster settings moved the codes and were dropped: xtrtol=2 halves the time but gives 512 and 896 at ff_hot where trtol 1 and a reltol 1e-4 reference give 513 and 897, bypass saves 27% but moves residues by up to 74 uV at the input, and chgtol 1e-13 or a 1 us print step turn the 1.2 V code into 896. The d_cosim delay stays at 1 ns, set explicitly, because 0.3 ns gave time-reversal errors in the Icarus interface. The minute of the plan is not met and stands in the pending list.
- **A conversion still takes more than a minute.** For the third attempt we counted the Newton iterations of the one-level deck (extracted stage) at tt by stopping and resuming the run through bits 1 and 2, with rusage at each stop. The whole run took 72,705 iterations on 13,279 accepted and 3,268 rejected time points, and device evaluation took 55 of its 76 s. A bit cycle costs about 1,500 iterations, or 2,500 with a strobe. About 540 of the 1,500 fall in the 13 ns in which the phase generator closes the next phase (42 to 55 ns after the CLK rise), 250 in the first 9 ns (CLK edge, controller outputs, top plates leaving VCM), 195 where the X side opens and 235 where the bottom drives open. Through these kit-cell edges the steps are 15 to 60 ps at trtol 1, and a quarter to a third of the attempts are rejected. Over the conversion these edges take 62% of the iterations and the strobes 16%, of which the 4 ns breakpoints take about 9% (a run without them saves 620 iterations a strobe). CLK falls, quiet time, reset and tracking share the rest. Most of the time therefore goes to the design's own edges at the step that trtol 1 allows, and only the breakpoints and the controller view could be trimmed.

  Three changes were tried. Breakpoints every 8 ns instead of 4 ns through each strobe save 4.0 to 4.5% of the iterations. After a breakpoint ngspice restarts at a tenth of the spacing and at most doubles its step, so the longest step in a window grows from about 1.9 to 3.1 ns, which the bench of the comparators, ladder and phase generator found safe, against the 6.4 ns that flipped latches. The output bridge of the controller view now drives each port with 0.2 ns ramps in place of one kit inverter a port, which takes 36 of the 468 transistors out of every iteration and saves 1 to 4% of the iterations. With 0.05 ns ramps, which match the inverter's edges, the code of 0.73 V at ss_cold moved from 296 to 297, so that level lies within numerical noise of a code edge. A clock with smooth edges from a behavioral source saved 10% of the iterations in the first 265 us, but it was dropped because without the corners of the pulse source the steps jumped over whole clock edges. Two probes of that length were not pursued. Controller outputs 1.5 or 2.5 ns after the clock saved under 2%, and breakpoints from an oscillator gated by STROBE saved less than the 8 ns spacing.

  The first two changes are kept. They give 68,655, 69,721 and 67,695 iterations at tt, ss_cold and ff_hot against 72,705, 74,901 and 71,085, with the same codes in the convert bench (the five draws at tt included), the steps bench and the one-level run, and no sequence error. The supply deck keeps its 4 ns breakpoints, because its sequence row was settled with them. In eight rounds that ran the old and the new deck one after the other, with no other run of ours on the host, the one-level run took at best 63.3 s at tt, 65.9 s at ss_cold and 64.1 s at ff_hot, against 79.5, 72.9 and 71.4 s before, and the new deck took 0.78, 0.87 and 0.85 of the old one's time in the median round. The host's speed drifted by up to a third between rounds. The minute of the plan is not met at any corner, and it stays in the pending list.
- **Controller on kit cells lost a counter bit.** In the supply bench at tt, neither the converter's controller nor its replica raised DRDY after the 50th CLK edge, and the sequence check counted one missing rise. The replica's cycle counter went from 39 to 32 at the 40th edge, where bit 3 rose to 1.4 V and fell back within 0.3 ns. The replica's CLK, RST_N and supply were clean to within 8 mV. The same gate netlist alone, with the same models and clock edges of 2, 5 and 10 ns, counted right, and the Verilog gate netlist in Icarus counted right, so the netlist is sound and the failure is numerical. The runs of the bench at tt give no single cure. Without breakpoints it failed every time, and so did Gear (which also moved the supply current to 11 uA), trtol at 1, chgtol at 1e-16 and a kit clock buffer in front of the flip-flops. With breakpoints every 0.05, 0.1 or 0.2 ns for 2 to 4 ns from each rising CLK edge it counted right in all five runs with the replica. Without the replica the 0.1 ns windows still lost one count, and so did windows of 20 ps, while reltol at 1e-4 or bench clock edges of 0.2 ns counted right. The supply bench keeps windows of 0.1 ns for 3 ns (scripts/strobe_steps.py), with which CI counted right, and its row holds the count at 0. The cause is not found, so a change to the supply deck must be checked against its sequence row.
- **Icarus limits in the controller test.** Icarus rejects unpacked structures, and a wait on a DRDY edge missed the edge that comes in the same time step as the last φ1. The test uses plain arrays and waits on the level.
- **The clock tree ran in power-down.** The first flow run with the clock gate removed the small buffer of the PD synchroniser and drove the ungated branch from five clkbuf_16, which toggle at every CLK edge in power-down. The flow now keeps that buffer and its net (rtl/flow/keep_free_clock.tcl) and builds the clock tree behind the gate alone.
- **Delay cells drew 350 nA at ss_cold.** The hold repair put five dlygate4sd3_1 in the controller. Their 0.5 um devices fail the kit's own model checks at ss, which signoff's runs skip, and in the stand-by bench they drew 351 nA between them at ss_cold, where the liberty gives picoamperes. The flow no longer uses the delay cells with 0.5 um devices, and hold is met with clkdlybuf4s25_1 (0.10 ns of slack at the fast corner, as before).
- **Stand-by current of 2.4 uA at ss_cold.** With PD raised in the first track, no strobe had come, and the operating point had left both comparators' SR latches at their metastable point (CMP_H and CMP_L at 0.69 V). Each latch drew 0.82 uA, and the controller's inputs on those nets drew 0.4 uA. A chip's latches would not stay there. The stand-by bench now raises PD after the strobe of bit 1, and row standby_state holds the comparator outputs at the rails in the window.
- **PD_A rose on a CLK fall at ff_hot.** In the routed controller on kit cells, the second PD synchroniser stage took its new state at the falling CLK edge after the first stage had changed, 5 us early. ngspice crossed that fall in one step of 2.5 us, and the flip-flop's latches switched together in it. Short steps across every CLK fall, as across every rise, put PD_A on the right edge at every corner, and row standby_pd_a_edge holds it there.

## Model characterisation

`scripts/characterise.py` runs on the extracted stage and bias with the other blocks on their schematics. The figures below are from its runs at tt, ss_cold and ff_hot without mismatch.

- **DC sweeps solved every point from scratch.** With ngbehavior=hsa, which the sign-off benches use and which the mismatch draws depend on, ngspice runs a whole operating point for each point of a .dc, at 90 to 400 iterations a point. A sweep of XIN over ±50 mV in 2000 points took 90 s. The open-loop deck now sweeps the target of a follower loop on XIN, seven points 4 mV apart around each level of OUT, which takes about 8 s for all three levels at tt. Against thirteen points 2 mV apart, the gains of the clean-clone draws moved by under 0.003% and Vos by under 0.1 uV. The loop goes through a tanh, because a plain difference also has a solution with XIN above VDD, where the sweep landed at every point.
- **Stage transient off by up to 1.5 mV at the default reltol.** Against a run at reltol 1e-5, the residues read 0.2 to 1.5 mV away at the default 1e-3, and about 210 uV away at 2e-4 and 3e-4, from the first phase 1 on. X and H_TOP ring against each other under the trapezoidal rule after the strobe. Breakpoints every 1 to 4 ns at each phase edge and strobe, chgtol at 1e-16 and Gear at the default reltol all left 200 uV or more. At reltol 1e-4 the residues are within 8 uV of 1e-5, so the stage transient runs there. With five levels it took 140 to 175 s of the 180 to 212 s of a characterisation, against the minute of the plan (next item).
- **Trip search shortened.** The trip deck holds the whole fixture (stage, bias and phase generator as well), so each strobe costs about ten times its time in the trip bench. A single strobe 5 ns after the operating point, read at 14 ns with the same 100 ps step, gives the trip points of the 0.3 us runs (1.00278 and 0.80161 V at tt) in 20 runs of 1 s.
- **Leakage on the X island.** Through the noiseless 1 TOhm DC path of the noise deck, leakage into X moved OUT by 17 mV at tt, and at ss_cold one correction still left OUT on the rail in phases 2 and 4. The deck shifts the path three times until OUT sits at its level, and checks X and OUT before any figure.
- **Sampled noise above the review's formula.** The first noise deck integrated .noise at OUT up to 100 MHz and added kT/C. In phase 1 that gave 186 uV at tt and 203 uV at ff_hot, against 88 and 99 uV from n(1 + gm3/gm1)kT/(βCc). The comparison also set the noise at OUT without kT/C against the formula with it.
- **Noise at OUT is not what the capacitor holds.** The switches and the capacitor that samples filter the noise of OUT, and in phase 2 CB holds OUT less X. The deck now reads .noise across the sampling capacitor (CA in phases 1 and 3, CB in phase 2, CH in phase 4 and in track) up to 1 GHz, and that is the held noise of the model, kT/C of the switches included. In the characterisation at tt (`configs/characterise.toml`, extracted stage) the held noise fell from 197, 258 and 224 uV to 167, 122 and 200 uV in phases 1, 2 and 4, and from 64 to 57 uV in track. A single kit switch on 1 pF gives 58.6 uV in .noise against 64.4 uV of kT/C, and the switches give 31 of the 203 uV of phase 1 at ff_hot, so the shortfall moves the held noise by under 0.3%. noise_formula compares the held noise with the formula plus kT/C. On the extracted stage at ff_hot it reads 57.8% (194 uV against 123 uV in phase 1).
- **Noise formula out of reach with this OTA.** A rerun of the noise deck of model_sndr on the schematic at ff_hot, with the share of each device printed, gives 203 uV in phase 1: input pair 120 uV, sinks at OUT 103, mirror 68, nulling resistor 64, second stage 60, XMB 34, bias block 32, switches 31 and tail 26. The pair and mirror alone lie 12% above the formula in phase 1 and 21% in phase 4, so every other device together would have to stay near 47 uV in phase 4, a third of what it gives now. Two changes were tried on the schematic (unchanged 64.1%). Tail, sink and bias units of w 0.55 l 20 in place of w 2 l 8, RZ at l 40 and 2 pF from IBIAS to VSS gave 60.5%, because the lower RZ cost margin and raised the pair's share. Adding 2 pF from OUT to VSS, with RZ at l 170 to restore the margin, gave 36.5% (SNDR 58.4 dB against 57.7 dB), at the cost of falling slew near 0.26 V/us against the 0.2 V/us budget (estimated) and eight MIM units that are not drawn. Neither was adopted, and the row stays pending with its three attempts.
- **Stage transient too long for thirty runs.** The inl row takes ten draws at each corner, and every run characterises its own blocks. With five levels and three track cycles the stage transient took 140 to 175 s. It then ran three levels (+0.39, +0.035 and −0.39 V from VCM, with D of +1, 0 and −1) through two bits after two track cycles, about 80 s. Each phase edge costs about 220 time points through the phase generator's kit cells, so the transient now stops after phase 1 of bit 2, which still shows all five phase starts at each level. On the parameter files of the clean-clone run the one-bit fit changed none of the agreement codes at any corner, and 3 of 2001 codes from 0.46 to 1.34 V at tt (1 at ff_hot) by one LSB, in the model without noise. The stage transient takes 37 s alone at tt, and a characterisation without the noise deck about 62 s.
- **Open-loop sweep missed OUT at 0.5 V in a mismatch draw.** The follower puts OUT at the target plus Vos, and the first sweep spanned ±2 mV, so a draw with 2.6 mV of offset never crossed 0.5 V. The sweep now spans ±12 mV, twice the largest Vos allowed.
- **Track noise counted the OTA.** The first parameter files gave the track phase the integrated noise at OUT (about 280 uV). In track CH lies between VIN and VCM, so it holds about kT/C of CH alone (64 uV at tt). The noise across CH, which the deck now reads, gives 57 uV there.

## Model

`model/lodecyc_model.sv` follows the charge equations of the stage and is clocked by `rtl/lodecyc_ctrl.sv`. The figures below are from `signoff sim` runs of single benches at one corner, with the stage and bias extracted.

- **Icarus took no string case, associative array or unpacked task port.** The parameter reader compares names in an if chain, a bit mask tracks the eighteen single-value items, and the fit keeps its intermediate values in module variables.
- **Injection from the transient, not from a guess.** The model walks the charge equations with OUT held at the values of the stage transient and takes, for each phase start, the charge that the X island must gain to reach them. The mean over the levels is kept, and what it leaves against the level is fitted as a gain of the first sample and of a bit. A stage written through the same equations with known charges (`tests/cases/synthetic_params.py`) is fitted to within 1 nV. On the extracted stage the fit of one bit at three levels leaves 0.2 to 1.7 uV rms over the ten draws at tt, and at most 5.2 uV at any corner (model_inl, clean-clone run of 4a9efe8).
- **Edges a quarter LSB below k LSB.** The sum of the decisions runs in half-LSB steps and the code is (sum + 1024) >> 1, so the ideal stage places every code edge a quarter LSB below (VIN − VREFN)/LSB = k. The directed tests of the model and the controller bench place their levels with this in mind.
- **SNDR below the stretch row.** With the noise taken at OUT (about 200 to 280 uV in each phase) the model read 57.3 dB at tt, 57.3 dB at ss_cold and 56.8 dB at ff_hot. With the noise held across each sampling capacitor (120 to 230 uV) it reads 58.58, 58.99 and 57.80 dB in the clean-clone run of 4a9efe8, so the 59 dB stretch row is still missed at every corner, by 0.01 dB at ss_cold.
- **Short CH unit not caught.** A CH unit drawn 15.8 by 2 um leaves CH at 505 fF instead of 895 fF at ff_hot, because CH is two units. The swap makes the stage independent of CH, so only the kT/C of the CH samples and the noise gain of phases 1 and 3 grow, and the SNDR falls from 57.80 to 57.60 dB (clean-clone run of 4a9efe8), above the row. With the unit drawn 2 by 2 um (7.5 fF), the kit's smallest, a schematic run at ff_hot reads 57.26 dB against 57.66 dB unfaulted, because the CH samples then carry the kT/C of one unit and phases 1 and 3 a higher noise gain. That is within 2% of leaving the unit out, so no slip in one of the two CH units can fail the row. The fault stays in as a listed miss. The couplings bench now also reads the MIM units of the array from the extraction and counts those drawn at another size than most of the 20, and row array_unit_size holds that count at zero. The same patch, planted as fault_ch_unit_array, fails that row with one unit off.
- **Ladder tap one unit off passed on the schematic.** A VTH_H tap wired one unit up (1.1 V) puts the high threshold on the edge of the redundancy. In schematic runs the model's SNDR fell by about 2 dB, to 56.53 dB at tt, 57.32 dB at ss_cold and 56.16 dB at ff_hot, above the row. A tap two units up (1.2 V) gave 22.3 dB at tt and was kept as the fault for a while. The trip search first stopped on that tap, because its bracket spanned 0.15 V either side of the ideal threshold, and it now spans 0.3 V with one more halving, at the same resolution. On the extracted stage in the clean-clone run of c7a01c1 the one-unit slip reads 54.98 dB at ff_hot, with two corners below the row (54.98 to 56.32 dB), so it is the planted fault fault_ladder_tap and the two-unit patch was dropped.
- **Datasheet run stopped on a missed row.** `signoff sim` ends with an error when a binding row is missed, and noise_formula is. The datasheet target therefore takes its sine record from sndr_record, a bench of `configs/datasheet.toml` that runs the same command and holds no row.
- **CI past its 30 minutes.** The first clean-clone run with the model took 37 minutes, 31 of them in the lodecyc specification and 5 in its faults. The INL, agreement and imposed-error benches now leave out the noise deck, the INL ramp has ten steps an LSB instead of sixteen, both configurations run beside the tests, and the conversion deck is 5 to 7% faster. The next run took 33 minutes (214 core-minutes, 73 of them in the thirty model_inl runs). In the second attempt the stage transient stops after one bit, the open-loop sweeps take seven points, and the kick and steps benches lead the project rows, so that short runs fill the end. The clean-clone run of 4a9efe8 took 23 minutes (151 core-minutes, 43 of them in model_inl, where a characterisation now takes 69 s), with the specification done at 20 minutes and the faults at 23. The run of 9415017, with no change to any bench, took 27 minutes (178 core-minutes), every bench 10 to 30% slower, so the margin under 30 minutes is about three minutes. With the array row's fault as a fifth fault of the lodecyc configuration, the run of 43f57dd took 28.5 minutes (171 core-minutes). Each fault then got one core, so the three model runs of fault_ch_unit ran one after another and the faults took 342 s where they had taken about 3 minutes. The couplings bench, its rows and that fault moved to signoff/sc_stage.toml, whose whole run takes under a minute beside the other. The run of 979bd35 then took 27 minutes (180 core-minutes), with the faults in 204 s.

