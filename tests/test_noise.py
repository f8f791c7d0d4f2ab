import pytest

from biquad import MeasureError
from biquad.measure import noise_shares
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
