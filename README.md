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
| timer | ip/timer.spice | DAC I_u·(44 + code), C1 = 1 pF cap_cmim with reset, dump between ramps, ramp comparator |
| feedback | ip/feedback.spice | rhigh divider 5:1 opened in shutdown, hysteretic comparator |
| zcd | ip/zcd.spice | matched rppd dividers of LX and VOUT, comparator, powered only while zcd_en is high |
| driver | ip/driver.spice | tapered chain with a slowed turn-off |
| power_nmos | ip/power_nmos.spice | 600 um sg13_hv_nmos at L = 0.45 um |
| lsup, lsdn | ip/lsup.spice, ip/lsdn.spice | level shifters between VDDL and VIN |
| damper | ip/damper.spice | cap_cmim behind rsil on VIN, VOUT, LX and the driver supply, which damps the bond-wire resonance |
| top level | ip/essfot.spice | the blocks, the d_cosim logic and estimated wire loads |
| logic | rtl/*.sv | calibrator, clock-free sequencer, top |

## Results

RESULTS_TABLE

## Commands

The main job sets up the logic and runs the typical start-up bench, from enable to regulation at 1 mA:

    make startup

The tests (pytest on the measurement code):

    make test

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
