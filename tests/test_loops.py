import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from biquad import MeasureError
from biquad.measure import phase_margin
from biquad.post import LOOPS, STATES, loop_gain, measure_bench
from tests.responses import sweep, write_ac

ROOT = Path(__file__).resolve().parent.parent

FREQUENCY = sweep(1e3, 1e9)
REFERENCE = (0.4 - 0.2j) * np.ones_like(FREQUENCY)


def two_pole(dc_gain, first, second, frequency=FREQUENCY):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def analytic(dc_gain, first, second):
    # |T| = 1 is a quadratic in f^2
    a = 1 / (first * second) ** 2
    b = 1 / first**2 + 1 / second**2
    c = 1 - dc_gain**2
    crossover = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return crossover, 180 - np.degrees(np.arctan(crossover / first) + np.arctan(crossover / second))


def test_two_pole_margin():
    crossover, margin = phase_margin(FREQUENCY, two_pole(1000, 10e3, 8e6))
    expected_crossover, expected_margin = analytic(1000, 10e3, 8e6)
    assert crossover == pytest.approx(expected_crossover, rel=0.005)
    assert margin == pytest.approx(expected_margin, abs=0.3)


def write_loop(folder, name, state, gain, share=0.0):
    """The voltage and current runs at a break whose return ratio is gain, for a driving-side
    impedance share times the sensing side's: Tv = a + share and Ti = (1 + a)/share, a = gain (1 + share).
    """
    a = gain * (1 + share)
    write_ac(folder / f"loop_{name}_{state}_v.txt", FREQUENCY, -(a + share) * REFERENCE, REFERENCE)
    ti = (1 + a) / share if share else 1e12 * np.ones_like(a)
    write_ac(folder / f"loop_{name}_{state}_i.txt", FREQUENCY, ti * REFERENCE, REFERENCE)


def test_bench(tmp_path):
    expected = {}
    for index, (name, state) in enumerate((name, state) for name in LOOPS for state in STATES):
        second = 4e6 + 2e6 * index
        write_loop(tmp_path, name, state, two_pole(300, 30e3, second), share=0.5 * index)
        expected[name, state] = analytic(300, 30e3, second)

    figures = measure_bench("loops", tmp_path)
    assert len(figures) == 21
    for (name, state), (crossover, margin) in expected.items():
        assert figures[f"pm_{name}_{state}_deg"] == pytest.approx(margin, abs=0.3)
        assert figures[f"fc_{name}_{state}_mhz"] == pytest.approx(crossover / 1e6, rel=0.005)
    assert figures["pm_min_deg"] == pytest.approx(min(margin for _, margin in expected.values()), abs=0.3)
    assert figures["pm_min_deg"] == figures["pm_cc1_q5lo_deg"]


def test_positive_feedback_fails(tmp_path):
    with pytest.raises(MeasureError, match="positive feedback"):
        phase_margin(FREQUENCY, -two_pole(1000, 10e3, 8e6))
    for name in LOOPS:
        for state in STATES:
            write_loop(tmp_path, name, state, two_pole(1000, 10e3, 8e6))
    write_loop(tmp_path, "outbuf", "q5hi", -two_pole(1000, 10e3, 8e6))
    with pytest.raises(MeasureError, match="loop_outbuf_q5hi: .*positive feedback"):
        measure_bench("loops", tmp_path)


def test_missing_current_run_fails(tmp_path):
    for name in LOOPS:
        for state in STATES:
            write_loop(tmp_path, name, state, two_pole(1000, 10e3, 8e6), share=1.0)
    (tmp_path / "loop_cc3_q5hi_i.txt").unlink()
    with pytest.raises(MeasureError, match="loop_cc3_q5hi_i.txt: .*missing"):
        measure_bench("loops", tmp_path)


def test_runs_on_other_frequencies_fail(tmp_path):
    write_loop(tmp_path, "cc3", "q5hi", two_pole(1000, 10e3, 8e6), share=1.0)
    path = tmp_path / "loop_cc3_q5hi_i.txt"
    write_ac(path, FREQUENCY * 1.01, np.ones_like(FREQUENCY))
    with pytest.raises(MeasureError, match="loop_cc3_q5hi_i.txt: frequencies differ"):
        loop_gain(tmp_path, "cc3", "q5hi")


def test_gain_below_one_fails():
    with pytest.raises(MeasureError, match="never exceeds"):
        phase_margin(FREQUENCY, two_pole(0.8, 10e3, 8e6))


def test_no_crossover_in_sweep_fails():
    frequency = sweep(1e3, 1e6)
    with pytest.raises(MeasureError, match="never falls"):
        phase_margin(frequency, two_pole(1000, 10e3, 8e6, frequency))


def test_filter_loop_below_crossover():
    # the filter's integrators null T at DC, so |T| rises through 1 before the follower's crossover
    rising = (1j * FREQUENCY / 300e3) / (1 + 1j * FREQUENCY / 300e3)
    loop_gain = rising * two_pole(300, 30e3, 8e6)
    crossover, margin = phase_margin(FREQUENCY, loop_gain)
    expected_crossover, expected_margin = analytic(300, 30e3, 8e6)
    assert crossover == pytest.approx(expected_crossover, rel=0.01)
    lead = np.degrees(np.arctan(300e3 / expected_crossover))
    assert margin == pytest.approx(expected_margin + lead, abs=0.3)


