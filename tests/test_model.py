import numpy as np
import pytest

from biquad import MeasureError
from biquad import model
from tests.responses import sweep, table

TRUE = model.Conveyor(
    a1=0.995, a2=0.985, a3=1.004, beta=0.97, rx=180.0, lx=45e-6, cx=95e-15,
    go=35e-9, cz=57e-15, fp=33e6, cy1=17e-15, cy2=16e-15, cy3=12e-15,
)
LOAD = 11.5e3
FREQUENCY = sweep(1e3, 10e6, 20)


def port(conveyor, frequency, drive=1.0, far=0.0, load=LOAD):
    """x voltage and port current, and z current, of the model into a load returned to far."""
    omega = 2 * np.pi * frequency
    source = drive / (1 + 1j * frequency / conveyor.fp)
    impedance = conveyor.rx + 1j * omega * conveyor.lx
    wall = 1j * omega * conveyor.cx
    vx = (source + impedance * far / load) / (1 + impedance * (wall + 1 / load))
    ix = (vx - far) / load
    return vx, ix, conveyor.beta * (ix + wall * vx)


def test_current_gain_and_x_capacitance():
    vx, ix, iz = port(TRUE, FREQUENCY, drive=TRUE.a1)
    beta = model.current_gain(FREQUENCY, ix, iz)
    assert beta == pytest.approx(TRUE.beta, rel=1e-6)
    assert model.x_capacitance(FREQUENCY, vx, ix, iz, beta) == pytest.approx(TRUE.cx, rel=1e-4)


def test_x_impedance():
    vx, ix, _ = port(TRUE, FREQUENCY, drive=0.0, far=1.0)
    rx, lx = model.x_impedance(FREQUENCY, vx, ix, TRUE.cx)
    assert rx == pytest.approx(TRUE.rx, rel=1e-6)
    assert lx == pytest.approx(TRUE.lx, rel=1e-4)


def test_x_impedance_rejects_a_negative_resistance():
    vx, ix, _ = port(TRUE, FREQUENCY, drive=0.0, far=1.0)
    with pytest.raises(MeasureError, match="not positive"):
        model.x_impedance(FREQUENCY, -vx, ix, TRUE.cx)


@pytest.mark.parametrize("gain", [TRUE.a1, -TRUE.a2, TRUE.a3])
def test_tracking_gain_keeps_its_sign(gain):
    vx, ix, _ = port(TRUE, FREQUENCY, drive=gain)
    assert model.tracking_gain(FREQUENCY, vx, ix, TRUE.rx) == pytest.approx(gain, rel=1e-6)


def test_follower_pole():
    vx, ix, _ = port(TRUE, FREQUENCY, drive=TRUE.a1)
    fp = model.follower_pole(FREQUENCY, vx, ix, TRUE.rx, TRUE.lx, TRUE.cx, TRUE.a1)
    assert fp == pytest.approx(TRUE.fp, rel=1e-3)


def test_follower_pole_rejects_a_lead():
    vx, ix, _ = port(TRUE, FREQUENCY, drive=TRUE.a1)
    with pytest.raises(MeasureError, match="leads"):
        model.follower_pole(FREQUENCY, vx.conj(), ix.conj(), TRUE.rx, 0.0, 0.0, TRUE.a1)


def test_z_admittance():
    iz = -(TRUE.go + 2j * np.pi * FREQUENCY * TRUE.cz)
    go, cz = model.z_admittance(FREQUENCY, iz)
    assert go == pytest.approx(TRUE.go, rel=1e-6)
    assert cz == pytest.approx(TRUE.cz, rel=1e-6)


def test_input_capacitance():
    iy = 2j * np.pi * FREQUENCY * TRUE.cy2
    assert model.input_capacitance(FREQUENCY, iy) == pytest.approx(TRUE.cy2, rel=1e-6)


def test_pole_band_must_be_swept():
    short = FREQUENCY[FREQUENCY <= 1e6]
    vx, ix, _ = port(TRUE, short, drive=TRUE.a1)
    with pytest.raises(MeasureError):
        model.follower_pole(short, vx, ix, TRUE.rx, TRUE.lx, TRUE.cx, TRUE.a1)


