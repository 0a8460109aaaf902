import numpy as np

from essfot.waveform import MeasurementError, crossings


def low_pulse_widths(time, values, level, after, count):
    """Widths of the first count intervals below level that begin after the given time."""
    falls = crossings(time, values, level, "fall")
    rises = crossings(time, values, level, "rise")
    widths = []
    for fall in falls[falls > after]:
        later = rises[rises > fall]
        if len(later) == 0:
            break
        widths.append(later[0] - fall)
        if len(widths) == count:
            return np.array(widths)
    raise MeasurementError(f"found {len(widths)} complete low pulses after {after:g} s, need {count}")


def high_pulse_widths(time, values, level, after, count):
    """Widths of the first count intervals above level that begin after the given time."""
    return low_pulse_widths(time, -np.asarray(values), -level, after, count)


def first_rise(time, values, level, after=0.0):
    rises = crossings(time, values, level, "rise")
    rises = rises[rises > after]
    if len(rises) == 0:
        raise MeasurementError(f"no rise through {level:g} after {after:g} s")
    return rises[0]


def band_entry(time, values, low, high, after):
    """Last entry into [low, high] at or after the given time; values stay inside from there to the end of the record."""
    time = np.asarray(time)
    values = np.asarray(values)
    if len(time) == 0 or time[-1] < after:
        raise MeasurementError(f"no samples after {after:g} s")
    inside = (values >= low) & (values <= high)
    if not inside[-1]:
        raise MeasurementError(f"{values[-1]:g} at the end of the record, outside {low:g} to {high:g}")
    outside = np.nonzero(~inside & (time >= after))[0]
    if len(outside) == 0:
        return time[time >= after][0]
    last = outside[-1]
    edge = low if values[last] < low else high
    return time[last] + (edge - values[last]) * (time[last + 1] - time[last]) / (values[last + 1] - values[last])


def integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop]."""
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the record")
    grid = np.concatenate(([start], time[(time > start) & (time < stop)], [stop]))
    samples = np.interp(grid, time, values)
    return np.trapezoid(samples, grid)


def time_average(time, values, start, stop):
    """Trapezoidal mean of values over [start, stop]."""
    return integral(time, values, start, stop) / (stop - start)


def cycle_window(time, request, level, cycles, after=0.0, idle=5e-6):
    """Start and end of the last given number of whole cycles of the request signal.

    A cycle starts where the request rises after being low for at least idle seconds, so
    a glitch of the comparator inside a burst starts no cycle.
    """
    rises = crossings(time, request, level, "rise")
    falls = crossings(time, request, level, "fall")
    starts = []
    for rise in rises[rises > after]:
        before = falls[falls < rise]
        if len(before) == 0 or rise - before[-1] >= idle:
            starts.append(rise)
    if len(starts) < cycles + 1:
        raise MeasurementError(f"found {len(starts)} cycle starts, need {cycles + 1}")
    return starts[-cycles - 1], starts[-1]


def cycle_end_window(time, request, level, cycles, after=0.0, idle=5e-6):
    """Start and end of the last given number of whole cycles, each taken from the end of a burst.

    A burst ends where the request falls and then stays low for at least idle seconds, so a
    glitch of the comparator inside a burst ends none. A run can stop soon after the end of its
    last burst, instead of running on to the start of the next.
    """
    rises = crossings(time, request, level, "rise")
    falls = crossings(time, request, level, "fall")
    ends = []
    for fall in falls[falls > after]:
        later = rises[rises > fall]
        low_until = later[0] if len(later) else time[-1]
        if low_until - fall >= idle:
            ends.append(fall)
    if len(ends) < cycles + 1:
        raise MeasurementError(f"found {len(ends)} burst ends, need {cycles + 1}")
    return ends[-cycles - 1], ends[-1]


def efficiency_with_storage_pct(time, input_power, output_power, vcap, capacitance, start, stop):
    """Output energy, with the energy the output capacitor gained, over input energy, both over [start, stop]."""
    energy_in = integral(time, input_power, start, stop)
    v_start, v_stop = np.interp([start, stop], time, vcap)
    energy_out = integral(time, output_power, start, stop) + 0.5 * capacitance * (v_stop ** 2 - v_start ** 2)
    if energy_in <= 0 or energy_out <= 0:
        raise MeasurementError(f"input energy {energy_in:g} J and output energy {energy_out:g} J must be positive")
    return 100.0 * energy_out / energy_in


def rearmed_rises(time, values, level, rearm):
    """Rises through level, each counted only once values have fallen below rearm since the last one."""
    rises = crossings(time, values, level, "rise")
    resets = crossings(time, values, rearm, "fall")
    kept = []
    for rise in rises:
        if not kept or np.any((resets > kept[-1]) & (resets < rise)):
            kept.append(rise)
    return np.array(kept)


def sample_at_edges(time, values, edge_time):
    """Values interpolated at each edge time."""
    if len(edge_time) == 0:
        raise MeasurementError("no edges to sample at")
    return np.interp(edge_time, time, values)


def farthest_from(values, target):
    """The value farthest from target, so that one stray pulse among many cannot hide."""
    values = np.asarray(values)
    if values.size == 0:
        raise MeasurementError("nothing to take the farthest of")
    return values[np.argmax(np.abs(values - target))]


def sampled_events(time, values, level, after=0.0, before=np.inf):
    """Times of the first samples on the other side of level, as a bridge sampling at each time point sees them."""
    above = np.asarray(values) >= level
    index = np.nonzero(above[1:] != above[:-1])[0] + 1
    events = np.asarray(time)[index]
    keep = (events > after) & (events < before)
    return events[keep], above[index][keep]


def worst_magnitude(values):
    """Largest magnitude, with its sign."""
    values = np.asarray(values)
    if values.size == 0:
        raise MeasurementError("nothing to take the worst of")
    return values[np.argmax(np.abs(values))]


def most_rises_per_window(time, values, level, window, window_level):
    """Most rises of values through level between one rise of window and the next.

    Rises before the first window rise are not counted.
    """
    starts = crossings(time, window, window_level, "rise")
    if len(starts) == 0:
        raise MeasurementError(f"the window signal never rises through {window_level:g}")
    rises = crossings(time, values, level, "rise")
    counts, _ = np.histogram(rises, bins=np.append(starts, np.inf))
    return int(np.max(counts))
