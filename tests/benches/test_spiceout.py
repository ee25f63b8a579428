import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from lib import spiceout  # noqa: E402

CASES = Path(__file__).resolve().parents[1] / "cases"


def test_values_reads_meas_and_print_lines():
    text = (CASES / "ngspice_values.txt").read_text()
    found = spiceout.values(text)
    assert found["t_cal_us"] == pytest.approx(23.41)
    assert found["idd_ma"] == pytest.approx(0.5123)
    assert found["vg_op_v"] == pytest.approx(-2.5e-3)
    # the last print wins
    assert found["f0_mhz"] == pytest.approx(1.0021)


def test_values_ignores_tables_and_words():
    found = spiceout.values("Index   time   v(out)\n0  1.0e-9  2.0\nnode = xbq.vg\n")
    assert found == {}


def test_need_fails_on_missing_value():
    with pytest.raises(spiceout.SpiceOutputError, match="q"):
        spiceout.need({"f0_mhz": 1.0}, "f0_mhz", "q")


def test_garbled_number_is_not_read():
    assert spiceout.values("f0_mhz = 1.0.2x\nq = nan\n") == {}


def test_thd_reads_last_fourier_block():
    text = (CASES / "ngspice_fourier.txt").read_text()
    assert spiceout.thd_percent(text) == pytest.approx(0.8123)
    assert 20 * math.log10(spiceout.thd_percent(text) / 100) == pytest.approx(-41.806, abs=1e-3)


def test_thd_missing_fails():
    with pytest.raises(spiceout.SpiceOutputError):
        spiceout.thd_percent("No. of Data Rows : 12\n")


def test_noise_groups_root_sum_square():
    text = (CASES / "ngspice_noise.txt").read_text()
    terms = spiceout.noise_terms(text)
    groups = spiceout.group_noise(terms, {"resistors": r"xr[12][ab]", "conveyor1": r"xdx1\."})
    # xr1a counts by its parts (1 and 2.8 nV), never by its own line (3 nV); xr2b has no parts
    assert groups["resistors"] == pytest.approx(math.sqrt(1e-18 + 2.8e-9 ** 2 + 4e-9 ** 2))
    # the flicker line printed twice adds in power
    assert groups["conveyor1"] == pytest.approx(math.hypot(2e-9, 1.5e-9))
    assert groups["other"] == pytest.approx(1e-9)
    assert groups["total"] == pytest.approx(6e-9)


def test_noise_group_order_decides_overlap():
    terms = {"xcore.xdx1.xr1a": 3e-9, "total": 3e-9}
    first = spiceout.group_noise(terms, {"a": r"xdx1", "b": r"xr1a"})
    second = spiceout.group_noise(terms, {"b": r"xr1a", "a": r"xdx1"})
    assert first["a"] == pytest.approx(3e-9) and first["b"] == 0
    assert second["b"] == pytest.approx(3e-9) and second["a"] == 0


def test_noise_without_total_fails():
    with pytest.raises(spiceout.SpiceOutputError):
        spiceout.noise_terms("onoise_xr1 = 1e-9\n")


def test_harmonics_read_from_the_table():
    # ngspice's output for 10 uA at 200 kHz with 1 % at 400 kHz and 0.3 % at 600 kHz
    found = spiceout.harmonics((CASES / "ngspice_harmonics.txt").read_text())
    assert 20 * math.log10(found[2]) == pytest.approx(-40.0, abs=0.01)
    assert 20 * math.log10(found[3]) == pytest.approx(-50.46, abs=0.01)


def test_harmonics_of_the_last_analysis_count():
    table = (CASES / "ngspice_harmonics.txt").read_text()
    second = table.replace("0.00999998", "0.0005").replace("0.00299999", "0.02")
    found = spiceout.harmonics(table + "\n" + second)
    assert found[2] == pytest.approx(0.0005) and found[3] == pytest.approx(0.02)
    found = spiceout.harmonics(second + "\n" + table)
    assert found[2] == pytest.approx(0.00999998) and found[3] == pytest.approx(0.00299999)


def test_harmonics_missing_or_cut_fail():
    with pytest.raises(spiceout.SpiceOutputError):
        spiceout.harmonics("No. of Data Rows : 12\n")
    table = (CASES / "ngspice_harmonics.txt").read_text()
    cut = "\n".join(line for line in table.splitlines() if not line.startswith(" 3 "))
    with pytest.raises(spiceout.SpiceOutputError):
        spiceout.harmonics(cut)


def test_noise_rppd_parts_with_spaces_replace_the_device_line():
    # the device line of an rppd is not the sum of its parts, as for the mos models
    text = ("onoise_total = 5.000000e-09\n"
            "onoise_total_n.xbq.xcore.xdx1.xrnoxp.nr1 = 6.000000e-09\n"
            "onoise_total_n.xbq.xcore.xdx1.xrnoxp.nr1_body thermal noise = 3.000000e-09\n"
            "onoise_total_n.xbq.xcore.xdx1.xrnoxp.nr1_body 1/f noise = 4.000000e-09\n"
            "onoise_total_n.xbq.xcore.xdx1.xrnoxp.nr1_end 1 resistance thermal noise = 0.000000e+00\n")
    terms = spiceout.noise_terms(text)
    assert "n.xbq.xcore.xdx1.xrnoxp.nr1" not in terms
    groups = spiceout.group_noise(terms, {"conveyor1": r"xdx1\."})
    assert groups["conveyor1"] == pytest.approx(5e-9)
