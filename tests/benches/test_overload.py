import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import overload  # noqa: E402
from lib import spiceout  # noqa: E402


def grid(stop, step):
    return [index * step for index in range(round(stop / step) + 1)]


def decay(times, start, initial, tau, final=0.0):
    """final before start, then final + initial exp(-(t - start) / tau)."""
    return [final if time < start else final + initial * math.exp(-(time - start) / tau) for time in times]


# waveform reader

def test_waveform_columns_are_read_by_name():
    text = (" time           v(xbq.a)       i(vlp)        \n"
            " 0.0000000e+00  5.0000000e-01  1.0000000e-06 \n"
            " 1.0000000e-09  6.0000000e-01 -2.0000000e-06 \n")
    columns = overload.read_waveform(text)
    assert columns["time"] == [0.0, 1e-9]
    assert columns["v(xbq.a)"] == [0.5, 0.6]
    assert columns["i(vlp)"] == [1e-6, -2e-6]


@pytest.mark.parametrize("text", [
    "",
    " 0.0 0.5\n 1e-9 0.6\n",
    " time v(a)\n 0.0 0.5\n",
    " time v(a)\n 0.0 0.5\n 1e-9\n",
    " time v(a)\n 0.0 0.5\n 1e-9 nan\n",
    " time v(a)\n 0.0 0.5\n 1e-9 0.6x\n",
    " time v(a)\n 1e-9 0.5\n 1e-9 0.6\n",
    " time v(a) v(a)\n 0.0 0.5 0.5\n 1e-9 0.6 0.6\n",
])
def test_missing_or_garbled_waveform_fails(text):
    with pytest.raises(spiceout.SpiceOutputError):
        overload.read_waveform(text)


# interpolation and excursion

def test_value_at_interpolates_and_refuses_outside():
    times, values = [0.0, 1.0, 3.0], [0.0, 2.0, -2.0]
    assert overload.value_at(times, values, 0.5) == pytest.approx(1.0)
    assert overload.value_at(times, values, 2.5) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        overload.value_at(times, values, 3.5)


def test_excursion_counts_both_directions_after_start_only():
    times = grid(4e-6, 10e-9)
    rising = [0.55 + (0.9 if time < 0.5e-6 else 0.0) + (0.25 if 2e-6 <= time < 2.2e-6 else 0.0) for time in times]
    assert overload.excursion(times, rising, 1e-6) == pytest.approx(0.25)
    falling = [0.55 - (0.12 if 2e-6 <= time < 2.2e-6 else 0.0) for time in times]
    assert overload.excursion(times, falling, 1e-6) == pytest.approx(0.12)


def test_excursion_is_taken_from_the_level_at_start():
    times = grid(3e-6, 10e-9)
    values = [0.5 if time < 1e-6 else 0.8 for time in times]
    assert overload.excursion(times, values, 0.5e-6) == pytest.approx(0.3)


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_excursion_picks_the_largest_in_either_order(order):
    times = grid(3e-6, 10e-9)
    waves = {"a": [0.5 + (0.21 if time > 2e-6 else 0.0) for time in times],
             "b": [0.6 - (0.34 if time > 2e-6 else 0.0) for time in times]}
    name, value = overload.worst_excursion(times, {key: waves[key] for key in order}, 1e-6)
    assert name == "b"
    assert value == pytest.approx(0.34)


def test_worst_excursion_of_nothing_fails():
    with pytest.raises(ValueError):
        overload.worst_excursion([0.0, 1.0], {}, 0.5)


# recovery

def test_recovery_of_a_known_decay():
    # 80 ua decaying with tau = 0.318 us reaches 100 na after tau ln(800) = 2.126 us
    times = grid(10e-6, 2e-9)
    values = decay(times, 3e-6, 80e-6, 0.318e-6, final=-7e-9)
    expected = 0.318e-6 * math.log(80e-6 / 100e-9)
    assert overload.recovery_time(times, values, 3e-6) == pytest.approx(expected, rel=2e-3)


def test_recovery_of_a_negative_decay_and_a_doubled_tau():
    times = grid(14e-6, 2e-9)
    values = decay(times, 3e-6, -80e-6, 0.636e-6)
    expected = 0.636e-6 * math.log(80e-6 / 100e-9)
    assert overload.recovery_time(times, values, 3e-6) == pytest.approx(expected, rel=2e-3)


def test_recovery_takes_the_last_exit_from_the_band():
    times = grid(8e-6, 2e-9)
    values = [0.0] * len(times)
    for index, time in enumerate(times):
        if 3e-6 <= time < 3.5e-6:
            values[index] = 50e-6
        elif 4.5e-6 <= time < 4.6e-6:
            values[index] = -300e-9
    assert overload.recovery_time(times, values, 3e-6) == pytest.approx(1.6e-6, abs=3e-9)


def test_recovery_within_the_band_throughout_is_zero():
    times = grid(8e-6, 2e-9)
    assert overload.recovery_time(times, [50e-9] * len(times), 3e-6) == 0.0


def test_recovery_refuses_an_unsettled_record():
    times = grid(6e-6, 2e-9)
    values = decay(times, 3e-6, 80e-6, 1e-6)
    with pytest.raises(ValueError, match="not settled"):
        overload.recovery_time(times, values, 3e-6)


def test_recovery_refuses_an_end_inside_the_final_window():
    times = grid(4e-6, 2e-9)
    with pytest.raises(ValueError):
        overload.recovery_time(times, [0.0] * len(times), 3.8e-6)
