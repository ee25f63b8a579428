import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))

from lib import decks, run, spiceout  # noqa: E402

# a parallel RLC fed by a current is a current-mode biquad: the resistor carries BP, the
# inductor LP and the capacitor HP; 1 kohm, f0 = 1 MHz and Q = 1
OMEGA = 2 * math.pi * 1e6
INDUCTANCE = 1e3 / OMEGA
CAPACITANCE = 1 / (OMEGA ** 2 * INDUCTANCE)
INPUT = 0.5


def rlc_deck(analyses):
    return f"""\
parallel rlc
iin_ac 0 a dc 0 ac {INPUT}
r1 a b 1k
vbp b 0 0
l1 a c {INDUCTANCE:.6e}
vlp c 0 0
c1 a d {CAPACITANCE:.6e}
vhp d 0 0
{analyses}
.end
"""


def ideal_hp(frequency):
    ratio = frequency / 1e6
    return ratio ** 2 / math.hypot(1 - ratio ** 2, ratio)


def test_gains_of_a_known_biquad(tmp_path):
    text = run.ngspice(rlc_deck(decks.ac_analyses(1.2, [5], gains=(5,))), tmp_path, "rlc", minutes=1)
    found = spiceout.values(text)
    assert found["f0_mhz_5"] == pytest.approx(1.0, rel=1e-3)
    assert found["q_5"] == pytest.approx(1.0, rel=1e-3)
    assert found["lp_gain_db_5"] == pytest.approx(20 * math.log10(INPUT), abs=1e-3)
    assert found["bp_peak_db_5"] == pytest.approx(20 * math.log10(INPUT), abs=1e-3)
    expected_hp = 20 * math.log10(INPUT * ideal_hp(decks.HP_PASSBAND))
    assert found["hp_gain_db_5"] == pytest.approx(expected_hp, abs=1e-3)
    assert expected_hp - 20 * math.log10(INPUT) == pytest.approx(0.0433, abs=1e-3)


def test_gains_only_where_asked(tmp_path):
    analyses = decks.ac_analyses(1.2, [5])
    assert "hp_gain_db" not in analyses and "bp_peak_db" not in analyses
    found = spiceout.values(run.ngspice(rlc_deck(analyses), tmp_path, "rlc_plain", minutes=1))
    assert "f0_mhz_5" in found and "bp_peak_db_5" not in found and "hp_gain_db_5" not in found


def test_a_sweep_that_misses_the_pass_band_fails(tmp_path):
    short = decks.ac_analyses(1.2, [5], gains=(5,)).replace("ac dec 400 1k 10meg", "ac dec 400 1k 5meg")
    with pytest.raises((run.SimulationError, spiceout.SpiceOutputError)):
        text = run.ngspice(rlc_deck(short), tmp_path, "rlc_short", minutes=1)
        spiceout.need(spiceout.values(text), "hp_gain_db_5")


@pytest.mark.parametrize("farads, line", [(2e-12, "csens iin sens 2p\n"), (4e-12, "csens iin sens 4p\n"),
                                          (0.5e-12, "csens iin sens 0.5p\n")])
def test_static_deck_takes_the_source_capacitance(farads, line):
    assert line in decks.static("h.spice", "n.spice", 3.3, 1.2, 28, source_cap=farads)


def test_source_capacitance_defaults_to_the_sensor_and_may_be_left_out():
    assert "csens iin sens 2p\n" in decks.static("h.spice", "n.spice", 3.3, 1.2, 28)
    assert "csens iin sens 2p\n" in decks.transient("h.spice", "n.spice", "./c.vvp", 3.3, 1.2)
    without = decks.static("h.spice", "n.spice", 3.3, 1.2, 28, source_cap=0)
    assert "csens" not in without and "rsens iin sens 1meg\n" in without
