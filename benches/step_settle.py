#!/usr/bin/env python3
# Settling time of a step record

import argparse

import numpy as np

from wrdata import fail, progress, read_table

COLUMNS = 3
BAND = 1e-3
TAIL_SHARE = 0.1


def settle_time(time, source, output, band=BAND):
    # Check the time axis
    if len(time) < 20:
        fail(f"record has only {len(time)} points")
    if np.any(np.diff(time) <= 0):
        fail("time is not strictly increasing")

    # Find the input edge at half the step
    tail = time >= time[-1] - TAIL_SHARE * (time[-1] - time[0])
    start_level = source[0]
    end_level = float(np.mean(source[tail]))
    step = end_level - start_level
    if abs(step) < 10 * band:
        fail(f"input steps by {step * 1e3:.3f} mV, too little against a {band * 1e3:g} mV band")
    crossed = np.flatnonzero((source - start_level) / step >= 0.5)
    edge = int(crossed[0])
    if edge == 0:
        fail("input is already past half its step at the first sample")
    fraction = (0.5 * step - (source[edge - 1] - start_level)) / (source[edge] - source[edge - 1])
    step_time = time[edge - 1] + fraction * (time[edge] - time[edge - 1])

    # Refuse a record that has not settled at its end
    final = float(np.mean(output[tail]))
    if np.max(np.abs(output[tail] - final)) > band / 2:
        fail(f"output still moves by {np.ptp(output[tail]) * 1e3:.3f} mV over the last tenth of the record")

    # Find the last exit from the band after the edge
    # The exit is interpolated to the band edge, so the record's time step does not quantise it.
    error = output - final
    outside = (np.abs(error) > band) & (time >= step_time)
    if not np.any(outside):
        fail("output never leaves the band after the input edge")
    last = int(np.flatnonzero(outside)[-1])
    edge_level = np.copysign(band, error[last])
    fraction = (edge_level - error[last]) / (error[last + 1] - error[last])
    exit_time = time[last] + fraction * (time[last + 1] - time[last])
    progress(f"step of {step * 1e3:.2f} mV at {step_time * 1e9:.2f} ns, last exit at {exit_time * 1e9:.2f} ns")
    return exit_time - step_time


def split_steps(time, source):
    # Cut a record of a step and the step back into one window for each
    # The cut lies halfway between the two edges. The first window starts as long before its
    # edge as it ends after it, so both windows' tails begin well after their edges, however
    # long the record runs before the first step.
    span = np.max(np.abs(source - source[0]))
    if span < 10 * BAND:
        fail(f"input moves by {span * 1e3:.3f} mV, too little against a {BAND * 1e3:g} mV band")
    away = np.abs(source - source[0]) > span / 2
    first = int(np.argmax(away))
    if not away[first] or np.all(away[first:]):
        fail("the record has no step back to its first level")
    back = first + int(np.argmin(away[first:]))
    middle = int(np.searchsorted(time, 0.5 * (time[first] + time[back])))
    start = int(np.searchsorted(time, 2 * time[first] - time[middle]))
    return slice(start, middle), slice(middle, len(time))


def parse_arguments():
    parser = argparse.ArgumentParser(description="Settling time to 1 mV after an input step")
    parser.add_argument("path", help="record of time, input and output")
    return parser.parse_args()


def main():
    arguments = parse_arguments()
    time, source, output = read_table(arguments.path, COLUMNS).T
    print(f"settle_ns = {settle_time(time, source, output) * 1e9:.4f}")


if __name__ == "__main__":
    main()
