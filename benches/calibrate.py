"""Command bench of the whole circuit: calibration from a supply ramp, and static runs at a code.

python3 benches/calibrate.py [calibrate|thd|noise|source_cap]
"""

import math
import os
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
    "gate_filter": r"xcore\.x(rg\d+|cg|ps[12]|pf|rd\d|cd)\b",
    "dac": r"xdac\.",
}
# the sensor runs ride on the quiet calibration of the nominal sample, at the corners that
# the sensor rows name
SENSOR_CORNERS = ("tt", "ss_cold")
SENSOR_CASES = {
    "dc": "iin_dc 0 iin dc 10u",
    "ac": "iin_ac 0 iin dc 0 sin(0 10u 200k)",
}
# noise is taken at the searched code and the two codes either side of it, where calibration may
# land, without and with the sensor's 10 uA DC at iin; each figure keeps its worst over the codes
NOISE_SPAN = 2
NOISE_CASES = {
    "": "iin_ac 0 iin dc 0 ac 1",
    "_dc": "iin_ac 0 iin dc 10u ac 1",
}
# figures of every calibration transient of the bench whose worst is printed, the sensor runs included
WORST_OVER_RUNS = ("tran_iterations", "tran_retried", "fold_excursion_v")
# step ceilings of the static ramp: one mismatch-free ss_cold run stopped at 2.73 us with trouble at
# vref under 2, 3 and 5 ns ceilings and passed under 10 ns, so a stopped ramp runs again at 10 ns
RAMP_CEILINGS = ("5n", "10n")
# source capacitance at iin for the source_cap mode, in pF
SOURCE_CAPS = (0, 2, 4)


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
    """The fast deck, then the more careful ones in turn where a run stops on a timestep too small.

    Returns the log, the iterations spent on stopped attempts, and the number of retries.
    The faster step controls stop in the supply ramp or just after it in some runs; every attempt
    counts against the iteration row.
    """
    spent = 0
    for level in range(len(decks.STEP_CONTROLS)):
        attempt = name + ("", "_careful", "_fine", "_finest")[level]
        # the transient starts from zero supply, where the pseudo-transient's point is the trivial one
        try:
            return run.ngspice(make_deck(level), folder, attempt, minutes=90, pseudo_op=True), spent, level
        except run.SimulationError as error:
            log = (Path(folder) / f"{attempt}.log").read_text(errors="replace")
            if "Timestep too small" not in str(error) + log or level == len(decks.STEP_CONTROLS) - 1:
                raise
        spent += run.transient_iterations(log)


def calibrate(env, vdd, vddd, name="cal_tran", source="iin_dc 0 iin dc 0"):
    """One calibration transient: its code, timing, idle current, cost and end state."""
    folder = Path(env["SIGNOFF_DIR"])
    vvp = link_controller(folder)
    (folder / decks.END_STATE).unlink(missing_ok=True)
    text, spent, retried = transient_with_retry(
        lambda level: decks.transient(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vvp, vdd, vddd,
                                      source=source, careful=level), folder, name)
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
    fold, _ = decks.fold_excursion(found)
    return {"code": code, "t_cal_us": t_cal, "idd_ma": idd, "vg_tran_v": vg, "tran_retried": retried,
            "fold_excursion_v": fold,
            "tran_iterations": spent + run.transient_iterations(text), "start": (start, code)}


def start_at(start, code, vddd):
    """Node sets for a static run at code, from start = (node sets, the code they were taken at)."""
    if start is None:
        return None
    lines, taken_at = start
    return decks.nodesets_at_code(lines, taken_at, code, vddd)


def measure_ac(env, vdd, vddd, codes, name, start=None, gains=(), source_cap=decks.SOURCE_CAP):
    """f0, Q and LP gain at each code, one static run a code: {code: {"f0_mhz": ..., ...}}.

    Each run takes the node sets moved to its own code. An alter of the code inside one run kept
    the first code's node sets, and its operating point failed in four mismatch samples.
    The codes in gains also give bp_peak_db and hp_gain_db from the same sweep.
    """
    result = {}
    for code in codes:
        text = run.ngspice(decks.static(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, vddd, code,
                                        analyses=decks.ac_analyses(vddd, [code], gains=gains),
                                        start=start_at(start, code, vddd), source_cap=source_cap),
                           env["SIGNOFF_DIR"], f"{name}_{code}", minutes=10)
        figures = ("f0_mhz", "q", "lp_gain_db") + (("bp_peak_db", "hp_gain_db") if code in gains else ())
        names = [f"{figure}_{code}" for figure in figures]
        result[code] = dict(zip(figures, spiceout.need(spiceout.values(text), *names)))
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
    for attempt, ceiling in enumerate(RAMP_CEILINGS):
        state.unlink(missing_ok=True)
        analyses = f"""\
.control
set num_threads=1
tran 1n {decks.RESET_RELEASE + 1e-6:.4g} 0 {ceiling} uic
wrnodev {state.name}
.endc"""
        name = f"static_ramp_{code}" + (f"_{ceiling}" if attempt else "")
        try:
            run.ngspice(decks.static(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, vddd, code, analyses=analyses,
                                     ramp=True), folder, name, minutes=20)
            break
        except run.SimulationError:
            stopped = "Timestep too small" in (folder / f"{name}.log").read_text(errors="replace")
            if not stopped or attempt == len(RAMP_CEILINGS) - 1:
                raise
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


