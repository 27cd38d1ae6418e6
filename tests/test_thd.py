# ---------------------------------------------------------------
# test_thd.py  THD measurement on known records
# ---------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import thd  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "tools" / "thd.py"
FREQUENCY = 1e6


def record(amplitudes, offset=0.6, samples_per_period=400, periods=8, jitter=False):
    """A sine with harmonics given as {order: amplitude}, on a slightly uneven time grid."""
    time = np.arange(samples_per_period * periods + 1) / (samples_per_period * FREQUENCY)
    if jitter:
        time = time + np.sin(np.arange(time.size)) * 0.1 / (samples_per_period * FREQUENCY)
        time[0] = 0.0
    value = offset + sum(amplitude * np.sin(2 * math.pi * order * FREQUENCY * time + 0.3 * order)
                         for order, amplitude in amplitudes.items())
    return time, value


# known answers
def test_second_harmonic_at_one_percent_is_minus_40_db():
    time, value = record({1: 0.2, 2: 0.002})
    assert thd.thd_db(time, value, FREQUENCY, 1e-6, 5) == pytest.approx(-40.0, abs=0.05)


def test_third_harmonic_at_two_percent_is_minus_34_db():
    time, value = record({1: 0.2, 3: 0.004}, jitter=True)
    assert thd.thd_db(time, value, FREQUENCY, 2e-6, 5) == pytest.approx(20 * math.log10(0.02), abs=0.05)


def test_harmonics_add_in_power_in_either_order():
    first = thd.thd_db(*record({1: 0.2, 2: 0.002, 3: 0.004}), FREQUENCY, 1e-6, 5)
    second = thd.thd_db(*record({1: 0.2, 2: 0.004, 3: 0.002}), FREQUENCY, 1e-6, 5)
    expected = 10 * math.log10(0.01 ** 2 + 0.02 ** 2)
    assert first == pytest.approx(expected, abs=0.05)
    assert second == pytest.approx(expected, abs=0.05)


def test_doubled_distortion_moves_by_6_db():
    small = thd.thd_db(*record({1: 0.2, 2: 0.001}), FREQUENCY, 1e-6, 5)
    large = thd.thd_db(*record({1: 0.2, 2: 0.002}), FREQUENCY, 1e-6, 5)
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_offset_and_inverted_sign_do_not_matter():
    time, value = record({1: 0.2, 2: 0.002}, offset=0.0)
    assert thd.thd_db(time, 1.2 - value, FREQUENCY, 1e-6, 5) == pytest.approx(-40.0, abs=0.05)


# bad input
def test_window_outside_the_record_fails():
    time, value = record({1: 0.2})
    with pytest.raises(ValueError):
        thd.thd_db(time, value, FREQUENCY, 5e-6, 5)


def test_record_without_fundamental_fails():
    time = np.linspace(0, 8e-6, 3201)
    with pytest.raises(ValueError):
        thd.thd_db(time, np.full(time.size, 0.6), FREQUENCY, 1e-6, 5)


def run_script(path):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), "--frequency", "1e6", "--start", "1e-6"],
                          capture_output=True, text=True)


def test_script_prints_the_figure(tmp_path):
    time, value = record({1: 0.2, 2: 0.002})
    path = tmp_path / "out.txt"
    np.savetxt(path, np.column_stack([time, value]))
    result = run_script(path)
    assert result.returncode == 0
    name, number = result.stdout.split("=")
    assert name.strip() == "thd_db" and float(number) == pytest.approx(-40.0, abs=0.05)


def test_script_fails_on_a_missing_record(tmp_path):
    result = run_script(tmp_path / "absent.txt")
    assert result.returncode != 0 and "thd_db" not in result.stdout


def test_script_fails_on_a_garbled_record(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text("0.0 0.6\n1e-9 not-a-number\n" * 20)
    result = run_script(path)
    assert result.returncode != 0 and "thd_db" not in result.stdout


def test_script_fails_on_time_that_does_not_rise(tmp_path):
    time, value = record({1: 0.2})
    path = tmp_path / "backwards.txt"
    np.savetxt(path, np.column_stack([time[::-1], value]))
    result = run_script(path)
    assert result.returncode != 0
