import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import crossings  # noqa: E402

CASES = Path(__file__).resolve().parents[1] / "cases"
DXCC_ROWS = ["dxcc_rx", "dxcc_y_range", "dxcc_noise", "dxcc_supply"]


def verdicts(run):
    return {verdict.row: verdict for verdict in run.verdicts}


def test_met_row_and_figures_are_read():
    run = crossings.read_output("vg_loop", (CASES / "signoff_sim_met.txt").read_text(), 0, ["vg_loop_pm"])
    assert run.failures == []
    assert run.figures["pm_deg"] == pytest.approx(86.226)
    assert run.figures["ugf_mhz"] == pytest.approx(16.076)
    found = verdicts(run)["vg_loop_pm"]
    assert (found.status, found.unit, found.limit) == ("met", "deg", "at least 60")
    assert found.value == pytest.approx(86.2256)


def test_missed_row_is_a_verdict_not_a_failure():
    run = crossings.read_output("dxcc_char", (CASES / "signoff_sim_missed.txt").read_text(), 1, DXCC_ROWS)
    assert run.failures == []
    found = verdicts(run)
    assert found["dxcc_rx"].status == "missed"
    assert found["dxcc_rx"].value == pytest.approx(144.828)
    assert found["dxcc_rx"].limit == "at most 100"
    assert found["dxcc_noise"].unit == "nV/rtHz"
    assert found["dxcc_y_range"].status == "met"


def test_missed_row_with_exit_zero_fails():
    run = crossings.read_output("dxcc_char", (CASES / "signoff_sim_missed.txt").read_text(), 0, DXCC_ROWS)
    assert any("does not match" in failure for failure in run.failures)


def test_failed_simulation_fails():
    run = crossings.read_output("vg_loop", (CASES / "signoff_sim_failed.txt").read_text(), 1, ["vg_loop_pm"])
    assert run.failures
    assert run.figures == {}
    assert verdicts(run)["vg_loop_pm"].status == "no figure"
    assert "u32 equals what" in verdicts(run)["vg_loop_pm"].why


def test_cut_output_fails_on_the_rows_it_lost():
    lines = (CASES / "signoff_sim_missed.txt").read_text().splitlines(keepends=True)
    run = crossings.read_output("dxcc_char", "".join(lines[:3]), 1, DXCC_ROWS)
    assert [failure.split(":")[0] for failure in run.failures] == ["row dxcc_noise", "row dxcc_supply"]
    assert verdicts(run)["dxcc_supply"].status == "no figure"


@pytest.mark.parametrize("text, returncode", [
    ("", 0),
    ("", -1),
    ("SIGNOFF ERROR: the deck of bench vg_loop never uses {res}, which this row or its corners set\n", 2),
    ("vg_loop ss_cold: pm_deg=86.2\nrow vg_loop_pm, met: 86.2.1 deg (at least 60) at ss_cold\n", 0),
    ("vg_loop ss_cold: pm_deg=8#6\nrow vg_loop_pm, met: 86.2 deg (at least 60) at ss_cold\n", 0),
])
def test_missing_or_garbled_output_fails(text, returncode):
    run = crossings.read_output("vg_loop", text, returncode, ["vg_loop_pm"])
    assert run.failures


def test_signoff_error_is_reported():
    text = "SIGNOFF ERROR: the deck of bench vg_loop never uses {res}, which this row or its corners set\n"
    run = crossings.read_output("vg_loop", text, 2, ["vg_loop_pm"])
    assert run.failures[0].startswith("SIGNOFF ERROR: the deck of bench vg_loop never uses {res}")


def test_config_gives_decks_and_rows():
    config = crossings.read_config(crossings.CROSSED)
    assert config["vg_loop"] == ("benches/vg_loop.sp", ["vg_loop_pm"])
    assert set(DXCC_ROWS) <= set(config["dxcc_char"][1])


def test_figure_printed_twice_is_read_as_its_range():
    run = crossings.read_output("vg_loop", (CASES / "signoff_sim_range.txt").read_text(), 0, ["vg_loop_pm"])
    assert run.failures == []
    assert run.figures["pm32"] == pytest.approx((89.865, 99.911))
    assert run.figures["pm_deg"] == pytest.approx(89.829)
    assert verdicts(run)["vg_loop_pm"].value == pytest.approx(89.8288)


@pytest.mark.parametrize("summary", ["pm32=99.911..89.865", "pm32=89.865..x", "pm32=89.865.."])
def test_reversed_or_garbled_range_fails(summary):
    text = (f"vg_loop ss_cold: {summary}, pm_deg=89.829\n"
            "row vg_loop_pm, met on the schematic: 89.8288 deg (at least 60) at ss_cold\n")
    run = crossings.read_output("vg_loop", text, 0, ["vg_loop_pm"])
    assert run.failures and "pm32" not in run.figures


LIN_ROWS = ["dxcc_copy_err", "dxcc_copy_ratio", "dxcc_copy_hd2", "dxcc_copy_hd2_mismatch", "dxcc_lin_check_hd2",
            "dxcc_lin_check_hd3", "dxcc_lin_check_copy"]


def test_mismatch_summary_leaves_the_nominal_figures():
    run = crossings.read_output("dxcc_lin", (CASES / "signoff_sim_samples.txt").read_text(), 1, LIN_ROWS)
    assert run.failures == []
    assert run.figures["hd2_x_db"] == pytest.approx(-72.553)
    found = verdicts(run)
    assert found["dxcc_copy_hd2_mismatch"].status == "missed"
    assert found["dxcc_copy_hd2_mismatch"].value == pytest.approx(-54.56509)
    assert found["dxcc_copy_ratio"].value == pytest.approx(1.856978)


def test_mismatch_summary_alone_fails():
    lines = (CASES / "signoff_sim_samples.txt").read_text().splitlines()
    text = "\n".join(line for line in lines if not line.startswith("dxcc_lin ss_cold:"))
    run = crossings.read_output("dxcc_lin", text, 1, LIN_ROWS)
    assert run.failures and run.figures == {}
