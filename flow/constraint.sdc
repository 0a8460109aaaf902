# CLOCKS
create_clock -name CLK -period 125 [get_ports clk]

# The sequencer and the ramp flags are clock-free. Their toggles are clocked by analog events
# and by gates of the logic, so each of those nets is a clock here, defined where it is used as
# one: the ports ramp_done and zcd_out, and the clock pins of the four registers behind gates
# (sw_on inverted, start, settle_start and release_wait). None recurs within 125 ns, since
# the shortest ramp, at code 31 and the fast corner, lasts about 320 ns.
create_clock -name RAMP_DONE -period 125 [get_ports ramp_done]
create_clock -name ZCD_OUT -period 125 [get_ports zcd_out]
create_clock -name SW_ON -period 125 [get_pins u_sequencer.pulse_phase*/CLK]  ;# sw_on falling
create_clock -name START -period 125 [get_pins u_sequencer.u_on.set_phase*/CLK]
create_clock -name SETTLE_START -period 125 [get_pins u_settle.set_phase*/CLK]
create_clock -name RELEASE_WAIT -period 125 [get_pins u_sequencer.done_phase*/CLK]

set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# DERATE
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay

# PORTS
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.04 [all_outputs]  ;# largest estimated wire load of an output in ip/essfot.spice

# CROSSINGS
# Crossings among the event clocks are handshakes through the converter. The next edge waits
# for the timer, the detector or the clock, at least the timer's reset of about 15 ns. Every
# crossing is bounded at 10 ns from register to register and has no hold check.
set clocks [all_clocks]
foreach to $clocks {
  set from [list]
  foreach clock $clocks {
    if {[get_name $clock] ne [get_name $to]} { lappend from $clock }
  }
  set_max_delay 10 -ignore_clock_latency -from $from -to $to
  set_false_path -hold -from $from -to $to
}

# The calibrator's ramp flag, set by ramp_done, reaches CLK only at the first stage of a
# two-stage synchroniser, whose second stage gives it a whole period to settle. That path is
# false, and the flow fails if the stage is not found.
set ramp_sample [get_pins -quiet u_calibrator.ramp_sample*/D]
if {[llength $ramp_sample] != 1} {
  error "constraint.sdc: [llength $ramp_sample] pins for the ramp synchroniser's first stage, expected 1"
}
set_false_path -from [get_clocks RAMP_DONE] -to $ramp_sample

# ASYNCHRONOUS INPUTS AND OUTPUTS
# en, the trim straps, bias_ok, fb_low and zcd_timeout change at any time against every clock
# and reach registers and clock gates of several domains. The outputs drive level shifters into
# the analog blocks. Each of these paths is bounded at 10 ns, inside the 15 ns of the fastest
# handshake, and has no hold check.
set async_inputs [get_ports {en trim_en trim[*] bias_ok fb_low zcd_timeout}]
set_max_delay 10 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
set_max_delay 10 -ignore_clock_latency -to [all_outputs]
set_false_path -hold -to [all_outputs]
