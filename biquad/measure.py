import re
from dataclasses import dataclass

import numpy as np

from biquad import MeasureError
from biquad.wrdata import NUMBER, ROOTLESS

FIT_LOW = 50e3
FIT_HIGH = 3e6
FIT_RESIDUAL = 0.05
HALF_POWER_DB = 10 * np.log10(2)

# printed scales carry nine digits, so an end point may miss a round limit by a hair
SPAN_TOLERANCE = 1e-6


@dataclass
class LowpassFit:
    f0: float
    q: float
    gain: float
    pole: float
    residual: float


@dataclass
class Bandpass:
    f0: float
    q: float
    gain_db: float
    lower: float
    upper: float


def check_span(scale, low, high):
    if scale[0] > low * (1 + SPAN_TOLERANCE) or scale[-1] < high * (1 - SPAN_TOLERANCE):
        needed = f"{low:g} Hz" if low == high else f"{low:g} to {high:g} Hz"
        raise MeasureError(f"sweep covers {scale[0]:g} to {scale[-1]:g} Hz, needs {needed}")


def db(h):
    magnitude = np.abs(h)
    if np.any(magnitude == 0):
        raise MeasureError("response is exactly zero")
    return 20 * np.log10(magnitude)


def at(frequency, values, target):
    check_span(frequency, target, target)
    return float(np.interp(np.log(target), np.log(frequency), values))


def gain_at(frequency, h, target):
    return at(frequency, db(h), target)


def fit_lowpass(frequency, h, low=FIT_LOW, high=FIT_HIGH, zeros=1, poles=3, residual_limit=FIT_RESIDUAL):
    """Fit K w0^2 N(s) / ((s^2 + s w0/Q + w0^2) P(s)) to h between low and high.

    N has the given number of zeros and P the poles beyond the pair. With the defaults, the one real
    zero takes up feedthrough, which stands out once the passband gain is low (q5 high), and the
    extra pole the conveyors' own lag. Any of them may lie in the right half plane. Only the pole
    pair, the one of least magnitude, has to lie in the left half plane, and only it sets f0 and Q.
    """
    check_span(frequency, low, high)
    inside = (frequency >= low * (1 - SPAN_TOLERANCE)) & (frequency <= high * (1 + SPAN_TOLERANCE))
    if np.count_nonzero(inside) < 3 * (zeros + poles):
        raise MeasureError(f"{np.count_nonzero(inside)} points between {low:g} and {high:g} Hz")
    target = h[inside]
    if np.any(target == 0):
        raise MeasureError("response is exactly zero")

    # numerator b0 + b1 s + ..., denominator 1 + c1 s + c2 s^2 + ..., s scaled to the band centre
    scale = np.sqrt(low * high)
    s = 1j * frequency[inside] / scale
    numerator_powers = np.stack([s**k for k in range(zeros + 1)], axis=1)
    powers = np.stack([s**k for k in range(1, poles + 1)], axis=1)

    # sanathanan-koerner iterations on the relative error
    weight = 1 / np.abs(target)
    coefficients = np.zeros(poles)
    for _ in range(50):
        rows = np.column_stack([numerator_powers, -target[:, None] * powers]) * weight[:, None]
        right = target * weight
        solution = np.linalg.lstsq(
            np.vstack([rows.real, rows.imag]), np.concatenate([right.real, right.imag]), rcond=None
        )[0]
        previous = coefficients
        numerator, coefficients = numerator_powers @ solution[: zeros + 1], solution[zeros + 1 :]
        denominator = 1 + powers @ coefficients
        weight = 1 / np.abs(denominator * target)
        if np.allclose(coefficients, previous, rtol=1e-10, atol=1e-12):
            break
    gain = float(solution[0])
    zero_roots = np.roots(solution[zeros::-1]) if zeros else np.array([])
    zero = float(np.min(np.abs(zero_roots))) * scale if zero_roots.size else np.inf

    residual = float(np.sqrt(np.mean(np.abs(numerator / denominator / target - 1) ** 2)))
    if residual > residual_limit:
        raise MeasureError(f"fit leaves {100 * residual:.2f}% rms residual, more than {100 * residual_limit:g}%")

    # pole pair and the poles beyond it
    roots = np.roots([*coefficients[::-1], 1.0])
    if len(roots) < 2:
        raise MeasureError("fit has no pole pair")
    upper = np.flatnonzero(roots.imag > 1e-9 * np.abs(roots))
    if upper.size:
        top = upper[np.argmin(np.abs(roots[upper]))]
        bottom = int(np.argmin(np.abs(roots - np.conj(roots[top]))))
        pair, others = roots[[top, bottom]], np.delete(roots, [top, bottom])
    else:
        order = np.argsort(np.abs(roots))
        pair, others = roots[order[:2]], roots[order[2:]]

    a0 = float(np.prod(pair).real)
    a1 = float(-np.sum(pair).real)
    if a0 <= 0:
        raise MeasureError("a fitted pole lies in the right half plane")
    if a1 <= 0:
        raise MeasureError("fitted pole pair lies in the right half plane")
    if others.size:
        extra = others[np.argmin(np.abs(others))]
        pole = float(-np.sign(extra.real) * np.abs(extra) * scale)
    else:
        pole = np.inf

    f0 = float(scale * np.sqrt(a0))
    if not low <= f0 <= high:
        raise MeasureError(f"fitted f0 {f0:g} Hz lies outside {low:g} to {high:g} Hz")
    if zero < f0:
        raise MeasureError(f"fitted zero at {zero:g} Hz lies below f0, so the response is no lowpass")
    return LowpassFit(f0=f0, q=float(np.sqrt(a0) / a1), gain=float(gain), pole=pole, residual=residual)


