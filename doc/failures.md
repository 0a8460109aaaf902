# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from the schematic, on the block bench named, at the corner named.

## bias

- The timer ramp ran longer while the detector was powered in bursts than in calibration (bias_kick: bias, iref, timer, feedback and detector as in the top level, code 12, an 800 ns ramp slot every 2 us, zcd_en high for 1 us after each slot, against a copy whose zcd_en stays low): +1.46% at tt, +1.45% at ff_hot and +1.07% at ss_cold, and +1.77% when zcd_en fell only 30 ns before the ramp. The drift budget between calibration and switching is 1%. The ten-unit detector sink hung on the shared mirror gate, and its drain swung between 0 and 1.38 V each time the detector header switched, so its gate-drain charge moved the gate by +16 and -21 mV at tt and the timer comparator's bias with it. The sink now has a gate of its own, a diode fed by one PMOS core unit, so the swing lands on a node that nothing else uses. The ramps now agree with the quiet copy within 0.001% at tt and ff_hot, the mirror gate moves by under 0.1 mV, and the idle current rises by 0.10 uA at tt. At ss_cold bias_kick has not been timed to its end: one run had taken over 36 CPU minutes without ending (`signoff sim`, 2026-12-25) when its machine was shut down, against about 3.7 CPU minutes at tt and ff_hot. Its row is judged at tt and ff_hot only, and ss_cold stays on the pending list.
- Shutdown current of 853 nA (bias_startup, ff_hot). The start-up detector's replica shared its enable switch with the kick device, so the detector pull-up leaked through both into the clamp of the diode node. The replica now has its own switch and shutdown is below 1 nA.
- Core current of 84 nA instead of 100 nA (bias_startup, tt). The voltage across the resistor came out below the n·VT·ln 8 estimate. The rppd was shortened from 1420 um to 1200 um.
- Start-up overshoot of 17 times the final current (bias_startup, tt), which drove ib_zcd to 17 uA for a moment. The kick device was lengthened from 10 um to 30 um, which leaves about 6 times.

## iref

- Loop gain of 33 dB at ss_cold (iref_loop). The follower's body effect put the amplifier output at 1.38 V against a 1.47 V tail, so the input pair sat at the edge of saturation. A narrower input pair lifts the tail and a follower three times wider lowers its gate; the gain is now 47.5 dB.

## driver

- Pad L·di/dt of 35.7 mV at turn-off (driver_edges, tt) with a single saturated pull-down, because the current moved from switch to diode too fast. A two-diode fast path followed by a weak path slows the handover to 16.5 mV.
- Gate fall of 18.5 ns at ss_cold with a weak NMOS handover path, whose current tracked VIN and process. An rppd-set path, whose current is fixed by the plateau voltage and the resistor, gives 14.9 ns.
- gate_fall_ns read 521 ns at ff_hot because the Miller dip at turn-on triggered the measure early. The measure now starts after a delay.

- Pad L·di/dt of 26, 30 and 45 mV (driver_edges at tt, ss_cold and ff_hot) once the switch was 2400 um and the output stage four times larger. The resistive path's current rose fourfold while the switch's transconductance at the handover only doubled, and at ff_hot the fast taper's charging current rang at about 1 GHz through the PGND pad. The resistive path is now 3.1 kOhm, the taper is back to 6/12 and 30/30 um, and the pull-up is 60 um: 16.2, 18.6 and 18.0 mV.
- LX rang to -0.58 V at turn-on (vddl_loss, ss at 2.6 V) with a 160 um pull-up, because 6 pF of gate charge was drawn in 1 ns through the VIN and PGND bond wires. With 60 um the gate rises in 1.9 to 3.2 ns and LX dips to -0.29 V. At 2.6 V and -20 C it still reaches -0.35 V (tt) and -0.43 V (ff) against board ground.
- The turn-off path was about 10 ns longer than the turn-on path with the 2400 um switch (driver_edges, 10.2 to 11.7 ns), 2.2 to 2.7% of the on-time against 0.5% in the budget. The two stacked diodes of the fast pull-down stopped at 1.4 to 1.6 V, above the new switch's Miller plateau near 1.0 V, so the resistive path alone carried the gate to it. One NMOS with a kit-resistor divider (cut-off near 1.5 thresholds) now replaces the diodes and the resistive path. The difference is 4.35 to 4.64 ns. That is still 0.9% of 500 ns, but it is equal over corners within 0.3 ns.

- The output pin peaked at 3.122 V in a start-up at tt and 2.6 V (scratch deck of main, 2026-12-25), 28 mV under the startup_overshoot row, and at 3.134 V under an unseen mismatch seed. About 100 mV of it was a ring at each switch turn-on. With zero inductor current LX fell about 2.5 V in 0.4 ns, and the Schottky's 10 pF drove that edge into the output capacitor's 0.5 nH ESL. A turn-on costs no switching loss in this mode, so the pull-up is now 20 um instead of 60 um. In a deck of the driver, the switch and the board's output network at tt and 2.6 V the ring fell from 148 to 40 mV, with LX falling in 0.71 ns. In the start-up at tt and 2.6 V the pin now peaks at 3.053 V, with the capacitor at 3.030 V, and the pin stands at most 34 mV above the capacitor at a turn-on. The turn-off minus turn-on delay fell from 4.64 to 3.57 ns (driver_edges, tt), and the calibrated on-time at LX fell from 503.95 to 502.85 ns (calibration deck at tt, scratch copies of main and of this netlist, 2026-12-25), and the pad L·di/dt at turn-off is unchanged (16.2, 18.6 and 18.0 mV). With the softer turn-on LX dips to -0.08 to -0.13 V in vddl_loss, against -0.29 to -0.43 V before.

## power_nmos

- The review expected 90 to 150 pA/um of off-state current at ff_hot; power_leak measured 14 pA/um, 8.4 nA for the 600 um switch, whose 3.2 to 3.7 Ohm cost about 5.6% of the stored energy at ss_cold and 1.8 V. The switch is now 2400 um: 0.91 to 1.02 Ohm, 1.6% at ss_cold, and 33.5 nA at ff_hot against the 90 nA row.

## feedback

