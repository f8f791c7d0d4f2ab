import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from biquad import MeasureError
from biquad.post import main
from biquad.wrdata import read_ac, read_transient
from tests.cases import make_cases
from tests.responses import biquad, sweep, write_ac

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def post(*arguments, env=None):
    return subprocess.run(
        [sys.executable, "-m", "biquad.post", *arguments],
        cwd=ROOT,
        capture_output=True,
        text=True,
        env=env,
        timeout=60,
    )


def test_cases_match_their_script(tmp_path):
    make_cases.main(tmp_path)
    for name in make_cases.cases():
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


def test_undamaged_file_passes(tmp_path):
    (tmp_path / "lp.txt").write_text(make_cases.intact())
    result = post("lp", "--dir", str(tmp_path))
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["f0_mhz", "q", "gain_db", "held"]


def test_run_folder_from_environment(tmp_path):
    frequency = sweep(1e3, 100e6)
    write_ac(tmp_path / "lp.txt", frequency, biquad(frequency, 1e6, 0.7071, "lp", gain=-1.0, pole=30e6))
    result = post("lp", env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["f0_mhz"]) == pytest.approx(1.0, rel=0.005)
    assert figures["held"] == "1"


@pytest.mark.parametrize("case", sorted(make_cases.cases()))
def test_damaged_file_fails(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "lp.txt")
    result = post("lp", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "lp.txt" in result.stderr


@pytest.mark.parametrize("bench", ["lp", "bp", "notch", "thd", "modes", "loops"])
def test_missing_file_fails(tmp_path, capsys, bench):
    assert main([bench, "--dir", str(tmp_path)]) != 0
    output = capsys.readouterr()
    assert output.out == ""
    assert "missing" in output.err


def test_one_missing_of_several_fails(tmp_path):
    frequency = sweep(1e3, 100e6)
    for state in ("q5lo", "q5hi"):
        write_ac(tmp_path / f"lp_{state}.txt", frequency, biquad(frequency, 1e6, 0.7071, "lp"))
        write_ac(tmp_path / f"notch_{state}.txt", frequency, biquad(frequency, 1e6, 0.7071, "notch", zero_q=50))
    write_ac(tmp_path / "bp_q5hi.txt", frequency, biquad(frequency, 1e6, 0.7071, "bp"))
    assert post("notch", "--dir", str(tmp_path)).returncode == 0
    (tmp_path / "notch_q5hi.txt").unlink()
    result = post("notch", "--dir", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""


def test_no_run_folder_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = post("lp", env=env)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize(
    "text, message",
    [
        ("", "mid-line"),
        (" frequency v(vout) v(vout) v(src) v(src)\n", "0 points"),
        (" time v(vout) v(vout) v(src) v(src)\n 1 2 3 4 5\n 2 2 3 4 5\n", "expected frequency"),
        (" frequency v(vout) v(src) v(src) v(src)\n 1 2 3 4 5\n 2 2 3 4 5\n", "two complex"),
        (" frequency a a b b\n 1 2 3 4 5\n\n 2 2 3 4 5\n", "line 3 has 0 fields"),
        (" frequency a a b b\n 2 2 3 4 5\n 1 2 3 4 5\n", "not strictly increasing"),
        (" frequency a a b b\n 1 2 3 4 5\n 2 1_0 3 4 5\n", "not a number"),
        (" frequency a a b b\n 1 2 3 4 5\n 2 1e999 3 4 5\n", "out of range"),
    ],
)
def test_reader_rejects(tmp_path, text, message):
    path = tmp_path / "x.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_ac(path)


def test_reader_rejects_binary(tmp_path):
    path = tmp_path / "thd.txt"
    path.write_bytes(b" time v(vout)\n 0 \xff\n")
    with pytest.raises(MeasureError, match="unreadable"):
        read_transient(path)
