#!/usr/bin/env python3
# Output THD by DFT

import argparse
import math

import numpy as np

from wrdata import data_path, fail, progress, read_table

DATA_FILE = "thd.dat"
COLUMNS = 2
PERIOD_TOLERANCE = 1e-3
STEP_TOLERANCE = 1e-2


def parse_arguments():
    parser = argparse.ArgumentParser(description="THD of v(out) from a whole-period record")
    parser.add_argument("path", nargs="?", help=f"data file, default $SIGNOFF_DIR/{DATA_FILE}")
    parser.add_argument("--f0", type=float, default=100e3, help="fundamental in Hz")
    parser.add_argument("--harmonics", type=int, default=9, help="highest harmonic counted")
    arguments = parser.parse_args()

    if not math.isfinite(arguments.f0) or arguments.f0 <= 0:
        fail(f"--f0 must be a positive frequency, got {arguments.f0}")
    if arguments.harmonics < 2:
        fail(f"--harmonics must be 2 or more, got {arguments.harmonics}")

    arguments.path = data_path(arguments.path, DATA_FILE)
    return arguments


def whole_period_record(time, f0):
    count = len(time)
    if count < 3:
        fail(f"record has only {count} points")

    # Check time and the uniform step
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        fail(f"time is not strictly increasing at line {row}")
    step = (time[-1] - time[0]) / (count - 1)
    if np.max(np.abs(steps - step)) > STEP_TOLERANCE * step:
        fail("time step is not uniform, the deck must linearize the record")

    # Choose between a closing end point and an open record
    # A record of 5001 points at 10 ns spans 50 us with its last point repeating
    # the first phase, so that point is dropped. A record of 5000 points spans
    # 50 us only when the step after the last point is counted.
    closed_periods = (time[-1] - time[0]) * f0
    open_periods = closed_periods + step * f0
    closed_error = abs(closed_periods - round(closed_periods))
    open_error = abs(open_periods - round(open_periods))
    if closed_error <= open_error:
        periods, error, samples = closed_periods, closed_error, count - 1
    else:
        periods, error, samples = open_periods, open_error, count
    if error > PERIOD_TOLERANCE:
        fail(
            f"record spans {periods:.4f} periods of {f0:g} Hz, not a whole number "
            f"within {PERIOD_TOLERANCE:g} of a period"
        )
    periods = int(round(periods))
    if periods < 2:
        fail(f"record spans {periods} period(s) of {f0:g} Hz, at least 2 are needed")
    return periods, samples


def main():
    arguments = parse_arguments()
    table = read_table(arguments.path, COLUMNS)
    time, output = table[:, 0], table[:, 1]
    periods, samples = whole_period_record(time, arguments.f0)
    progress(f"{periods} periods in {samples} samples")

    # Check the harmonics stay below Nyquist
    top_bin = periods * arguments.harmonics
    if 2 * top_bin >= samples:
        fail(f"harmonic {arguments.harmonics} lies at or above Nyquist for {samples} samples")

    # Take the DFT without the mean
    record = output[:samples]
    spectrum = np.fft.rfft(record - np.mean(record))
    amplitude = 2.0 * np.abs(spectrum) / samples

    # Check the fundamental dominates
    largest_bin = int(np.argmax(amplitude[1:])) + 1
    if largest_bin != periods:
        fail(
            f"largest bin is {largest_bin * arguments.f0 / periods:g} Hz, "
            f"not the fundamental {arguments.f0:g} Hz"
        )
    fundamental = amplitude[periods]
    if fundamental <= 0:
        fail("fundamental amplitude is zero")

    # Sum the harmonic powers
    harmonic_bins = periods * np.arange(2, arguments.harmonics + 1)
    harmonic_rss = math.sqrt(float(np.sum(amplitude[harmonic_bins] ** 2)))
    if harmonic_rss <= 0:
        fail("harmonic content is exactly zero, the record cannot be from a simulation")
    thd_dbc = 20.0 * math.log10(harmonic_rss / fundamental)
    if not math.isfinite(thd_dbc):
        fail("THD is not a finite number")
    progress(f"fundamental {fundamental:.6g} V, harmonics 2 to {arguments.harmonics} rss {harmonic_rss:.6g} V")

    print(f"thd_dbc = {thd_dbc:.4f}")


if __name__ == "__main__":
    main()
