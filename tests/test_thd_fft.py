# THD bench script tests

import math
import os

import numpy as np
import pytest

from bench_scripts import read_figures, run_script

F0 = 100e3
STEP = 10e-9
START = 150e-6


def run(*arguments, environment=None):
    return run_script("thd_fft.py", *arguments, environment=environment)


def figures(result):
    values = read_figures(result)
    return values


def waveform(harmonics=(), periods=5, points=None):
    if points is None:
        points = int(round(periods / F0 / STEP)) + 1
    time = START + STEP * np.arange(points)
    phase = 2 * math.pi * F0 * (time - START)
    output = 1.0 + 0.2 * np.sin(phase)
    for order, fraction, offset in harmonics:
        output += 0.2 * fraction * np.sin(order * phase + offset)
    return time, output


def write(path, time, output, header="time v(out)"):
    lines = [f" {header}"]
    lines += [f" {t:.8e}  {v:.8e} " for t, v in zip(time, output)]
    path.write_text("\n".join(lines) + "\n")
    return path


def thd(tmp_path, harmonics=(), **options):
    time, output = waveform(harmonics, **options)
    return figures(run(write(tmp_path / "thd.dat", time, output)))["thd_dbc"]


# Check measured figures

def test_pure_sine_is_clean(tmp_path):
    assert thd(tmp_path) < -100


def test_second_at_one_percent(tmp_path):
    assert thd(tmp_path, [(2, 0.01, 0.0)]) == pytest.approx(-40.0, abs=0.05)


def test_second_at_two_percent(tmp_path):
    assert thd(tmp_path, [(2, 0.02, 0.0)]) == pytest.approx(-33.98, abs=0.05)


def test_second_and_third_add_as_rss(tmp_path):
    expected = 20 * math.log10(math.hypot(0.005, 0.003))
    assert thd(tmp_path, [(3, 0.005, 0.0), (2, 0.003, 0.0)]) == pytest.approx(expected, abs=0.05)


def test_harmonic_phase_sign_does_not_matter(tmp_path):
    positive = thd(tmp_path, [(2, 0.01, 0.7), (3, 0.004, 1.9)])
    negative = thd(tmp_path, [(2, 0.01, -0.7), (3, 0.004, -1.9)])
    assert positive == pytest.approx(negative, abs=1e-3)
    assert positive == pytest.approx(20 * math.log10(math.hypot(0.01, 0.004)), abs=0.05)


def test_open_and_closed_records_agree(tmp_path):
    closed = thd(tmp_path, [(2, 0.01, 0.0)], points=5001)
    opened = thd(tmp_path, [(2, 0.01, 0.0)], points=5000)
    assert closed == pytest.approx(opened, abs=1e-3)


def test_harmonic_above_the_count_is_ignored(tmp_path):
    time, output = waveform([(2, 0.01, 0.0), (10, 0.05, 0.0)])
    path = write(tmp_path / "thd.dat", time, output)
    assert figures(run(path))["thd_dbc"] == pytest.approx(-40.0, abs=0.05)
    counted = figures(run(path, "--harmonics", 10))["thd_dbc"]
    assert counted == pytest.approx(20 * math.log10(math.hypot(0.01, 0.05)), abs=0.05)


def test_run_folder_from_environment(tmp_path):
    time, output = waveform([(2, 0.01, 0.0)])
    write(tmp_path / "thd.dat", time, output)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run(environment=environment)
    assert figures(result)["thd_dbc"] == pytest.approx(-40.0, abs=0.05)
    assert result.stdout.strip().startswith("thd_dbc = ")


# Check refused inputs

def refused(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert result.stderr.strip()
    return result.stderr


def test_missing_file(tmp_path):
    refused(run(tmp_path / "thd.dat"))


def test_missing_run_folder(tmp_path):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    refused(run(environment=environment))


def test_empty_file(tmp_path):
    path = tmp_path / "thd.dat"
    path.write_text("")
    refused(run(path))


def test_header_only(tmp_path):
    path = tmp_path / "thd.dat"
    path.write_text(" time v(out)\n")
    refused(run(path))


def test_garbled_number(tmp_path):
    time, output = waveform()
    path = write(tmp_path / "thd.dat", time, output)
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    refused(run(path))


def test_not_a_number(tmp_path):
    time, output = waveform()
    output[1200] = float("nan")
    refused(run(write(tmp_path / "thd.dat", time, output)))


def test_wrong_column_count(tmp_path):
    time, output = waveform()
    path = tmp_path / "thd.dat"
    lines = [" time v(out) v(in)"]
    lines += [f" {t:.8e}  {v:.8e}  {v:.8e} " for t, v in zip(time, output)]
    path.write_text("\n".join(lines) + "\n")
    refused(run(path))


def test_time_not_increasing(tmp_path):
    time, output = waveform()
    time[2000], time[2001] = time[2001], time[2000]
    refused(run(write(tmp_path / "thd.dat", time, output)))


def test_non_integer_periods(tmp_path):
    message = refused(run(write(tmp_path / "thd.dat", *waveform(periods=4.5))))
    assert "whole number" in message


def test_fewer_than_two_periods(tmp_path):
    refused(run(write(tmp_path / "thd.dat", *waveform(periods=1))))


def test_fundamental_not_largest(tmp_path):
    time, output = waveform([(3, 1.5, 0.0)])
    refused(run(write(tmp_path / "thd.dat", time, output)))


def test_missing_header(tmp_path):
    time, output = waveform()
    path = write(tmp_path / "thd.dat", time, output)
    lines = path.read_text().splitlines()[1:]
    path.write_text("\n".join(lines) + "\n")
    refused(run(path))
