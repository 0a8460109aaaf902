Design review
=============

The plan was reviewed before any circuit was drawn, by readers who had only the
specification and the plan. Each finding below was worked by hand from the kit's
model parameters and then fixed in the plan. A second reading of the plan added
S1. The last column says whether the test or run that covers the finding exists
in this tree now. The whole-converter benches exist, but none of their runs
reaches regulation yet (they stop with 'timestep too small', see the failure
notes), so a finding covered only by them is marked "bench only".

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
       against 32 start phases. The calibration bench at every corner with a
       second clock phase is not run yet.
     - partly
   * - R2
     - With I_u·(24 + code) the DAC range is inverted and ss_cold saturates at
       code 31.
     - blocks ton_calibrated at ss_cold
     - The DAC unit current is V_REF/R from iref, so the on-time follows R·C1
       only. The DAC is I_u·(44 + code), typical near code 13.
     - ``calibration`` bench prints ``code`` at every corner; ``timer_ramp``
       prints the ramp at codes 0, 13 and 31.
     - bench only; timer_ramp runs
   * - R3
     - Measuring the logic's ramp_run width hides the asymmetry of the switch
       path, and ramps after a long rest start from collapsed DAC nodes.
     - risks ton_calibrated
     - ton_ns is the width of LX below VIN/2 after CAL_DONE. The DAC current
       goes to a dump between ramps and sw_on and ramp_run use matched
       up-shifters.
     - ``calibration`` bench (LX width); ``timer_ramp`` prints
       ``ramp_rest_shift_pct`` for a ramp after a 200 us rest.
     - bench only; timer_ramp runs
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
       outputs are low without VDDL.
     - ``logic`` bench R5 case in both modes; ``level_shift`` prints the
       up-shifter output without VDDL. The trim-mode startup run and a bench
       with VIN ramped after EN are not built yet.
     - partly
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
     - The detector wait also ends after 64 back-to-back timer ramps, about
       30 us at 500 ns a ramp, while normal conduction lasts under 3 us.
     - ``logic`` bench S1 case (detector held high). A whole-converter
       re-enable bench from VOUT = VIN - V_F is not built yet.
     - partly