def write_sweeps(folder, conveyors):
    """The five files of the characterisation deck, from the model itself."""
    omega = 2 * np.pi * FREQUENCY
    for sweep_name in model.SWEEPS:
        header, columns = ["frequency"], [FREQUENCY]
        for index, conveyor in enumerate(conveyors, start=1):
            drive = {"y1": conveyor.a1, "y2": -conveyor.a2, "y3": conveyor.a3}.get(sweep_name, 0.0)
            vx, ix, iz = port(conveyor, FREQUENCY, drive=drive, far=1.0 if sweep_name == "ret" else 0.0)
            if sweep_name == "z":
                iz = -(conveyor.go + 1j * omega * conveyor.cz)
            capacitance = {"y2": conveyor.cy2, "y3": conveyor.cy3}.get(sweep_name, conveyor.cy1)
            iy = 1j * omega * capacitance
            for quantity, values in (("v(x)", vx), ("i(vl)", ix), ("i(vz)", iz), ("i(vy)", iy)):
                name = quantity.replace("(", "").replace(")", "") + str(index)
                header += [name, name]
                columns += [values.real, values.imag]
        (folder / f"conveyors_{sweep_name}.txt").write_text(table(header, columns))


def test_fit_conveyors_recovers_each_instance(tmp_path):
    others = [
        TRUE,
        model.Conveyor(**{**vars(TRUE), "beta": 0.5, "fp": 15e6}),
        model.Conveyor(**{**vars(TRUE), "a2": 2 * TRUE.a2, "rx": 2 * TRUE.rx}),
        model.Conveyor(**{**vars(TRUE), "cz": 2 * TRUE.cz, "go": -TRUE.go}),
    ]
    write_sweeps(tmp_path, others)
    fitted = model.fit_conveyors(tmp_path)
    for name, conveyor in zip(model.CONVEYORS, others):
        for key, value in vars(conveyor).items():
            assert getattr(fitted[name], key) == pytest.approx(value, rel=2e-3, abs=1e-18), (name, key)


def test_fit_conveyors_names_a_missing_file(tmp_path):
    write_sweeps(tmp_path, [TRUE] * len(model.CONVEYORS))
    (tmp_path / "conveyors_ret.txt").unlink()
    with pytest.raises(MeasureError, match="conveyors_ret.txt: missing"):
        model.fit_conveyors(tmp_path)


def test_swap_cells_needs_each_instance_once():
    lines = ["xcc1 a b c ddcc", "xcc3 a b c ddcc", "r1 a b 1k"]
    assert model.swap_cells(lines, {"xcc1": "cc1_model"})[0] == "xcc1 a b c cc1_model"
    with pytest.raises(MeasureError, match="xcc2 found 0 times"):
        model.swap_cells(lines, {"xcc2": "cc2_model"})
    with pytest.raises(MeasureError, match="found 2 times"):
        model.swap_cells(lines + lines[:1], {"xcc1": "cc1_model"})


def test_compose_drops_listed_cells_and_ends_with_the_corner(tmp_path):
    (tmp_path / "cell.sp").write_text(".subckt amp a b\nr1 a b 1k\n.ends amp\n.subckt keep a\n.ends keep\n")
    (tmp_path / "deck.sp").write_text(
        "title\n.lib models tt\n.include cell.sp\n.param vdd=1.8\n.control\nop\n.endc\n.end\n"
    )
    (tmp_path / "header.spice").write_text("* slow\n.temp -40\n.param vdd=1.62\n")
    lines = model.compose(tmp_path / "deck.sp", tmp_path / "header.spice", "cells.spice", {"amp"}, osdi="cc.osdi")
    assert lines[0] == "title"
    assert not any(line.startswith((".lib", ".subckt amp")) for line in lines)
    assert ".subckt keep a" in lines
    assert lines[lines.index(".control") + 1] == "pre_osdi cc.osdi"
    assert lines[-2:] == [".param vdd=1.62", ".end"]
