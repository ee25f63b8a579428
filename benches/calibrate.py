"""Command bench of the whole circuit: calibration from a supply ramp, and static runs at a code.

python3 benches/calibrate.py [calibrate|thd|noise]
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from lib import decks, run, search, spiceout  # noqa: E402

RESET_CODE = 32
NOISE_GROUPS = {
    "resistors": r"xcore\.xr[12][ab]\b",
    "vcm": r"xdac\.xrf\d|xdac\.xnbyp|^rref_",
    "conveyor1": r"xcore\.xdx1\.",
    "conveyor2": r"xcore\.xdx2\.",
    "replica": r"xcore\.xrep\.",
    "dac": r"xdac\.",
}
# the sensor runs ride on the quiet calibration of the nominal sample, at the corners that
# the sensor rows name
SENSOR_CORNERS = ("tt", "ss_cold")
SENSOR_CASES = {
    "dc": "iin_dc 0 iin dc 10u",
    "ac": "iin_ac 0 iin dc 0 sin(0 10u 200k)",
}


def link_controller(folder):
    built = decks.ROOT / "build" / "rtl" / "cal_ctrl.vvp"
    if not built.exists():
        raise run.SimulationError(f"{built} is missing: run make first")
    # ngspice lowers the case of sim_args paths, so the controller is linked under a plain name
    place = Path(folder) / "cal_ctrl.vvp"
    place.unlink(missing_ok=True)
    place.symlink_to(built)
    return "./cal_ctrl.vvp"


def code_from_levels(levels, vddd):
    """The code from its bits' final voltages, LSB first; a level near neither rail is an error."""
    code = 0
    for index, level in enumerate(levels):
        if abs(level) < 0.1 * vddd:
            continue
        if abs(level - vddd) > 0.1 * vddd:
            raise spiceout.SpiceOutputError(f"code bit {index} ends at {level:.3f} V, no logic level")
        code |= 1 << index
    return code


def transient_with_retry(make_deck, folder, name):
    """The fast deck, and the careful one where it stops on a timestep too small.

    Returns the log, the iterations spent on a stopped first attempt, and 1 if it was retried.
    The faster step control stops in the supply ramp of some samples; the careful one has run
    every corner and sample, and both attempts count against the iteration row.
    """
    # the transient starts from zero supply, where the pseudo-transient's point is the trivial one
    try:
        return run.ngspice(make_deck(False), folder, name, minutes=60, pseudo_op=True), 0, 0
    except run.SimulationError as error:
        if "Timestep too small" not in str(error):
            raise
    spent = run.transient_iterations((Path(folder) / f"{name}.log").read_text(errors="replace"))
    return run.ngspice(make_deck(True), folder, f"{name}_careful", minutes=90, pseudo_op=True), spent, 1


def calibrate(env, vdd, vddd, name="cal_tran", source="iin_dc 0 iin dc 0"):
    """One calibration transient: its code, timing, idle current, cost and end state."""
    folder = Path(env["SIGNOFF_DIR"])
    vvp = link_controller(folder)
    (folder / decks.END_STATE).unlink(missing_ok=True)
    text, spent, retried = transient_with_retry(
        lambda careful: decks.transient(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vvp, vdd, vddd,
                                        source=source, careful=careful), folder, name)
    found = spiceout.values(text)
    t_cal, idd, vg = spiceout.need(found, "t_cal_us", "idd_ma", "vg_tran_v")
    code = code_from_levels(spiceout.need(found, *(f"bit{index}" for index in range(6))), vddd)
    end_state = folder / decks.END_STATE
    if not end_state.exists():
        raise run.SimulationError(f"{name}: ngspice wrote no end state")
    start = decks.nodesets(end_state.read_text())
    if not start:
        raise run.SimulationError(f"{name}: the end state holds no node of the ip")
    (folder / f"{name}.nodeset").write_text("\n".join(start) + "\n")
    return {"code": code, "t_cal_us": t_cal, "idd_ma": idd, "vg_tran_v": vg, "tran_retried": retried,
            "tran_iterations": spent + run.transient_iterations(text), "start": (start, code)}


