import numpy as np


def sweep(start, stop, per_decade=50):
    points = int(round(np.log10(stop / start) * per_decade)) + 1
    return start * 10 ** (np.arange(points) / per_decade)


def biquad(frequency, f0, q, kind, gain=1.0, pole=None, zero_q=None):
    s = 1j * frequency / f0
    numerators = {
        "lp": np.ones_like(s),
        "bp": s / q,
        "hp": s**2,
        "notch": s**2 + (s / zero_q if zero_q else 0) + 1,
        "ap": s**2 - s / q + 1,
    }
    h = gain * numerators[kind] / (s**2 + s / q + 1)
    if pole:
        h = h / (1 + 1j * frequency / pole)
    return h


def table(header, columns):
    lines = ["".join(f" {name:<15s}" for name in header)]
    lines += ["".join(f"{value: .8e} " for value in row) for row in zip(*columns)]
    return "\n".join(lines) + "\n"


def ac_table(frequency, response, reference=None, names=("v(vout)", "v(src)")):
    if reference is None:
        reference = np.ones_like(response)
    header = ["frequency", names[0], names[0], names[1], names[1]]
    columns = [frequency, response.real, response.imag, reference.real, reference.imag]
    return table(header, columns)


def write_ac(path, frequency, response, reference=None):
    path.write_text(ac_table(frequency, response, reference))
    return path


def write_transient(path, time, value):
    path.write_text(table(["time", "v(vout)"], [time, value]))
    return path
