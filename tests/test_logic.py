import shutil
import subprocess

import numpy as np
import pytest

from biquad import MeasureError, logic
from tests.responses import biquad, table

TONES = logic.TONE_GRID_HZ * np.array([1, 2, 3, 4, 6, 8, 10, 12, 14, 16, 18, 20, 22, 24, 26, 28, 32, 36, 40, 50, 60])
STEP = 2e-9

FINISH_REPORT = """
==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max 57.49

==========================================================================
finish report_checks -path_delay min
--------------------------------------------------------------------------
Startpoint: trim[1] (input port clocked by trim_clock)
                                  0.53   slack (MET)

==========================================================================
finish report_checks -path_delay max
--------------------------------------------------------------------------
Startpoint: trim[4] (input port clocked by trim_clock)
                                 57.49   slack (MET)
"""

CELL_USAGE = """Cell type report:                       Count       Area
  Fill cell                               283    1746.68
  Tap cell                                 30      37.54
  Timing Repair Buffer                     38     380.36
  Multi-Input combinational cell           44     222.71
  Total                                   395    2387.29
Report metrics stage 6, finish...
"""


def tones_run(path, f0, q, gain=-1.0):
    """A linearized transient of the tones through a lowpass, as the mixed-signal deck writes it."""
    time = np.arange(int(round(30e-6 / STEP)) + 1) * STEP
    h = biquad(TONES, f0, q, "lp", gain=gain, pole=30e6)
    phases = np.pi * (TONES / logic.TONE_GRID_HZ) ** 2 / 60
    drive = 0.9 + sum(2e-3 * np.sin(2 * np.pi * f * time + p) for f, p in zip(TONES, phases))
    output = 0.9 + sum(
        2e-3 * abs(g) * np.sin(2 * np.pi * f * time + p + np.angle(g)) for f, p, g in zip(TONES, phases, h)
    )
    path.write_text(table(["time", "v(vout)", "v(vin1)"], [time, output, drive]))
    return path


# testbench

def test_testbench_passes_on_the_decoder(tmp_path):
    figures = logic.simulate(tmp_path)
    assert figures["failures"] == 0
    assert figures["checks"] > 100


def test_testbench_catches_the_planted_fault(tmp_path):
    (tmp_path / "rtl").mkdir()
    shutil.copy(logic.SOURCES[0], tmp_path / "rtl")
    patch = logic.ROOT / "tests" / "faults" / "trim_decoder_bit_inverted.patch"
    subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(patch)], check=True)
    figures = logic.simulate(tmp_path / "sim", [tmp_path / "rtl" / "trim_ctrl.sv", logic.SOURCES[1]])
    assert figures["failures"] > 0


def test_missing_failures_line_is_an_error(tmp_path):
    with pytest.raises(MeasureError, match="failures"):
        logic.one_match(r"^failures = (\d+)$", "checks = 189\n", "vvp.log")


# flow reports

def test_slacks_from_the_finish_report():
    worst = logic.section(FINISH_REPORT, "finish report_worst_slack", "6_finish.rpt")
    assert "57.49" in worst
    hold = logic.section(FINISH_REPORT, "finish report_checks -path_delay min", "6_finish.rpt")
    assert logic.path_slack(hold, "6_finish.rpt") == pytest.approx(0.53)


def test_missing_section_is_an_error():
    with pytest.raises(MeasureError, match="0 sections"):
        logic.section(FINISH_REPORT, "finish report_tns", "6_finish.rpt")


def test_unconstrained_path_is_an_error():
    with pytest.raises(MeasureError, match="no constrained path"):
        logic.path_slack("No paths found.\n", "6_finish.rpt")


def test_cell_count_leaves_out_fill_and_taps(tmp_path):
    log = tmp_path / "6_report.log"
    log.write_text(CELL_USAGE)
    counts = logic.cell_counts(log)
    assert counts["Total"] - counts["Fill cell"] - counts["Tap cell"] == 82


def test_cell_rows_must_add_up(tmp_path):
    log = tmp_path / "6_report.log"
    log.write_text(CELL_USAGE.replace("395", "396"))
    with pytest.raises(MeasureError, match="add up"):
        logic.cell_counts(log)


def test_drc_database_must_name_the_design(tmp_path):
    database = tmp_path / "6_drc.lyrdb"
    database.write_text("<report-database><top-cell>gcd</top-cell><items/></report-database>")
    with pytest.raises(MeasureError, match="not a KLayout report"):
        logic.drc_items(database)
    database.write_text(
        "<report-database><top-cell>trim_ctrl</top-cell><items><item/><item/></items></report-database>"
    )
    assert logic.drc_items(database) == 2


def test_fast_liberty_supply_from_its_name():
    assert logic.liberty_volts("sky130_fd_sc_hd__ff_n40C_1v95") == pytest.approx(1.95)


# mixed-signal lowpass

def test_tones_give_f0_and_q(tmp_path):
    tones_run(tmp_path / "lp_code.txt", 1.2e6, 0.73)
    figures = logic.cosim_figures(tmp_path)
    assert figures["f0_mhz"] == pytest.approx(1.2, rel=0.002)
    assert figures["q"] == pytest.approx(0.73, rel=0.002)
    assert figures["tones"] == len(TONES)


def test_too_few_tones_is_an_error(tmp_path):
    time = np.arange(int(round(30e-6 / STEP)) + 1) * STEP
    drive = 0.9 + 2e-3 * np.sin(2 * np.pi * 1e6 * time)
    (tmp_path / "lp_code.txt").write_text(table(["time", "v(vout)", "v(vin1)"], [time, drive, drive]))
    with pytest.raises(MeasureError, match="1 tones"):
        logic.cosim_figures(tmp_path)


def test_uneven_steps_are_an_error(tmp_path):
    time = np.concatenate([np.arange(100) * STEP, 100 * STEP + np.arange(100) * 2 * STEP])
    (tmp_path / "lp_code.txt").write_text(table(["time", "v(vout)", "v(vin1)"], [time, time, time]))
    with pytest.raises(MeasureError, match="not uniform"):
        logic.cosim_figures(tmp_path)
