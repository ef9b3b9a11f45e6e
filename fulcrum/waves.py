"""Measurements on sampled waveforms: threshold crossings, delay, slew and charge."""


class WaveError(Exception):
    pass


def _check(times, values):
    if len(times) != len(values) or len(times) < 2:
        raise WaveError("a waveform needs two or more samples and as many times as values")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WaveError("a waveform's times must not decrease")


def _crossings(times, values, level, rising, start, stop):
    _check(times, values)
    for index in range(1, len(times)):
        t0, t1 = times[index - 1], times[index]
        if t1 < start:
            continue
        if stop is not None and t0 > stop:
            break
        v0, v1 = values[index - 1], values[index]
        if (v0 < level <= v1) if rising else (v0 > level >= v1):
            at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if at >= start and (stop is None or at <= stop):
                yield at


def crossing(times, values, level, rising, start=0.0, stop=None):
    """Time of the first crossing of level in the given direction within [start, stop], by linear interpolation."""
    return next(_crossings(times, values, level, rising, start, stop), None)


def _last_crossing(times, values, level, rising, start, stop):
    found = None
    for found in _crossings(times, values, level, rising, start, stop):
        pass
    return found


def value_at(times, values, at):
    """Linear interpolation of a waveform at one time inside its span."""
    _check(times, values)
    if not times[0] <= at <= times[-1]:
        raise WaveError(f"{at:g} s is outside the waveform ({times[0]:g} to {times[-1]:g} s)")
    for index in range(1, len(times)):
        if times[index] >= at:
            t0, t1 = times[index - 1], times[index]
            if t1 == t0:
                return values[index]
            return values[index - 1] + (values[index] - values[index - 1]) * (at - t0) / (t1 - t0)
    return values[-1]


def integral(times, values, start, stop):
    """Trapezoidal integral of a waveform from start to stop."""
    if stop < start:
        raise WaveError("an integral's stop lies before its start")
    _check(times, values)
    total = 0.0
    previous_t, previous_v = start, value_at(times, values, start)
    for t, v in zip(times, values):
        if t <= start:
            continue
        if t >= stop:
            break
        total += (t - previous_t) * (v + previous_v) / 2
        previous_t, previous_v = t, v
    end_v = value_at(times, values, stop)
    return total + (stop - previous_t) * (end_v + previous_v) / 2


def edge(times, stimulus, response, vdd, rising_in, rising_out, start, stop, low=0.2, high=0.8, middle=0.5):
    """Delay from the stimulus's middle crossing to the response's, and the response's slew from low to high.

    Returns None when the response makes no such edge in the window. A glitch that crosses the middle and
    returns is skipped, because the delay is taken to the response's last middle crossing.
    """
    t_in = crossing(times, stimulus, middle * vdd, rising_in, start, stop)
    if t_in is None:
        raise WaveError(f"the stimulus makes no {'rising' if rising_in else 'falling'} edge between {start:g} and {stop:g} s")

    t_out = _last_crossing(times, response, middle * vdd, rising_out, start, stop)
    if t_out is None:
        return None
    first, second = (low, high) if rising_out else (high, low)
    t_first = _last_crossing(times, response, first * vdd, rising_out, start, t_out)
    t_second = crossing(times, response, second * vdd, rising_out, t_out, stop)
    if t_first is None or t_second is None:
        return None
    return t_out - t_in, t_second - t_first


def cutoff(times, stimulus, current, vdd, rising_in, start, stop, share=0.1, middle=0.5):
    """Time from the stimulus's middle crossing until the current's magnitude falls to share of its value at start.

    Returns None when the current does not fall that far in the window."""
    t_in = crossing(times, stimulus, middle * vdd, rising_in, start, stop)
    if t_in is None:
        raise WaveError(f"the stimulus makes no {'rising' if rising_in else 'falling'} edge between {start:g} and {stop:g} s")
    initial = abs(value_at(times, current, start))
    if initial == 0:
        raise WaveError(f"no current flows at {start:g} s, so nothing is cut off")
    t_off = crossing(times, [abs(value) for value in current], share * initial, False, start, stop)
    return None if t_off is None else t_off - t_in