- Hysteresis of 22 mV with spreads up to 45 mV under mismatch (threshold, tt) with the cross-coupled pair 6% wider than the diode loads. At 4% wider the hysteresis is 18 mV.
- The comparator delay moves the falling trip by about 5 mV at the threshold bench's ramp rate. Doubling the second-stage ratio did not help, since the delay is in the latch. Still open. The hysteresis rows are read on that ramp (0.3 mV/us at VOUT), so their figures include the delay at both trips. Scratch runs of the feedback block in the top level (schematic, outside the repository, not repeated since) gave 35.6, 23.2, 17.8 and 15.2 mV at 1, 0.3, 0.1 and 0.03 mV/us at tt, and 32.8 and 22.2 mV at 1 and 0.3 mV/us at ff_hot. The slowest figure is near the 13.5 mV of the switched divider segment plus the few mV of the first stage. At 200 uA the output falls at about 0.04 mV/us (200 uA into 4.7 uF). The least of the 16 mismatch samples (18.4 mV at 0.3 mV/us) has not been read on a slower ramp.
- fb_off_na read 18.9 mA at ss_cold because the store source's current included the recharge of the input capacitor. Currents are now read through 0 V probes at the pins.
- The hysteresis collapsed under mismatch: 1.8 to 39.9 mV at VOUT over the 16 samples of `threshold` in the clean-clone CI run of c907cf7, against 18.2 mV nominal, and under 2 mV in samples 3, 9 and 12. It rested only on the cross-coupled pair being 4% wider than the diode loads at about 0.1 uA each in weak inversion, about one sigma of their mismatch. The fix sets most of it by a ratio of kit resistors: a 2.4 um rhigh segment (about 7.5 kOhm, 13.5 mV at VOUT) at the foot of the divider, shorted by an NMOS on fb_low while pulses run, so the lower trip drops by that step whatever the pairs do. The cross-coupled pair now equals the diode loads, so the first stage adds a few mV or nothing (threshold, signoff sim of a scratch copy, schematic, 2026-12-24: 22.7, 22.1 and 23.1 mV at tt, ss_cold and ff_hot; 17.2 to 39.6 mV over the 16 samples at tt). With a 2% excess it was 29.2 mV at tt and 17.6 to 47.3 mV over the samples, which lengthened every regulation cycle for nothing.
- The second stage crept across its range inside the hysteresis: from 0.17 to 0.98 V over the last 20 mV below the upper trip (threshold bench, tt), and fb_low flipped there, at 3.006 V, before the latch of the first stage flipped at 3.010 V. The second stage was twice the diode load against a source of twice the half-tail current, so it tripped at balanced halves, where the latch flips too, and any residual slope of the diode current moved it. In the converter that made fb_low follow the output's slow slope, the cycles shrink to single pulses after the first burst (the open note under Whole converter) and each pulse in the band cost 4,300 to 8,000 time points. The second stage is now three times the diode load, so it trips at 0.13 uA a side, which the diode current reaches only after the latch has flipped; the stage then stays at its rail until the latch flips. In the threshold bench at 0.3 mV/us the stage spends 1.6 to 2.2 us a run (both trips) between 30 and 55% of VIN at the three corners, against 27 to 33 us before (study decks made from the threshold bench, outside the repository, 2026-12-24).

- fb_low rose over about 180 ns in a start-up at tt and 2.6 V under an unseen mismatch seed, and the first pulse of a burst started with fb_low at 1.29 V. The switch turn-on pushed it back across VIN/2 twice, so the bench's counter took a burst end and the run stopped early. A plain inverter behind the second stage has no gain to spare while the stage crosses its trip region in up to 2 us. The output is now a Schmitt trigger followed by two inverters, and the trigger's feedback devices read fb_low, so the buffers are inside the loop. In a copy of the threshold bench at tt with a 1 ns max step and a 0.3 mV/us ramp, fb_low switches in 0.47 to 0.64 ns (10 to 90%), with the stage at 62% of VIN for the falling edge and 35 to 37% for the rising one, and the kick of the flip moves the stage back by at most 0.19 V. In a start-up at tt and 2.6 V (scratch deck, 2026-12-25) fb_low switched in 0.39 to 0.56 ns and the first turn-on of each burst came 3.3 ns after fb_low crossed VIN/2, with fb_low already at 2.59 V. The trips moved by less than 0.5 mV (threshold at tt: 3.0033 and 2.9801 V, 23.2 mV, against 3.0029 and 2.9802 V, 22.7 mV with the inverter), and every row of `threshold` passes at the three corners with their samples (17.7 to 39.8 mV of hysteresis over the 48 samples).

## zcd

- The inner wire loads lengthened the fall delay by 2.2 to 3.0 ns (zcd_delay: 23.6, 16.1 and 35.9 ns before, 26.1, 18.3 and 38.9 ns after at tt, ss_cold and ff_hot) and moved the LX trip from 2.741 to 2.713 V at tt. The 3 fF loads on the comparator's own nodes at 4 uA set it, not the divider taps. No row judges it and nothing was changed.
- Delay of 43 ns from LX crossing VOUT to zcd_out falling (zcd_delay, tt), because the LX tap lagged LX by 16 ns (80 kOhm against about 120 fF). Compensation capacitors across the top four units of each divider bring it to 24 ns.

## timer

- Idle current 0.4 uA above the sum of the branches (timer_ramp, tt). Unselected bits were dumped rather than switched off, so all 75 units always ran. A second NAND per bit now opens both switches when its code bit is low.
- Comparator delay of 52 ns, because the first stage drove a 6 um2 second-stage gate at a ramp slope of 1.2 mV/ns. A 1u/0.5u second-stage NMOS, 1 um loads and a 400 nA tail bring it to about 22 ns.
- Code 13 gave 550 ns and then 482 ns, from the comparator delay and the parasitic capacitance on C1. The reference was set to 22 units after the comparator change, which gives 504 ns.
- False ramp ends after every true one (timer_backtoback at all corners). ramp_done was NOR(second, run_b), and C1 emptied in about 2 ns while the second stage, pulled up by 400 nA only, was still low when the next ramp began. first_out is now held at VSS while ramp_run is low, and ramp_done comes from second alone through three inverters. The slow rise of second on its load sets the reset time (15 to 25 ns), which ends after C1 is below 20 mV at every corner. The back-to-back bench gives no false end and no early reset in 25 to 30 ramps at tt, ss_cold and ff_hot.
- The net-by-net inner wire loads moved the code-13 ramp from 504 to 516 ns at tt (timer_ramp, ideal 0.5 uA reference). The 10 fF route of the C1 top plate and the loads on the comparator nodes cause it. With 21 reference units the code-13 ramp was 494 ns with the ideal reference, but 483.6 ns with the real iref (timer_settle), so the typical code fell to 12 and the fast corner's to about 1, too near the end of the DAC. The reference is back at 22 units, which puts tt near code 14.
- The first timer deck ran 13 minutes and printed nothing. A 1 ns step cap, a second run from the control block, and let lines that could not see the measures were the causes. Figures are now printed by measures and the step cap is 5 ns.

## lsup

- With VDDL absent at power-up, the latch's second node floated at 1.03 V and the output sat at 0.11 V with crowbar current in the buffer. An NMOS keeper gated by the first node now holds it low.
- If VDDL is lost while an output is high, the output stays high, since only off-state leakage can flip the latch, and a sw_on held high lets the inductor current run away. The up-shifter now has a VIN-domain clear, and ramp_done clears the sw_on shifter, so every pulse ends at its own ramp end. vddl_loss removes VDDL 250 ns into a pulse and shows the pulse ending 6.6 to 8.1 ns after the ramp at every corner and at 2.6 V, -20 C, with LX at most 3.47 V.
- The first lighter up-shifter (output buffered from node_b, keeper on node_b) powered up high without VDDL (level_shift, VIN ramped over 5 us: 2.19, 1.79 and 2.59 V at tt, ss_cold and ff_hot). The PMOS gates on node_b coupled it up with VIN faster than node_a, and the weak keeper could not turn the race around. The output is now taken from node_a through one inverter, whose PMOS gate couples node_a up instead. Nine devices in place of fourteen, and the output stays at 0 V after the ramp at all three corners.

