# ESSFOT

ESSFOT is a fixed-on-time PFM boost converter macro on IHP SG13G2. It lifts a 1.8 to 2.6 V store to a regulated 3.0 V rail at up to 5 mA and idles at a few microamps. Every pulse has the same on-time, t_ON = C1·V_REF/I, so the peak inductor current is V_IN·t_ON/L. At enable the on-time is calibrated against an 8 MHz clock by a 5-bit binary search of the timer DAC, which holds the peak current and the efficiency across process.

All analog blocks use sg13_hv devices and run from VIN. The control logic is SystemVerilog on the 1.2 V rail and runs inside ngspice through d_cosim with Icarus Verilog. The inductor, Schottky rectifier and output capacitor are off chip and are bench models.

```
 VIN ──┬────────────────────────────── L 22u ──┬── LX ──|>|── VOUT ──┬── 4.7u ── load
       │                                       │                    │
  decap│  bias ──> bias currents         power_nmos <── driver      feedback ── fb_low
       │   │ bias_ok                           │          ^         │
       │  iref ──> timer (DAC, C1, comparator) │          │ sw_on   zcd ─────── zcd_out
       │            │ ramp_done                │          │         │
       └──── lsdn ──┴──────> logic (VDDL) <────┴──── lsup x10 <─────┘
                             ^  EN CLK TRIM
```

## Blocks

