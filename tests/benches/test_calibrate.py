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
    careful = decks.transient("h.spice", "n.spice", "./c.vvp", 3.3, 1.2, careful=1)
    fine = decks.transient("h.spice", "n.spice", "./c.vvp", 3.3, 1.2, careful=3)
    assert "option klu" not in fast and "tran 1n 2.175e-05 0 10n" in fast and "set xtrtol=14" in fast
    assert "option klu" not in careful and "tran 1n 2.175e-05 0 5n" in careful and "set xtrtol=14" in careful
    assert "tran 1n 2.175e-05 0 1n" in fine and "set xtrtol=7" in fine
    # the pivot tolerance comes before the analysis in every attempt
    for deck in (fast, careful, fine):
        assert deck.index("option pivtol=1e-20") < deck.index("tran 1n")


def fake_ngspice(outcomes, calls):
    """run.ngspice that writes each log and raises or returns in the given order."""
    def ngspice(deck, folder, name, minutes=10, pseudo_op=False):
        assert pseudo_op, "a calibration transient starts from zero supply and may take the pseudo-transient"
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
    text, spent, retried = calibrate.transient_with_retry(lambda level: f"level={level}", tmp_path, "cal")
    assert [call[0] for call in calls] == ["level=0", "level=1"]
    assert (spent, retried) == (4266, 1)
    assert spent + run.transient_iterations(text) == 94266


def test_a_second_stop_goes_to_the_finest_step(tmp_path, monkeypatch):
    calls = []
    stopped = "doAnalyses: TRAN:  Timestep too small; time = 2.2e-06"
    monkeypatch.setattr(run, "ngspice", fake_ngspice(
        [("Transient iterations = 9000\n", stopped),
         # the second stop shows only in its log, as where ngspice exits with 1
         (stopped + "\nTransient iterations = 9500\n", "ngspice exited with 1"),
         ("Transient iterations = 110000\n", None)], calls))
    text, spent, retried = calibrate.transient_with_retry(lambda level: f"level={level}", tmp_path, "cal")
    assert [name for _, name in calls] == ["cal", "cal_careful", "cal_fine"]
    assert (spent, retried) == (18500, 2)


def test_the_finest_step_stopped_fails(tmp_path, monkeypatch):
    calls = []
    stopped = ("Transient iterations = 100\n", "Timestep too small")
    monkeypatch.setattr(run, "ngspice", fake_ngspice([stopped] * 4, calls))
    with pytest.raises(run.SimulationError):
        calibrate.transient_with_retry(lambda level: "deck", tmp_path, "cal")
    assert [name for _, name in calls] == ["cal", "cal_careful", "cal_fine", "cal_finest"]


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
    assert "vc_vcm_fast vcm_fast 0 0.0\n" in plain
    assert "vc_vcm_fast vcm_fast 0 pwl(0 0 2e-06 1.08 3e-06 1.08 3.002e-06 0)\n" in ramped
    assert "vc_rclk rclk 0 0.0\n" in plain and "vc_rclk rclk 0 pulse(0 1.08 2.5e-06 2n 2n 123n 1)\n" in ramped


