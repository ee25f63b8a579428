import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import calibrate  # noqa: E402
from lib import run, spiceout  # noqa: E402


def test_code_reads_lsb_first():
    # 29 = 011101, least significant bit first
    assert calibrate.code_from_levels([1.2, 0.0, 1.2, 1.2, 1.2, 0.0], 1.2) == 29
    assert calibrate.code_from_levels([0.0, 1.2, 0.0, 0.0, 0.0, 1.2], 1.2) == 34


def test_code_takes_a_level_near_either_rail():
    assert calibrate.code_from_levels([0.05, 1.15, 0, 0, 0, 0], 1.2) == 2


def test_code_refuses_a_level_between_rails():
    with pytest.raises(spiceout.SpiceOutputError, match="bit 3"):
        calibrate.code_from_levels([0, 0, 0, 0.6, 0, 0], 1.2)


def test_cpu_time_is_read():
    assert run.cpu_seconds("Total analysis time (seconds) = 535.9\n") == pytest.approx(535.9)


def test_cpu_time_missing_fails():
    with pytest.raises(spiceout.SpiceOutputError):
        run.cpu_seconds("Total elapsed time = n/a\n")


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(run.SimulationError, match="SIGNOFF_HEADER"):
        run.environment()


def test_ngspice_error_fails_the_run(tmp_path):
    deck = "garbled deck\nv1 a 0 1\nr1 a 0 nonsense_value\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(run.SimulationError):
        run.ngspice(deck, tmp_path, "garbled", minutes=1)


def test_ngspice_clean_run_returns_its_log(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    assert spiceout.values(run.ngspice(deck, tmp_path, "divider", minutes=1))["vb"] == pytest.approx(0.75)
