"""Crossings, interpolation, charge and edges of sampled waveforms."""

import pytest

from fulcrum.waves import WaveError, crossing, cutoff, edge, integral, value_at

NS = 1e-9

# 0 V at 1 ns up to 1.8 V at 2 ns, held to 3 ns
TIMES = [0.0, 1 * NS, 2 * NS, 3 * NS]
RISE = [0.0, 0.0, 1.8, 1.8]
FALL = [1.8, 1.8, 0.0, 0.0]


def test_crossing_rising_and_falling():
    assert crossing(TIMES, RISE, 0.9, True) == pytest.approx(1.5 * NS)
    assert crossing(TIMES, FALL, 0.36, False) == pytest.approx(1.8 * NS)
    assert crossing(TIMES, RISE, 0.45, True) == pytest.approx(1.25 * NS)


def test_crossing_direction():
    assert crossing(TIMES, FALL, 0.9, True) is None
    assert crossing(TIMES, RISE, 0.9, False) is None


def test_crossing_level_limits():
    assert crossing(TIMES, RISE, 1.8, True) == pytest.approx(2 * NS)
    assert crossing(TIMES, RISE, 1.8 + 1e-9, True) is None
    assert crossing(TIMES, FALL, 1e-9, False) == pytest.approx(2 * NS, abs=1e-17)
    assert crossing(TIMES, FALL, -1e-9, False) is None


def test_crossing_window():
    inside, outside = 1.5 * NS * (1 - 1e-6), 1.5 * NS * (1 + 1e-6)
    assert crossing(TIMES, RISE, 0.9, True, start=inside) == pytest.approx(1.5 * NS)
    assert crossing(TIMES, RISE, 0.9, True, start=outside) is None
    assert crossing(TIMES, RISE, 0.9, True, stop=outside) == pytest.approx(1.5 * NS)
    assert crossing(TIMES, RISE, 0.9, True, stop=inside) is None


def test_crossing_takes_the_first():
    times = [0.0, 1 * NS, 2 * NS, 3 * NS, 4 * NS]
    assert crossing(times, [0.0, 1.8, 0.0, 1.8, 1.8], 0.9, True) == pytest.approx(0.5 * NS)
    assert crossing(times, [0.0, 1.8, 0.0, 1.8, 1.8], 0.9, True, start=1 * NS) == pytest.approx(2.5 * NS)


def test_value_at():
    assert value_at(TIMES, RISE, 1.25 * NS) == pytest.approx(0.45)
    assert value_at(TIMES, RISE, 3 * NS) == 1.8
    with pytest.raises(WaveError):
        value_at(TIMES, RISE, 3 * NS * (1 + 1e-9))
    with pytest.raises(WaveError):
        value_at(TIMES, RISE, -1e-18)


def test_integral():
    assert integral(TIMES, [2.0] * 4, 0.25 * NS, 2.75 * NS) == pytest.approx(5 * NS)
    assert integral(TIMES, RISE, 1.5 * NS, 2.5 * NS) == pytest.approx((0.9 + 1.8) / 2 * 0.5 * NS + 0.9 * NS)
    assert integral(TIMES, RISE, 1.2 * NS, 1.2 * NS) == 0.0
    with pytest.raises(WaveError):
        integral(TIMES, RISE, 2 * NS, 1 * NS)
    with pytest.raises(WaveError):
        integral(TIMES, RISE, 1 * NS, 3 * NS * (1 + 1e-9))


@pytest.mark.parametrize("function", [
    lambda times, values: value_at(times, values, 0.5 * NS),
    lambda times, values: integral(times, values, 0.0, 1 * NS),
    lambda times, values: crossing(times, values, 0.9, True),
])
@pytest.mark.parametrize("times, values", [
    ([], []),
    ([0.0], [0.0]),
    ([0.0, 1 * NS, 2 * NS], [0.0, 1.8]),
    ([0.0, 2 * NS, 1 * NS], [0.0, 1.8, 1.8]),
])
def test_malformed_waveform(function, times, values):
    with pytest.raises(WaveError):
        function(times, values)


# stimulus rises from 1.0 to 1.1 ns, response falls from 1.2 to 1.4 ns
EDGE_TIMES = [0.0, 1.0 * NS, 1.1 * NS, 1.2 * NS, 1.4 * NS, 2.0 * NS]
STIMULUS = [0.0, 0.0, 1.8, 1.8, 1.8, 1.8]
RESPONSE = [1.8, 1.8, 1.8, 1.8, 0.0, 0.0]


def test_edge():
    delay, slew = edge(EDGE_TIMES, STIMULUS, RESPONSE, 1.8, True, False, 0.0, 2 * NS)
    assert delay == pytest.approx(0.25 * NS)
    assert slew == pytest.approx(0.12 * NS)


def test_edge_without_response():
    assert edge(EDGE_TIMES, STIMULUS, [1.8] * 6, 1.8, True, False, 0.0, 2 * NS) is None
    assert edge(EDGE_TIMES, STIMULUS, RESPONSE, 1.8, True, True, 0.0, 2 * NS) is None
    assert edge(EDGE_TIMES, STIMULUS, RESPONSE, 1.8, True, False, 0.0, 1.35 * NS) is None


def test_edge_without_stimulus():
    with pytest.raises(WaveError, match="rising"):
        edge(EDGE_TIMES, STIMULUS, RESPONSE, 1.8, True, False, 1.2 * NS, 2 * NS)
    with pytest.raises(WaveError, match="falling"):
        edge(EDGE_TIMES, STIMULUS, RESPONSE, 1.8, False, False, 0.0, 2 * NS)


@pytest.mark.parametrize("bump", [0.6, 1.2])
def test_edge_after_a_glitch(bump):
    # the output bumps up and back before its real rise from 1.6 to 1.8 ns
    times = [0.0, 1.0 * NS, 1.1 * NS, 1.2 * NS, 1.3 * NS, 1.6 * NS, 1.8 * NS, 2.0 * NS]
    stimulus = [0.0, 0.0, 1.8, 1.8, 1.8, 1.8, 1.8, 1.8]
    response = [0.0, 0.0, 0.0, bump, 0.0, 0.0, 1.8, 1.8]
    delay, slew = edge(times, stimulus, response, 1.8, True, True, 0.0, 2 * NS)
    assert delay == pytest.approx(1.7 * NS - 1.05 * NS)
    assert slew == pytest.approx(0.12 * NS)


# Cut-off of a driver's current after a disabling edge

CURRENT = [-1e-4, -1e-4, -1e-4, -0.2e-4]


@pytest.mark.parametrize("share, expected", [(0.2, 1.5 * NS), (0.2 - 1e-6, None)])
def test_cutoff_at_its_share(share, expected):
    # the current falls to a fifth of its start value at 3 ns, 1.5 ns after the stimulus's middle crossing
    found = cutoff(TIMES, RISE, CURRENT, 1.8, True, 0.0, 3 * NS, share=share)
    assert found == (None if expected is None else pytest.approx(expected))


def test_cutoff_that_never_comes():
    assert cutoff(TIMES, RISE, [-1e-4] * 4, 1.8, True, 0.0, 3 * NS) is None


def test_cutoff_needs_a_current_and_a_stimulus_edge():
    with pytest.raises(WaveError, match="no current"):
        cutoff(TIMES, RISE, [0.0] * 4, 1.8, True, 0.0, 3 * NS)
    with pytest.raises(WaveError, match="no rising edge"):
        cutoff(TIMES, FALL, CURRENT, 1.8, True, 0.0, 3 * NS)
