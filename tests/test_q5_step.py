import numpy as np
import pytest

from biquad import MeasureError
from biquad.post import main, measure_bench
from tests.responses import table

STEP = 10e-9
EDGES = (2.5e-6, 8.5e-6)
STOP = 14.5e-6
SUPPLY = 1.8
REST = 0.9


def record(first_high=False, responses=((-0.03, 0.3e-6, 0.4e-3), (0.012, 0.5e-6, 0.0)), stop=STOP):
    """A q5 record with two 10 ns edges, after each of which vout jumps and decays to a new offset."""
    time = np.arange(int(round(stop / STEP)) + 1) * STEP
    level = np.zeros_like(time)
    for edge in EDGES:
        level = np.abs(level - np.clip((time - edge) / 10e-9, 0, 1))
    q5 = SUPPLY * (1 - level if first_high else level)

    vout = np.full_like(time, REST)
    rest = REST
    for edge, (glitch, constant, offset) in zip(EDGES, responses):
        start = edge + 10e-9
        after = time >= start - STEP / 2
        peak = rest + glitch
        vout[after] = rest + offset + (peak - rest - offset) * np.exp(-(time[after] - start) / constant)
        rest += offset
    return time, vout, q5


def settling(glitch, constant, offset):
    # measured from the mid-swing crossing, 5 ns before the decay starts
    return 5e-3 + constant * 1e6 * np.log(abs(glitch - offset) / 1e-3)


def write(folder, time, vout, q5):
    (folder / "q5_step.txt").write_text(table(["time", "v(vout)", "v(q5)"], [time, vout, q5]))
    return folder


@pytest.mark.parametrize("first_high", [False, True])
def test_known_steps(tmp_path, first_high):
    write(tmp_path, *record(first_high))
    figures = measure_bench("q5_step", tmp_path)
    first, second = ("q5lo", "q5hi") if first_high else ("q5hi", "q5lo")
    assert figures[f"glitch_{first}_mv"] == pytest.approx(30, abs=0.01)
    assert figures[f"glitch_{second}_mv"] == pytest.approx(12, abs=0.01)
    assert figures[f"settle_{first}_us"] == pytest.approx(settling(-0.03, 0.3e-6, 0.4e-3), abs=0.002)
    assert figures[f"settle_{second}_us"] == pytest.approx(settling(0.012, 0.5e-6, 0.0), abs=0.002)
    assert figures["glitch_mv"] == pytest.approx(30, abs=0.01)
    assert figures["settle_us"] == pytest.approx(settling(0.012, 0.5e-6, 0.0), abs=0.002)


def test_step_inside_the_band(tmp_path):
    write(tmp_path, *record(responses=((0.6e-3, 0.2e-6, 0.0), (-0.8e-3, 0.2e-6, 0.0))))
    figures = measure_bench("q5_step", tmp_path)
    assert figures["glitch_mv"] == pytest.approx(0.8, abs=0.01)
    assert figures["settle_us"] == 0


def test_ringing_that_never_settles(tmp_path):
    time, vout, q5 = record()
    ringing = time > EDGES[1]
    vout[ringing] += 3e-3 * np.sin(2 * np.pi * 1e6 * (time[ringing] - EDGES[1]))
    write(tmp_path, time, vout, q5)
    with pytest.raises(MeasureError, match="never settles"):
        measure_bench("q5_step", tmp_path)


def test_drift_before_the_first_edge(tmp_path):
    time, vout, q5 = record()
    vout += np.where(time < EDGES[0], 5e-3 * time / EDGES[0], 5e-3)
    write(tmp_path, time, vout, q5)
    with pytest.raises(MeasureError, match="not at rest"):
        measure_bench("q5_step", tmp_path)


@pytest.mark.parametrize("stop, message", [(6e-6, "one rising and one falling"), (11e-6, "after the edge")])
def test_short_record_fails(tmp_path, stop, message):
    write(tmp_path, *record(stop=stop))
    with pytest.raises(MeasureError, match=message):
        measure_bench("q5_step", tmp_path)


def test_late_start_fails(tmp_path):
    time, vout, q5 = record()
    keep = time >= 1e-6
    write(tmp_path, time[keep], vout[keep], q5[keep])
    with pytest.raises(MeasureError, match="record starts"):
        measure_bench("q5_step", tmp_path)


def test_quiet_q5_fails(tmp_path):
    time, vout, q5 = record()
    write(tmp_path, time, vout, 0.1 * q5)
    with pytest.raises(MeasureError, match="swings"):
        measure_bench("q5_step", tmp_path)


@pytest.mark.parametrize("damage", ["cut", "text", "nan"])
def test_damaged_file_prints_nothing(tmp_path, capsys, damage):
    text = table(["time", "v(vout)", "v(q5)"], record())
    lines = text.split("\n")
    if damage == "cut":
        text = text[:-20]
    else:
        fields = lines[400].split()
        fields[1] = "9.0O123e-01" if damage == "text" else "-nan"
        lines[400] = " ".join(fields)
        text = "\n".join(lines)
    (tmp_path / "q5_step.txt").write_text(text)
    assert main(["q5_step", "--dir", str(tmp_path)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "q5_step.txt" in output.err
