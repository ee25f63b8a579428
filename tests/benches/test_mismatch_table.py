import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

import mismatch_table  # noqa: E402
from lib import spiceout  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write_run(folder, corner, samples, csv_extra="", logs=None):
    """A signoff --out folder: values.csv with bp_f0 and bp_q, and each sample's bench log."""
    lines = [f"function_tt,{corner},1.004,MHz,schematic", f"lp_gain,{corner},-0.01,dB,schematic"]
    lines += [f"bp_f0,{corner} sample {number},{f0},MHz,schematic" for number, (f0, _, _) in samples.items()]
    lines += [f"bp_q,{corner} sample {number},{q},,schematic" for number, (_, q, _) in samples.items()]
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(HEADER + "\n".join(lines) + "\n" + csv_extra)
    for number, (f0, q, lp) in samples.items():
        place = folder / "spec" / "calibrate" / f"{corner}_sample_{number}"
        place.mkdir(parents=True)
        text = (logs or {}).get(number, f"code = 27\nf0_mhz = {f0}\nq = {q}\nlp_gain_db = {lp}\n")
        (place / "command.log").write_text(text)
    return folder


THREE = {1: (1.0, 0.95, -0.01), 2: (0.98, 1.0, -0.02), 3: (1.02, 1.05, -0.03)}


def test_known_spread(tmp_path):
    samples = mismatch_table.read_run(write_run(tmp_path / "tt", "tt", THREE))["tt"]
    mismatch_table.complete(samples, 3)
    assert samples[2] == {"f0_mhz": 0.98, "q": 1.0, "lp_gain_db": -0.02}
    found = mismatch_table.spread([samples[number]["f0_mhz"] for number in samples])
    assert found == pytest.approx({"min": 0.98, "max": 1.02, "mean": 1.0, "sigma": 0.02})
    assert mismatch_table.spread([-0.01, -0.02, -0.03])["sigma"] == pytest.approx(0.01)


def test_table_lists_every_sample_and_its_statistics(tmp_path):
    samples = mismatch_table.read_run(write_run(tmp_path / "tt", "tt", THREE))["tt"]
    lines = mismatch_table.format_table("tt", samples, "out").splitlines()
    assert lines[0] == "Mismatch at tt, 3 samples (out)"
    rows = {line.split()[0]: line.split()[1:] for line in lines[3:] if line and not line.startswith("=")}
    assert rows["2"] == ["0.9800", "1.0000", "-0.020"]
    assert rows["sigma"] == ["0.0200", "0.0500", "0.010"]
    assert rows["mean"] == ["1.0000", "1.0000", "-0.020"]
    # f0 0.98 and 1.02 lie equally far from 1.00 MHz: the lower sample is named
    assert rows["worst"] == ["0.9800", "(2)", "0.9500", "(1)", "-0.030", "(3)"]
    assert not spiceout.values("\n".join(lines))


@pytest.mark.parametrize("values, expected", [({1: 0.95, 2: 1.04}, (1, 0.95)), ({1: 1.04, 2: 0.95}, (2, 0.95)),
                                              ({1: 1.06, 2: 0.95}, (1, 1.06)), ({1: 0.95, 2: 1.06}, (2, 1.06))])
def test_worst_is_farthest_from_target_in_either_order(values, expected):
    assert mismatch_table.worst(values, 1.0) == expected


def test_worst_of_a_negative_figure():
    assert mismatch_table.worst({1: -0.2, 2: 0.1, 3: -0.05}, 0.0) == (1, -0.2)
    assert mismatch_table.worst({1: 0.1, 2: -0.2}, 0.0) == (2, -0.2)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(mismatch_table.TableError, match="missing"):
        mismatch_table.read_run(tmp_path)


@pytest.mark.parametrize("text", ["", "row;where;value\nbp_f0;tt sample 1;1.0\n", "name,figure\nbp_f0,1.0\n"])
def test_values_file_without_its_columns_fails(text):
    with pytest.raises(mismatch_table.TableError, match="columns"):
        mismatch_table.sample_values(text)


