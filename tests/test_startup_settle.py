# Start-up bench script tests

import math
import os

import numpy as np
import pytest

from bench_scripts import read_figures, run_script

STEP = 0.1e-6
IN_BAND = 150e-6
HEADER = "time v(out) v(in) i(vvddo) trise"


def run(*arguments, environment=None):
    return run_script("startup_settle.py", *arguments, environment=environment)


def figures(result):
    values = read_figures(result)
    assert set(values) == {"settle_us", "iq_final_ua"}
    return values


def refused(result):
    assert result.returncode != 0
    assert "settle_us" not in result.stdout
    assert result.stderr.strip()
    return result.stderr


def record(trise, end, error, current, step=STEP):
    time = np.arange(0.0, end + step / 2, step)
    source = 1.0 * np.minimum(time / trise, 1.0)
    return time, source + error(time), source, current(time), np.full_like(time, trise)


def write(path, columns, header=HEADER):
    lines = [f" {header}"]
    lines += [" " + "  ".join(f"{value:.8e}" for value in row) + " " for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def settle(tmp_path, *arguments, **options):
    path = write(tmp_path / "startup.dat", record(*arguments, **options))
    return figures(run(path))


def steady(value):
    return lambda time: np.full_like(time, value)


def after(moment, before_value, after_value):
    return lambda time: np.where(time < moment, before_value, after_value)


# Check settled runs

def test_settled_before_ramp_end(tmp_path):
    trise = 100e-6
    values = settle(tmp_path, trise, 200e-6, after(0.5 * trise, 0.3, 0.001), after(0.6 * trise, 20e-6, IN_BAND))
    assert values["settle_us"] == 0.0


def test_in_band_from_first_sample(tmp_path):
    values = settle(tmp_path, 10e-6, 50e-6, steady(0.0), steady(IN_BAND))
    assert values["settle_us"] == 0.0


def test_output_enters_late_by_step(tmp_path):
    trise = 10e-6
    values = settle(tmp_path, trise, 60e-6, after(trise + 12e-6, 0.05, 0.0), steady(IN_BAND))
    assert values["settle_us"] == pytest.approx(12.0, abs=STEP * 1e6)


def test_output_enters_late_by_decay(tmp_path):
    trise = 10e-6
    decay = 12e-6 / math.log(0.25 / 5e-3)
    error = lambda time: -0.25 * np.exp(-np.maximum(time - trise, 0.0) / decay)
    values = settle(tmp_path, trise, 80e-6, error, steady(IN_BAND))
    assert values["settle_us"] == pytest.approx(12.0, abs=STEP * 1e6)


def test_current_settles_last(tmp_path):
    trise = 100e-6
    values = settle(tmp_path, trise, 200e-6, after(trise + 6e-6, 0.02, 0.0), after(trise + 18e-6, 400e-6, IN_BAND))
    assert values["settle_us"] == pytest.approx(18.0, abs=STEP * 1e6)


def test_output_settles_last(tmp_path):
    trise = 100e-6
    values = settle(tmp_path, trise, 200e-6, after(trise + 15e-6, -0.02, 0.0), after(trise + 7e-6, 40e-6, IN_BAND))
    assert values["settle_us"] == pytest.approx(15.0, abs=STEP * 1e6)


def test_last_exit_counts_not_first_entry(tmp_path):
    trise = 10e-6

    def error(time):
        outside = (time < trise + 5e-6) | ((time >= trise + 10e-6) & (time < trise + 20e-6))
        return np.where(outside, 0.01, 0.0)

    values = settle(tmp_path, trise, 60e-6, error, steady(IN_BAND))
    assert values["settle_us"] == pytest.approx(20.0, abs=STEP * 1e6)


def test_unit_slip_is_caught(tmp_path):
    trise = 100e-6
    values = settle(tmp_path, trise, 300e-6, after(trise + 40e-6, 0.1, 0.0), steady(IN_BAND))
    assert values["settle_us"] == pytest.approx(40.0, abs=STEP * 1e6)


def test_coarse_step_interpolates_to_edge(tmp_path):
    trise = 10e-6
    error = lambda time: np.clip(0.018 - 1e3 * np.maximum(time - trise, 0.0), 0.0, None)
    values = settle(tmp_path, trise, 100e-6, error, steady(IN_BAND), step=5e-6)
    assert values["settle_us"] == pytest.approx(13.0, abs=1e-3)


def test_final_current(tmp_path):
    values = settle(tmp_path, 10e-6, 50e-6, steady(0.0), after(20e-6, 300e-6, 150e-6))
    assert values["iq_final_ua"] == pytest.approx(150.0, abs=1e-3)


def test_run_folder_from_environment(tmp_path):
    trise = 10e-6
    write(tmp_path / "startup.dat", record(trise, 60e-6, after(trise + 12e-6, 0.05, 0.0), steady(IN_BAND)))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    assert figures(run(environment=environment))["settle_us"] == pytest.approx(12.0, abs=STEP * 1e6)


# Check runs without a value

def test_never_settles(tmp_path):
    path = write(tmp_path / "startup.dat", record(10e-6, 60e-6, steady(0.25), steady(IN_BAND)))
    refused(run(path))


def test_current_never_in_band(tmp_path):
    path = write(tmp_path / "startup.dat", record(10e-6, 60e-6, steady(0.0), steady(20e-6)))
    refused(run(path))


def test_output_leaves_for_good(tmp_path):
    def error(time):
        return np.where((time >= 920e-6) & (time < 950e-6), 0.0, 0.1)

    path = write(tmp_path / "startup.dat", record(1e-3, 1.2e-3, error, steady(IN_BAND), step=1e-6))
    refused(run(path))


def test_current_leaves_for_good(tmp_path):
    trise = 10e-6
    path = write(tmp_path / "startup.dat", record(trise, 60e-6, steady(0.0), after(trise + 30e-6, IN_BAND, 260e-6)))
    refused(run(path))


# Check refused inputs

def good_columns():
    trise = 10e-6
    return record(trise, 40e-6, after(trise + 5e-6, 0.05, 0.0), steady(IN_BAND))


def test_missing_file(tmp_path):
    refused(run(tmp_path / "startup.dat"))


def test_missing_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    refused(run(environment=environment))


def test_empty_file(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text("")
    refused(run(path))


def test_header_only(tmp_path):
    path = tmp_path / "startup.dat"
    path.write_text(f" {HEADER}\n")
    refused(run(path))


def test_garbled_line(tmp_path):
    path = write(tmp_path / "startup.dat", good_columns())
    lines = path.read_text().splitlines()
    lines[100] = lines[100][:30] + "#" + lines[100][31:]
    path.write_text("\n".join(lines) + "\n")
    refused(run(path))


def test_not_a_number(tmp_path):
    columns = good_columns()
    columns[3][50] = float("nan")
    refused(run(write(tmp_path / "startup.dat", columns)))


def test_wrong_column_count(tmp_path):
    columns = good_columns()[:4]
    refused(run(write(tmp_path / "startup.dat", columns, header="time v(out) v(in) i(vvddo)")))


def test_trise_not_constant(tmp_path):
    columns = good_columns()
    columns[4][200:] = 20e-6
    refused(run(write(tmp_path / "startup.dat", columns)))


def test_time_not_increasing(tmp_path):
    columns = good_columns()
    columns[0][120] = columns[0][119]
    refused(run(write(tmp_path / "startup.dat", columns)))


def test_run_shorter_than_ramp(tmp_path):
    trise = 100e-6
    path = write(tmp_path / "startup.dat", record(trise, 50e-6, steady(0.0), steady(IN_BAND)))
    refused(run(path))
