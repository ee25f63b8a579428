import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import calibrate  # noqa: E402
from lib import decks  # noqa: E402


def test_slope_of_a_straight_line():
    # 1.02 MHz at 0 pF falling 0.01 MHz a pF: -1 % of 1.00 MHz per pF
    assert calibrate.slope_pct_per_pf({0: 1.02, 2: 1.00, 4: 0.98}, 1.00) == pytest.approx(-1.0)


def test_slope_is_least_squares_and_ignores_the_order():
    # the middle point 0.03 above the line moves the mean, never the slope
    scattered = {4: 0.98, 0: 1.02, 2: 1.03}
    assert calibrate.slope_pct_per_pf(scattered, 1.00) == pytest.approx(-1.0)
    assert calibrate.slope_pct_per_pf({0: 1.0, 1: 1.0, 4: 1.06}, 1.0) == pytest.approx(100 * 1.26 / 78)


@pytest.mark.parametrize("values, reference", [({2: 1.0}, 1.0), ({0: 1.0, 2: 0.9}, 0.0), ({0: 1.0, 2: 0.9}, float("nan"))])
def test_slope_without_two_points_or_a_reference_fails(values, reference):
    with pytest.raises(ValueError):
        calibrate.slope_pct_per_pf(values, reference)


def test_source_cap_calibrates_once_and_measures_each_capacitance(monkeypatch):
    calibrations, runs = [], []

    def calibrate_once(env, vdd, vddd):
        calibrations.append(env["SIGNOFF_CORNER"])
        return {"code": 27, "tran_iterations": 73000, "tran_retried": 0, "start": (["transient end"], 27)}

    def measure_ac(env, vdd, vddd, codes, name, start=None, gains=(), source_cap=decks.SOURCE_CAP):
        runs.append((tuple(codes), name, start, tuple(gains), source_cap))
        picofarads = round(source_cap * 1e12)
        return {27: {"f0_mhz": 1.01 - 0.005 * picofarads, "q": 1.0 + 0.01 * picofarads, "lp_gain_db": -0.01,
                     "bp_peak_db": -0.3 - 0.15 * picofarads, "hp_gain_db": -0.8 - 0.15 * picofarads}}

    monkeypatch.setattr(calibrate, "calibrate", calibrate_once)
    monkeypatch.setattr(calibrate, "measure_ac", measure_ac)
    figures, table = calibrate.run_source_cap({"SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": ""}, 3.3, 1.2)
    assert calibrations == ["tt"]
    assert [(codes, start, gains) for codes, _, start, gains, _ in runs] == [((27,), (["transient end"], 27), (27,))] * 3
    assert [source_cap for *_, source_cap in runs] == pytest.approx([0, 2e-12, 4e-12])
    assert len({name for _, name, *_ in runs}) == 3
    assert figures["code"] == 27 and figures["tran_iterations"] == 73000
    assert figures["f0_mhz_0p"] == pytest.approx(1.01) and figures["f0_mhz_4p"] == pytest.approx(0.99)
    assert figures["q_2p"] == pytest.approx(1.02) and figures["bp_peak_db_4p"] == pytest.approx(-0.9)
    assert figures["f0_slope_pct_per_pf"] == pytest.approx(-0.5) and figures["q_slope_pct_per_pf"] == pytest.approx(1 / 1.02)
    lines = table.splitlines()
    assert "code 27" in lines[0]
    assert [line.split()[:3] for line in lines if line[:1].isdigit()] == [["0", "1.0100", "1.0000"], ["2", "1.0000", "1.0200"],
                                                                         ["4", "0.9900", "1.0400"]]
    # signoff reads every line that starts 'name =' as a figure
    assert not [line for line in lines if re.match(r"\s*[A-Za-z_][\w.]*\s*=", line)]