def start_at(start, code, vddd):
    """Node sets for a static run at code, from start = (node sets, the code they were taken at)."""
    if start is None:
        return None
    lines, taken_at = start
    return decks.nodesets_at_code(lines, taken_at, code, vddd)


def measure_ac(env, vdd, vddd, codes, name, start=None):
    """f0, Q and LP gain at each code, one static run a code: {code: {"f0_mhz": ..., ...}}.

    Each run takes the node sets moved to its own code. An alter of the code inside one run kept
    the first code's node sets, and its operating point failed in four mismatch samples.
    """
    result = {}
    for code in codes:
        text = run.ngspice(decks.static(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, vddd, code,
                                        analyses=decks.ac_analyses(vddd, [code]), start=start_at(start, code, vddd)),
                           env["SIGNOFF_DIR"], f"{name}_{code}", minutes=10)
        names = [f"{figure}_{code}" for figure in ("f0_mhz", "q", "lp_gain_db")]
        result[code] = dict(zip(("f0_mhz", "q", "lp_gain_db"), spiceout.need(spiceout.values(text), *names)))
    return result


def ramped_start(env, vdd, vddd, code=RESET_CODE):
    """Node sets from the static deck's own supply ramp, for runs with no calibration before them.

    A plain operating point of the static deck fails at some corners (tt among them), and so does
    one from node sets with vcm unsettled; a short transient from a supply ramp, with vcm_fast
    high until the reset's release, settles at this code's state. It starts from zero supply
    (uic), which skips an operating point at zero supply that fails at the cold corners and ends
    in ngspice's pseudo-transient. Returns (node sets, code).
    """
    folder = Path(env["SIGNOFF_DIR"])
    state = folder / "ramp_state.ic"
    state.unlink(missing_ok=True)
    analyses = f"""\
.control
set num_threads=1
tran 1n {decks.RESET_RELEASE + 1e-6:.4g} 0 5n uic
wrnodev {state.name}
.endc"""
    run.ngspice(decks.static(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, vddd, code, analyses=analyses,
                             ramp=True), folder, f"static_ramp_{code}", minutes=20)
    if not state.exists():
        raise run.SimulationError("static_ramp: ngspice wrote no end state")
    start = decks.nodesets(state.read_text())
    if not start:
        raise run.SimulationError("static_ramp: the end state holds no node of the ip")
    return start, code


def search_code(env, vdd, vddd, start=None, known=None, first=search.FIRST_PAIR):
    """The code whose f0 is nearest 1.00 MHz at this corner, by a short .ac search.

    known: f0 already measured by code, which the search takes without running them again.
    """
    known = dict(known or {})
    runs = []

    def measure(codes):
        wanted = [code for code in codes if code not in known]
        if wanted:
            runs.append(wanted)
            measured = measure_ac(env, vdd, vddd, wanted, f"search_{len(runs)}", start=start)
            known.update({code: figures["f0_mhz"] for code, figures in measured.items()})
        return {code: known[code] for code in codes}

    return search.nearest_code(measure, first=first)


def measure_thd(env, vdd, vddd, code, start=None):
    source = "iin_sine 0 iin dc 0 sin(0 10u 200k)"
    # three periods of 200 khz: two to settle, the last one analysed by fourier
    analyses = """\
.control
set num_threads=1
tran 2n 15u 0 2n
fourier 200k i(vlp)
.endc"""
    text = run.ngspice(decks.static(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, vddd, code,
                                    source=source, analyses=analyses, start=start_at(start, code, vddd)),
                       env["SIGNOFF_DIR"], "static_thd", minutes=40)
    thd = spiceout.thd_percent(text)
    harmonics = spiceout.harmonics(text)
    return {"thd_db": 20 * math.log10(thd / 100),
            "hd2_db": 20 * math.log10(harmonics[2]),
            "hd3_db": 20 * math.log10(harmonics[3])}


