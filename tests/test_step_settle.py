# Step settling script tests

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from bench_scripts import read_figures, run_script

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from step_settle import settle_time, split_steps  # noqa: E402

STEP = 0.2e-9
EDGE = 100e-9
HEADER = "time in out"


def record(output, start=1.0, size=0.05, end=1e-6, step=STEP):
    time = np.arange(0.0, end + step / 2, step)
    source = np.where(time < EDGE, start, start + size)
    return time, source, output(time, start, size)


def write(path, columns, header=HEADER):
    lines = [header] if header else []
    lines += [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def settle_ns(tmp_path, *arguments, **options):
    result = run_script("step_settle.py", write(tmp_path / "step.dat", record(*arguments, **options)))
    values = read_figures(result)
    assert set(values) == {"settle_ns"}
    return values["settle_ns"]


def refused(result):
    assert result.returncode != 0
    assert "settle_ns" not in result.stdout
    assert result.stderr.strip()


def exponential(tau):
    def output(time, start, size):
        return start + size * np.where(time < EDGE, 0.0, 1.0 - np.exp(-(time - EDGE) / tau))
    return output


# Check known answers

def test_rising_exponential(tmp_path):
    # An exponential leaves a 1 mV band of a 50 mV step after tau * ln(50).
    assert settle_ns(tmp_path, exponential(20e-9)) == pytest.approx(20 * math.log(50), rel=0.01)


def test_time_constant_doubled(tmp_path):
    assert settle_ns(tmp_path, exponential(40e-9)) == pytest.approx(40 * math.log(50), rel=0.01)


def test_falling_step(tmp_path):
    assert settle_ns(tmp_path, exponential(20e-9), start=1.05, size=-0.05) == pytest.approx(20 * math.log(50), rel=0.01)


def test_late_excursion_counts(tmp_path):
    # A 3 mV excursion from 400 to 410 ns sets the settling time, not the first entry.
    def output(time, start, size):
        settled = exponential(10e-9)(time, start, size)
        return settled + np.where((time >= 400e-9) & (time < 410e-9), 3e-3, 0.0)
    assert settle_ns(tmp_path, output) == pytest.approx(310.0, abs=STEP * 1e9)


# Check refused records

def test_missing_record(tmp_path):
    refused(run_script("step_settle.py", tmp_path / "absent.dat"))


def test_garbled_line(tmp_path):
    path = write(tmp_path / "step.dat", record(exponential(20e-9)))
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(run_script("step_settle.py", path))


def test_missing_header(tmp_path):
    refused(run_script("step_settle.py", write(tmp_path / "step.dat", record(exponential(20e-9)), header="")))


def test_still_moving_at_end(tmp_path):
    refused(run_script("step_settle.py", write(tmp_path / "step.dat", record(exponential(400e-9)))))


def test_no_input_step(tmp_path):
    refused(run_script("step_settle.py", write(tmp_path / "step.dat", record(exponential(20e-9), size=0.001))))


# Check the split of a step up and back down

def up_and_down(tau_up, tau_down, start=1.0, size=0.05, back=1e-6, end=2e-6):
    # An exponential after each edge, from the level before it
    time = np.arange(0.0, end + STEP / 2, STEP)
    source = np.where((time >= EDGE) & (time < back), start + size, start)
    high = start + size * np.where(time < EDGE, 0.0, 1.0 - np.exp(-(time - EDGE) / tau_up))
    level_back = start + size * (1.0 - np.exp(-(back - EDGE) / tau_up))
    low = start + (level_back - start) * np.exp(-(time - back) / tau_down)
    return time, source, np.where(time < back, high, low)


def test_split_keeps_each_step_whole():
    time, source, output = up_and_down(20e-9, 40e-9)
    up, down = split_steps(time, source)
    assert time[up.stop] == pytest.approx(0.55e-6, abs=STEP)
    assert time[up.start] == pytest.approx(0.0, abs=STEP)
    assert settle_time(time[up], source[up], output[up]) == pytest.approx(20e-9 * math.log(50), rel=0.01)
    assert settle_time(time[down], source[down], output[down]) == pytest.approx(40e-9 * math.log(50), rel=0.01)


def test_split_starts_first_window_before_its_edge():
    # A record that runs long before the first step gives a first window as long after its
    # edge as before it
    time, source, output = up_and_down(20e-9, 40e-9)
    time = time + 3e-6
    time = np.concatenate([np.arange(0.0, 3e-6, STEP), time])
    source = np.concatenate([np.full(len(time) - len(source), source[0]), source])
    up, _ = split_steps(time, source)
    assert time[up.start] == pytest.approx(3e-6 + EDGE - 0.45e-6, abs=STEP)


def test_split_refuses_record_without_step_back():
    time, source, _ = record(exponential(20e-9))
    with pytest.raises(SystemExit):
        split_steps(time, source)