# Known loops run through the loop testbench itself, each in place of one follower: a sensing gate
# ri || ci, an inverting gain gm r1 with poles at r1 c1 and r2 c2, and a driving node behind ro with
# co to ground. ro is of the order of the gate's impedance at the crossover, so the gate loads the
# break, and q5 raises ro as it raises the resistance that CC3's X node sees.
KNOWN = {
    "cc1": dict(gm=1e-3, r1=1e6, c1=10e-12, r2=1e3, c2=0.5e-12, ro=(10e3, 20e3), co=0.1e-12, ri=1e6, ci=0.3e-12),
    "cc2": dict(gm=1e-3, r1=1e6, c1=20e-12, r2=1e3, c2=1e-12, ro=(10e3, 40e3), co=0.1e-12, ri=1e6, ci=0.5e-12),
    "cc3": dict(gm=2e-3, r1=1e6, c1=20e-12, r2=500, c2=1e-12, ro=(20e3, 40e3), co=0.1e-12, ri=1e6, ci=0.3e-12),
    "refbuf": dict(gm=1e-3, r1=1e6, c1=5e-12, r2=500, c2=0.5e-12, ro=(5e3, 15e3), co=0.2e-12, ri=1e6, ci=0.2e-12),
    "outbuf": dict(gm=2e-3, r1=1e6, c1=20e-12, r2=1e3, c2=0.5e-12, ro=(10e3, 20e3), co=0.2e-12, ri=1e6, ci=0.3e-12),
}
PINS = {"cc1": ("x1", "xs1"), "cc2": ("x2", "xs2"), "cc3": ("x3", "xs3"), "refbuf": ("vref", "vrefs"), "outbuf": ("vout", "vouts")}
OPEN_PINS = (
    "vin1 vin2 vin3 vout vcm q5 ibias vdd vss en " + " ".join(f"tap{index}" for index in range(32))
    + " x1 xs1 x2 xs2 x3 xs3 vref vrefs vouts"
)


def known_netlist():
    lines = [
        ".param q5on=0",
        ".subckt known_loop x xs gm=1m r1=1meg c1=1p r2=1k c2=1p ro=10k co=0.1p ri=1meg ci=1p",
        "ri xs 0 {ri}", "ci xs 0 {ci}",
        "g1 n1 0 xs 0 {gm}", "r1 n1 0 {r1}", "c1 n1 0 {c1}",
        "e2 n2a 0 n1 0 1", "r2 n2a n2 {r2}", "c2 n2 0 {c2}",
        "e3 n3 0 n2 0 1", "ro n3 x {ro}", "co x 0 {co}",
        ".ends known_loop",
        f".subckt biquad_open {OPEN_PINS}",
    ]
    for name, values in KNOWN.items():
        low, high = values["ro"]
        fixed = " ".join(f"{key}={value:g}" for key, value in values.items() if key != "ro")
        lines.append(f"xl{name} {' '.join(PINS[name])} known_loop {fixed} ro={{{low:g}+{high - low:g}*q5on}}")
    lines.append(".ends biquad_open")
    return "\n".join(lines) + "\n"


def known_parts(frequency, gm, r1, c1, r2, c2, ro, co, ri, ci):
    """The amplifier's gain, and the admittances of the driving and sensing sides."""
    s = 2j * np.pi * frequency
    return gm * r1 / ((1 + s * r1 * c1) * (1 + s * r2 * c2)), 1 / ro + s * co, 1 / ri + s * ci


def known_return_ratio(frequency, **elements):
    gain, driving, sensing = known_parts(frequency, **elements)
    return gain / elements["ro"] / (driving + sensing)


def known_voltage_ratio(frequency, **elements):
    # what the series source alone reads: the gate's current comes through ro
    gain, driving, sensing = known_parts(frequency, **elements)
    return (gain / elements["ro"] + sensing) / driving


def test_known_loops_through_the_bench(tmp_path):
    deck = (ROOT / "bench" / "loops.sp").read_text()
    replaced = 0
    for pattern, replacement in ((r"^\.lib .*$", ""), (r"^\.include harness\.sp$", ".include known.sp"),
                                 (r"^\.include code\.sp$", "")):
        deck, count = re.subn(pattern, replacement, deck, flags=re.M)
        replaced += count
    assert replaced == 3
    (tmp_path / "known.sp").write_text(known_netlist())
    (tmp_path / "loops.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "loops.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]

    figures = measure_bench("loops", tmp_path)
    fine = sweep(1e4, 1e10, per_decade=2000)
    for name, values in KNOWN.items():
        for state, ro in zip(STATES, values["ro"]):
            elements = {**values, "ro": ro}
            frequency, loop = loop_gain(tmp_path, name, state)
            expected = known_return_ratio(frequency, **elements)
            # to the precision of the written numbers, down to a loop gain of 0.01
            kept = np.abs(expected) > 0.01
            assert np.max(np.abs(loop[kept] / expected[kept] - 1)) < 1e-6
            crossover, margin = phase_margin(fine, known_return_ratio(fine, **elements))
            assert 40 < margin < 75
            assert figures[f"pm_{name}_{state}_deg"] == pytest.approx(margin, abs=0.3)
            assert figures[f"fc_{name}_{state}_mhz"] == pytest.approx(crossover / 1e6, rel=0.005)
            # the gate loads the break: the series source alone overstates the margin
            _, alone = phase_margin(fine, known_voltage_ratio(fine, **elements))
            assert alone - margin > 10