def measure_noise(env, vdd, vddd, code, start=None):
    analyses = """\
hlp nlp 0 vlp 1
.control
set num_threads=1
noise v(nlp) iin_ac dec 50 1k 2meg 1
setplot noise2
print all
.endc"""
    text = run.ngspice(decks.static(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, vddd, code,
                                    analyses=analyses, start=start_at(start, code, vddd)),
                       env["SIGNOFF_DIR"], "static_noise", minutes=8)
    groups = spiceout.group_noise(spiceout.noise_terms(text), NOISE_GROUPS)
    figures = {"dr_db": 20 * math.log10(10e-6 / math.sqrt(2) / groups["total"]),
               "noise_total_na": groups["total"] * 1e9}
    figures.update({f"noise_{name}_na": value * 1e9 for name, value in groups.items() if name != "total"})
    return figures


def run_calibrate(env, vdd, vddd):
    result = calibrate(env, vdd, vddd)
    code = result["code"]
    # the search starts from the calibrated code's neighbours; every static run starts from the
    # transient's end state, moved to its code
    neighbours = [other for other in (code - 1, code + 1) if 0 <= other <= 63]
    codes = [code, RESET_CODE] + [other for other in neighbours if other != RESET_CODE]
    measured = measure_ac(env, vdd, vddd, codes, "static_ac", start=result["start"])
    first = tuple(neighbours) if len(neighbours) == 2 else (code, neighbours[0])
    searched, _ = search_code(env, vdd, vddd, start=result["start"],
                              known={other: figures["f0_mhz"] for other, figures in measured.items()},
                              first=tuple(sorted(first)))
    figures = {name: result[name] for name in ("code", "t_cal_us", "idd_ma", "vg_tran_v", "tran_iterations", "tran_retried")}
    figures.update(measured[code])
    figures["f0_uncal_mhz"] = measured[RESET_CODE]["f0_mhz"]
    figures["code_margin"] = min(code, 63 - code)
    figures["code_searched"] = searched
    figures["code_error"] = code - searched
    figures["code_error_abs"] = abs(code - searched)
    if env["SIGNOFF_CORNER"] in SENSOR_CORNERS and not env["SIGNOFF_SEED"]:
        shifts = sensor_shifts(env, vdd, vddd, result)
        figures["tran_iterations"] = max(figures["tran_iterations"], shifts.pop("tran_iterations"))
        figures.update(shifts)
    return figures


def sensor_shifts(env, vdd, vddd, quiet):
    """Calibrations with the sensor driving iin from power-up, against the quiet one."""
    figures = {}
    codes = {"quiet": quiet["code"]}
    for case, source in SENSOR_CASES.items():
        loaded = calibrate(env, vdd, vddd, name=f"cal_{case}", source=source)
        codes[case] = loaded["code"]
        figures[f"code_{case}"] = loaded["code"]
        figures[f"code_shift_{case}"] = abs(loaded["code"] - quiet["code"])
        figures["tran_iterations"] = max(figures.get("tran_iterations", 0), loaded["tran_iterations"])
    distinct = sorted(set(codes.values()))
    measured = measure_ac(env, vdd, vddd, distinct, "static_sensor", start=quiet["start"])
    for case in SENSOR_CASES:
        ratio = measured[codes[case]]["f0_mhz"] / measured[codes["quiet"]]["f0_mhz"]
        figures[f"f0_shift_{case}_pct"] = abs(ratio - 1) * 100
    return figures


def main(mode):
    env = run.environment()
    vdd, vddd = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDD"])
    if mode == "calibrate":
        figures = run_calibrate(env, vdd, vddd)
    elif mode in ("thd", "noise"):
        start = ramped_start(env, vdd, vddd)
        code, found = search_code(env, vdd, vddd, start=start)
        figures = {"code": code, "f0_search_mhz": found[code]}
        figures.update(measure_thd(env, vdd, vddd, code, start) if mode == "thd" else
                       measure_noise(env, vdd, vddd, code, start))
    else:
        raise SystemExit(f"unknown mode {mode}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "calibrate")
    except (run.SimulationError, spiceout.SpiceOutputError, search.SearchError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        sys.exit(1)