def test_a_pseudo_transient_operating_point_fails_a_static_run(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho Note: Transient op started\n.endc\n.end\n"
    with pytest.raises(run.SimulationError, match="pseudo-transient"):
        run.ngspice(deck, tmp_path, "strict", minutes=1)
    assert "Transient op started" in run.ngspice(deck, tmp_path, "loose", minutes=1, pseudo_op=True)


def fake_static(measured_runs):
    """measure_ac that records its codes, start and gain codes; f0 rises 2 % a code from 1.00 MHz at 28."""
    def measure_ac(env, vdd, vddd, codes, name, start=None, gains=(), source_cap=decks.SOURCE_CAP):
        measured_runs.append((tuple(codes), name, start))
        gained.append(tuple(gains))
        result = {code: {"f0_mhz": 1.02 ** (code - 28), "q": 1.0, "lp_gain_db": 0.0} for code in codes}
        for code in set(codes) & set(gains):
            result[code].update({"bp_peak_db": -0.6, "hp_gain_db": -1.1})
        return result
    gained = []
    measure_ac.gained = gained
    return measure_ac


def quiet_calibration(code):
    return lambda env, vdd, vddd, **others: {
        "code": code, "t_cal_us": 23.0, "idd_ma": 0.5, "vg_tran_v": 2.0, "tran_iterations": 70000,
        "tran_retried": 0, "fold_excursion_v": 0.05, "start": (["transient end"], code)}


@pytest.mark.parametrize("code, codes", [(28, (28, 32, 27, 29)), (31, (31, 32, 30)), (33, (33, 32, 34)),
                                         (0, (0, 32, 1))])
def test_static_runs_start_from_the_transient_at_the_calibrated_code(monkeypatch, code, codes):
    runs = []
    monkeypatch.setattr(calibrate, "measure_ac", fake_static(runs))
    monkeypatch.setattr(calibrate, "calibrate", quiet_calibration(code))
    figures = calibrate.run_calibrate({"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_SEED": "3"}, 3.3, 1.2)
    assert runs[0] == (codes, "static_ac", (["transient end"], code))
    assert all(start == (["transient end"], code) for _, _, start in runs)
    assert figures["f0_uncal_mhz"] == pytest.approx(1.02 ** 4)
    assert figures["code_searched"] == 28 and figures["code_error"] == code - 28


def test_gains_come_from_the_calibrated_code_alone(monkeypatch):
    runs = []
    measure_ac = fake_static(runs)
    monkeypatch.setattr(calibrate, "measure_ac", measure_ac)
    monkeypatch.setattr(calibrate, "calibrate", quiet_calibration(31))
    figures = calibrate.run_calibrate({"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_SEED": ""}, 3.3, 1.2)
    assert measure_ac.gained[0] == (31,) and all(gains == () for gains in measure_ac.gained[1:])
    assert (figures["bp_peak_db"], figures["hp_gain_db"]) == (-0.6, -1.1)


@pytest.mark.parametrize("setting, sensor_runs", [(None, 1), ("on", 1), ("off", 0)])
def test_sensor_runs_follow_their_switch(monkeypatch, setting, sensor_runs):
    calls = []
    monkeypatch.setattr(calibrate, "measure_ac", fake_static([]))
    monkeypatch.setattr(calibrate, "calibrate", quiet_calibration(28))
    monkeypatch.setattr(calibrate, "sensor_shifts", lambda *args: calls.append(args) or {"tran_iterations": 1, "tran_retried": 0, "fold_excursion_v": 0.0})
    if setting is None:
        monkeypatch.delenv("CALIBRATE_SENSOR", raising=False)
    else:
        monkeypatch.setenv("CALIBRATE_SENSOR", setting)
    calibrate.run_calibrate({"SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": ""}, 3.3, 1.2)
    assert len(calls) == sensor_runs
    # mismatch samples never repeat the sensor runs
    calibrate.run_calibrate({"SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "2"}, 3.3, 1.2)
    assert len(calls) == sensor_runs


@pytest.mark.parametrize("setting", ["0", "OFF", ""])
def test_an_unknown_sensor_switch_fails_before_any_run(monkeypatch, setting):
    monkeypatch.setenv("CALIBRATE_SENSOR", setting)
    monkeypatch.setattr(calibrate, "calibrate", lambda *args, **others: pytest.fail("calibrated"))
    with pytest.raises(run.SimulationError, match="CALIBRATE_SENSOR"):
        calibrate.run_calibrate({"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_SEED": "1"}, 3.3, 1.2)


# node sets of the code path at code 9 (bits 0 and 3 set), vdd 3.6 v and vddd 1.32 v, with two
# nodes that no bit owns
CODE_9 = [".nodeset v(xbq.vg)=2.43"]
for _bit in range(6):
    _high = 9 >> _bit & 1
    CODE_9 += [f".nodeset v(xbq.xlc{_bit}.ab)={0 if _high else 1.32}",
               f".nodeset v(xbq.xlc{_bit}.x)={3.6 if _high else 0}", f".nodeset v(xbq.xlc{_bit}.xb)={0 if _high else 3.6}",
               f".nodeset v(xbq.hc{_bit})={3.6 if _high else 0}", f".nodeset v(xbq.hc{_bit}b)={0 if _high else 3.6}",
               f".nodeset v(xbq.xdac.b{_bit}b)={0 if _high else 3.6}", f".nodeset v(xbq.xdac.b{_bit}d)={3.6 if _high else 0}"]
CODE_9 += [".nodeset v(xbq.xdac.xm0.c0)=2.4049"]


def node_values(lines):
    return {line.split("(")[1].split(")")[0]: float(line.split("=")[1]) for line in lines}


def test_node_sets_move_to_another_code():
    moved = node_values(decks.nodesets_at_code(CODE_9, 9, 12, 1.32))
    # 9 -> 12 clears bit 0, sets bit 2 and keeps bit 3 set and bit 1 low
    assert moved["xbq.xlc0.x"] == 0 and moved["xbq.xlc0.xb"] == 3.6 and moved["xbq.xlc0.ab"] == pytest.approx(1.32)
    assert moved["xbq.hc3"] == 3.6 and moved["xbq.hc3b"] == 0 and moved["xbq.xdac.b3d"] == 3.6
    assert moved["xbq.hc2"] == 3.6 and moved["xbq.xdac.b2b"] == 0 and moved["xbq.xlc2.ab"] == pytest.approx(0)
    assert moved["xbq.hc1"] == 0 and moved["xbq.xlc1.ab"] == 1.32
    assert moved["xbq.vg"] == 2.43 and moved["xbq.xdac.xm0.c0"] == 2.4049


def test_node_sets_at_their_own_code_are_unchanged_and_moves_undo():
    assert node_values(decks.nodesets_at_code(CODE_9, 9, 9, 1.32)) == node_values(CODE_9)
    there = decks.nodesets_at_code(CODE_9, 9, 54, 1.32)
    assert node_values(decks.nodesets_at_code(there, 54, 9, 1.32)) == pytest.approx(node_values(CODE_9))
    assert node_values(there) != node_values(CODE_9)


def test_node_sets_without_a_changed_bits_nodes_fail():
    lacking = [line for line in CODE_9 if "xlc3.xb" not in line]
    assert decks.nodesets_at_code(lacking, 9, 11, 1.32)  # bit 3 unchanged: its nodes are not needed
    with pytest.raises(ValueError, match="bit 3"):
        decks.nodesets_at_code(lacking, 9, 1, 1.32)


def test_garbled_node_set_fails():
    with pytest.raises(ValueError, match="not a node set"):
        decks.nodesets_at_code(CODE_9 + [".nodeset v(xbq.vg) 2.43"], 9, 8, 1.32)


def test_a_start_is_moved_to_the_code_of_its_run():
    assert calibrate.start_at(None, 8, 1.32) is None
    moved = node_values(calibrate.start_at((CODE_9, 9), 8, 1.32))
    assert moved["xbq.xlc0.x"] == 0 and moved["xbq.xlc3.x"] == 3.6


def fake_ramp(outcomes, calls):
    """run.ngspice for the static ramp: writes each log, and the end state where the run passes."""
    def ngspice(deck, folder, name, minutes=10, pseudo_op=False):
        calls.append((deck, name))
        log, error = outcomes[len(calls) - 1]
        (Path(folder) / f"{name}.log").write_text(log)
        if error:
            raise run.SimulationError(f"{name}: {error}; see {name}.log")
        (Path(folder) / "ramp_state.ic").write_text(".ic v(xbq.vg)=2.5\n")
        return log
    return ngspice


def ramp_env(folder):
    return {"SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice", "SIGNOFF_DIR": str(folder)}


def test_stopped_ramp_runs_again_with_the_wider_ceiling(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(run, "ngspice", fake_ramp(
        [("doAnalyses: TRAN:  Timestep too small; time = 2.7329e-06\n", "ngspice exited with 1"), ("", None)], calls))
    start, code = calibrate.ramped_start(ramp_env(tmp_path), 3.0, 1.08)
    assert [name for _, name in calls] == ["static_ramp_32", "static_ramp_32_10n"]
    assert "tran 1n 4e-06 0 5n uic" in calls[0][0] and "tran 1n 4e-06 0 10n uic" in calls[1][0]
    assert code == 32 and start == [".nodeset v(xbq.vg)=2.5"]


def test_ramp_with_another_error_is_not_run_again(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(run, "ngspice", fake_ramp([("Error: no such model\n", "ngspice exited with 1")], calls))
    with pytest.raises(run.SimulationError, match="exited"):
        calibrate.ramped_start(ramp_env(tmp_path), 3.0, 1.08)
    assert len(calls) == 1


def test_ramp_stopped_twice_fails(tmp_path, monkeypatch):
    calls = []
    stopped = ("doAnalyses: TRAN:  Timestep too small\n", "ngspice exited with 1")
    monkeypatch.setattr(run, "ngspice", fake_ramp([stopped, stopped], calls))
    with pytest.raises(run.SimulationError):
        calibrate.ramped_start(ramp_env(tmp_path), 3.0, 1.08)
    assert len(calls) == 2


def test_sensor_runs_pass_their_worst_to_the_bench(monkeypatch):
    monkeypatch.setattr(calibrate, "measure_ac", fake_static([]))
    monkeypatch.setattr(calibrate, "calibrate", quiet_calibration(28))
    monkeypatch.setattr(calibrate, "sensor_shifts",
                        lambda *args: {"tran_iterations": 90000, "tran_retried": 2, "fold_excursion_v": 0.01})
    monkeypatch.setenv("CALIBRATE_SENSOR", "on")
    figures = calibrate.run_calibrate({"SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": ""}, 3.3, 1.2)
    assert (figures["tran_iterations"], figures["tran_retried"]) == (90000, 2)
    assert figures["fold_excursion_v"] == 0.05


def test_sensor_shifts_keep_the_worst_of_their_runs(monkeypatch):
    runs = {"cal_dc": {"code": 28, "tran_iterations": 50000, "tran_retried": 1, "fold_excursion_v": 0.4},
            "cal_ac": {"code": 29, "tran_iterations": 60000, "tran_retried": 0, "fold_excursion_v": 0.1}}
    monkeypatch.setattr(calibrate, "calibrate", lambda env, vdd, vddd, name, source: runs[name])
    monkeypatch.setattr(calibrate, "measure_ac", fake_static([]))
    quiet = {"code": 28, "start": (["transient end"], 28)}
    figures = calibrate.sensor_shifts({}, 3.3, 1.2, quiet)
    assert (figures["tran_iterations"], figures["tran_retried"], figures["fold_excursion_v"]) == (60000, 1, 0.4)
    assert (figures["code_shift_dc"], figures["code_shift_ac"]) == (0, 1)


def fold_found(levels):
    """Measures of every folding node from {label: (max, min, end)}, 0.5 V flat where not given."""
    found = {}
    for node in decks.FOLD_NODES:
        label = decks.fold_label(node)
        high, low, end = levels.get(label, (0.5, 0.5, 0.5))
        found.update({f"{label}_max": high, f"{label}_min": low, f"{label}_end": end})
    return found


def test_fold_labels_name_conveyor_and_node():
    assert decks.fold_label("xbq.xcore.xdx2.fa1") == "fold_dx2_fa1"
    assert len({decks.fold_label(node) for node in decks.FOLD_NODES}) == 8


def test_fold_excursion_is_taken_from_the_resting_level():
    # a rise of 1.6 v above a 0.58 v rest, and a dip of 0.1 v below it
    found = fold_found({"fold_dx2_fa1": (2.18, 0.48, 0.58)})
    assert decks.fold_excursion(found) == (pytest.approx(1.60), "fold_dx2_fa1")
    found = fold_found({"fold_dx1_fb2": (0.60, 0.20, 0.55)})
    assert decks.fold_excursion(found) == (pytest.approx(0.35), "fold_dx1_fb2")


@pytest.mark.parametrize("first, second", [("fold_dx1_fa1", "fold_dx2_fb2"), ("fold_dx2_fb2", "fold_dx1_fa1")])
def test_fold_excursion_keeps_the_worst_node(first, second):
    found = fold_found({first: (0.75, 0.5, 0.5), second: (0.5, 0.2, 0.5)})
    assert decks.fold_excursion(found) == (pytest.approx(0.3), second)


def test_fold_excursion_without_a_node_fails():
    found = fold_found({})
    del found["fold_dx1_fb1_min"]
    with pytest.raises(ValueError, match="fold_dx1_fb1"):
        decks.fold_excursion(found)


def test_fold_excursion_with_an_end_outside_its_range_fails():
    with pytest.raises(ValueError, match="fold_dx1_fa2"):
        decks.fold_excursion(fold_found({"fold_dx1_fa2": (0.6, 0.5, 0.7)}))


def test_calibration_transient_watches_every_folding_node_after_the_ramp():
    deck = decks.transient("h.spice", "n.spice", "./cal_ctrl.vvp", 3.3, 1.2)
    for node in decks.FOLD_NODES:
        label = decks.fold_label(node)
        assert f"v({node})" in deck.split(".save v(done)")[1].split(".meas")[0]
        assert f".meas tran {label}_max max v({node}) from=2e-06" in deck


def test_noise_codes_span_two_either_side_inside_the_range():
    assert calibrate.noise_codes(28) == [26, 27, 28, 29, 30]
    assert calibrate.noise_codes(1) == [0, 1, 2, 3]
    assert calibrate.noise_codes(63) == [61, 62, 63]


def noise_figures(dr, conveyor):
    return {"dr_db": dr, "noise_total_na": 10e-6 / 2 ** 0.5 / 10 ** (dr / 20) * 1e9, "noise_conveyor1_na": conveyor}


@pytest.mark.parametrize("order", [(54, 56), (56, 54)])
def test_worst_noise_takes_the_lowest_dr_and_the_highest_terms(order):
    measured = {54: noise_figures(58.32, 5.1), 56: noise_figures(58.25, 4.9)}
    worst = calibrate.worst_noise({code: measured[code] for code in order})
    assert worst["dr_db"] == 58.25 and worst["dr_code"] == 56
    assert worst["noise_conveyor1_na"] == 5.1
    assert worst["noise_total_na"] == pytest.approx(8.65, abs=0.01)


def test_worst_noise_of_nothing_or_of_unequal_figures_fails():
    with pytest.raises(ValueError):
        calibrate.worst_noise({})
    with pytest.raises(ValueError):
        calibrate.worst_noise({54: noise_figures(58.3, 5.1), 55: {"dr_db": 58.0}})
    with pytest.raises(ValueError):
        calibrate.worst_noise({54: {"noise_total_na": 8.0}})


def test_noise_runs_every_code_in_both_cases(monkeypatch):
    calls = []

    def measure_noise(env, vdd, vddd, code, start=None, source="", name=""):
        calls.append((code, source, name))
        dc = "10u" in source
        return noise_figures(60.0 - abs(code - 30) * 0.1 - (1.0 if dc else 0.0), 4.0 + (0.2 if dc else 0.0))

    monkeypatch.setattr(calibrate, "measure_noise", measure_noise)
    figures = calibrate.run_noise({}, 3.0, 1.08, 30, start=None)
    assert sorted(code for code, _, _ in calls) == sorted([28, 29, 30, 31, 32] * 2)
    assert len({name for _, _, name in calls}) == 10
    assert figures["dr_db"] == pytest.approx(59.8) and figures["dr_dc_db"] == pytest.approx(58.8)
    assert figures["dr_code"] in (28, 32) and figures["noise_dc_conveyor1_na"] == pytest.approx(4.2)
    assert figures["noise_conveyor1_na"] == pytest.approx(4.0)