| block | file | function |
|---|---|---|
| bias | ip/bias.spice | subthreshold beta multiplier on rppd, start-up, bias_ok, 100 nA and 1 uA sinks |
| iref | ip/iref.spice | V_REF across about 1.2 MOhm of rppd through an NMOS follower, the DAC reference current |
| timer | ip/timer.spice | DAC I_u·(44 + code), C1 = 1 pF cap_cmim with reset, dump between ramps, ramp comparator reset with C1; ramp_done rises on a true crossing and falls once the timer is reset |
| feedback | ip/feedback.spice | rhigh divider 5:1 opened in shutdown, hysteretic comparator |
| zcd | ip/zcd.spice | matched rppd dividers of LX and VOUT, comparator, powered only while zcd_en is high |
| driver | ip/driver.spice | tapered chain, turn-off slowed by a fast path that stops near the Miller plateau |
| power_nmos | ip/power_nmos.spice | 2400 um sg13_hv_nmos at L = 0.45 um, about 1 Ohm |
| lsup, lsdn | ip/lsup.spice, ip/lsdn.spice | level shifters between VDDL and VIN; lsup has a VIN-domain clear, and ramp_done clears the sw_on shifter |
| damper | ip/damper.spice | cap_cmim behind rsil on VIN, VOUT, LX and the driver supply, which damps the bond-wire resonance |
| top level | ip/essfot.spice | the blocks, the d_cosim logic and estimated wire loads |
| logic | rtl/*.sv | calibrator, clock-free sequencer, top |

## Results

Every figure below comes from the schematic with estimated wire loads, from `signoff sim signoff/essfot.toml BENCH` runs at the three corners on 2026-12-22 (run folders build/signoff/essfot.sim.BENCH). Nothing is drawn or extracted yet, and the real-number model is not built.

| row | bench figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| bias_loop_gain | bias_loop.peak_gain | at most 0.8 | 0.361 | 0.364 | 0.360 |
| bias_startup | bias_startup.t_settle_us | at most 20 us | 6.84 | 8.25 | 5.80 |
| iref_phase_margin | iref_loop.phase_margin_deg | at least 60 deg | 88.4 | 88.7 | 88.2 |
| threshold (nominal) | threshold.vout_trip_rise / vout_trip_fall | 2.91 to 3.09 V | 3.005 / 2.987 | 3.001 / 2.988 | 3.007 / 2.986 |
| threshold_mismatch_rise / _fall | threshold, 16 fixed-seed samples at tt | 2.91 to 3.09 V | 2.947 to 3.034 / 2.946 to 3.020 | | |
| shutdown | shutdown.ishdn_na, whole converter with EN low | at most 150 nA at ff_hot | | | 12.3 |
| switch_leakage (project) | power_leak.ileak_na | at most 90 nA at ff_hot | | | 8.37 |
| logic_bench, logic_reset | logic.failures, logic.unknown_outputs | 0 | 0, 0 (3915 cases) | | |

Block figures that no row judges, from the same runs:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| timer ramp at code 0 / 13 / 31 (ns) | 645 / 504 / 387 | 705 / 551 / 424 | 584 / 457 / 352 |
| timer ramp shift after a 200 us rest (%) | 0.026 | below 0.01 | 0.02 |
| bias output currents (nA) | 101 | 76 | 134 |
| iref current (uA) | 0.512 | 0.469 | 0.563 |
| feedback hysteresis at VOUT (mV) | 18.0 | 12.9 | 20.5 |
| zcd delay, LX below VOUT to zcd_out low (ns) | 23.6 | 16.1 | 35.9 |
| driver gate rise / fall (ns) | 0.72 / 13.4 | 0.92 / 14.9 | 0.64 / 12.0 |
| power switch on-resistance (Ohm) | | | 3.19 |
| lsup rise / fall (ns) | 1.20 / 0.63 | 1.71 / 1.08 | 0.99 / 0.47 |

The whole converter does not yet run through: every whole-converter run stops with ngspice's 'timestep too small' somewhere between 37 and 126 us, during calibration or at the first pulses, and calibration alone costs about 9 CPU minutes at tt. Until that is cured, every row that needs the whole converter (start-up, regulation, efficiency, calibration, quiescent current) is unmeasured and listed in signoff/pending, and those benches are cut at 8 minutes so that CI keeps within its time. doc/failures.md keeps what was tried. The two stretch rows, ton_uncalibrated and model_efficiency_20u, gate nothing and are not measured yet either.

## Simulation settings

Every whole-converter deck includes benches/board.spice and ip/essfot.spice and runs with the following settings, each chosen from a run recorded in doc/failures.md.

- Every bridge between the analog nets and the logic has one threshold at half of VDDL, so no input reads UNKNOWN.
- `set xtrtol=7` comes from the configuration's [spice] init list and undoes ngspice's cut of trtol for XSPICE decks.
- Every block has estimated wire loads on its inner nets, net by net (cw_ capacitors with their estimate).
- The d_cosim model carries the logic's own path delay, 0.5 ns, from the kit's typical standard cells.
- The calibration clock is a PULSE source with 1 ns edges and a fixed number of cycles (576, 72 us), which covers calibration at every corner. Its breakpoints give the logic exact edges, and once it stops the step can grow.
- ngspice has one max step for a whole run, so the board model has a step control: branches that read the macro's nets and hold the step near 4 ns while the timer or the detector runs, near 0.5 ns while a logic input, the switch gate or C1 near V_REF swings, and leave it free to grow to 200 ns between bursts.

`make stress` counts the runs that stop: the timer stretched to at least 150 ramps at codes 0, 15 and 31 at 1.8 and 2.6 V, at the first landing's settings and at max steps of 3 to 20 ns, and the converter in trim mode at 200 uA with idle gaps ended by feedback trips. Its results go to build/stress/*/stress.txt.

## Commands

The main job sets up the logic and runs the typical start-up bench, from enable to regulation at 1 mA:

    make startup

The tests (pytest on the measurement code):

    make test

The stress runs, outside CI:

    make stress

CI (`.ci/run`) installs the Python packages, builds the logic, runs the tests and then `signoff run` on each configuration in signoff/, and prints signoff/pending.

## Tools

| tool | use |
|---|---|
| ngspice 45 with d_cosim | every analog bench |
| Icarus Verilog (iverilog, vvp, ivlng) | the logic inside ngspice and its own bench |
| IHP SG13G2 kit under $PDK_ROOT | models, cells |
| signoff | sign-off of every row; only SIGNOFF PASS on its last line is signed off |
| Python 3 with numpy and pytest | measurements and their tests |
| GNU make | the build |

`signoff` is a tool that the project needs but does not contain. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending.
