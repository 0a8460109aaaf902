Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the
specification and the plan. Each finding R1 to R8 was worked by hand from the
kit's model parameters and then fixed in the plan. A second reading of the plan
added S1. The first landing was then read block by block and its converter decks
rerun with one change at a time, which gave L1 to L7, and a reading of the next
steps gave N1 to N4. The first whole quiescent run gave N5. A reading of the
third landing's netlists, benches and CI run folders, with the calibration deck
rerun at sixteen seeds, gave M1 to M5; a study of the calibration run's cost gave M6. Writing
the logic's timing constraints for the OpenROAD flow gave T1. A reading of the fourth landing's tree,
with its converter decks rerun under mismatch seeds that CI never uses, gave Q1 to Q6. The last column says whether the
test or run that covers the finding exists in this tree now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 20 6

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - exists
   * - R1
     - Ramps restarted right after each trip drift against CLK by (t_ON + gap)
       mod 125 ns, so all 16 ramps of a step read alike and a 478 ns trial can
       read as 500 ns for most start phases.
     - blocks ton_calibrated
     - Each calibration ramp starts on a rising CLK edge in an 8-cycle slot, and
       the calibrator counts the edges before ramp_done. A sum of 64 or more
       means exactly that the ramp lasted 500 ns or longer.
     - ``logic`` bench: the ramp swept from 470 to 530 ns in 0.5 ns steps
       against 32 start phases. The calibration bench runs at every corner
       with one clock phase; a second phase is not run.
     - partly
   * - R2
     - With I_u·(24 + code) the DAC range is inverted and ss_cold saturates at
       code 31.
     - blocks ton_calibrated at ss_cold
     - The DAC unit current is V_REF/R from iref, so the on-time follows R·C1
       only. The DAC is I_u·(44 + code), typical near code 13.
     - ``calibration`` bench prints ``code`` at every corner (14 at tt, 27
       at ss_cold and 4 at ff_hot);
       ``timer_ramp`` prints the ramp at codes 0, 13 and 31.
     - yes
   * - R3
     - Measuring the logic's ramp_run width hides the asymmetry of the switch
       path, and ramps after a long rest start from collapsed DAC nodes.
     - risks ton_calibrated
     - ton_ns is the width of LX below VIN/2 after CAL_DONE. The DAC current
       goes to a dump between ramps and sw_on and ramp_run use matched
       up-shifters.
     - ``calibration`` bench (LX width); ``timer_ramp`` prints
       ``ramp_rest_shift_pct`` for a ramp after a 200 us rest.
     - yes
   * - R4
     - At turn-off the detector can report the current ended before LX has
       risen, so the next pulse starts from the last peak and the current
       climbs pulse by pulse.
     - risks startup_overshoot, vout_regulated
     - The sequencer accepts the end only after the detector has reported LX
       above VOUT in the same off phase.
     - ``logic`` bench R4 cases; ``startup`` and ``regulation`` print
       ``il_turn_on_max_ma``.
     - logic yes; converter bench only
   * - R5
     - A pulse started before the bias is up has no DAC current and never ends.
     - robustness, device overstress
     - bias_ok gates calibration and every pulse in both modes, and up-shifter
       outputs are low without VDDL. bias_ok rises at half of the core current,
       so in trim mode 24 back-to-back timer ramps (at least 12 us) now run before
       the first pulse, as the calibration wait does in calibration mode.
     - ``logic`` bench R5 case in both modes, which counts the 24 settling ramps;
       ``level_shift`` prints the up-shifter output without VDDL. Trim-mode
       scratch decks at tt showed the first pulse 2.3 to 4.7 times too long
       before the settling ramps (Design failures, section logic).
       ``trim_startup`` at every corner (``make trim-startup``) and
       ``vin_after_en`` at tt (``make vin-after-en``), outside CI: no pulse
       ended on the bound, and vin_after_en found code 14 with bias_ok seen at
       a VIN of 1.24 V, once bias_ok crossed as its complement (Q1).
     - yes
   * - R6
     - A 1000 um switch alone leaks 90 to 150 nA at ff, 85 C, against 150 nA for
       the whole macro.
     - risks shutdown
     - The switch width is set from its off-state current at ff_hot.
     - ``power_leak`` bench prints ``ileak_na``.
     - yes
   * - R7
     - At ss_cold and 2.6 V the switch node sits near 3.6 V before the pad's
       L·di/dt.
     - robustness
     - The driver's turn-off is slowed so that 1 nH carries under 20 mV, and the
       on-chip LX peak is a project row.
     - ``startup`` and ``regulation`` print ``lx_peak_v``; ``driver_edges``.
     - driver_edges yes; converter bench only
   * - R8
     - A whole-converter run at 200 uA and 2.6 V needs millions of time points.
     - CI time
     - Regulation and efficiency runs start near the lower trip point and
       average over exactly 4 hysteretic cycles.
     - CPU time of each run, printed by CI from the run logs. Runs cut by
       their cap and decks that print no timing line show "not read".
     - partly
   * - S1
     - After a shutdown the output sits near VIN less a diode drop. At the next
       enable the Schottky still carries the load after the first pulse, LX
       never falls below VOUT and the sequencer waits for ever.
     - hangs the converter after an ordinary restart
     - The detector ends its own wait: a trickle from its bias charges
       0.5 pF while zcd_en is high and raises zcd_timeout after about 30 us,
       while normal conduction lasts under 3 us.
     - ``zcd_timeout`` bench at every corner (28.9 to 30.0 us); ``logic``
       bench S1 cases (detector held high, detector never high). ``restart``
       (one run at tt, 2.6 V, 5 mA, outside CI) fails: every wait ends on the
       timeout and the output settles near 2.4 V, below VIN (Design
       failures, section Whole converter).
     - partly
   * - L1
     - Every whole-converter run stopped with 'timestep too small' within 40
       to 130 us, at a timer comparator decision or a ramp start, and the
       timer alone stopped the same way at a max step of 5 ns or more.
     - blocks every converter row
     - Net-by-net wire loads on the inner nets of every block, xtrtol 7, and
       a step control in the board model that holds the step near 10 ns
       while the timer or the detector runs, near 0.4 ns at a decision, and
       lets it grow to 200 ns between bursts.
     - ``make stress`` (timer at codes 0, 15 and 31, 1.8 and 2.6 V, 150
       ramps or more; converter with idle gaps ended by feedback trips, 0
       stops in 2, before M1). With the M1 terms the 19 calibration runs and
       the quiescent run of CI ran through (c278336). The clean-clone CI run
       of 9b69844 ran every whole-converter bench whole at every corner and
       sample that a row names, with no stop.
     - yes
   * - L2
     - With in_low 0.45 and in_high 0.55 of VDDL a bridge input inside the
       band reads UNKNOWN, and the calibrator counted one clock edge twice.
     - breaks ton_calibrated
     - One threshold, half of VDDL, on every bridge.
     - ``calibration`` prints ``slot_min_ns`` and ``slot_max_ns`` (625 ns).
     - yes
   * - L3
     - A d_osc clock set no breakpoint at its edges, so the logic saw it up
       to 3.2 ns late with 2.5 ns of jitter.
     - risks ton_calibrated
     - A behavioural source whose edges are steps, with a time point forced
       on each edge by the breakpoints of an XSPICE triangle at twice the
       clock frequency. It runs for a fixed number of cycles that covers
       calibration at every corner and is stopped about 70 ns after
       CAL_DONE, so it costs no time points while pulsing.
     - ``calibration`` prints ``clk_half_min_ns`` and ``clk_half_max_ns``
       (each 62.5 ns at tt, ss_cold and ff_hot) and fails if the clock
       stopped before CAL_DONE. A scratch run at tt with 1 ns edges saw
       half periods of 0.51 to 115.5 ns and picked code 15 against 14.
     - yes
   * - L4
     - After every true ramp end the timer gave 4 to 5 false ramp_done
       pulses, so the detector timeout ended after about 1 us.
     - breaks the detector timeout and the on-time
     - The comparator is reset with C1, and ramp_done is a handshake: it
       rises only on a true crossing and falls only after C1 is empty and
       the comparator has recovered.
     - ``timer_backtoback`` at tt, ss_cold and ff_hot (false ends and early
       resets); ``make stress`` counts false ends.
     - yes
   * - L5
     - An on-time that started during a detector-wait ramp inherited it, so
       LX was low for 499 ns and then for 378, 155, 128, 190 and 55 ns.
     - breaks ton_calibrated, the peak current and efficiency
     - No timer ramp runs in the detector wait any more (S1), sw_on starts
       only with ramp_done low and no calibration ramp, and CAL_DONE comes
       one idle cycle after the last slot.
     - ``logic`` bench cases with the behavioural timer's reset and recovery
       times; ``calibration`` prints the shortest and longest of 3 LX widths.
     - yes
   * - L6
     - The up-shifters hold their state without VDDL, so sw_on stays high
       and the inductor current runs away if VDDL collapses mid-pulse.
     - robustness
     - ramp_done clears the sw_on up-shifter in the VIN domain, so every
       pulse ends at its own ramp end.
     - ``vddl_loss`` at every corner and at 2.6 V, -20 C, and the project
       row ``vddl_loss_lx_peak``.
     - yes
   * - L7
     - The 600 um switch leaked 8.4 nA at ff_hot against its 90 nA row and
       gave up conduction loss for nothing.
     - efficiency margin
     - 2400 um, resized driver.
     - ``power_leak`` (33.5 nA at ff_hot), ``driver_edges`` (on-resistance
       and gate edges at every corner), and ``efficiency`` run whole at
       every corner in CI (83.68 to 87.43%, clean-clone CI run of
       9b69844).
     - yes
   * - N1
     - A mean of eight LX widths hides one short pulse (seven of 499 ns and
       one of 378 ns average 483.9 ns).
     - weakens ton_calibrated
     - The figure is the width farthest from 500 ns.
     - pytest cases with unequal widths in both orders, and a synthetic
       calibration waveform with one short pulse.
     - yes
   * - N2
     - A 3 ns step on every deck makes one 200 uA hysteretic cycle cost
       about 40 CPU minutes.
     - CI time
     - The step control of L1, which lets the step grow to 200 ns between
       bursts.
     - ``make stress``, converter cases at the chosen step control (1.8 and
       2.6 V, 200 uA, 1.3 ms, 2051 and 148 CPU s).
     - yes
   * - N3
     - Calibration in every one of 27 runs passes the CI time.
     - CI time
     - A wait of 96 cycles set from ``timer_settle``, 5-cycle slots, up-
       shifters of 9 devices in place of 14, and the clock stopped by its
       own cycle count. Regulation and efficiency are trim searches: the
       calibrator's search and edge count on the timer with the logic's
       path of the ramp command and ramp_done (33 to 42 CPU s), then the
       converter in trim mode.
     - CI's table of CPU seconds, time points and iterations. With the
       charge and pivot tolerances of the board model a calibration run
       costs 8 to 12 CPU minutes when eight run at once and a start-up run
       16 to 36, and CI runs every bench whole in about 81 minutes on
       8 cores, but in 557 CPU minutes against 200 (clean-clone CI run of
       9b69844).
     - partly
   * - N4
     - Turning the switch off within a few microseconds of a VDDL loss still
       lets LX pass 3.6 V at 2.6 V and -20 C.
     - robustness
     - As L6: the pulse ends at its own ramp end.
     - ``vddl_loss`` at 2.6 V, -20 C at every process corner.
     - yes
   * - N5
     - The top level named its VIN-level code nets code4 to code0, the names
       of its own CODE pins. ngspice names are blind to case, so the code
       up-shifters fought the logic's output bridge on the pins (178 uA for
       every high bit) and the timer's select gates saw 1.2 V inputs.
     - breaks quiescent and efficiency_1ma
     - The nets are code4_vin to code0_vin.
     - ``quiescent`` in CI (562.6 uA before, 3.90 uA after, tt) and the
       planted fault ``code_net_pins``, which CI catches.
     - yes
   * - M1
     - Calibration at tt, seeds 1, 6 and 16 stop at 84.4, 70.0 and 16.1 us,
       each 14 to 18 ns after a timer reset began: the comparator's second
       stage climbs slowly, no step-control term watches it, and the step
       that crosses the done inverters' flip fails Newton for good.
     - blocks every converter row
     - A step-control term on every slow net ahead of a gate flip: the
       timer's second stage, the detector's second stage and first-stage
       tap, the feedback comparator's second stage where its output
       inverter flips, the bias_ok buffer and the detector timeout. The C1
       window stays, narrow in the search and wide while pulsing.
     - ``calibration`` at every corner and 16 samples in CI, none stopped
       (c278336). Start-ups at tt (signoff sim) print ``ramp_done_rises_max``
       and ``zcd_out_rises_max``, one rise an event at 1.8, 2.2 and 2.6 V.
       Regulation, efficiency and start-up run whole in CI at every corner
       and combination, with one ramp_done and one zcd_out rise an event in
       all nine start-up runs (clean-clone CI run of 9b69844).
     - yes
   * - M2
     - Start-up band entry read on the output pin catches the ESL and ESR
       spike of a diode turn-on, about 110 mV, so a slow climb reads early.
     - weakens startup_time
     - Band entry on the capacitor's own node, the last entry after which it
       stays in the band; the pin's peak stays in ``vout_max``.
     - pytest: a slow ramp with 120 mV, 2 ns spikes on the pin, a capacitor
       that leaves the band and comes back, one that ends outside.
     - yes
   * - M3
     - Efficiency over one cycle without the capacitor's energy: 1 mV
       between the window's ends is about 5% of a 1 mA cycle.
     - weakens efficiency_1ma
     - Four whole cycles, and ½C(V_end² − V_start²) on the capacitor node
       added to the output energy.
     - pytest: window ends 1 mV apart give the worked answer; four cycle
       starts fail.
     - yes
   * - M4
     - The feedback hysteresis spans 1.8 to 39.9 mV over the 16 threshold
       samples, under 2 mV in three.
     - regulation, efficiency window
     - A 2.4 um rhigh segment at the foot of the divider, shorted by an NMOS
       on fb_low while pulses run, sets 13.5 mV of it by a ratio of kit
       resistors; the cross-coupled pair equals the diodes. The second stage
       also crept across its range inside the band, because it tripped at
       the balance where the latch flips; it is now three diode units, so
       it holds its rail until the first stage has flipped.
     - rows ``hysteresis`` (three corners) and ``hysteresis_mismatch`` (16
       samples), at least 11 mV, one pulse's step at 2.6 V and 200 uA;
       signoff sim: 22.1 to 23.1 mV at the corners, 17.2 to 39.6 mV over the
       samples.
     - yes
   * - M5
     - The uncalibrated on-time is read on calibration ramps that the
       calibrator cuts at 500 ns.
     - weakens ton_uncalibrated
     - Uncut pulses at the mid-scale code after the calibration (Q3).
     - as Q3
     - yes
   * - M6
     - The calibration post paired LX pulses 1 to 3 with the logic's
       commands 2 to 4: the first command falls at the very time that
       CAL_DONE rises, and a window opened at CAL_DONE dropped it.
     - weakens path_difference_ns
     - Commands are read from 1 ns before CAL_DONE.
     - pytest: a command that falls in the CAL_DONE event pairs with its
       own pulse (11.67 ns, against 12.00 ns paired with the next).
     - yes
   * - T1
     - The calibrator counts clock edges with ``cal_ramp`` as the enable of
       all seven bits of ``edge_sum``, and ramp_done clears ``cal_ramp``
       with no synchroniser. A ramp that ends within the flops' aperture
       of a CLK edge can leave some bits counted and others not, and once
       the search converges the boundary trial's ramps end near an edge by
       design. Found by reading the RTL; not simulated.
     - can break ton_calibrated in silicon
     - ``cal_ramp`` is sampled on each CLK edge into a two-flop synchroniser
       and only its second stage is counted, so every bit of ``edge_sum``
       sees one value. The count lags the ramp by two edges at its start and
       its end alike, so it is still floor(t / 125 ns) and the threshold
       stays 64. Each step waits two cycles for the last ramp's final
       samples before it decides, which adds 1.25 us to the calibration. The
       flow declares the path into the synchroniser's first stage false.
     - ``logic`` bench: ramp ends on a clock edge to the picosecond and 1 ps,
       10 ps and 1 ns either side of it, at each stage of the search;
       ``calibration`` at tt, ss_cold and ff_hot (codes 14, 27 and 4),
       which the trim search's edge count finds too
     - yes
   * - Q1
     - bias_ok's source and sink mirrored the same branch current, so it rose
       as soon as any current flowed: 1.08 us after EN at tt with the timer
       sink at 4.5 times its final current, and the same with the core
       resistor five times longer. Nothing but C1 reaching VREF ended a
       pulse, so a late VREF or a slow bias let the inductor current run
       away.
     - device overstress, robustness
     - bias_ok's source is four core units with about 930 kOhm of rppd in
       their sources against a sink of one unit, so the sink wins once the
       core current passes about half of its final value (DC sweeps: 50 to
       53%). A maximum on-time in the VIN domain (ontime_limit) discharges
       2 pF of cap_cmim through about 510 kOhm of rppd from the switch
       command and clears the sw_on up-shifter at 0.48 of VIN, as ramp_done
       does; it rests on neither the bias, VREF nor the logic and tracks the
       timer's R·C1.
     - rows ``bias_ok_level`` (core current at the rise, 50 to 150% of its
       final value; 106.1, 105.7 and 107.7% at tt, ss_cold and ff_hot),
       ``ontime_bound`` at 1.8 and 2.6 V at every corner and on 16 samples
       (at least 540 ns; 752 to 949 ns, least sample 748 ns), its inductor
       and LX peaks (at most 104.5 mA and 3.511 V), and ``bound_pulses_*`` at
       0 in every converter run; ``vin_after_en`` and ``restart`` outside CI
       (rows R5 and S1)
     - yes
   * - Q2
     - The calibrator's edge count crossed from the ramp to the clock with no
       synchroniser.
     - can break ton_calibrated in silicon
     - As T1.
     - As T1.
     - yes
   * - Q3
     - The uncalibrated on-time was read from calibration ramps that the
       calibrator cuts at 500 ns (M5): 501.6 ns at ss_cold, where the code
       found gives about 595 ns at mid-scale.
     - weakens ton_uncalibrated
     - After the three calibrated pulses the bench raises TRIM_EN with TRIM
       at the first trial's code (15), holds it in a bench flip-flop, and
       reads the uncut pulses at LX that follow its settling ramps; the code
       is read before TRIM_EN rises, and the run ends on the third
       uncalibrated command.
     - ``calibration`` prints ``ton_uncal_ns``; pytest cases with pulses
       longer and shorter than 500 ns. Schematic runs of 2026-12-25: 496.3,
       593.6 and 409.7 ns at tt, ss_cold and ff_hot, against 504.0, 499.7
       and 495.1 ns calibrated, before the slower switch turn-on of Q6.
     - yes
   * - Q4
     - The figures behind earlier findings were printed and judged by no row.
     - lets regressions land green
     - Project rows, each with its limit from the design's budget in its
       ``about``: ``timer_false_ends``, ``timer_early_resets``,
       ``timer_settling``, ``timer_rest_shift``, ``zcd_timeout``,
       ``pad_ldidt``, ``lsup_without_vddl``, ``bias_drift_in_bursts`` (tt and
       ff_hot only: the ss_cold run did not end within 36 CPU minutes),
       ``ramp_done_once`` and ``zcd_out_once``.
     - the rows themselves, in CI
     - yes
   * - Q5
     - The quiescent and regulation posts and the trim search's on-time check
       had no tests.
     - project rule
     - pytest cases for each.
     - known answers, a reversed probe, a pulse or the clock in the
       quiescent window, turn-on currents in both orders, a run with no
       whole cycle and damaged files, which must fail.
     - yes
   * - Q6
     - Start-ups at tt and 2.6 V under mismatch seeds that CI never uses
       stopped with 'timestep too small' in three runs of four; fb_low rose
       over 180 ns and a turn-on pushed it back across VIN/2, which ended a
       run after one burst; a ring at switch turn-on put the pin at up to
       3.134 V against the 3.15 V row.
     - every converter row; a slow edge into the logic in silicon
     - The board model sets the charge tolerance to 5e-15 C, half of
       ngspice's default, and the detector's input taps get a step-control
       window. fb_low comes from a
       Schmitt trigger whose feedback reads fb_low behind its buffers. The
       benches' run-end counters take an edge only across 30 and 70% of VIN.
       The switch's pull-up is 20 um, so LX falls in about 0.7 to 1.4 ns.
     - ``make mismatch-converter`` (tt at 2.6 V and ss_cold at 1.8 V, seeds
       17 to 24, outside CI): all 16 runs finished and met the start-up
       rows, pin peak at most 3.0705 V (table in Start-up under mismatch);
       ``threshold`` rows at three corners and 16 samples; ``driver_edges``.
     - yes
   * - E1
     - EN raised before VDDL, or before VIN reaches 1.8 V, leaves arbitrary
       registers or a code found at low VIN.
     - breaks ton_calibrated, start-up
     - The README's Enable sequence states both conditions.
     - none; ``vin_after_en`` passes on its ramp only
     - no