def vertex(frequency, values, index):
    if index == 0 or index == len(values) - 1:
        return float(frequency[index]), float(values[index])
    x = np.log(frequency[index - 1 : index + 2])
    x = x - x[1]
    a, b, c = np.polyfit(x, values[index - 1 : index + 2], 2)
    if a >= 0:
        return float(frequency[index]), float(values[index])
    offset = np.clip(-b / (2 * a), x[0], x[2])
    return float(frequency[index] * np.exp(offset)), float(np.polyval([a, b, c], offset))


def peak(frequency, gain):
    return vertex(frequency, gain, int(np.argmax(gain)))


def crossing(frequency, values, level, start, step):
    # first fall through level, walking from start, interpolated in log f
    index = start
    while 0 <= index + step < len(values):
        upper, lower = values[index], values[index + step]
        if upper >= level > lower:
            x = np.log(frequency[[index, index + step]])
            return float(np.exp(x[0] + (upper - level) / (upper - lower) * (x[1] - x[0])))
        index += step
    return None


def bandpass(frequency, h):
    gain = db(h)
    index = int(np.argmax(gain))
    if index == 0 or index == len(gain) - 1:
        raise MeasureError("peak lies at the end of the sweep")
    f0, peak_db = vertex(frequency, gain, index)

    level = peak_db - HALF_POWER_DB
    lower = crossing(frequency, gain, level, index, -1)
    upper = crossing(frequency, gain, level, index, 1)
    if lower is None or upper is None:
        raise MeasureError("a -3 dB edge lies outside the sweep")
    return Bandpass(f0=f0, q=f0 / (upper - lower), gain_db=peak_db, lower=lower, upper=upper)


def notch_depth(frequency, h, f0):
    # the response is interpolated as a complex number, because its dB value is a cusp at the null
    check_span(frequency, f0, f0)
    x = np.log(frequency)
    residue = complex(np.interp(np.log(f0), x, h.real), np.interp(np.log(f0), x, h.imag))
    return gain_at(frequency, h, 1e3) - float(db(np.array([residue]))[0])


def notch_null(frequency, h):
    loss = -db(h)
    index = int(np.argmax(loss))
    if index == 0 or index == len(loss) - 1:
        raise MeasureError("least gain lies at the end of the sweep")
    return vertex(frequency, loss, index)[0]


def harmonics(time, value, fundamental=100e3, periods=4, count=10, per_period=256):
    """Amplitudes of harmonics 1 to count over the last periods of a uniform record."""
    span = periods / fundamental
    start = time[-1] - span
    slack = SPAN_TOLERANCE * span
    if time[0] > start + slack:
        raise MeasureError(f"record is {1e6 * (time[-1] - time[0]):g} us, needs {1e6 * span:g} us")
    first = int(np.searchsorted(time, start - slack))

    steps = np.diff(time[max(first - 1, 0) :])
    step = float(np.median(steps))
    if np.max(np.abs(steps - step)) > 0.01 * step:
        raise MeasureError("samples are not uniform")
    if step * fundamental * per_period > 1 + SPAN_TOLERANCE:
        raise MeasureError(f"{1 / (step * fundamental):.0f} samples a period, needs {per_period}")

    # resample onto whole periods, which leaves a record whose step divides the span unchanged
    points = int(round(span / step))
    grid = start + span * np.arange(points) / points
    spectrum = np.fft.rfft(np.interp(grid, time, value)) / points
    return 2 * np.abs(spectrum[periods * np.arange(1, count + 1)])


