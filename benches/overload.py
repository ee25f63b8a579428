"""Command bench: iin at 20 times full scale for 2 us, from the operating point at the searched code.

python3 benches/overload.py
"""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import calibrate  # noqa: E402
from lib import decks, run, spiceout  # noqa: E402

OVERLOAD = 200e-6
BEFORE = 1e-6
WIDTH = 2e-6
EDGE = 2e-9
AFTER = 4e-6
# lp counts as settled within this band of its final value, which is the mean of the record's
# last FINAL_WINDOW
BAND = 100e-9
FINAL_WINDOW = 0.5e-6

CONVEYORS = ("xdx1", "xdx2")
FOLDS = ("fa1", "fa2", "fb1", "fb2")
FOLD_NODES = [f"xbq.xcore.{conveyor}.{fold}" for conveyor in CONVEYORS for fold in FOLDS]
LP = "i(vlp)"
WAVES = "overload.txt"


def read_waveform(text):
    """Columns of wrdata's output with wr_singlescale and wr_vecnames: {name: [values]}, time first."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0][0] != "time":
        raise spiceout.SpiceOutputError("the waveform has no header line starting with time")
    names = [name.lower() for name in lines[0]]
    if len(set(names)) != len(names):
        raise spiceout.SpiceOutputError("the waveform names a vector twice")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise spiceout.SpiceOutputError(f"waveform line {number} has {len(fields)} fields, not {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError as error:
            raise spiceout.SpiceOutputError(f"waveform line {number}: {error}") from error
        if not all(math.isfinite(value) for value in values):
            raise spiceout.SpiceOutputError(f"waveform line {number} holds a value that is not finite")
        for name, value in zip(names, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2:
        raise spiceout.SpiceOutputError("the waveform has fewer than two time points")
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise spiceout.SpiceOutputError("the waveform's time does not rise")
    return columns


def value_at(times, values, instant):
    """values linearly interpolated at instant, which must lie inside the record."""
    if not times[0] <= instant <= times[-1]:
        raise ValueError(f"{instant:g} s lies outside the record ({times[0]:g} to {times[-1]:g} s)")
    for index in range(1, len(times)):
        if times[index] >= instant:
            earlier, later = times[index - 1], times[index]
            share = (instant - earlier) / (later - earlier)
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def excursion(times, values, start):
    """Largest distance from the level at start, over every point from start on."""
    rest = value_at(times, values, start)
    after = [value for time, value in zip(times, values) if time >= start]
    return max(abs(value - rest) for value in after)


def worst_excursion(times, waves, start):
    """Name and excursion of the node that moves furthest from its level at start."""
    if not waves:
        raise ValueError("no node to measure")
    moved = {name: excursion(times, values, start) for name, values in waves.items()}
    worst = max(moved, key=moved.get)
    return worst, moved[worst]


def recovery_time(times, values, end, band=BAND, window=FINAL_WINDOW):
    """Time from end until values stay within band of their final value, the mean of the last window.

    A record whose last excursion out of the band falls inside the final window has not settled
    and is refused.
    """
    if not band > 0:
        raise ValueError(f"the band must be positive, not {band:g}")
    window_start = times[-1] - window
    if not end < window_start:
        raise ValueError(f"the record ends {times[-1] - end:g} s after the overload, within the final window")
    final_values = [value for time, value in zip(times, values) if time >= window_start]
    if len(final_values) < 2:
        raise ValueError("the final window holds fewer than two points")
    final = sum(final_values) / len(final_values)
    outside = [index for index, (time, value) in enumerate(zip(times, values))
               if time >= end and abs(value - final) > band]
    if not outside:
        return 0.0
    last = outside[-1]
    if last + 1 >= len(times) or times[last + 1] >= window_start:
        raise ValueError("lp has not settled before the final window")
    # the crossing back into the band, between the last point outside it and the next
    target = final + math.copysign(band, values[last] - final)
    share = (target - values[last]) / (values[last + 1] - values[last])
    crossing = times[last] + share * (times[last + 1] - times[last])
    return max(crossing - end, 0.0)


def overload_deck(env, vdd, vddd, code, start):
    rise = BEFORE
    fall = BEFORE + EDGE + WIDTH
    stop = fall + EDGE + AFTER
    source = (f"iin_over 0 iin dc 0 pwl(0 0 {rise:.6g} 0 {rise + EDGE:.6g} {OVERLOAD:g} "
              f"{fall:.6g} {OVERLOAD:g} {fall + EDGE:.6g} 0)")
    vectors = " ".join([f"v({node})" for node in FOLD_NODES] + [LP])
    analyses = f"""\
.save {vectors}
.control
set num_threads=1
tran 1n {stop:.6g} 0 2n
rusage all
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata {WAVES} {vectors}
.endc"""
    return decks.static(env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], vdd, vddd, code, source=source,
                        analyses=analyses, start=calibrate.start_at(start, code, vddd))


def measure_overload(env, vdd, vddd, code, start):
    folder = Path(env["SIGNOFF_DIR"])
    waves = folder / WAVES
    waves.unlink(missing_ok=True)
    text = run.ngspice(overload_deck(env, vdd, vddd, code, start), folder, "static_overload", minutes=10)
    if not waves.exists():
        raise run.SimulationError("static_overload: ngspice wrote no waveform")
    columns = read_waveform(waves.read_text())
    wanted = [f"v({node})" for node in FOLD_NODES] + [LP]
    missing = [name for name in wanted if name not in columns]
    if missing:
        raise spiceout.SpiceOutputError(f"the waveform lacks {', '.join(missing)}")

    times = columns["time"]
    folds = {node: columns[f"v({node})"] for node in FOLD_NODES}
    _, largest = worst_excursion(times, folds, BEFORE)
    end = BEFORE + EDGE + WIDTH + EDGE
    figures = {"fold_excursion_v": largest,
               "lp_recovery_us": recovery_time(times, columns[LP], end) * 1e6,
               "lp_peak_ua": max(abs(value) for value in columns[LP]) * 1e6,
               "tran_iterations": run.transient_iterations(text)}
    for node, values in folds.items():
        conveyor, fold = node.split(".")[-2:]
        figures[f"excursion_{conveyor}_{fold}_v"] = excursion(times, values, BEFORE)
    return figures


def main():
    env = run.environment()
    vdd, vddd = float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_VDDD"])
    start = calibrate.ramped_start(env, vdd, vddd)
    code, found = calibrate.search_code(env, vdd, vddd, start=start)
    figures = {"code": code, "f0_search_mhz": found[code]}
    figures.update(measure_overload(env, vdd, vddd, code, start))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (run.SimulationError, ValueError) as error:
        print(f"overload: {error}", file=sys.stderr)
        sys.exit(1)