def measure_noise(env, vdd, vddd, code, start=None, source=NOISE_CASES[""], name="static_noise"):
    """LP output noise at one code, by group of sources, and the dynamic range it leaves."""
    analyses = """\
hlp nlp 0 vlp 1
.control
set num_threads=1
noise v(nlp) iin_ac dec 50 1k 2meg 1
setplot noise2
print all
.endc"""
    text = run.ngspice(decks.static(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, vddd, code, source=source,
                                    analyses=analyses, start=start_at(start, code, vddd)),
                       env["SIGNOFF_DIR"], name, minutes=8)
    groups = spiceout.group_noise(spiceout.noise_terms(text), NOISE_GROUPS)
    figures = {"dr_db": 20 * math.log10(10e-6 / math.sqrt(2) / groups["total"]),
               "noise_total_na": groups["total"] * 1e9}
    figures.update({f"noise_{name}_na": value * 1e9 for name, value in groups.items() if name != "total"})
    return figures


def noise_codes(code, span=NOISE_SPAN, lowest=0, highest=63):
    """The searched code and the codes within span of it, inside the code range."""
    return [other for other in range(code - span, code + span + 1) if lowest <= other <= highest]


def worst_noise(per_code):
    """The worst of the noise figures over codes: the lowest DR and the highest of each noise term.

    per_code maps a code to the figures of measure_noise; dr_code names the code of the lowest DR.
    """
    if not per_code:
        raise ValueError("no code was measured for noise")
    names = set(next(iter(per_code.values())))
    if "dr_db" not in names or any(set(figures) != names for figures in per_code.values()):
        raise ValueError("the noise figures differ between codes or lack dr_db")
    worst = {name: max(figures[name] for figures in per_code.values()) for name in names if name != "dr_db"}
    worst_code = min(per_code, key=lambda code: per_code[code]["dr_db"])
    worst["dr_db"] = per_code[worst_code]["dr_db"]
    worst["dr_code"] = worst_code
    return worst


def run_noise(env, vdd, vddd, code, start):
    """Noise at the searched code and its neighbours, without and with the sensor's DC at iin.

    The case without DC gives dr_db and the noise terms; the DC case the same names with dc_ after
    the first word (dr_dc_db, noise_dc_total_na, ...).
    """
    figures = {}
    for case, source in NOISE_CASES.items():
        per_code = {other: measure_noise(env, vdd, vddd, other, start, source=source, name=f"static_noise{case}_{other}")
                    for other in noise_codes(code)}
        for name, value in worst_noise(per_code).items():
            first, rest = name.split("_", 1)
            figures[f"{first}{case}_{rest}"] = value
    return figures


def run_calibrate(env, vdd, vddd):
    sensor = sensor_runs_wanted()
    result = calibrate(env, vdd, vddd)
    code = result["code"]
    # the search starts from the calibrated code's neighbours; every static run starts from the
    # transient's end state, moved to its code
    neighbours = [other for other in (code - 1, code + 1) if 0 <= other <= 63]
    codes = [code, RESET_CODE] + [other for other in neighbours if other != RESET_CODE]
    measured = measure_ac(env, vdd, vddd, codes, "static_ac", start=result["start"], gains=(code,))
    first = tuple(neighbours) if len(neighbours) == 2 else (code, neighbours[0])
    searched, _ = search_code(env, vdd, vddd, start=result["start"],
                              known={other: figures["f0_mhz"] for other, figures in measured.items()},
                              first=tuple(sorted(first)))
    figures = {name: result[name] for name in ("code", "t_cal_us", "idd_ma", "vg_tran_v", "tran_iterations", "tran_retried",
                                               "fold_excursion_v")}
    figures.update(measured[code])
    figures["f0_uncal_mhz"] = measured[RESET_CODE]["f0_mhz"]
    figures["code_margin"] = min(code, 63 - code)
    figures["code_searched"] = searched
    figures["code_error"] = code - searched
    figures["code_error_abs"] = abs(code - searched)
    if env["SIGNOFF_CORNER"] in SENSOR_CORNERS and not env["SIGNOFF_SEED"] and sensor:
        shifts = sensor_shifts(env, vdd, vddd, result)
        for name in WORST_OVER_RUNS:
            figures[name] = max(figures[name], shifts.pop(name))
        figures.update(shifts)
    return figures


def sensor_runs_wanted():
    """False where CALIBRATE_SENSOR=off; the sensor rows then have no figure and fail."""
    setting = os.environ.get("CALIBRATE_SENSOR", "on")
    if setting not in ("on", "off"):
        raise run.SimulationError(f"CALIBRATE_SENSOR is {setting!r}; it takes on or off")
    return setting == "on"


