import re

import numpy as np

from biquad import MeasureError

# non-capturing, so that NUMBER.pattern can sit inside a larger pattern without moving its groups
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def read_text(path):
    try:
        return path.read_text(encoding="ascii")
    except FileNotFoundError:
        raise MeasureError("missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"unreadable ({error})") from None


# ngspice writes the root of a negative noise power as nan: the kit's native nfet_03v3_nvt (tnoiMod 1)
# gives a negative channel noise power in strong inversion
ROOTLESS = re.compile(r"-?nan")


def read_table(path, scale, columns, rootless=None):
    """Header and rows of a wrdata file; rootless(name), if given, names the columns that may hold nan."""
    text = read_text(path)

    # wrdata ends every line with a newline, so a file without one was cut mid-line
    if not text.endswith("\n"):
        raise MeasureError("ends mid-line")
    lines = text[:-1].split("\n")

    header = lines[0].split()
    if not header or header[0] != scale:
        found = header[0] if header else "nothing"
        raise MeasureError(f"header starts with {found}, expected {scale}")
    if len(header) != columns:
        raise MeasureError(f"header names {len(header)} columns, expected {columns}")

    may_be_nan = np.array([bool(rootless and rootless(name)) for name in header])
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != columns:
            raise MeasureError(f"line {number} has {len(fields)} fields, expected {columns}")
        for field, nan_allowed in zip(fields, may_be_nan):
            if not NUMBER.fullmatch(field) and not (nan_allowed and ROOTLESS.fullmatch(field)):
                raise MeasureError(f"line {number}: {field!r} is not a number")
        rows.append([float(field) for field in fields])
    if len(rows) < 2:
        raise MeasureError(f"{len(rows)} points")

    data = np.array(rows)
    if not np.all(np.isfinite(data[:, ~may_be_nan])) or np.any(np.isinf(data[:, may_be_nan])):
        raise MeasureError("values out of range")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{scale} is not strictly increasing")
    return header, data


def read_ac(path):
    header, data = read_table(path, "frequency", 5)
    if header[1] != header[2] or header[3] != header[4]:
        raise MeasureError("header does not name two complex vectors")
    response = data[:, 1] + 1j * data[:, 2]
    reference = data[:, 3] + 1j * data[:, 4]
    return data[:, 0], response, reference


def read_transfer(path):
    frequency, response, reference = read_ac(path)
    if np.any(reference == 0):
        raise MeasureError("reference is zero")
    return frequency, response / reference


def read_transient(path, vectors=1):
    header, data = read_table(path, "time", vectors + 1)
    return data[:, 0], data[:, 1:]
