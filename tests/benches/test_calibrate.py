import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import calibrate  # noqa: E402
from lib import decks, run, spiceout  # noqa: E402


def test_code_reads_lsb_first():
    # 29 = 011101, least significant bit first
    assert calibrate.code_from_levels([1.2, 0.0, 1.2, 1.2, 1.2, 0.0], 1.2) == 29
    assert calibrate.code_from_levels([0.0, 1.2, 0.0, 0.0, 0.0, 1.2], 1.2) == 34


def test_code_takes_a_level_near_either_rail():
    assert calibrate.code_from_levels([0.05, 1.15, 0, 0, 0, 0], 1.2) == 2


def test_code_refuses_a_level_between_rails():
    with pytest.raises(spiceout.SpiceOutputError, match="bit 3"):
        calibrate.code_from_levels([0, 0, 0, 0.6, 0, 0], 1.2)


def test_transient_iterations_are_read():
    text = (Path(__file__).resolve().parents[1] / "cases" / "ngspice_harmonics.txt").read_text()
    assert run.transient_iterations(text) == 10014


def test_transient_iterations_missing_or_garbled_fail():
    with pytest.raises(spiceout.SpiceOutputError):
        run.transient_iterations("Total analysis time (seconds) = 535.9\nTransient iterations for the last time point = 0\n")
    with pytest.raises(spiceout.SpiceOutputError):
        run.transient_iterations("Transient iterations = many\n")


def test_nodesets_keep_the_ip_nodes_and_its_driven_pins():
    ic = """* Intermediate Transient Solution
.ic v(vdd) = 3.3
.ic v(clk0) = 1.2
.ic v(vref) = 1.20806
.ic v(xbq.vg) = 2.58621
.ic v(xbq.xcore.xdx2.kap) = -1.5e-03
.ic v(xbq.xcore.m1 = 1.2
"""
    assert decks.nodesets(ic) == [".nodeset v(vref)=1.20806", ".nodeset v(xbq.vg)=2.58621",
                                  ".nodeset v(xbq.xcore.xdx2.kap)=-1.5e-03"]


def test_nodesets_of_an_empty_state_are_empty():
    assert decks.nodesets("* Intermediate Transient Solution\n") == []


def test_static_deck_leaves_the_top_switches_open():
    deck = decks.static("h.spice", "n.spice", 3.3, 1.2, 41, start=[".nodeset v(xbq.vg)=2.5"])
    assert "vc_smp smp 0 0.0" in deck
    assert "vc_tap2 tap2 0 1.2" in deck and "vc_en en 0 0.0" in deck
    # 41 = 101001, least significant bit first
    assert [f"vc_c{bit} c{bit} 0 {level}" in deck for bit, level in enumerate((1.2, 0.0, 0.0, 1.2, 0.0, 1.2))] == [True] * 6
    assert ".nodeset v(xbq.vg)=2.5" in deck


def test_bench_outside_signoff_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(run.SimulationError, match="SIGNOFF_HEADER"):
        run.environment()


def test_bench_without_a_seed_entry_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_CORNER"):
        monkeypatch.setenv(name, "x")
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    with pytest.raises(run.SimulationError, match="SIGNOFF_SEED"):
        run.environment()
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert run.environment()["SIGNOFF_SEED"] == ""


def test_ngspice_error_fails_the_run(tmp_path):
    deck = "garbled deck\nv1 a 0 1\nr1 a 0 nonsense_value\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(run.SimulationError):
        run.ngspice(deck, tmp_path, "garbled", minutes=1)


def test_ngspice_clean_run_returns_its_log(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nop\nlet vb = v(b)\nprint vb\n.endc\n.end\n"
    assert spiceout.values(run.ngspice(deck, tmp_path, "divider", minutes=1))["vb"] == pytest.approx(0.75)


def test_careful_transient_keeps_the_first_step_control():
    fast = decks.transient("h.spice", "n.spice", "./c.vvp", 3.3, 1.2)
    careful = decks.transient("h.spice", "n.spice", "./c.vvp", 3.3, 1.2, careful=True)
    assert "option klu" in fast and "tran 1n 2.85e-05 0 20n" in fast and "set xtrtol=14" in fast
    assert "option klu" not in careful and "tran 1n 2.85e-05 0 5n" in careful and "set xtrtol=7" in careful


def fake_ngspice(outcomes, calls):
    """run.ngspice that writes each log and raises or returns in the given order."""
    def ngspice(deck, folder, name, minutes=10):
        calls.append((deck, name))
        log, error = outcomes[len(calls) - 1]
        (Path(folder) / f"{name}.log").write_text(log)
        if error:
            raise run.SimulationError(f"{name}: {error}; see {name}.log")
        return log
    return ngspice


def test_timestep_too_small_is_retried_carefully(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(run, "ngspice", fake_ngspice(
        [("Transient iterations = 4266\n", "doAnalyses: TRAN:  Timestep too small; time = 1e-06"),
         ("Transient iterations = 90000\n", None)], calls))
    text, spent, retried = calibrate.transient_with_retry(lambda careful: f"careful={careful}", tmp_path, "cal")
    assert [call[0] for call in calls] == ["careful=False", "careful=True"]
    assert (spent, retried) == (4266, 1)
    assert spent + run.transient_iterations(text) == 94266


def test_a_clean_run_is_not_retried(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(run, "ngspice", fake_ngspice([("Transient iterations = 70000\n", None)], calls))
    assert calibrate.transient_with_retry(lambda careful: "deck", tmp_path, "cal")[1:] == (0, 0)
    assert len(calls) == 1


def test_other_errors_are_not_retried(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(run, "ngspice", fake_ngspice([("", "ngspice exited with 1")], calls))
    with pytest.raises(run.SimulationError, match="exited"):
        calibrate.transient_with_retry(lambda careful: "deck", tmp_path, "cal")
    assert len(calls) == 1


def test_a_stopped_run_without_its_count_fails(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(run, "ngspice", fake_ngspice([("garbled\n", "Timestep too small"), ("", None)], calls))
    with pytest.raises(spiceout.SpiceOutputError):
        calibrate.transient_with_retry(lambda careful: "deck", tmp_path, "cal")


def test_ramped_static_deck_raises_the_supplies_from_zero():
    plain = decks.static("h.spice", "n.spice", 3.0, 1.08, 32)
    ramped = decks.static("h.spice", "n.spice", 3.0, 1.08, 32, ramp=True)
    assert "vsup vdd 0 3.0\n" in plain and "ibias vdd ibias dc 10u" in plain
    assert "vsup vdd 0 pwl(0 0 2e-06 3.0)" in ramped and "vlog vddd 0 pwl(0 0 2e-06 1.08)" in ramped
    assert "ibias vdd ibias pwl(0 0 2e-06 10u)" in ramped