def sensor_shifts(env, vdd, vddd, quiet):
    """Calibrations with the sensor driving iin from power-up, against the quiet one."""
    figures = {}
    codes = {"quiet": quiet["code"]}
    for case, source in SENSOR_CASES.items():
        loaded = calibrate(env, vdd, vddd, name=f"cal_{case}", source=source)
        codes[case] = loaded["code"]
        figures[f"code_{case}"] = loaded["code"]
        figures[f"code_shift_{case}"] = abs(loaded["code"] - quiet["code"])
        for name in WORST_OVER_RUNS:
            figures[name] = max(figures.get(name, 0), loaded[name])
    distinct = sorted(set(codes.values()))
    measured = measure_ac(env, vdd, vddd, distinct, "static_sensor", start=quiet["start"])
    for case in SENSOR_CASES:
        ratio = measured[codes[case]]["f0_mhz"] / measured[codes["quiet"]]["f0_mhz"]
        figures[f"f0_shift_{case}_pct"] = abs(ratio - 1) * 100
    return figures


def slope_pct_per_pf(values, reference):
    """Least-squares slope of values {pF: value}, in % of reference per pF."""
    if len(values) < 2:
        raise ValueError("a slope needs two capacitances or more")
    if not reference > 0:
        raise ValueError(f"a slope in % needs a positive reference, not {reference:g}")
    mean_cap = sum(values) / len(values)
    mean_value = sum(values.values()) / len(values)
    spread = sum((cap - mean_cap) ** 2 for cap in values)
    slope = sum((cap - mean_cap) * (value - mean_value) for cap, value in values.items()) / spread
    return slope / reference * 100


def run_source_cap(env, vdd, vddd):
    """One calibration with the bench's sensor, then a static run at its code for each source capacitance.

    Returns the figures and their table.
    """
    result = calibrate(env, vdd, vddd)
    code = result["code"]
    measured = {}
    for cap in SOURCE_CAPS:
        measured[cap] = measure_ac(env, vdd, vddd, [code], f"static_{cap}p", start=result["start"], gains=(code,),
                                   source_cap=cap * 1e-12)[code]
    figures = {name: result[name] for name in ("code", "tran_iterations", "tran_retried")}
    for cap, found in measured.items():
        figures.update({f"{name}_{cap}p": value for name, value in found.items()})
    reference = measured[round(decks.SOURCE_CAP * 1e12)]
    figures["f0_slope_pct_per_pf"] = slope_pct_per_pf({cap: found["f0_mhz"] for cap, found in measured.items()},
                                                      reference["f0_mhz"])
    figures["q_slope_pct_per_pf"] = slope_pct_per_pf({cap: found["q"] for cap, found in measured.items()}, reference["q"])
    return figures, source_cap_table(env["SIGNOFF_CORNER"], code, measured, figures)


def source_cap_table(corner, code, measured, figures):
    """The source_cap results as a reStructuredText table."""
    rule = "===========  ========  =======  ============  ============"
    calibrated_with = decks.SOURCE_CAP * 1e12
    lines = [f"Source capacitance at iin, corner {corner}, code {code} from a calibration with {calibrated_with:g} pF", "",
             rule, "Source (pF)  f0 (MHz)  Q        BP peak (dB)  HP (dB)", rule]
    for cap, found in measured.items():
        lines.append(f"{cap:<11d}  {found['f0_mhz']:<8.4f}  {found['q']:<7.4f}  {found['bp_peak_db']:<12.3f}  "
                     f"{found['hp_gain_db']:.3f}")
    lines += [rule, "",
              f"f0 moves {figures['f0_slope_pct_per_pf']:+.3f} % and Q {figures['q_slope_pct_per_pf']:+.3f} % per pF "
              f"(least squares, relative to {calibrated_with:g} pF). HP gain at {decks.HP_PASSBAND / 1e6:g} MHz."]
    return "\n".join(lines)


def main(mode):
    env = run.environment()
    vdd, vddd = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDD"])
    table = ""
    if mode == "calibrate":
        figures = run_calibrate(env, vdd, vddd)
    elif mode == "source_cap":
        figures, table = run_source_cap(env, vdd, vddd)
    elif mode in ("thd", "noise"):
        start = ramped_start(env, vdd, vddd)
        code, found = search_code(env, vdd, vddd, start=start)
        figures = {"code": code, "f0_search_mhz": found[code]}
        figures.update(measure_thd(env, vdd, vddd, code, start) if mode == "thd" else
                       run_noise(env, vdd, vddd, code, start))
    else:
        raise SystemExit(f"unknown mode {mode}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if table:
        print("\n" + table)


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "calibrate")
    except (run.SimulationError, ValueError) as error:
        print(f"calibrate: {error}", file=sys.stderr)
        sys.exit(1)
