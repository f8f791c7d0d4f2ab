import pytest

from biquad import MeasureError
from biquad.measure import class_of, noise_shares
from biquad.post import measure_bench

# three devices of 3, 4 and 12 uV make 13 uV in all
PARTS = """\
onoise_total = 1.300000e-05
onoise_total.m.xdut.xfilter.xcc1.xsz.msky130_fd_pr__nfet_01v8 = 3.000000e-06
onoise_total.m.xdut.xfilter.xcc1.xsz.msky130_fd_pr__nfet_01v8.1overf = 2.900000e-06
onoise_total.m.xdut.xfilter.xcc1.xsz.msky130_fd_pr__nfet_01v8.id = 7.681146e-07
onoise_total_r.xdut.xfilter.xr1a.rbody = 4.000000e-06
onoise_total_r.xdut.xfilter.xr1a.rbody_thermal = 4.000000e-06
onoise_total_r.rs1 = 1.200000e-05
inoise_total = 1.300000e-05
"""


def test_shares_by_block():
    total, shares = noise_shares(PARTS)
    assert total == pytest.approx(13e-6)
    assert shares == pytest.approx({"cc1": 3e-6, "top": 4e-6, "bench": 12e-6})


def test_missing_device_fails():
    with pytest.raises(MeasureError, match="add up"):
        noise_shares(PARTS.replace("onoise_total_r.rs1 = 1.200000e-05\n", ""))


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        noise_shares(PARTS.replace("= 4.000000e-06\nonoise_total_r.xdut.xfilter.xr1a.rbody_thermal", "= 4.0000x0e-06\nonoise_total_r.xdut.xfilter.xr1a.rbody_thermal"))


def test_rootless_device_gets_no_share():
    # a native switch whose negative noise power ngspice prints as nan, beside the three devices
    text = PARTS.replace(
        "inoise_total =",
        "onoise_total.m.xdut.xfilter.xpass.xt16.xs1.msky130_fd_pr__nfet_03v3_nvt = -nan\n"
        "onoise_total.m.xdut.xfilter.xpass.xt16.xs1.msky130_fd_pr__nfet_03v3_nvt.id = -nan\n"
        "inoise_total =",
    )
    rootless = []
    total, shares = noise_shares(text, rootless=rootless)
    assert shares == pytest.approx({"cc1": 3e-6, "top": 4e-6, "bench": 12e-6})
    assert rootless == ["m.xdut.xfilter.xpass.xt16.xs1.msky130_fd_pr__nfet_03v3_nvt"]


def test_rootless_total_fails():
    with pytest.raises(MeasureError, match="unreadable"):
        noise_shares(PARTS.replace("onoise_total = 1.300000e-05", "onoise_total = -nan"))


def test_rootless_device_with_a_large_share_fails():
    # the nan device takes the 12 uV of the bench resistor, so the others no longer add up
    with pytest.raises(MeasureError, match="add up"):
        noise_shares(PARTS.replace("onoise_total_r.rs1 = 1.200000e-05", "onoise_total_r.rs1 = nan"))


def test_missing_total_fails():
    with pytest.raises(MeasureError, match="onoise_total"):
        noise_shares(PARTS.replace("onoise_total = 1.300000e-05\n", ""))


def test_bench(tmp_path):
    (tmp_path / "noise_parts.txt").write_text(PARTS)
    figures = measure_bench("noise", tmp_path)
    assert figures["share_cc1_uvrms"] == pytest.approx(3.0)
    assert figures["share_bench_uvrms"] == pytest.approx(12.0)
    with pytest.raises(MeasureError, match="noise_parts.txt"):
        measure_bench("noise", tmp_path / "missing")


# a sink and a tail of cc1, a mirror device of cc2 in the core, a core resistor: 3, 4, 12 and 5 uV
CLASSED = """\
onoise_total = 1.4e-05
onoise_total.m.xdut.xfilter.xcc1.xsz.msky130_fd_pr__nfet_01v8_lvt = 3.0e-06
onoise_total.m.xdut.xfilter.xcc1.xta1.msky130_fd_pr__nfet_01v8 = 4.0e-06
onoise_total.m.xdut.xfilter.xcore.xcc2.xma.msky130_fd_pr__pfet_01v8_lvt = 12.0e-06
onoise_total_r.xdut.xfilter.xcore.xr4a.rbody = 5.0e-06
"""


def test_shares_by_device_class():
    total, shares = noise_shares(CLASSED, group=class_of)
    assert total == pytest.approx(14e-6)
    assert shares == pytest.approx({"sinks": 3e-6, "tails": 4e-6, "mirrors": 12e-6, "passives_and_switch": 5e-6})
    total, blocks = noise_shares(CLASSED)
    assert blocks == pytest.approx({"cc1": 5e-6, "core": 13e-6})


def test_extracted_devices_form_their_own_class():
    text = CLASSED.replace("xcc1.xsz.msky130_fd_pr__nfet_01v8_lvt", "xcc1.x17.msky130_fd_pr__nfet_01v8_lvt")
    text = text.replace("xcore.xcc2.xma.", "xcore.x203.")
    total, shares = noise_shares(text, group=class_of)
    assert shares == pytest.approx({"extracted": 12.3693e-6, "tails": 4e-6, "passives_and_switch": 5e-6}, rel=1e-4)


def test_unknown_conveyor_device_fails():
    with pytest.raises(MeasureError, match="no class"):
        noise_shares(CLASSED.replace("xcc1.xsz", "xcc1.xnew"), group=class_of)