## lsdn

- Without VIN every down-shifter output reads high, because the VIN-side inverter's output sits at 0 V and the VDDL inverter then drives VDDL. In vin_after_en (tt, EN at 1 us, VIN from 0 V at 2 us to 2.2 V at 102 us) bias_ok_l was high from the start until VIN reached 0.67 V at 32.4 us. The calibrator took that for bias_ok and ran its search from 13.25 us with the timer unpowered, every trial read long, and the code latched at 31. The search did not start again when bias_ok fell, and CAL_DONE rose 3.2 us after the true bias_ok (VIN 1.24 V, 59.1 us after EN). The first pulse came before the timer had settled and ended on the on-time bound after 809 ns, at VIN 1.31 V. The later pulses shortened to 396 to 398 ns as the timer settled, about 20% short at code 31. bias_ok now crosses as its complement through lsdn, with a kit inverter at VDDL behind it, so the logic reads no bias while VIN is absent. In vin_after_en the logic then saw bias_ok at a VIN of 1.24 V, 59.1 us after EN, found code 14 and ended no pulse on the bound (`make vin-after-en`, schematic, 2026-12-25). The calibrator still does not start again if bias_ok falls after it has started; not changed.

## ontime_limit

- A clear alone does not end a pulse while the logic still commands it. With sw_on_l held high and clear held high, the up-shifter's input pair keeps node_a low against the latch, and the output sat at 0.29, 0.56 and 0.93 V at ss_cold, tt and ff_hot (1.8, 2.2 and 2.6 V), with 120 to 400 uA through xclear_out and xout_p. The gate stayed at 0 V, so the switch is off, but a bound that re-armed whenever sw_on fell would have let the output return high and start a new pulse at once. The bound now latches its decision and re-arms only once ramp_run has fallen too, which the logic does only when it ends its command.

## logic

