# Tables written by ngspice wrdata

import os
import sys

import numpy as np

NAME = os.path.splitext(os.path.basename(sys.argv[0]))[0]


def fail(reason):
    print(f"{NAME}: {reason}", file=sys.stderr)
    sys.exit(1)


def progress(message):
    print(f"{NAME}: {message}", file=sys.stderr)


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


def data_path(path, default_name):
    # Resolve the data file in the run folder
    if path is not None:
        return path
    run_folder = os.environ.get("SIGNOFF_DIR")
    if not run_folder:
        fail("SIGNOFF_DIR is not set and no data file was given")
    return os.path.join(run_folder, default_name)