def thd(amplitudes):
    fundamental = amplitudes[0]
    distortion = np.sqrt(np.sum(amplitudes[1:] ** 2))
    if fundamental == 0 or distortion == 0:
        raise MeasureError("no fundamental or no harmonics")
    return 20 * np.log10(distortion / fundamental)


def within(value, centre, tolerance):
    return abs(value - centre) <= tolerance


def lowpass_holds(frequency, h, f0):
    return within(gain_at(frequency, h, f0 / 100), 0, 1) and gain_at(frequency, h, 5 * f0) <= -24


def bandpass_holds(frequency, h, f0):
    peak_frequency, peak_db = peak(frequency, db(h))
    return (
        within(peak_db, 0, 1)
        and within(peak_frequency / f0, 1, 0.1)
        and gain_at(frequency, h, f0 / 100) <= -30
        and gain_at(frequency, h, 5 * f0) <= -9
    )


def highpass_holds(frequency, h, f0):
    return within(gain_at(frequency, h, 5 * f0), 0, 1) and gain_at(frequency, h, f0 / 100) <= -30


def notch_holds(frequency, h, f0):
    low = gain_at(frequency, h, f0 / 100)
    return (
        within(low, 0, 1)
        and within(gain_at(frequency, h, 5 * f0), 0, 1.5)
        and gain_at(frequency, h, f0) <= low - 20
    )


def allpass_holds(frequency, h, f0):
    gain = db(h)
    inside = (frequency > f0 / 100) & (frequency < 5 * f0)
    ends = [at(frequency, gain, f0 / 100), at(frequency, gain, 5 * f0)]
    flat = np.all(np.abs(np.concatenate([gain[inside], ends])) <= 1)

    # a stable allpass lags by 180 degrees at f0, and a lead means poles in the right half plane
    phase = np.degrees(np.unwrap(np.angle(h)))
    lag = at(frequency, phase, f0 / 100) - at(frequency, phase, f0)
    return bool(flat) and within(lag, 180, 20)


MODES = {
    "lp": lowpass_holds,
    "bp": bandpass_holds,
    "hp": highpass_holds,
    "notch": notch_holds,
    "ap": allpass_holds,
}


def return_ratio(voltage_ratio, current_ratio):
    """Return ratio T of a loop broken at one node, from Middlebrook's double injection.

    voltage_ratio is Tv = -v(driving side)/v(sensing side) across a series source at the break, and
    current_ratio is Ti = i(into the driving side)/i(into the sensing side) for a current injected at
    the break's node. T = (Tv Ti - 1)/(Tv + Ti + 2) whatever the two impedances at the break; Tv
    alone tends to T only while the sensing side's impedance is large against the driving side's.
    """
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequency, loop_gain):
    """Crossover frequency and phase margin of a loop gain T, negative feedback at phase 0.

    A follower inside the filter sees the filter's own loops below its crossover, so |T| can rise
    through 1 and its phase can wander there. The margin is the amplifier's: at the highest
    frequency where |T| falls through 1, from the phase wrapped to +-180 degrees. A negative-feedback
    loop lags there; a phase that leads at the crossover is positive feedback.
    """
    gain = db(loop_gain)
    if np.max(gain) <= 0:
        raise MeasureError("loop gain never exceeds 1")
    above = gain > 0
    falling = np.flatnonzero(above[:-1] & ~above[1:])
    if falling.size == 0:
        raise MeasureError("loop gain never falls through 1 in the sweep")

    index = falling[-1]
    share = gain[index] / (gain[index] - gain[index + 1])
    x = np.log(frequency[index : index + 2])
    phase = np.unwrap(np.angle(loop_gain[index : index + 2]))
    wrapped = np.degrees(np.angle(np.exp(1j * (phase[0] + share * (phase[1] - phase[0])))))
    if wrapped > 0:
        raise MeasureError(f"loop gain leads by {wrapped:.0f} degrees at its crossover, positive feedback")
    return float(np.exp(x[0] + share * (x[1] - x[0]))), float(180 + wrapped)