@pytest.mark.parametrize("value", ["1.0.2", "", "nan", "inf"])
def test_garbled_value_fails(value):
    with pytest.raises(mismatch_table.TableError, match="bp_f0"):
        mismatch_table.sample_values(HEADER + f"bp_f0,tt sample 1,{value},MHz,schematic\n")


def test_a_value_given_twice_fails():
    with pytest.raises(mismatch_table.TableError, match="twice"):
        mismatch_table.sample_values(HEADER + "bp_q,tt sample 1,1.0,,schematic\nbp_q,tt sample 1,1.1,,schematic\n")


def test_a_run_without_samples_fails(tmp_path):
    write_run(tmp_path, "tt", {})
    with pytest.raises(mismatch_table.TableError, match="no bp_f0"):
        mismatch_table.read_run(tmp_path)


def test_a_missing_log_or_lp_gain_fails(tmp_path):
    folder = write_run(tmp_path / "a", "tt", THREE, logs={2: "code = 27\nf0_mhz = 0.98\nq = 1.0\n"})
    with pytest.raises(spiceout.SpiceOutputError, match="lp_gain_db"):
        mismatch_table.read_run(folder)
    folder = write_run(tmp_path / "b", "tt", THREE)
    (folder / "spec" / "calibrate" / "tt_sample_3" / "command.log").unlink()
    with pytest.raises(mismatch_table.TableError, match="tt_sample_3"):
        mismatch_table.read_run(folder)


def test_a_log_of_another_sample_fails(tmp_path):
    folder = write_run(tmp_path, "tt", THREE, logs={1: "f0_mhz = 1.02\nq = 1.05\nlp_gain_db = -0.03\n"})
    with pytest.raises(mismatch_table.TableError, match="against"):
        mismatch_table.read_run(folder)


@pytest.mark.parametrize("samples, wanted, words", [({1: {}}, None, "two or more"),
                                                    ({1: {}, 3: {}}, None, "gap"),
                                                    ({2: {}, 3: {}}, None, "gap"),
                                                    ({1: {}, 2: {}}, 30, "30 wanted")])
def test_incomplete_samples_fail(samples, wanted, words):
    full = {number: {"f0_mhz": 1.0, "q": 1.0, "lp_gain_db": 0.0} for number in samples}
    with pytest.raises(mismatch_table.TableError, match=words):
        mismatch_table.complete(full, wanted)


def test_a_sample_without_q_fails(tmp_path):
    folder = write_run(tmp_path, "tt", THREE)
    table = folder / "spec" / "values.csv"
    table.write_text("\n".join(line for line in table.read_text().splitlines() if "bp_q,tt sample 2" not in line))
    samples = mismatch_table.read_run(folder)["tt"]
    with pytest.raises(mismatch_table.TableError, match="sample 2 has no q"):
        mismatch_table.complete(samples)


def test_main_prints_a_table_for_each_run(tmp_path, capsys):
    write_run(tmp_path / "tt", "tt", THREE)
    write_run(tmp_path / "ff", "ff_cold", {1: (1.01, 1.0, -0.01), 2: (0.95, 0.94, -0.01)})
    mismatch_table.main(["--samples", "3", str(tmp_path / "tt")])
    with pytest.raises(mismatch_table.TableError, match="2 samples found, 3 wanted"):
        mismatch_table.main(["--samples", "3", str(tmp_path / "tt"), str(tmp_path / "ff")])
    capsys.readouterr()
    mismatch_table.main([str(tmp_path / "tt"), str(tmp_path / "ff")])
    printed = capsys.readouterr().out
    assert "Mismatch at tt, 3 samples" in printed and "Mismatch at ff_cold, 2 samples" in printed
    # ff_cold: f0 1.01 and 0.95 MHz, sigma 0.06 / sqrt(2)
    assert printed.split("sigma")[2].split()[0] == f"{0.06 / math.sqrt(2):.4f}"
