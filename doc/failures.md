# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures come from the schematic, on the block bench named, at the corner named.

## bias

- Shutdown current of 853 nA (bias_startup, ff_hot). The start-up detector's replica shared its enable switch with the kick device, so the detector pull-up leaked through both into the clamp of the diode node. The replica now has its own switch and shutdown is below 1 nA.
- Core current of 84 nA instead of 100 nA (bias_startup, tt). The voltage across the resistor came out below the n·VT·ln 8 estimate. The rppd was shortened from 1420 um to 1200 um.
- Start-up overshoot of 17 times the final current (bias_startup, tt), which drove ib_zcd to 17 uA for a moment. The kick device was lengthened from 10 um to 30 um, which leaves about 6 times.

## iref

- Loop gain of 33 dB at ss_cold (iref_loop). The follower's body effect put the amplifier output at 1.38 V against a 1.47 V tail, so the input pair sat at the edge of saturation. A narrower input pair lifts the tail and a follower three times wider lowers its gate; the gain is now 47.5 dB.

## driver

- Pad L·di/dt of 35.7 mV at turn-off (driver_edges, tt) with a single saturated pull-down, because the current moved from switch to diode too fast. A two-diode fast path followed by a weak path slows the handover to 16.5 mV.
- Gate fall of 18.5 ns at ss_cold with a weak NMOS handover path, whose current tracked VIN and process. An rppd-set path, whose current is fixed by the plateau voltage and the resistor, gives 14.9 ns.
- gate_fall_ns read 521 ns at ff_hot because the Miller dip at turn-on triggered the measure early. The measure now starts after a delay.

## power_nmos

- The review expected 90 to 150 pA/um of off-state current at ff_hot; power_leak measures 14 pA/um, 8.4 nA for the 600 um switch. The width was kept at 600 um for now.

## feedback

- Hysteresis of 22 mV with spreads up to 45 mV under mismatch (threshold, tt) with the cross-coupled pair 6% wider than the diode loads. At 4% wider the hysteresis is 18 mV.
- The comparator delay moves the falling trip by about 5 mV at the threshold bench's ramp rate. Doubling the second-stage ratio did not help, since the delay is in the latch. Still open.
- fb_off_na read 18.9 mA at ss_cold because the store source's current included the recharge of the input capacitor. Currents are now read through 0 V probes at the pins.

## zcd

- Delay of 43 ns from LX crossing VOUT to zcd_out falling (zcd_delay, tt), because the LX tap lagged LX by 16 ns (80 kOhm against about 120 fF). Compensation capacitors across the top four units of each divider bring it to 24 ns.

## timer

- Idle current 0.4 uA above the sum of the branches (timer_ramp, tt). Unselected bits were dumped rather than switched off, so all 75 units always ran. A second NAND per bit now opens both switches when its code bit is low.
- Comparator delay of 52 ns, because the first stage drove a 6 um2 second-stage gate at a ramp slope of 1.2 mV/ns. A 1u/0.5u second-stage NMOS, 1 um loads and a 400 nA tail bring it to about 22 ns.
- Code 13 gave 550 ns and then 482 ns, from the comparator delay and the parasitic capacitance on C1. The reference was set to 22 units after the comparator change, which gives 504 ns.
- The first timer deck ran 13 minutes and printed nothing. A 1 ns step cap, a second run from the control block, and let lines that could not see the measures were the causes. Figures are now printed by measures and the step cap is 5 ns.

## lsup

- With VDDL absent at power-up, the latch's second node floated at 1.03 V and the output sat at 0.11 V with crowbar current in the buffer. An NMOS keeper gated by the first node now holds it low.
- If VDDL is lost while an output is high, the output stays high at tt and ss_cold, since only off-state leakage can flip the latch. Still open; a VIN-level sense of VDDL shared by the up-shifters would close it.

## Whole converter

- The first calibration run took over 10 minutes of CPU for 150 us (calibration, tt). The clock reached its pin through 50 Ohm into 2 pF, and that 100 ps node cost about 60 time points a clock cycle. The pin capacitance was dropped from the bench, which leaves about 9 points a cycle.
- Each timer ramp then cost about 560 time points, most of them 10 ps steps during ringing of the 1 nH VIN bond wire against the bare supply net (Q near 200). A 50 pF cap_cmim behind 4.5 Ohm of rsil on VIN damps it and halves the count. VOUT, LX and the driver supply got the same damping.
- The timer was drawn with its 97 DAC units as separate instances, which made every time point about 20% dearer. The units are now fingers of one device for each group, with the same total area, so their mismatch spread is unchanged.
- The output capacitor's .ic was set on the wrong plate, so the start-up run began with 0 V across 4.7 uF and VOUT fell to -1.5 V in the first nanosecond. The capacitor now sits between its ESR and ground, and the .ic is set on all three nodes.
- Calibration and start-up runs stopped with 'timestep too small' at the first ramp comparator decisions, at 36 to 120 us depending on the run. The message blamed the Schottky, which was idle. More Newton iterations, a looser truncation tolerance, trapezoidal integration, hysteresis on the bridges and a 10 ps delay on the logic outputs did not cure it. Short 40 us runs without the diode, or with its series resistance outside the model, went through, so the 0.69 Ohm now stands as a resistor beside the junction; the full-length runs below showed that this did not cure the stops either.
- No whole-converter run reaches regulation yet. Every run stops with 'timestep too small' somewhere between 37 and 126 us, usually as the ramp comparator decides or at the first pulses, with the step already down to its minimum. The message blames the Schottky, but a run without the diode stopped the same way with no device named. Tried without a cure on full-length runs: a looser absolute tolerance (1 nA and 10 nA), reltol 1e-4, gmin 1e-10, a 20 ns step cap, trapezoidal integration, a d_cosim output delay of 10 ns or 100 ps, femtosecond precision in the logic, and a behavioural Schottky. With the logic taken out and ramp_run driven by a pulse source, the same netlist ran 25 comparator decisions without a stop, so the stop seems to come from the interplay of d_cosim events with the analog steps rather than from a block. Two more runs point the same way. With XSPICE sources in place of the logic, driving the same bridges, the run went through. With d_cosim on Verilator in place of Icarus, it stopped all the same. Still open.
- The whole converter costs about 5 CPU seconds for each microsecond simulated during calibration (tt, about 450 PSP devices), so calibration alone takes about 9 minutes. The whole-converter benches are cut at 8 minutes so that CI stays inside its time; their rows stay on the pending list.

## Benches

- bias_startup read a core left at zero current as settled in 0.08 us, because it measured settling against the final value whatever that was. The planted fault without the start-up kick showed it. A final current under 30 nA now counts as never started.
