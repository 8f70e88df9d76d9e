#!/usr/bin/env python3
# Start-up settling after a supply ramp

import argparse
import math

import numpy as np

from wrdata import data_path, fail, progress, read_table

DATA_FILE = "startup.dat"
COLUMNS = 5
FOLLOW_BAND = 5e-3
CURRENT_LOW = 100e-6
CURRENT_HIGH = 250e-6
TRISE_TOLERANCE = 1e-6


def parse_arguments():
    parser = argparse.ArgumentParser(description="Settling time and final current after a supply ramp")
    parser.add_argument("path", nargs="?", help=f"data file, default $SIGNOFF_DIR/{DATA_FILE}")
    arguments = parser.parse_args()

    arguments.path = data_path(arguments.path, DATA_FILE)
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
