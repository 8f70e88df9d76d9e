#!/usr/bin/env python3
# Start-up settling after a supply ramp

import argparse
import math
import os
import sys

import numpy as np

DATA_FILE = "startup.dat"
COLUMNS = 5
FOLLOW_BAND = 5e-3
CURRENT_LOW = 100e-6
CURRENT_HIGH = 250e-6
TRISE_TOLERANCE = 1e-6


def fail(reason):
    print(f"startup_settle: {reason}", file=sys.stderr)
    sys.exit(1)


def progress(message):
    print(f"startup_settle: {message}", file=sys.stderr)


def is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def read_table(path, columns):
    # Read the wrdata table
    try:
        with open(path, encoding="ascii") as stream:
            lines = [line.split() for line in stream if line.strip()]
    except OSError as error:
        fail(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        fail(f"{path} is not a text table")
    if not lines:
        fail(f"{path} is empty")

    # Check the header line
    header = lines[0]
    if all(is_number(token) for token in header):
        fail(f"{path} has no header line of column names")
    rows = lines[1:]
    if not rows:
        fail(f"{path} has a header but no data rows")

    # Parse the rows by position
    table = np.empty((len(rows), columns))
    for index, tokens in enumerate(rows):
        line_number = index + 2
        if len(tokens) != columns:
            fail(f"{path} line {line_number} has {len(tokens)} columns, expected {columns}")
        try:
            table[index] = [float(token) for token in tokens]
        except ValueError:
            fail(f"{path} line {line_number} has a value that is not a number")
        if not np.all(np.isfinite(table[index])):
            fail(f"{path} line {line_number} has a value that is not finite")
    progress(f"read {len(rows)} rows of {' '.join(header)} from {path}")
    return table


def parse_arguments():
    parser = argparse.ArgumentParser(description="Settling time and final current after a supply ramp")
    parser.add_argument("path", nargs="?", help=f"data file, default $SIGNOFF_DIR/{DATA_FILE}")
    arguments = parser.parse_args()

    # Resolve the data file
    if arguments.path is None:
        run_folder = os.environ.get("SIGNOFF_DIR")
        if not run_folder:
            fail("SIGNOFF_DIR is not set and no data file was given")
        arguments.path = os.path.join(run_folder, DATA_FILE)
    return arguments


def crossing_fraction(start, end, edge):
    return (edge - start) / (end - start)


def main():
    arguments = parse_arguments()
    table = read_table(arguments.path, COLUMNS)
    time, output, source, current, rise = table.T
    if len(time) < 2:
        fail(f"record has only {len(time)} point")

    # Check time and the ramp column
    steps = np.diff(time)
    if np.any(steps <= 0):
        row = int(np.argmax(steps <= 0)) + 3
        fail(f"time is not strictly increasing at line {row}")
    trise = rise[0]
    if np.max(np.abs(rise - trise)) > TRISE_TOLERANCE * abs(trise):
        fail("trise column is not constant")
    if trise < 0:
        fail(f"trise is negative ({trise:g} s)")
    if time[-1] <= trise:
        fail(f"run ends at {time[-1] * 1e6:g} us, before the ramp ends at {trise * 1e6:g} us")
    progress(f"ramp ends at {trise * 1e6:g} us, run ends at {time[-1] * 1e6:g} us")

    # Mark samples outside either band
    error = output - source
    output_out = np.abs(error) > FOLLOW_BAND
    current_out = (current < CURRENT_LOW) | (current > CURRENT_HIGH)
    outside = output_out | current_out

    # Refuse a run that ends outside a band
    if output_out[-1]:
        fail(f"output is {error[-1] * 1e3:.3f} mV from the input at the end of the run, no settling time")
    if current_out[-1]:
        fail(f"output-stage current is {current[-1] * 1e6:.3f} uA at the end of the run, no settling time")

    # Find the last time outside either band
    # The time is interpolated linearly to the band edge between the last outside
    # sample and the next one, so a coarse simulator step there does not read early.
    if np.any(outside):
        last = int(np.flatnonzero(outside)[-1])
        fraction = 0.0
        if output_out[last]:
            edge = math.copysign(FOLLOW_BAND, error[last])
            fraction = max(fraction, crossing_fraction(error[last], error[last + 1], edge))
        if current_out[last]:
            edge = CURRENT_LOW if current[last] < CURRENT_LOW else CURRENT_HIGH
            fraction = max(fraction, crossing_fraction(current[last], current[last + 1], edge))
        last_outside = time[last] + fraction * (time[last + 1] - time[last])
        progress(
            f"last outside a band at {last_outside * 1e6:.4f} us, "
            f"sample step there {(time[last + 1] - time[last]) * 1e6:.4g} us"
        )
    else:
        last_outside = time[0]
        progress("inside both bands from the first sample")

    # Measure from the end of the ramp
    settle = max(0.0, last_outside - trise)
    final_current = current[-1]

    print(f"settle_us = {settle * 1e6:.4f}")
    print(f"iq_final_ua = {final_current * 1e6:.4f}")


if __name__ == "__main__":
    main()