- An on-time that started as the detector released inherited the running wait ramp (logic bench, release during a wait ramp, with the first landing's sequencer). wait_ramp was zcd_en && !ramp_done, so it fell with zcd_en while sw_on rose in the same instant, and ramp_run never fell. With the behavioural timer's reset and recovery times the next on-time was 1 ns, or short by the charge left on C1. The wait ramp now starts on the fall of ramp_done and ends only on its rise, and sw_on may start only with no wait ramp, no calibration ramp and ramp_done low. Fifteen release points at three timer settings gave full on-times. The wait ramps were later removed, when the detector got its own timeout (whole converter, below).
- The first pulse after CAL_DONE could start on a timer still in reset, because a last ramp ended at its slot end gives no ramp_done. One idle clock cycle now separates the last slot from CAL_DONE (39 trials, full first on-times).
- Yosys's read_slang refused three flip-flops (sw_on, the wait ramp and the calibration ramp) with two asynchronous loads each. sw_on and the wait ramp were made XORs of two toggles, and the calibration ramp is a clocked slot flag gated by a flip-flop that ramp_done sets. The logic now synthesises with no latch and no combinational loop. The OpenROAD flow has not been run.
- The logic's 0.5 ns path delay written as a Verilog delay in the d_cosim wrapper voided calibration runs with 'time reversal' errors from the Icarus shim (5 in the first 6 slots), because Icarus ran ahead of ngspice. The delay now sits in the d_cosim model's delay parameter, whose 1 ns default had made the logic 1 ns late in every earlier converter run.
- In trim mode the first pulse of a start-up ran 2.3 to 4.7 times its on-time, because bias_ok rises at half of the core current and trim mode had no wait after it: 1143 ns at 2.6 V and 2364 ns at 1.8 V, with 130 and 174 mA of inductor current against 58 and 40 mA in the later pulses (trim-mode scratch decks made from the start-up bench outside the repository, schematic, tt, code 14, output from 2.8 V, 1 mA, 2026-12-23). The first timer ramp after bias_ok lasted 1770 and 2945 ns. In trim mode 24 back-to-back clock-free timer ramps now run before the first pulse: at least 12 us, the calibration wait. The same decks then gave a first pulse at 15.4 and 17.8 us, widths 499.2 to 499.4 ns (2.6 V) and 506.3 to 506.6 ns (1.8 V), and 58.5 and 40.4 mA at most. The logic bench counts the 24 ramps and fails without them. Every trim-mode converter run recorded in this file (`make stress`, the code-net check) predates this change.
- The calibrator counted clock edges with the raw ramp flag as the enable of all seven bits of edge_sum, and ramp_done cleared that flag with no synchroniser (T1 in the design review, found by reading the RTL). A ramp end inside the flops' aperture could count some bits and not others, and the boundary trial's ramps end near an edge by design. The flag now passes through a two-flop synchroniser on CLK and only its second stage is counted, and each step waits two cycles for the last ramp's final samples before it decides. A copy that decides one cycle early, with the last sample still in the synchroniser, fails 4687 of the logic bench's 5076 cases, so the bench sees the latency.
- The calibration does not check VIN. It finds its code at the VIN present while it runs and holds that code for as long as EN stays high. With EN high before the store was charged, bias_ok rose at a VIN of 1.10 V at tt and 0.99 V at ss_cold on a 1 ms ramp from 0 V, so the search would run at about 1.1 to 1.3 V. The calibrator's search rule on the schematic timer at tt settled on code 0 at a steady 1.15 V and on code 19 at 1.3 V. Once VIN has reached 1.8 or 2.2 V these codes give ramps of 648 ns (+30%) and 461 ns (-7.7%), against 498.7 ns for the code found at 2.2 V. Scaling that ramp by the DAC's I_u·(44 + code) from code 14 gives about 660 and 460 ns. The on-time row then fails for as long as EN stays high. These figures come from scratch runs of the schematic outside the repository, not repeated since. The circuit is not changed. The README's Enable sequence section requires EN to rise only once VIN is within 1.8 to 2.6 V.
- The logic has no power-on reset. Every flip-flop is cleared only while EN is low, so with EN high from power-up the registers start at arbitrary values. The calibrator's state has three unused codes (5, 6 and 7), and its case statement leaves them unchanged. The RTL in Icarus with EN high from power-up, a 500 ns behavioural timer and bias_ok at 6 us showed it (scratch runs of the RTL outside the repository, not repeated since). With the state forced to 5, 6 or 7 at time zero, CAL_DONE stayed low for 300 us and no pulse came. With the state forced to DONE, CAL_DONE was high at once with whatever code the register held. With nothing forced, every output stayed unknown for 300 us. The logic is not changed, so a default branch back to WAIT and a power-on reset are not built. The README's Enable sequence section requires EN to stay low until VDDL and VIN are up.

## Whole converter

- The first calibration run took over 10 minutes of CPU for 150 us (calibration, tt). The clock reached its pin through 50 Ohm into 2 pF, and that 100 ps node cost about 60 time points a clock cycle. The pin capacitance was dropped from the bench, which leaves about 9 points a cycle.
- Each timer ramp then cost about 560 time points, most of them 10 ps steps during ringing of the 1 nH VIN bond wire against the bare supply net (Q near 200). A 50 pF cap_cmim behind 4.5 Ohm of rsil on VIN damps it and halves the count. VOUT, LX and the driver supply got the same damping.
- The timer was drawn with its 97 DAC units as separate instances, which made every time point about 20% dearer. The units are now fingers of one device for each group, with the same total area, so their mismatch spread is unchanged.
- The output capacitor's .ic was set on the wrong plate, so the start-up run began with 0 V across 4.7 uF and VOUT fell to -1.5 V in the first nanosecond. The capacitor now sits between its ESR and ground, and the .ic is set on all three nodes.
- Calibration and start-up runs stopped with 'timestep too small' at the first ramp comparator decisions, at 36 to 120 us depending on the run. The message blamed the Schottky, which was idle. More Newton iterations, a looser truncation tolerance, trapezoidal integration, hysteresis on the bridges and a 10 ps delay on the logic outputs did not cure it. Short 40 us runs without the diode, or with its series resistance outside the model, went through, so the 0.69 Ohm now stands as a resistor beside the junction; the full-length runs below showed that this did not cure the stops either.
- In the first landing no whole-converter run reached regulation. Every run stopped with 'timestep too small' somewhere between 37 and 126 us, usually as the ramp comparator decides or at the first pulses, with the step already down to its minimum. The message blames the Schottky, but a run without the diode stopped the same way with no device named. Tried without a cure on full-length runs: a looser absolute tolerance (1 nA and 10 nA), reltol 1e-4, gmin 1e-10, a 20 ns step cap, trapezoidal integration, a d_cosim output delay of 10 ns or 100 ps, femtosecond precision in the logic, and a behavioural Schottky. With the logic taken out and ramp_run driven by a pulse source, the same netlist ran 25 comparator decisions without a stop, so the stop seems to come from the interplay of d_cosim events with the analog steps rather than from a block. Two more runs point the same way. With XSPICE sources in place of the logic, driving the same bridges, the run went through. With d_cosim on Verilator in place of Icarus, it stopped all the same. The bullets below take this up.
- In the first landing the whole converter cost about 5 CPU seconds for each microsecond simulated during calibration (tt), so calibration alone took about 9 minutes, and the converter benches were cut at 8 minutes.
- The stops had several causes, found one at a time. The timer alone stopped within 3 to 78 ramps at the first landing's settings (tmax 200 ns, no inner loads, trtol cut to 1): 6 stops in 6 runs of `make stress`. With net-by-net inner loads and xtrtol 7 it ran 150 ramps or more without a stop at tmax 3, 5 and 10 ns (0 in 36 runs) and stopped in 3 of 12 runs at 20 ns. The ramp moved by up to 4 ns at 10 ns against 3 ns, and by 1.6 ns at 5 ns.
- A converter in trim mode with idle gaps ended by feedback trips (200 uA, 1 ms, first landing's blocks, run from a scratch copy of the tree that is not in the repository) stopped at its first burst at tmax 200 and 50 ns, and ran through at 20 ns in 1232 s with 260,228 time points. With a step control that holds the step near 6 ns while the timer or the detector runs and tmax 200 ns elsewhere, it ran through in 289 s with 37,246 points. The same control without its 20 us window after enable stopped at 2.3 us, while the bias started.
- The first converter runs with the new blocks stopped at a ramp end or a turn-off: at 75.2 us (tt calibration), 73.2 us (tt) and 64.6 us (ff_hot), and in a trim-mode deck at 28.6 us, each time just as ramp_done rose. Four changes made one at a time to that deck (a weaker clear device, gmin 1e-10, a finer step control, the Schottky's resistance inside its model) all ran through it, so those stops depended on the exact sequence of steps and none of the four is a cure. `.option klu` stopped at the initial point.
- d_cosim cuts back the current step whenever the logic answers an input change that lies more than its delay (0.5 ns) before the end of the step, and the kit's OSDI devices restart a cut step from its failed iterate. A step control that holds the step near 0.5 ns wherever a logic input, the switch gate or C1 near V_REF swings was meant to keep those cuts away. A first version of it, which by an oversight also held the step at 0.4 ns through every whole pulse, ran the calibration bench through at tt and ff_hot (912 and 923 s, about 2900 time points a microsecond while pulsing). The version with a dead band below 10% and above 90% of VIN costs far less, but the calibration bench at tt still stopped at 55.5 us and the regulation bench at tt and 2.6 V at 68.3 and 91.0 us. The stops are not cured; they depend on the exact sequence of steps, and every cure tried so far only moved them.
- The calibration bench at the chosen settings (clean clone, 2026-12-23): 19 runs (3 corners and 16 samples at tt), 13 ran to their end, five stopped with 'timestep too small' (tt at 55.5 us, samples 7, 12 and 15 at 44.9, 66.5 and 45.5 us, sample 1 at 94.1 us after its eighth pulse) and one was stopped unfinished. A finished run cost 645 to 764 CPU s at tt and ff_hot and 1470 s at ss_cold. The 19 runs alone are about the whole 200 CPU-minute budget of CI, so the converter benches are cut at 3 minutes in CI.
- The logic sees the bench clock with up to 3.4 ns of error on a half period (59.1 to 65.9 ns in the calibration runs of 2026-12-23 at every corner and sample, with the step control and tmax 200 ns), against 0.3 ns in the runs at tmax 10 ns. A bridge samples at accepted time points, and the step after each PULSE corner is not always small. The slots stay within 3.4 ns of 625 ns and the search kept a code whose on-time lies within 1.3% of 500 ns in every run that finished, so this is left open.
- The internal VIN-level code nets of the top level were named code4 to code0, the names of the macro's CODE pins, and ngspice names are blind to case. The five code up-shifters therefore fought the logic's output bridge on the pins: 178 uA from VIN for every high bit, and 26 uA of crowbar current in the timer's select gates, whose inputs sat at 1.2 V. Every converter run before this fix carried it. The first whole quiescent run showed it (562.6 uA, tt, signoff sim, 2026-12-23), and a trim-mode check with a current probe on each block's VIN found the shifters. The nets are now code4_vin to code0_vin, and the same check reads 3.5 uA from VIN.
- The step control of the last landing cost about 1100 time points a microsecond while calibrating and 1300 while pulsing, and 45 to 70% of them fell in its C1 window of 0.5 to 0.8 V, where each ramp spends about 100 ns. Scratch decks made from the start-up bench outside the repository (schematic, tt, 2.2 V, run to 80 us: calibration and eight pulses, one change at a time) compared controls. The old one took 80,051 points and 536 CPU s. A window of 0.57 to 0.70 V with no term along the ramp and none after enable took 47,575 points and 214 s, with the same code (14) and LX widths within 0.2 ns. A window of 0.585 to 0.625 V, with or without a term on the comparator's second stage, gave LX widths up to 19 ns short, and two such runs stopped. A smooth tanh clock with 2 pF on the pin in place of the PULSE source cost more (272 to 287 s). CPU seconds follow the Newton iterations (about 1.1 ms each), not the points, and a run's CPU seconds rose by up to half when eight ran at once.
- Without a term along the ramp the solver crossed the on-time ramp in 60 to 100 ns steps, and three of four regulation runs at tt (signoff sim, before the code-net fix) stopped about 400 ns into a pulse, as C1 neared the window. A ramp term with a 120 ns period (steps near 10 ns) now holds the step while the timer or the detector runs. The regulation run at 200 uA and 2.6 V then stopped at 16.5 us, during the first timer ramps.
- A floor of 1, 2, 5 or 10 fF on every node (`.option cshunt`) took that run (a scratch copy, before the code-net fix) past 16.5 us, but the 10 fF run stopped at 50.3 us. It is not a cure and was not kept.
- The regulation bench started just above the lower trip, so in the run at 200 uA and 2.6 V the feedback comparator woke with fb_low high and the first burst began at CAL_DONE, which the post cannot take as a cycle start: at 200 uA and 2.6 V the run ended before its first whole cycle. The output now starts above the upper trip and reaches the lower trip after calibration, and the post takes one whole cycle.
- `make stress`, converter lines, at the chosen step control (periods 120 and 4 ns, tmax 200 ns) with the current blocks (2026-12-23): 0 stops in 2 runs, 2051 CPU s and 435,081 points at 1.8 V, 148 s at 2.6 V. The fixed-step line was not rerun.
- Whole start-up runs at tt with the chosen settings (signoff sim, 2026-12-23): the 2.6 V run went through in 734 CPU s, and the 2.2 and 1.8 V runs stopped with 'timestep too small' at 107.5 and 120.1 us. The 2.2 V run stopped as the diode current of a pulse passed zero, with the step already near 1 ns, not at a large step. Before the code-net fix the same run stopped at 116.3 us in the same phase of a pulse. A 0.4 ns window on LX minus VOUT while the detector runs moved that stop to 21.1 us.
- In the converter stress run at 1.8 V (tt, trim code 13, 200 uA, `make stress`, 2026-12-23) the feedback comparator's lower trip sat at about 3.0014 V after the first burst, against 2.9868 V in the threshold bench at tt and 1.8 V (15.6 mV of hysteresis there). After each pulse fb_low crept up over about 50 us and the next trip came after a single pulse, so the output held within about 2 mV of 3.002 V. At 2.6 V the same run kept the full hysteresis (about 720 us cycles). That comparator has since been replaced (the switched divider segment and the second stage at three times the diode load, under Feedback). In the regulation runs at tt and 200 uA (`signoff sim` of a scratch copy of this tree, schematic, trim code 14, 2026-12-25) every cycle keeps its hysteresis. At 1.8 V a cycle is 13 pulses of 2.2 mV in 686 us, and at 2.6 V it is 4 pulses of 10 mV in 921 us, which is the 137 and 184 nC that 200 uA draws. This entry is closed.
- Open: the capacitor's swing over a regulation cycle is wider than the threshold bench's hysteresis plus the pulse under way at the upper trip. In the same runs it is 28.7 mV at 1.8 V and 38.9 mV at 2.6 V, against 23.0 + 0.8 and 23.4 + 6.1 mV. The lower trip on the capacitor is 2.9845 V at both supplies, 4.5 mV above the bench's 2.9800 V, because the bench ramps at 0.3 mV/us and the output falls at 0.04 mV/us, so the comparator's delay costs less. The upper trip is 3.0124 V at 1.8 V and 3.0174 V at 2.6 V, 9.4 and 13.9 mV above the bench's 3.0030 and 3.0035 V. The capacitor passed the bench's upper trip about 3.7 us (four pulses) and 3 us (one and a half pulses) before fb_low fell. The first stage runs at about 0.1 uA a side, and 10 mV at VOUT is 2 mV at its input, which unbalances the latch by a few nA. Against some tens of fF that takes microseconds, while the output climbs at 2 to 4.5 mV/us. The mean output is 2.9988 and 3.0040 V, so vout_regulated holds. A faster first stage costs quiescent current. Nothing is changed yet.
- Stops and cost, scratch decks made from the start-up bench outside the repository (schematic, tt, 27 C, 2026-12-23, before the trim-mode settling ramps):
  - The whole start-up runs at 2.2 and 1.8 V stopped again at 107.456 and 120.121 us (signoff sim, unchanged netlist): a fixed deck stops at a fixed point.
  - Trim-mode decks (code 14, output from 2.8 V, 1 mA, 100 us) ran through at the chosen settings at 1.8 V (60 pulses, 95,238 points, 1617 CPU s) and at 2.6 V (17 pulses, 54,763 points, 913 s). trtol 1 in place of xtrtol 7 also ran through, with 204,749 and 109,969 points; reltol 1e-4 ran through at 2.6 V with 123,060 points; `.option klu` stopped at 75.9 us at 1.8 V and at the initial point at 2.6 V. One run each is no stop rate, and none of these is kept.
  - A coarser step at the ramp decision stops. A C1 window at about 1.2 ns with steps near 3 ns along the ramp stopped the 2.6 V start-up at 77.1 us, which ran through at the chosen settings; a window on the comparator's first stage at about 1.2 ns stopped a trim deck at 13.8 us. Both stopped just as ramp_done rose. The same windows at 0.4 ns ran through.
  - A window on the comparator nodes in place of the C1 window (first stage between 0.4 and 1.0 V while the second stage is high, second stage and the detector's second stage between 30 and 70% of VIN) cut the points by 12% (47,838 against 54,763 at 2.6 V; 39,818 in calibration to 75 us, against about 45,000) and moved LX widths by up to 1.6 ns. The start-up at 2.2 V then passed its old stop and entered the band at 86.2 us after enable, but stopped at 258.4 us, where the solver crossed the first stage's rise below 0.4 V in 8 to 13 ns steps; the 1.8 V start-up stopped at 123.2 us, 20 to 40 ns after a turn-off, as a wait ramp started and the detector powered up, the phase of its old stop. Not kept.
  - Each ramp decision, at the end of an on-time or of a wait ramp, costs 200 to 350 points, most of them steps of 30 to 100 ps while C1 empties through its reset switch and the comparator resets; no window sets those. A pulse costs about 720 points at 2.2 V, 1300 to 1600 at 1.8 V and 2800 to 3200 at 2.6 V, where the diode conducts for about 2 us and the sequencer runs four wait ramps in it.
  - With six to eight runs sharing the machine a point cost 12 to 18 ms of CPU. The first 18 us of the tt calibration deck of a clean-clone CI run, run alone, took 78 CPU s for 22,481 Newton iterations and 7140 time points: 3.5 ms an iteration, 2.9 iterations a point, three quarters of it in the device loads. The session before measured about 1.1 ms an iteration on the same kind of deck, so this machine ran about three times slower on that day, and the old and new logic gave the same iterations and time. In a clean-clone CI run the 19 calibration runs took 1000 to 1250 CPU s each at tt and ff_hot and the one at ss_cold passed its 30 minutes and was stopped, so the configuration now doubles every time-out (patience 2). A whole start-up run holds the calibration (about 31,000 points) and 60 to 90 pulses, about 95,000 to 190,000 points, so the seven start-up runs alone come to two or three CPU hours here, and with the 19 calibration runs CI cannot hold the start-up, regulation and efficiency benches whole within 200 CPU minutes.

- Runs of 2026-12-24 below are `signoff sim` runs of scratch copies of the tree (schematic, tt unless named, six to eight runs at once on this machine). The three step-control terms of the stop study (timer second stage, detector stage and d2) were added, with terms on the feedback comparator's second stage, the bias_ok buffer and the new detector timeout.
- With those terms and no C1 window at all, runs still stopped: calibration at tt at 66.9 us and at ss_cold at 40.7 us, start-ups at 1.8 and 2.6 V at 71.8 and 73.9 us. Without the window the solver took 8.4 Newton iterations a point against 4.1 with it, so the cost hardly fell (33,280 points and 278,388 iterations to 66.9 us).
- Where the points of a calibration run go (tt, window 0.57 to 0.70 V, the three terms): 62,853 accepted points and 256,113 iterations, 889 CPU s. The wait took 3,394, the 80 search slots 36,609 (about 16 points after each of the clock's four corners a cycle, about 60 at each ramp start, 100 to 270 in the window and about 100 in the reset), and the eight pulses 22,849. Each pulse held four timer decisions at 400 to 500 points each: the on-time and three detector-wait ramps, the last of which held the next pulse off until it ended.
- The detector wait is now timed inside the detector. A trickle of about 16 nA from its own bias charges 0.5 pF while zcd_en is high, and an inverter with a snap device raises zcd_timeout after 28.9 to 30.0 us (`zcd_timeout` bench, three corners; one rise and one fall, cleared 4.5 to 8.3 ns after zcd_en falls). The logic releases the wait on it and runs no timer ramp in the detector phase. A pulse at 2.6 V then costs about 870 points against 2,800 before.
- A narrow C1 window (0.595 to 0.625 V) cut the tt calibration run to 55,401 points with the same code and on-times within 0.7 ns of the wide window. Pulsing runs stopped with it: the start-ups at 1.8 and 2.6 V at 100.7 and 91.0 us, and the ss_cold calibration at 69.2 us. The narrow window now holds during the search and the wide one once CAL_DONE is high; with the wide window everywhere the start-ups at 2.2 and 2.6 V ran through.
- The feedback comparator's second stage creeps from 0.17 to 0.98 V while the output climbs the last 20 mV to the upper trip (threshold bench at tt, slow ramp), and fb_low flips only at 3.006 V. With a 10 to 90% term on that node every pulse inside the hysteresis band cost about 4,350 points against about 700 below it (start-up at 2.2 V: 174,423 points, 663,206 iterations). The term now covers only 30 to 55% of VIN, where fb_low's inverter flips. The creep itself is the hysteresis fault found in review and stays open.
- A clean-clone CI run of ee78eaf stopped the ff_hot calibration at 25.2 us, inside the search. At ff_hot the timer's second stage starts to fall only when C1 has reached about 0.63 V, above the narrow window, and then falls within 3 ns, so the step had grown to 2.8 ns when it crossed the flip (the same deck rerun to 25.21 us with the timer's nets saved). A term on the comparator's first stage (first_out between 0.2 and 0.8 V), which rises for about 25 ns before the flip, now holds the step there.
- The start-up at tt and 1.8 V (netlist of ba22501, signoff sim with the cut raised to 60 minutes and doubled by the patience) had not finished after 120 minutes, with six to eight runs sharing the machine. At 1.8 V the climb takes about 80 pulses and each later pulse inside the feedback hysteresis costs 4,300 to 8,000 points, so this run is the longest of all. Not cured; the hysteresis fix should shorten it.
- `make stress`, converter line at the step control of c278336 (trim mode, code 13, tt, 200 uA, 1.3 ms, scratch copy, 2026-12-24): the runs at 1.8 and 2.2 V went through (110,483 and 69,989 points, 398,340 and 254,745 iterations, 1451 and 997 CPU s), and the run at 2.6 V stopped with 'timestep too small' at 784.4 us (33,166 points, 245,454 iterations, the last point 1111 of them). Its nets were not saved, so the event at the stop is not known yet.
- Regulation, efficiency and start-up runs with the feedback fix (signoff sim of scratch copies, schematic, tt, 2026-12-24; the trim search's converter run at code 14): the regulation run at 1.8 V and 200 uA took 99,849 points over its two cycles and the margin of 1.5 cycles, and 27,623 of them fell where the feedback comparator's second stage crossed 30 to 55% of VIN under the 0.4 ns term: about 5,300 points at each lower trip, where the output falls at 42 uV/us and the stage crosses that band in about 2 us, and 1,170 at each upper trip. That term now has a period of 40 ns (steps near 4 ns); the stage then moved at most 9.1 mV in a step and fb_low was crossed in steps of 0.47 ns or less. With a counter of fb_low rises that stops the run at the start of the burst after its last cycle (benches/run_end.spice) and one cycle measured, the same run took 39,622 points and 582 CPU s, with the same mean output (2.999 V). The efficiency run took 42,620 points against 253,190 before the feedback fix (85.39% both times, four cycles).
- The on-time check of the trim search counted the switch turn-on at which such a run stops as a pulse, found one complete LX pulse fewer than it wanted and failed both benches. It now leaves the last turn-on out.
- A narrower C1 window while pulsing (0.595 to 0.625 V, or 0.585 to 0.64 V, against 0.57 to 0.70 V) saved only 4.5% and 2.6% of the points of that regulation run (95,327 and 97,255 against 99,849), since the terms on the timer comparator's stages then set the step at the decision. Not kept.
- The start-up post took its cycle from one burst start to the next, so with 29 mV of hysteresis the start-up at tt and 2.2 V found no whole cycle in its 520 us (climb burst ended at 140.8 us, the next burst started at 348.5 us). A cycle now runs from the end of the climb's burst to the end of the next burst, which needs no third burst.
- `make stress`, converter line, after the feedback fix (scratch copy, 2026-12-24): 0 stops in 3 runs at 1.8, 2.2 and 2.6 V (37,041, 31,542 and 29,030 points). The 2.6 V run that stopped at 784.4 us before now runs its 1.3 ms; its waveform changed with the hysteresis, so the event at the old stop was never found.
- Regulation and efficiency at every corner ran through in `signoff sim` (scratch copies, 2026-12-24, 15 runs, 15,389 to 46,794 points each), so CI now runs them whole. The start-up bench stays cut in CI. Its nine runs (signoff runs the ss_cold start-up twice, once for startup_time at 1.8 V and once for regulates_corners at the corner's own supply) come after the 19 calibration and 12 regulation runs in signoff's order, which follows the specification's rows. A start-up at 1.8 V takes about 136,000 points at tt, and at ss_cold a point cost about 44 ms of CPU in the CI run of c278336 against 23 ms at tt, so one such run would take about 95 minutes. A list schedule of the measured and estimated costs on eight cores gave 110 to 131 minutes for the whole of CI with them, against the 90 allowed.
- Where a calibration run's points went (tt, f765f44, 45,219 points): 3,121 in the wait, 421 a search slot (74 at the slot start, 107 along the ramp, about 8 clock edges of 13 points each among them, 223 at the decision and reset, 16 idle) and 8,211 in ten pulses after CAL_DONE, of which the post reads three. The clock is now a behavioural step with a time point forced on each edge by an XSPICE triangle's temporary breakpoints (35,490 points at tt and 36,276 at ss_cold, codes 14 and 27 as before, every half period exactly 62.5 ns against 59.1 to 65.9 ns), and the run ends after its third pulse (39,512 alone at tt). Scratch copies, 2026-12-24.
- A first triangle clock at 8 MHz let the logic see no clock once the step grew past 62.5 ns, and the run never calibrated: the triangle sets its peak as a breakpoint only from a point on its rising side. The clock now runs the triangle at 16 MHz with the edges on its troughs, which it always sets.
- Ending the calibration run with `set autostop` alone made ngspice's batch mode start the analysis again, and the d_cosim logic cannot be reused; `quit` now ends the control block. Stopping on the third LX rise alone left the post two whole command pulses, because the first command falls at the very time that CAL_DONE rises, and the post dropped it; it had paired LX pulses 1 to 3 with commands 2 to 4 all along (path difference 4.668 ns against 4.619 ns paired right; ton_ns unaffected). Commands are now read from 1 ns before CAL_DONE, and a test covers the tie.
- A calibration window from 0.61 V in place of 0.595 V saved about 2,300 points but moved ramp ends by up to 0.47 ns, and at ss_cold one ramp tripped 1.5 ns early and the code went from 27 to 26 (506.33 ns). Not kept. A ramp term of 240 ns and a 25 to 75% band on the timer's second stage saved about another 7,000 points a calibration run with the same codes, but were not run in pulsing benches and are not kept yet.
- Where a pulse's points go, and what moves them (trim-mode deck: tt, 1.8 V, code 14, 1 mA, output from 2.8 V, 25 us, seven pulses; scratch runs of 2026-12-24, four to eight runs sharing the machine). At the settings of e0bc2d4 a pulse took 725 points: 92 in the 20 ns of the gate's rise, 36 along the ramp, 250 from C1 at 0.57 V to the gate's fall, 152 in the 30 ns after it, 107 along the diode conduction and about 170 at the detector's decision and the next turn-on. 217 of them are steps under 0.1 ns, finer than any term of the step control holds (0.2 to 0.4 ns at an edge), and come from the truncation error of small charges at the edges of the logic, the up-shifters, the driver and LX. A run at a 1 ns max step took 1,680 points a pulse and is the reference below.
  - A step-control edge period of 8 or 12 ns in place of 4 ns saved 12 to 20% of a pulse's points, but the timer's second stage and zcd_out were then crossed in steps of up to 1.3 and 1.1 ns, above the 1 ns at which a flip now and then fails Newton. Not kept.
  - A ramp term of 240 ns in place of 120 ns moved one on-time to 499.94 ns against 504.2 ns at a 1 ns max step; with the 25 to 75% band on the second stage as well, on-times fell up to 0.6 ns short. Not kept in pulsing runs.
  - Without any C1 window the on-times fell 0.2 to 0.8 ns short. Without the wide window once CAL_DONE is high (0.57 to 0.70 V), with the narrow one kept, a pulse took about 50 points fewer and every on-time stayed within 0.1 ns of the reference. Kept.
  - ngspice's charge tolerance: a pulse took about 680 points at 1e-14 C (the default), 605 at 3e-14, 570 at 5e-14 and 520 at 1e-13, with on-times within 0.27 ns of the reference at 5e-14 and the timer's second stage, zcd_out and the gate crossed in steps of 0.58 ns or less (0.57 to 0.63 ns at the settings of e0bc2d4). At 1e-13 the calibration deck at tt and 2.2 V stopped 0.9 us after enable ('timestep too small'); at 1e-12 the trim deck stopped at its first pulse. At 5e-14 the calibration deck at tt took 24,630 points and 118,583 iterations against 30,253 and 147,596 at the default, with code 14 and CAL_DONE within 0.1 ns. Kept at 5e-14 in the board model, so only whole-converter decks carry it.
  - trtol 14 stopped the trim deck after three pulses, and trtol 25, or 14 with reltol 2e-3, moved on-times by up to 24 ns. Not kept.
- At ss_cold a point cost about twice the CPU of one at tt in the CI runs of c278336 and e0bc2d4: in the CI run of e0bc2d4 the ss_cold calibration run spent 559 of its 1,261 CPU s factoring the matrix against 60 of 688 at tt, with 14,219 fill-ins in the LU factors against 2,027. The first 3 us of the start-up deck at ss_cold showed the same, and changed with the pivot tolerance alone: at pivtol 1e-15 (1e-13 by default) the ss_cold order had 2,133 fill-ins, while pivrel 1e-5, 1e-2 or 0.1 and gmin 1e-15 left it at 14,214 to 15,664. `.option klu` ordered it with 3,842 fill-ins but stopped whole runs before and is not used. At tt and ff_hot pivtol 1e-15 gave the same iterations and fill-ins as before. Kept in the board model. With both options the ss_cold calibration run took 24,894 points and 509 CPU s (code 27, 499.61 ns) and the ff_hot one 30,532 points and 586 CPU s (code 4, 495.14 ns), against 30,259 and 1,261 s and 37,720 and 781 s in the CI run of e0bc2d4.
- Start-up runs with both options (signoff sim of a scratch copy, schematic, 2026-12-24, six to eight runs sharing the machine): at 1.8 V 91,133 points and 1,815 CPU s at tt and 89,285 and 1,768 s at ff_hot, against 124,014 at tt before; at 2.6 V 45,620 and 873 s at tt, 49,813 and 982 s at ss_cold and 48,170 and 923 s at ff_hot, against 64,986 at tt before. The figures moved by little: band entry at tt 127.2 us at 1.8 V and 90.6 us at 2.6 V as before. A list schedule of these costs, in signoff's order, gave about 66 to 76 minutes for the spec check on eight cores, so CI now runs the start-up bench whole. In the clean-clone CI run of 9b69844 the spec check took 74 minutes and the whole run about 81; the two ss_cold start-up runs at 1.8 V took 2,068 and 2,186 CPU s and ended last.
- Attempts at the CPU budget of 200 minutes, each recorded above: the detector wait timed inside the detector, the narrow C1 window in the search and regulation and efficiency as trim searches (the CI run of c278336: 342 CPU minutes with the start-up, regulation and efficiency benches cut); the clock with forced edges and the run ends (e0bc2d4: 440 CPU minutes with regulation and efficiency whole and the start-up cut); and the charge and pivot tolerances with the wide C1 window dropped (557 CPU minutes in the clean-clone CI run of 9b69844, with every bench whole). A whole start-up run at 1.8 V holds the calibration and about 120 pulses at 500 to 600 points each, so the nine start-up runs alone come to about 200 CPU minutes; the budget stays on the pending list with the measured total.

- A re-enable at 5 mA from the output that a shutdown leaves (restart, tt, 2.6 V, trim mode at code 14) never regulates. The output starts at 2.303 V, VIN less the Schottky's drop. After each pulse the inductor current falls to about 0.2 mA, the diode's leak at 0.2 V, LX rests at VIN above the output, and the wait ends on the detector's timeout, so a pulse comes every 37.1 us. Ten waits of ten ended so in 400 us, and the capacitor settled at 2.39 to 2.43 V, where a pulse's charge equals the 185 nC that the load draws between pulses. At the output equal to VIN a pulse delivers about L·Ipk²/(2·V_F), 128 nC, so any load above about 3.5 mA holds the converter below VIN at 2.6 V. Not fixed. A shorter timeout raises that load in proportion to the pulse rate, but it must stay longer than a normal diode conduction; ending the wait once LX has settled at VIN would also do. The timeout here came 36.4 us after each turn-off, against 29.96 us on the zcd_timeout bench at tt and 2.2 V.
- The restart deck stopped with 'timestep too small' 0.5 us after EN at the board's 200 ns max step and 5e-14 C charge tolerance, with the step grown to 150 ns while the bias started and the Schottky carrying the load. At 20 ns it stopped at 130.9 us, as the fourth pulse started. At 20 ns with ngspice's own 1e-14 C it ran its 400 us through (114,725 points).
- Start-ups at tt and 2.6 V under four mismatch seeds that CI never uses stopped with 'timestep too small' in three, with the board's charge tolerance at 5e-14 C. Two stopped about 490 ns into an on-time as the timer decided, in steps of 0.46 ns, and one at the end of a diode conduction with a 7.8 ns step, before the detector's first stage had moved. At the default of 1e-14 C the two timer stops ran through with the same figures within 0.1 mV and 18 to 20% more points, so the board model now keeps the default. The detector's input taps also got a step-control window of 30 mV either side of balance while zcd_en is high. The seed of the stop at the diode's end is not recorded, so that window has not been tried on it. `make mismatch-converter` now runs such start-ups at fixed seeds above 16. With these changes and the new feedback output and driver, the start-up at tt and 2.6 V took 57,080 accepted points, 272,113 iterations and 587 CPU s, against 45,847, 218,422 and 453 s for main on the same scratch deck, and the run at mismatch seed 17 ran through (52,857 points, 618 CPU s, pin peak 3.051 V).
- In `make mismatch-converter` (schematic, 2026-12-25) the start-up at tt and 2.6 V under seed 21 stopped with 'timestep too small' at 79.49 us, 490 ns into the fourth on-time as ramp_done began to rise, in steps of 0.3 to 0.5 ns, with 1,111 iterations at its last point and ngspice naming the Schottky. The other fifteen runs went through. Copies of the deck cut at 95 us: the same deck stopped at the same time, and so did itl4=40; trapezoidal integration stopped at 86.9 us. A charge tolerance of 5e-15 C, a reltol of 5e-4, a trtol of 3 and 1 TOhm shunts on every node (`rshunt`) each ran through, with about 13, 40, 49 and 4% more points. With rshunt=1e12 in the board model the whole target was run again, and three of its first eight runs stopped (tt and 2.6 V, seeds 20, 21 and 24): two 488 and 492 ns into an on-time as the timer decided, at 82.07 and 99.92 us, and one at 2.49 us as the bias started. The passing runs took the same points within 0.1%, so the shunts changed only which steps failed. The board model now sets the charge tolerance to 5e-15 C, and the target was run again with it.

## Benches

- In a clean-clone CI run of 67b4396 (2026-12-25) the converter run of the regulation bench at tt, 1.8 V and 200 uA hung as it started, and so did the same run when CI was started again. After 26 minutes the ngspice process had used 1 s of CPU, with both of its threads waiting inside ngspice's Icarus shim for d_cosim. Its log said why: ngspice lowercases the model line, so the logic's path in the clone, a temporary folder whose name held capitals, did not open, the shim saw no ports and the simulator waited for a logic that never started. The trim search wrote that absolute path into its converter deck, where signoff's own decks read a copy in the run folder. The trim search and `make mismatch-converter` now copy the logic into the run folder as logic.vvp and read it from there. How the earlier clean-clone CI runs passed this bench is not known, since their clone paths are not recorded.
- A start-up at ss_cold and 1.8 V under mismatch seed 19 (`make mismatch-converter`, schematic, 2026-12-25) never left calibration. The bench clock stopped at its cap of 576 cycles (72 us) while the calibrator's last step still waited for the synchroniser's final samples. The 80th ramp ended at 71.6 us, CAL_DONE never rose and no pulse came in 520 us. The calibration starts 96 cycles after bias_ok, which came at about 8.7 us there against 6.7 us at ss_cold without mismatch, and the two-flop synchroniser had added 1.25 us to the calibration, so the nominal runs had only 2 to 3 us left before the cap. The cap is 720 cycles (90 us) now. It costs nothing, since the clock stops about 70 ns after CAL_DONE.
- A start-up's run-end counter read fb_low through one bridge threshold at VIN/2. When a pulse's turn-on pushed a slow fb_low edge back across it twice, the counter took a burst end and a new start, and the run stopped a cycle early. The counters of the start-up, regulation and efficiency decks now take an edge only once fb_low has passed 70% of VIN after 30%, or 30% after 70%, through a set-reset latch.
- bias_startup read a core left at zero current as settled in 0.08 us, because it measured settling against the final value whatever that was. The planted fault without the start-up kick showed it. A final current under 30 nA now counts as never started.
- The trim search found code 26 at ss_cold where the calibration bench found 27. It timed each ramp from the rise of ramp_run to ramp_done at the down-shifter and compared one ramp with 500 ns, which left out the logic's 0.5 ns and the command's inverter and up-shifter, 1.06 ns at ff_hot to 1.46 ns at ss_cold in all. The code-26 ramp at ss_cold lasts 499.4 ns from ramp_run and 500.9 ns from the clock edge. The search now drives the command through the kit inverter and up-shifter from a source timed 0.51 ns after each clock edge, times ramps from the edge and decides with the calibrator's edge count. It finds 14, 27 and 4 at tt, ss_cold and ff_hot, the calibration bench's codes (schematic, 2026-12-25).
- The calibration post failed at tt, ss_cold and ff_hot on the uncalibrated pulses, with at most one complete LX pulse after TRIM_EN where it wants two (`signoff sim`, schematic, 2026-12-25). The two toggles that count the rises of LX through three quarters of VIN after CAL_DONE wrap at the fourth rise, and TRIM_EN falls again with them. At tt and ff_hot the fourth rise was the end of the first uncalibrated pulse (86.8 and 86.5 us). At ss_cold it came 0.7 us after the third calibrated pulse, where LX rang down to 1.12 V as the diode stopped, before any uncalibrated pulse. The calibrator then started again and no further pulse came before the run's cap. The post also reads the code at the end of the record, where the CODE pins carry TRIM and not the calibrated code. TRIM_EN is now latched by a bench flip-flop once it rises, the run ends on the third uncalibrated command, and the post reads the code before TRIM_EN rises. The calibration bench at tt then gave code 14, 503.06 ns calibrated and 495.44 ns uncalibrated (`signoff sim`, schematic, 2026-12-25).