GENERATORS = re.compile(r"\.(1overf|id|igb|igd|igs|rbdb|rbpb|rbpd|rbps|rbsb|rd|rg|rs)$|_(thermal|1overf)$")


CONVEYOR_CLASSES = {
    "sinks": ("xsx", "xsz"),
    "push": ("xpx", "xpz", "xrp", "xpd", "xpb"),
    "drivers": ("xdx", "xdz"),
    "cascodes": ("xcx", "xcz", "xkx", "xkz"),
    "boosters": ("xbx", "xnx", "xox", "xlx", "xbz", "xnz", "xoz", "xlz"),
    "mirrors": ("xma", "xmb", "xca", "xcb"),
    "tails": ("xta1", "xta2", "xtb1", "xtb2"),
    "pairs": ("xa1", "xa2", "xb1", "xb2"),
    "degeneration": ("xra", "xrb", "xsdx", "xsdz"),
    "miller_follower": ("xfx", "xsf"),
    "local_bias": ("xqr", "xqp", "xqn", "xqs", "xrn", "xqd"),
}
CLASS_OF = {device: name for name, devices in CONVEYOR_CLASSES.items() for device in devices}
CONVEYORS = (("xcc1",), ("xcc3",), ("xcore", "xcc2"))
DRAWN = tuple(path[0] for path in CONVEYORS)

# an extracted cell's devices are renumbered (x0, x1, ...), so their class is unknown
EXTRACTED = re.compile(r"x\d+")


def block_of(inner):
    """The filter block of a device, from its instance path below the filter top."""
    return inner[0].removeprefix("x") if len(inner) > 2 else "top"


def class_of(inner):
    """The device class of a conveyor device; the other blocks keep their own group."""
    if inner[0] in DRAWN and len(inner) > 2 and EXTRACTED.fullmatch(inner[1]):
        return "extracted"
    for path in CONVEYORS:
        if tuple(inner[: len(path)]) == path and len(inner) > len(path) + 1:
            device = inner[len(path)]
            if device not in CLASS_OF:
                raise MeasureError(f"conveyor device {device} has no class")
            return CLASS_OF[device]
    if inner[0] in ("xrefbuf", "xoutbuf"):
        return "buffers"
    if inner[0] == "xbias":
        return "bias"
    return "passives_and_switch"


def noise_shares(text, top="xdut.xfilter.", group=block_of, rootless=None):
    """Integrated output noise of each group of devices, from ngspice's noise2 vectors.

    Returns the total and a map of group name to its share (root of the sum of squares). The
    group is block_of (devices directly in the filter top, R1 and R2, count as "top") or class_of;
    the testbench's own resistors are "bench". The shares must add up to the total, so a device
    that was missed fails. A device printed as nan (a negative power, which has no root) gets no
    share; its name is appended to the list rootless, if one is given, and the shares of the
    others must still add up to the total.
    """
    total, shares = None, {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name.startswith("onoise_total"):
            continue
        if ROOTLESS.fullmatch(value.strip()) and name != "onoise_total":
            if not GENERATORS.search(name) and rootless is not None:
                rootless.append(name.split(".", 1)[-1])
            continue
        if not NUMBER.fullmatch(value.strip()):
            raise MeasureError(f"unreadable noise line {line.strip()!r}")
        figure = float(value)
        if name == "onoise_total":
            total = figure
            continue
        if GENERATORS.search(name):
            continue
        if name.startswith("onoise_total."):
            path = name.split(".", 2)[-1]
        else:
            path = name.split("_", 2)[-1].split(".", 1)[-1]
        key = group(path.split(top, 1)[1].split(".")) if top in path else "bench"
        shares[key] = shares.get(key, 0.0) + figure**2
    if total is None:
        raise MeasureError("no onoise_total")
    if not shares:
        raise MeasureError("no device noise")
    summed = sum(shares.values()) ** 0.5
    if abs(summed / total - 1) > 0.01:
        raise MeasureError(f"device shares add up to {summed:g}, total is {total:g}")
    return total, {key: value**0.5 for key, value in shares.items()}
